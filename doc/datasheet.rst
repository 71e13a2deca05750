=====================================================
ALETH 2 GHz RF energy-harvesting front end, datasheet
=====================================================

ALETH turns 2 GHz RF from a 50 ohm source into charge on an external
storage capacitor and hands that charge to a load once the storage rail is
high enough to use. It is built in IHP SG13G2 from sg13_lv MOS, cap_cmim
and the kit's rhigh resistors. A lumped matching network turns the
single-ended input into a nearly balanced drive for a nine-stage
cross-coupled differential-drive (CCDD) rectifier, whose gate rails are
set by diodes of the main devices' type at a bias current drawn from two
pump tiles above the output and two below ground, so that the forward bias
follows the threshold and comes up with the RF. A monitor of about 50 nA compares
a divided copy of the storage rail with a MOS-only reference, asserts
power-good and closes a PMOS load switch above its rising threshold, and
opens it again below its falling threshold.

1. Description
==============

The IP is delivered as xschem leaf schematics, the SPICE levels above them,
a drawn and extracted rectifier core, ngspice testbenches, and two Python
tools: a model of the harvester and an extraction tool for the matching
spiral. The matching inductor is a bench model of an on-chip spiral (pi
equivalent with Ls 7.1 nH, Rs 6.3 ohm, Cs 0.014 pF and substrate legs of
2.0 kohm with 0.15 pF and 2.7 kohm with 0.09 pF), which is never drawn.

The main figures at the typical corner are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Parameter
     - Typical
     - Source
   * - Output current into 1.0 V at -10 dBm
     - 13.5 uA
     - extracted core, run S1
   * - Efficiency into 1.0 V at -10 dBm, spiral included
     - 13.5 %
     - extracted core, run S1
   * - Monitor quiescent current at 1.2 V
     - 49.7 nA
     - schematic, run S1
   * - Rising threshold, 1 ms ramp
     - 1.100 V
     - schematic, run S1
   * - Hysteresis
     - 178 mV
     - schematic, run S1
   * - Time from 30 mV below the threshold to the switch closing, -10 dBm, 20 pF
     - 1.582 us
     - extracted core, from the RF-off state (section 4), run S1

2. Block diagram
================

The blocks and their nets are shown in the following diagram.

.. code-block:: text

                 +--------+   rfp   +--------------+  vstore
     rf_in ------| match  |========>| rect_core    |-----+-----------------+
     (50 ohm)    | C_a,   |   rfn   | 9 CCDD stages|     |                 |
                 | spiral,|         +--------------+     |   +---------+   |
                 | C_n    |                              +-->| divider |   |
                 +--------+                              |   +----+----+   |
                                                         |        | tap    |
                                      +-------+  vref    |   +----v----+   |   +-------------+
                                      | vref  |--------->+-->|  comp   |---+-->| load_switch |--> vload
                                      +-------+  ibias       +---------+ trip  +------+------+
                                                                                      |
                                                                                      +--> pg

The cells are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Cell
     - View
     - Content
   * - match
     - schematic
     - C_a (3.0 pF, 44.72 um cap_cmim) from rf_in to rfp, the spiral from
       rfp to rfn, C_n (0.05 pF, 5.77 um cap_cmim) and an rhigh DC return
       from rfn to ground
   * - rect_core
     - drawn
     - nine CCDD stage tiles stacked from ground to vstore (ccdd_stage_lo,
       ccdd_stage and ccdd_stage_hi), two ccdd_ext_hi pump tiles above
       vstore, two ccdd_ext_lo pump tiles below ground, and rect_bias,
       which sets every gate rail
   * - vref
     - schematic
     - self-biased MOS-only reference with its start-up leg and the
       comparator's bias
   * - divider
     - schematic
     - rhigh string with a cap_cmim copy of its ratio and the hysteresis
       PMOS across its top segment
   * - comp
     - schematic
     - continuous-time comparator with output inverters
   * - load_switch
     - schematic
     - slow gate driver, pg and pgb, and the PMOS pass device

3. Pins
=======

The top level aleth_top has the following pins.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Direction
     - Description
   * - rf_in
     - input
     - RF from the 50 ohm source, DC-blocked by C_a
   * - vstore
     - inout
     - storage rail and monitor supply, external capacitor, 0.8 to 1.3 V
       in use
   * - pg
     - output
     - power-good, at vstore while the load switch is closed
   * - vload
     - output
     - switched load rail
   * - gnd
     - supply
     - ground and substrate

4. Electrical characteristics
=============================

