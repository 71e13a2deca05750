=======================
ALETH design failures
=======================

Each design failure met while building ALETH is kept here with its cause
and the fix taken.

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - Block
     - Cause
     - Fix
   * - vref
     - A beta-multiplier core with a short MOS resistor gated from the
       diode node ran away to microamperes at ff. At nanoamperes the lv
       NMOS sits near a VGS of zero, so the resistor was in weak inversion
       and the loop gain was about one at every current.
     - Resistor lengthened to 20 um, which bounds the current. Superseded
       by the self-cascode core below.
   * - vref
     - With every core device in weak inversion, every relation in the
       loop is exponential and the current level is undefined. The core
       drifted for milliseconds and settled at 0.42 nA at ss_cold, below
       the 1 nA of the reference start-up row.
     - Core rebuilt so that one relation is not exponential (a
       self-cascode MOSFET in moderate inversion).
   * - vref
     - A weak-inversion PTAT chain rose 5% at ss, because the slope factor
       follows the process, so the reference spread reached 6 to 10%
       away from the three sign-off corners.
     - Not fixed in the first cut. The spread at sf, fs, ss hot and ff
       cold is listed as pending.
   * - vref
     - The start-up leg still drew 2.2 nA at ff_hot after settling.
     - Start-up leg redesigned to switch off fully.
   * - vref
     - The start-up leg injected only into the diode node, and the
       self-cascode midpoint charged high on the ramp while the triode
       device was off, so the core stayed dead.
     - A second, weaker kick into the self-cascode gate holds the midpoint
       low.
   * - vref
     - With equal kicks the self-cascode gate reached 1 V, the midpoint
       rose above the diode gate, and 43 nA of start-up current stayed on.
     - The second kick made four times weaker (40 um against 10 um).
   * - vref
     - A single 12 um finger against 1 um units shifted the PTAT voltage
       to 86 mV instead of UT ln 6, through the narrow-width threshold
       shift.
     - Every ratioed device built from fingers equal to the unit.
   * - vref
     - An NMOS reset of the start-up node with its gate at ground leaked
       0.4 nA at ff_hot, because long lv NMOS have a threshold near 0.1 V.
     - Replaced by a PMOS gated by vstore.
   * - vref
     - Large gate areas (about 20 pF on the mirror gate) made the core
       drift for milliseconds.
     - Unit devices of 1u/10u and a single-unit start-up sense device.
   * - vref
     - Each PTAT follower's drain on vstore moves its step by about 6 mV
       from 0.8 to 1.2 V (drain-side halo), so vref moves 27.5 mV over the
       rail range.
     - Not fixed. A cascode on each follower is the next step, and the
       supply slope is listed as pending.
   * - chain
     - The 1 ms threshold ramp of the whole circuit stopped at 0.38 ms with
       a time step too small on a coupling capacitor of the upper bias
       generator. With the RF off, the stage nodes float on capacitors and
       the solver took steps of milliseconds between them.
     - The ramp transient takes a maximum step of 1 us.
   * - chain
     - With the storage held at 1.077 V, 30 mV below the rising threshold
       of the 1 ms ramp, the comparator already tripped (tap 0.469 V
       against vref 0.450 V). The static trip lay at 1.033 V, 74 mV below
       the ramp's, because the reference lags the ramp.
     - See the monitor entries below.
