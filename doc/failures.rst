=======================
ALETH design failures
=======================

Each design failure met while building ALETH is kept here with its cause
and the fix taken. Every figure comes from an ngspice run of the schematic,
with junction areas and estimated wire loads, in the bench and at the corner
that the entry names. Where an entry gives a figure from a variant of a
bench, it says so.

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
     - At ss_cold the same ramp stopped at 0.864 ms, as the switch closed,
       with a time step too small in the well diode of the first stage.
     - Maximum step of the ramp reduced to 0.2 us, which adds about 8 s.
   * - chain
     - At ff_hot pg crossed half of the rail at 7 mV, 5 us into the ramp,
       and that crossing was taken as the threshold.
     - Crossings below 50 mV of rail are not counted, as in ramp_slow.
   * - chain
     - With the storage held at 1.077 V, 30 mV below the rising threshold
       of the 1 ms ramp, the comparator already tripped (tap 0.469 V
       against vref 0.450 V). The static trip lay at 1.033 V, 74 mV below
       the ramp's, because the reference lags the ramp.
     - Fixed in the reference by the two entries below. The chain's run
       from the same preset with the RF off now stays open.
   * - vref
     - The stage sinks took their gate from the NMOS diode of the core. On
       a slow ramp they ran ahead of the half-unit sources and pulled the
       follower stages down, so vref lagged the rail.
     - The sinks take their bias from a PMOS unit copy through their own
       diode.
   * - vref
     - Each n-isolation tied to vstore injected about 0.1 nA into its
       p-well on a 1.3 V/ms ramp and moved vref by 20 to 40 mV.
     - Each n-isolation tied to its own p-well.
   * - comp
     - A PMOS from vstore, gated by the start-up flag ready, held the
       comparator off. Ready is charged by about 1 nA into 216 fF, so on
       the chain's rise of 0.6 V/us it fell 0.33 V behind vstore and the
       PMOS stayed on. In a run of the monitor alone from a preset 30 mV
       below the threshold, with the rail rising at 0.6 V/us, the switch
       did not close within 6 us, and on the 10 us ramp it closed 90 us
       after the top.
     - Ready drives a small inverter whose output, referred to ground,
       pulls stage1 low. A lag of ready behind the rail no longer matters
       once ready is above the inverter's switching point.
   * - vref
     - Removing the 216 fF delay on ready, tried first for the fault
       above, let the start-up kicks stop before the core had settled.
       In ramp_slow at tt with that capacitor removed, the switch closed
       at 1.29 V and opened at 0.47 V.
     - Capacitor kept. The comparator fix above removes the need.
   * - load_switch
     - Fed through 10 kohm with no storage capacitor, at ff_hot, the
       crossbar current of the trip inverter on the slow comparator edge
       and the charge of the 0.5 pF load sag the rail by more than the
       hysteresis, so the switch closes twice. Starving the driver from
       ibias and a Miller capacitor on the switch were tried, but the
       pg inverter's crossbar on the slower edge kept the sag.
     - Not fixed. The row stands in the pending list. A variant of
       ramp_fed with 20 pF of storage on the rail, as in the application,
       closes once at ff_hot. Inrush limiting with current-limited
       inverters is the next step.
   * - rect
     - After 400 RF cycles the bench read 17.97 uA at tt and -10 dBm, with
       the current from ground 2% below it. A run of 1200 cycles gave
       17.39 uA, so the stage and bias nodes were still discharging into
       the output.
     - The bench runs 1200 cycles, and the row rect_settled holds the two
       currents within 1%.
   * - rect_core
     - At ss_cold and -14 dBm the nine-stage core delivers 0.14 uA into
       1.0 V against the 1.0 uA row. The compensating gate bias comes
       from the RF swing, so at a small drive it falls together with the
       drive.
     - Not fixed. The row stands in the pending list.