Every figure below was simulated by ngspice in one of the runs of the
following table. The corners are tt (1.2 V, 27 C), ss_cold (0.8 V, 0 C)
and ff_hot (1.3 V, 70 C), and the rectifier rows hold the output at the
voltage given, not at the corner supply.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Run
     - Description
   * - S1
     - ``signoff run signoff/aleth.toml`` in ``bash .ci/run`` on a fresh
       clone of the circuit of this release, 2026-12-28. The rectifier core
       is its extracted netlist, the other blocks are schematics with
       junction areas and estimated wire loads. The RF benches integrate
       trapezoidally at a 10 ps step, the chain at 20 ps.
   * - S0
     - The same kind of run on 2026-12-25, with the earlier core whose gate
       rails were fed by replica stages and started at RF-on offsets from
       the bench's preset. Section 7.6 compares the model with it.
   * - S2
     - ``signoff run signoff-crossings/crossings.toml``, the crossed
       corners sf, fs, ss at 70 C and ff at 0 C, 2026-12-25.
   * - H1
     - ``signoff sim signoff/aleth.toml monitor_iq --corner C --at vdd=1.2``
       at each corner, schematic.
   * - H2
     - the monitor benches of ``make monitor`` at each corner (ramp_slow,
       monitor_iq at 1.0 V and comp_delay), and at tt also comp_noise,
       trip_sens and 30 mismatch samples of ramp_slow, schematic.
   * - M2
     - the model's tables of the extracted core at every corner (``make
       model-grid`` at tt on 2026-12-25, ``signoff sim signoff/aleth.toml
       model_grid --corner C`` at ss_cold and ff_hot on 2026-12-26), then
       ``make power-sweep``, ``make charge-up`` and ``make compare``
       against the rectifier rows of S0. Model figures of the earlier
       core.
   * - M3
     - the model bench of run S1, with its three drives, on the netlists
       of this release.
   * - H3
     - ``signoff sim signoff/aleth.toml ramp_slow --corner tt --samples 30
       --seed 2``, a second draw of 30 mismatch samples, schematic.
   * - H5
     - the ``signoff sim`` runs of ``make bracket`` for rect_m10 and
       rect_m14 on 2026-12-27, the rect bench at ss_cold with the pump
       tiles preset at 0.6 and 1.4 of the bench's steps, integrated with
       gear at a 5 ps step as the bench was then.
   * - D1
     - ``signoff sim signoff/aleth.toml rect --corner C --at pin_dbm=-14
       --at vdd=1.0 --at preset_vrf=P``, the rect bench with its stack
       preset scaled from the drive as the model scales it, at tt
       (P = 0.1616 V) and ss_cold (P = 0.184 V), extracted earlier core.
   * - C1
     - ``make chain-empty``, the whole circuit from an empty 20 pF rail at
       tt and -10 dBm, stopped after 10 us, earlier core.
   * - C2
     - ``signoff sim signoff/aleth.toml chain_empty --corner tt --at
       gates=1``, the same run with the rectifier's gate rails preset,
       from 0 V (stopped after 2 us, in the bench's earlier form that
       started without an operating point) and with ``--at vstart=0.8``
       from 0.8 V (stopped after 1.5 us), earlier core.
   * - C3
     - ``signoff sim signoff/aleth.toml chain_empty --corner C`` at tt,
       ss_cold and ff_hot on 2026-12-28, the whole circuit from an empty
       20 pF rail at -10 dBm on the extracted mended core, integrated
       trapezoidally at 20 ps, stopped after 20 us.
   * - C4
     - copies of the rect deck with the output held at 0, 0.1, 0.25 and
       0.5 V and only the stage nodes preset, 1 us at ss_cold and tt,
       trapezoidal at 10 ps, hand runs of 2026-12-28, extracted mended
       core.
   * - H6
     - copies of the rect deck of run S1 at ss_cold with the pump tiles
       preset at 0.6 and 1.4 of the bench's steps, run for 6000 RF cycles
       at -10 and -14 dBm and 20000 RF cycles at -14 dBm, trapezoidal at
       10 ps, hand runs of 2026-12-28, extracted mended core.

Minimum and maximum are taken over the three corners and typical is tt.
Where a figure misses its limit it is marked *unmet* and is listed in
signoff/pending. The rectifier figures are given first. The rect bench
starts the stage nodes at their shares of the output and the pump tiles at
steps that follow the source peak, runs 800 RF cycles and averages the last
40. Every other node starts at its operating point. At ss_cold the start
still matters after 800 cycles: pump tiles preset at 0.6 and 1.4 of the
bench's steps gave 13.08 and 15.13 uA at -10 dBm and 1.93 and 3.31 uA at
-14 dBm (run H5), so the figures at ss_cold are not proven steady by the
bench. Run longer, the two presets met at 14.53 and 14.65 uA after 6000
RF cycles and at 2.81 and 2.83 uA after 20000 (run H6).

.. list-table::
   :header-rows: 1
   :widths: 30 20 9 9 9 13 10

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Limit
     - Source
   * - Output current
     - -10 dBm into 1.0 V
     - 11.71 uA
     - 13.49 uA
     - 14.69 uA
     - >= 12 uA, *unmet* at ff_hot
     - extracted, S1
   * - Output current
     - -14 dBm into 1.0 V
     - 1.78 uA
     - 2.64 uA
     - 2.74 uA
     - >= 1.0 uA
     - extracted, S1
   * - Output current (stretch)
     - -16 dBm into 1.0 V
     - -0.33 uA
     - 0.31 uA
     - 0.46 uA
     - >= 1.0 uA
     - extracted, S1
   * - Efficiency (stretch)
     - -10 dBm into 1.0 V, tt
     -
     - 13.5 %
     -
     - >= 30 %
     - extracted, S1
   * - Efficiency
     - -10 dBm into 0.8 V
     - 11.0 %
     - 12.4 %
     - 13.3 %
     - >= 12 %, *unmet* at ff_hot
     - extracted, S1
   * - Efficiency
     - -10 dBm into 1.3 V
     - 10.6 %
     - 13.0 %
     - 14.7 %
     - >= 12 %, *unmet* at ff_hot
     - extracted, S1
   * - Current drawn from the output after the RF stops
     - output held at 1.3 V, 5 us after 400 RF cycles at -10 dBm
     - 920 nA
     - 1180 nA
     - 1809 nA
     - <= 50 nA, *unmet* at every corner
     - extracted, S1

The monitor figures are given in the following table. The falling
threshold is the rising threshold less the hysteresis.

.. list-table::
   :header-rows: 1
   :widths: 30 20 9 9 9 13 10

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Limit
     - Source
   * - Quiescent current
     - vstore 1.2 V, tt
     -
     - 49.7 nA
     -
     - <= 100 nA
     - schematic, S1
   * - Quiescent current
     - vstore 1.2 V, every corner
     - 36.9 nA
     - 49.7 nA
     - 109.4 nA
     - none at ss_cold and ff_hot
     - schematic, H1
   * - Rising threshold
     - 1 ms ramp
     - 1.096 V
     - 1.100 V
     - 1.101 V
     - 0.98 to 1.22 V
     - schematic, S1
   * - Rising threshold
     - 30 mismatch samples a corner
     - 1.079 V
     -
     - 1.137 V
     - 0.98 to 1.22 V
     - schematic, S1
   * - Hysteresis
     - 1 ms ramp
     - 167 mV
     - 178 mV
     - 182 mV
     - 80 to 200 mV
     - schematic, S1
   * - Hysteresis
     - 30 mismatch samples a corner
     - 164 mV
     -
     - 192 mV
     - 80 to 200 mV
     - schematic, S1
   * - Falling threshold
     - 1 ms ramp
     - 0.914 V
     - 0.922 V
     - 0.934 V
     - none
     - schematic, S1
   * - Reference voltage
     - vstore 1.1 V
     - 457.5 mV
     - 461.8 mV
     - 461.8 mV
     - 438.7 to 484.9 mV
     - schematic, S1
   * - Reference current after a rail ramp
     - ramps of 10 us and 1 ms
     - 3.00 nA
     - 5.01 nA
     - 10.68 nA
     - >= 1 nA
     - schematic, S1
   * - Hysteresis switch on-resistance
     - against its segment, at 0.94 V
     - 0.17 %
     - 0.22 %
     - 0.34 %
     - <= 1 %
     - schematic, S1

The whole circuit, with the extracted core and the schematic monitor, was
run from a storage preset 30 mV below the rising threshold that the same
run measured, at -10 dBm on 20 pF. Only the storage, pg, pgb and the stage
nodes (at their shares of the storage) are preset. Every other node, the
gate rails, rect_bias and the pump tiles included, starts at its
operating point with the RF off, and the RF starts at t = 0. Its figures
are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 20 9 9 9 13 10

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Limit
     - Source
   * - Time to power-good
     - from the RF start
     - 1.086 us
     - 1.314 us
     - 1.352 us
     - <= 2 us
     - extracted, S1
   * - Time to the switch closing
     - from the RF start
     - 1.334 us
     - 1.582 us
     - 1.674 us
     - <= 2 us
     - extracted, S1
   * - Closings
     - within 2 us
     - 1
     - 1
     - 1
     - exactly 1
     - extracted, S1
   * - Closings with the RF off
     - same preset
     - 0
     - 0
     - 0
     - 0
     - extracted, S1

The switch closes once and opens once on rail ramps of 10 us and 1 ms up
and 1 ms down, and once when fed through 10 kohm, at every corner (run S1).

5. Typical curves
=================

The curves below come from the model (run M2) and from the mismatch samples
of run S1. The model's output current and efficiency against input power
into 1.0 V at the three corners are shown in the first figure. A negative
output current (reverse leakage at ff_hot below -16 dBm) appears only in
the efficiency panel.

.. image:: power_sweep.png

The model's time from an empty rail to power-good against the storage
capacitance at the three corners is shown in the next figure, at -10 and
-14 dBm. It is a lower bound (section 7.6).

.. image:: charge_up.png

The rising threshold of 30 mismatch samples at each corner is shown in the
next figure, with the limits of 0.98 and 1.22 V.

.. image:: vrise_mc.png

The drawn rectifier core, 184.7 um by 402 um, is shown in the last figure.

.. image:: rect_core_layout.png

6. Application
==============

ALETH charges an external storage capacitor on vstore and switches it onto
the load at vload. The benches use 20 pF, the smallest storage for which
the whole circuit was run, and the model gives a lower bound of the
charge-up time up to 1 uF for the earlier core (sections 5 and 7.6). On
20 pF the whole circuit reached power-good from 30 mV below the threshold
with every node but the storage, pg, pgb and the stage nodes at its RF-off
operating point (chain_tt, run S1). From an empty rail the mended core
was run for 20 us (run C3), without a closing and with vload at most
56 mV: the storage stood at 1.835 V at tt, 0.442 V at ss_cold and
1.705 V at ff_hot. The switch waits for the
reference's start-up flag, which on the 10 us ramp of ramp_fast releases
it 61, 80 and 51 us after the rail reaches 1.3 V at tt, ss_cold and
ff_hot (run S1), so the closing from an empty rail lies beyond these runs,
and whether it comes exactly once above the threshold is not shown. Near
an empty rail the core delivers little current (0.61 uA into 0 V at
ss_cold, run C4), so at ss_cold the storage rises slowly at first. The monitor draws its quiescent current from vstore
while the storage charges, 29.7 nA at ss_cold, 51.5 nA at tt and 126.9 nA
at ff_hot with the rail at 1.0 V (schematic, run H2), and this current is
part of the load on the rectifier.

The switch closes at the rising threshold (1.100 V typical) and opens at
the falling threshold (0.922 V typical), so each closing hands the load the
charge C x 0.178 V, which is 178 nC and 180 nJ for 1 uF. A load that draws
more on average than the harvester delivers runs the storage down to the
falling threshold, where the switch opens and the storage charges again.

The storage rail is specified from 0.8 to 1.3 V, and no shunt clamp is
built. The largest rail that the IP accepts without a clamp is therefore
1.3 V, below the 1.5 V rating of sg13_lv. With a light load the storage
rises above it, because the open-circuit output of the rectifier at -10 dBm
lies well above 1.3 V. At -10 dBm the extracted core still delivers 10.0 uA
into 1.3 V at tt and 11.3 uA at ss_cold (run S1), so the application must
draw at least 11.3 uA at 1.3 V, or limit the input power, to hold the rail.
The load rail in the benches carries 0.5 pF and 1 Mohm.

7. Model
========

aleth/model.py is a describing-function model of the match and the
rectifier. Its parameters come from short block simulations of the
extracted core at the corner in question, and the match is held in the
model as designed: C_a and C_n from their cap_cmim sizes with the kit's
density of 1.5 fF/um2 and 0.04 fF/um of perimeter, scaled by the corner's
capacitor setting, the rhigh return of 220.5 kohm, 5 fF of wiring on rfp
and on rfn, and the spiral's pi model. Because the match is never read from
the netlist, a slip in its schematic shows up as a difference between the
model and the transistor run.

7.1 Rectifier tables
--------------------

The core is driven by ideal bench sources on rfp and rfn with its output
held at V. A balanced drive of differential amplitude A carries the common
mode that the match gives, A(1/2 + m) on rfp and A(-1/2 + m) on rfn, where
the common-mode ratio m comes from a probe run of 160 RF cycles. A drive on
rfp alone would carry half its amplitude as common mode, which the core
does not rectify as it does the differential drive. The full runs last 640 RF
cycles, integrated trapezoidally at a 10 ps step, and average the last 40. Each gives the
fundamental currents into rfp and rfn and the output current, and the
mirrored drive gives the second column of the 2x2 admittance Y(A, V). The
tables of the sweeps skip the mirrored runs and take the second column from
the core's mirror symmetry, which held within 0.3% in output current and
1.3% in the real input currents at tt, -10 dBm and 1.0 V on the core with
replica-fed rails. The tables of the sweeps (run M2) were made on that core
and have not been run again on the present one, so the curves of section 5
and the figures of section 7.6 describe the earlier core.

Every gate rail of the core is set by a diode at a bias current from
rect_bias, whose reference runs between the pump tiles above the output and
below ground, so no node waits on leakage. The block runs start from the
rect bench's preset file, the stage nodes at their shares and the pump
tiles at steps of 0.82 of the preset's peak, which they scale with 0.681
of the drive, where the rect bench scales it with the source peak. The two
agree at tt, -10 dBm and 1.0 V, where the ratio was taken. The preset only
shortens the run.

7.2 Solution
------------

At an input power P the source peak is Vs = sqrt(8 R P) with R = 50 ohm.
The match is solved by nodal analysis over rf_in, rfp and rfn, with Y(A, V)
added at rfp and rfn, and the drive is the root of ``|vp - vn| = A``. The tables
are interpolated by piecewise cubic Hermite polynomials along A and then
along V, and a point outside them is an error. The model then gives

.. code-block:: text

   Iout = I(A, V)
   eff  = Iout V / (Vs^2 / 8R)
   Prect = Re(vp ip* + vn in*) / 2

7.3 Agreement
-------------

The command bench ``model`` of signoff/aleth.toml runs the block
simulations at V = 1.0 V and three drives from 0.275 to 0.325 V around the
operating point, with the second admittance column from the core's mirror
symmetry as in the sweeps, and the rect bench at -10 dBm into 1.0 V on the
same netlist. Its figures at tt are given in the following table (run M3).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Model
     - Transistors
     - Difference
   * - Output current into 1.0 V at -10 dBm
     - 13.90 uA
     - 13.49 uA
     - 3.0 %
   * - Differential drive, peak
     - 297.7 mV
     - 293.7 mV
     - 1.3 %
   * - Common mode, peak
     - 63.8 mV
     - 64.0 mV
     - -0.4 %
   * - RF power into the core
     - 41.8 uW
     - 41.7 uW
     - 0.2 %
   * - Efficiency
     - 13.90 %
     - 13.53 %
     - 2.7 %

The row model_iout holds the error of the output current below 10% at tt.
At the operating point the core loads the match with 874 uS and 758 fF
differentially. The planted fault match_ca_short detunes the transistors'
match while the model keeps the designed one, so the row fails under it.

7.4 Threshold spread
--------------------

The spread of the rising threshold is propagated from the kit's mismatch
parameters (threshold, current factor, width and length of every device)
through sensitivities that trip_sens takes from ramp runs, one device
parameter at a time. The propagated figures at tt are compared with two
draws of 30 mismatch samples of ramp_slow in the following table, the
first from run H2 (seeds 1 to 30) and the second from ``signoff sim
signoff/aleth.toml ramp_slow --corner tt --samples 30 --seed 2`` (seeds
20001 to 20030), both on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Model
     - First draw
     - Second draw
   * - Sigma of the rising threshold
     - 13.96 mV
     - 13.90 mV
     - 13.46 mV
   * - Mean
     - 1.1000 V
     - 1.1071 V
     - 1.0999 V
   * - Lowest and highest of 30
     - 1.0715, 1.1285 V
     - 1.0801, 1.1362 V
     - 1.0660, 1.1241 V

The reference contributes 13.4 mV of the sigma, the comparator 3.8 mV and
the rhigh divider 0.7 mV. The largest single terms are the thresholds of
the reference's MGS (7.5 mV) and MPS (4.4 mV). The first draw's mean lies
7.1 mV above the nominal threshold, 2.8 times its standard error, and the
second draw's lies 0.1 mV below it. Over all 60 samples the mean is
1.1035 V with a sigma of 14.0 mV, 1.9 standard errors above nominal, so no
shift of the mean is resolved. With the MOS mismatch parameters of the
kit's mismatch library set to zero and the resistors still drawn, the
decks of seeds 1 and 2 gave 1.1004 and 1.1000 V (ngspice by hand), so that
library's nominal devices agree with the typical ones.

Note that the kit draws the number of standard deviations of each rhigh
mismatch parameter (nsmm_rsh, nsmm_w, nsmm_l) as gauss(1, 1), about a mean
of one rather than zero. Over 300 draws this put a 0.5 by 20 um rhigh
1.2% above its typical value. The
divider's segments are nearly equal, so this moves the threshold by only
0.03 mV.

7.5 Chatter estimate
--------------------

ngspice's devices are silent in a transient, so chatter is estimated from
a .noise analysis of the divider and comparator at the static trip
(comp_noise, run H2) and is never a simulation. The rail-referred noise at
the comparator's first stage is 1475 uV rms from 1 Hz to 1 GHz. The rhigh
string contributes 36.6 uV rms of it, close to the 35 uV of kT/C on the
tap, which shows that the resistor model makes noise. With the later
stages as two poles at the measured decision delay (1.40 us), the noise
crosses zero at about 7.9 kHz. On ramps slower than about 140 V/s the
first stage is expected to toggle more than 0.01 extra times per pass
before the hysteresis engages. The 178 mV hysteresis is about 120 times
the rms noise, so a noise-driven opening of the switch after a closing is
estimated far below one event in the age of the universe (10^-3208 per second).

7.6 Charge-up and input-power sweeps
------------------------------------

Every figure of this section comes from the model's tables of the core
with replica-fed gate rails (run M2) and describes that core, not the
present one.

The model's output current and efficiency into 1.0 V are given for a few
input powers at the three corners in the following table (run M2). Every
point from -20 to 0 dBm in 1 dB steps into 0.8, 1.0 and 1.3 V is in the
record that ``make power-sweep`` writes. Six points at 0 and -1 dBm fail
there, because their drive lies above the table's 0.44 V.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Input power
     - Iout, tt
     - Efficiency
     - Iout, ss_cold
     - Efficiency
     - Iout, ff_hot
     - Efficiency
   * - -16 dBm
     - 0.97 uA
     - 3.9 %
     - 0.56 uA
     - 2.2 %
     - 0.36 uA
     - 1.4 %
   * - -14 dBm
     - 3.31 uA
     - 8.3 %
     - 2.30 uA
     - 5.8 %
     - 2.23 uA
     - 5.6 %
   * - -10 dBm
     - 14.68 uA
     - 14.7 %
     - 14.28 uA
     - 14.3 %
     - 9.27 uA
     - 9.3 %
   * - -6 dBm
     - 36.8 uA
     - 14.6 %
     - 40.2 uA
     - 16.0 %
     - 24.7 uA
     - 9.8 %
   * - -2 dBm
     - 73.1 uA
     - 11.6 %
     - 84.8 uA
     - 13.4 %
     - 52.2 uA
     - 8.3 %

The model gives 1 uA into 1.0 V at -15.9 dBm at tt, -15.3 dBm at ss_cold
and -15.2 dBm at ff_hot. Of the 45 block runs of each table, 12 failed at
tt, 10 at ss_cold and 11 at ff_hot. Most did not settle within 1% in 1280
RF cycles at 0.13 to 0.25 V of drive, and the others stopped with a time
step too small at 0.35 to 0.44 V into 0 and 0.4 V. A failed point narrows
its row, and the table spans it by interpolation.

The model is set beside the rectifier rows of run S0 in the following
table (``make compare``). The two share their state only at -10 dBm. The
rect bench scales the preset of its gate rails with the source peak and
the block runs with the drive (section 7.1), and the ratio of the bench's
preset to the drive falls from 0.76 at tt and -10 dBm to 0.67 at ss_cold
and -10 dBm, 0.55 at tt and -14 dBm and 0.52 at ss_cold and -14 dBm.

.. list-table::
   :header-rows: 1
   :widths: 22 16 22 20 20

   * - Row
     - Corner
     - Transistors
     - Model
     - Difference
   * - rect_m10
     - tt
     - 14.91 uA
     - 14.68 uA
     - 1.5 %
   * - rect_m10
     - ss_cold
     - 12.58 uA
     - 14.28 uA
     - 13.5 %
   * - rect_m10
     - ff_hot
     - 9.27 uA
     - 9.27 uA
     - 0.0 %
   * - rect_m14
     - tt
     - 2.24 uA
     - 3.31 uA
     - 47.9 %
   * - rect_m14
     - ss_cold
     - 0.49 uA
     - 2.30 uA
     - 372 %
   * - rect_m14
     - ff_hot
     - 2.53 uA
     - 2.23 uA
     - 11.8 %
   * - eff_0v8
     - tt
     - 13.6 %
     - 13.7 %
     - 0.5 %
   * - eff_1v3
     - tt
     - 13.8 %
     - 12.0 %
     - 12.6 %
   * - eff_1v3
     - ff_hot
     - 1.9 %
     - 5.6 %
     - 196 %

At -14 dBm the difference is the preset. With the rect bench's preset
scaled from the drive as the model scales it (run D1), the extracted core
gave 3.20 uA at tt, 3.5% from the model at the same drive of 213 mV, and
2.00 uA at ss_cold, where the bench's own preset gives 0.49 uA. Neither
preset is shown to be the steady state (section 9). Into 1.3 V at tt the
model's drive is 269.2 mV against 272.8 mV on transistors. A table with
the model bench's finer drives at 1.3 V gave the same 9.29 uA, so the
difference does not come from the interpolation. At ff_hot into 1.3 V the
rect bench itself had not settled (run S0).

The time from an empty rail to power-good is the integral of C dV over
Iout(V) less the monitor's current, from 0 V to the rising threshold, plus
the monitor's decision delay. Iout(V) comes from the tables at the input
power, and the monitor's parameters come from run H2 at the same corner.
The model's times are given in the following table (run M2).

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Storage
     - tt, -10 dBm
     - -14 dBm
     - ss_cold, -10 dBm
     - -14 dBm
     - ff_hot, -10 dBm
     - -14 dBm
   * - 20 pF
     - 2.6 us
     - 6.6 us
     - 2.9 us
     - 10.7 us
     - 2.5 us
     - 6.0 us
   * - 1 nF
     - 62 us
     - 0.26 ms
     - 74 us
     - 0.47 ms
     - 72 us
     - 0.25 ms
   * - 100 nF
     - 6.1 ms
     - 26 ms
     - 7.2 ms
     - 47 ms
     - 7.1 ms
     - 25 ms
   * - 1 uF
     - 61 ms
     - 0.26 s
     - 72 ms
     - 0.47 s
     - 71 ms
     - 0.25 s

These times assume that the gate rails sit at their preset at every rail
voltage, which the transistors do not reach during a charge-up shorter
than the rails' time constant of about 120 us, so the model's times are
lower bounds. Three runs of the whole circuit on 20 pF at tt and -10 dBm
show it. From every node at 0 V (run C1) the storage held 0.62 V after
10 us. With the gate rails preset and the stack at 0 V (run C2) it held
0.384 V after 2 us. From the preset for 0.8 V (run C2) it reached 1.018 V
after 0.5 us and stalled at 1.066 V after 1.5 us, below the 1.100 V
threshold, where the model gives 1.1 V after 0.40 us. The gate rails stay
where they were preset while the stages rise with the storage. Whether the
transistors meet the model for a charge-up long against 120 us was not
run, and the check stands in the pending list.

8. Inductor tool
================

aleth/inductor.py extracts the pi model of a spiral from a two-port
Touchstone file. It reads the file with scikit-rf, converts it to Y
parameters and applies the closed-form formulas of B. C. Kim,
Silicon-Based Integrated Inductors for Wireless Applications, Section
II(B), equations 3 and 4. Each substrate leg is the oxide capacitance in
series with the substrate resistance. The series branch (Ls, Rs and Cs) and
the two legs are solved by least squares over the band below a third of
the self-resonance, because a single frequency gives too few equations to
separate Cs from Ls. Q is -Im(y11)/Re(y11) (Section II(A) of the same
paper), and the self-resonance is the first frequency at which Q crosses
zero. A file that is garbled, cut short, not a two-port or without a
self-resonance in its sweep is rejected with one line naming the file and
the cause.

``make inductor`` runs ngspice's S-parameter analysis of the spiral model
(benches/spiral_sp.sp, 20 MHz to 40 GHz in 20 MHz steps) into
build/inductor/spiral.s2p and prints the extracted table with
``python -m aleth.inductor build/inductor/spiral.s2p``. The values
recovered from the specification's spiral are given in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Element
     - Extracted
     - Model value
     - Unit
   * - Ls
     - 7.1
     - 7.1
     - nH
   * - Rs
     - 6.3
     - 6.3
     - ohm
   * - Cs
     - 0.014
     - 0.014
     - pF
   * - Leg 1 oxide capacitance, substrate resistance
     - 0.15, 2.0
     - 0.15, 2.0
     - pF, kohm
   * - Leg 2 oxide capacitance, substrate resistance
     - 0.09, 2.7
     - 0.09, 2.7
     - pF, kohm
   * - Series Q (2 pi f Ls / Rs) at 2 GHz
     - 14.16
     - 14.16
     -
   * - Q of y11 at 2 GHz
     - 8.65
     - 8.65
     -
   * - Peak Q of y11
     - 8.78 at 2.36 GHz
     -
     -
   * - Self-resonance
     - 15.87
     - 15.87
     - GHz

Every element is recovered within 1e-6 of its value. The specification's
Q near 14 is the series Q. The Q of y11 is lower, because it is taken with
port 2 grounded and leg 1 loads port 1. The tests in tests/test_inductor.py
recover every value within 1%, swap the ports (the legs swap), recover a
second spiral of other values, and reject a garbled, a truncated, a one-port
and a band-limited file.

9. Verification
===============

ALETH is judged by the sign-off tool ``signoff`` in two configurations,
which CI runs whole on every change with ``make check``. Only a run whose
last line is ``SIGNOFF PASS`` is signed off. ``SIGNOFF OPEN`` means that
every failing item stands in signoff/pending with its reason. The
configurations are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 25 12 63

   * - Configuration
     - Kind
     - Content
   * - signoff/aleth.toml
     - models
     - every row of the specification at tt, ss_cold and ff_hot, the
       mismatch rows with 30 fixed-seed samples a corner, the project's
       own rows and goals, the model bench and two circuit faults
   * - signoff/rect_core.toml
     - analog
     - DRC of the drawn core in the kit's deck, LVS, the extracted netlist
       against the schematic, the row core_m10 on the extracted core, and
       the layout fault

Each planted fault is a patch that the sign-off applies to a copy of the
project. The faults are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Fault
     - Slip
     - Caught by
   * - hyst_gate_pg
     - the hysteresis PMOS of the divider is gated by pg instead of pgb
     - row hyst_ron
   * - match_ca_short
     - one side of C_a is typed a decade short, so C_a is 0.3 pF
     - row model_iout, because the model holds the match as designed
   * - plain_landing
     - the two plain stages of the drawn core lose the Metal5 strip that
       joins each feed landing to the bottom plate of C1 or C2
     - the comparison of the extracted netlist with the schematic, which
       the sign-off reports as an error and not as a failure (see below)

The crossed corners sf, fs, ss at 70 C and ff at 0 C run outside CI with
``make crossings`` (run S2). Every row passed there, and the figures are in
the README. The tests in tests/ run in CI with pytest. They cover the
netlists (kit devices only), the drawn core's isolboxes and the layout
fault, the rule measurement, the inductor tool and the model.

The items that are not met or cannot be judged yet stand in signoff/pending,
which ``make check`` prints. They are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Item
     - State
   * - rect_m10, core_m10
     - 11.71 uA at ff_hot against 12 uA (run S1), where the core turns
       28 % of the RF power that reaches it into output, against 32 % at
       tt
   * - eff_0v8
     - 11.0 % at ff_hot against 12 % (run S1)
   * - eff_1v3
     - 10.6 % at ff_hot against 12 % (run S1), settled
   * - rect_settled
     - input and output currents differ by up to 3.87 % at -14 dBm after
       800 RF cycles, while the pump tiles and rails still charge
   * - rect_core LVS
     - the sign-off tool cannot read the isolbox in the schematic; the
       extracted netlist matches the schematic and a test compares the
       isolboxes
   * - rect_core faults
     - the layout fault is caught as an error, which the tool's fault
       harness does not count; a test catches it
   * - storage_clamp
     - the shunt clamp of the storage rail is not built
   * - vref_supply_slope
     - the reference moves 28.6 mV from 0.8 to 1.3 V at tt, after three
       recorded attempts; biased cascodes cut it to 2.9 mV but left vref
       46 mV low
   * - rect_leak, rect_rf_off_drain
     - 920 to 1809 nA drawn from a held 1.3 V output 5 us after the RF
       stops, against 50 nA (run S1), because rect_bias still feeds the
       gate rails from the output with the RF off
   * - rect_settling_proof
     - with the pump tiles preset at 0.6 and 1.4 of the bench's steps,
       rect_m10 at ss_cold gives 13.08 and 15.13 uA and rect_m14 1.93 and
       3.31 uA after 800 RF cycles (run H5), so the figures at ss_cold are
       not proven steady
   * - ci_time
     - a whole CI run took 56 minutes and 268 processor-minutes on 8
       cores, most of it the rect, chain and model runs at the RF step,
       against 30 minutes and 180 processor-minutes aimed at
   * - charge_up_check, model_low_power
     - the model's tables were not run again on the mended core, and the
       whole circuit from an empty rail was run for 20 us, which
       ended before the reference's start-up flag releases the switch
       (run C3)
