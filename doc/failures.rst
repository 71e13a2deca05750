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
     - Superseded by the slow gate driver in the entries below.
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
     - Superseded by the PMOS replica on the low rail in the entries
       below.
   * - load_switch
     - Weak trip and pg inverters with a 150 fF Miller capacitor on the
       switch gate, driven from pgb, closed three times in ramp_fed at
       ff_hot (ngspice by hand, 10 kohm feed). The comparator's output
       stage drew about 6 uA while its input moved slowly and sagged the
       rail by about 60 mV before the switch turned on.
     - Comparator output device lengthened from 0.3 um to 10 um, so its
       crossbar current falls to about 1 uA.
   * - load_switch
     - A separate gate driver with the original comparator output closed
       once, but trip bounced once before it settled.
     - Same fix as above.
   * - load_switch
     - With 150 fF of Miller capacitance the closing drew 6.7 uA from the
       rail and sagged it by 67 mV.
     - Miller capacitor raised to 294 fF (14 um square). The sag is
       50 mV at tt and 54 mV at ff_hot (ngspice by hand), and ramp_fed
       closes once at every corner.
   * - monitor
     - After the divider was retrimmed, mismatch sample 3 of ramp_slow at
       ff_hot stopped with a time step too small at the opening edge, in
       a well diode of vref. The same deck passed with reltol 1e-5 or with
       a 50 ns step cap.
     - ramp_slow caps its step at 50 ns.
   * - rect_core
     - Both replica peak detectors referenced one stage over (NMOS replica
       on vhi, PMOS replica on vlo) drew 690 nA from a held 1.3 V output
       with the RF off at ff_hot (rect_leak), against the 50 nA row. At
       ss_cold and -14 dBm the current stayed at 0.14 uA, because the
       NMOS bias rail did not move from its preset within the run.
     - Rejected. Only the PMOS replica moved, in the entry below.
   * - rect_core
     - With only the PMOS replica referenced to the stage's low rail, the
       core gives 1.10 uA at ss_cold and -14 dBm into 1.0 V, settled to
       within 2.5% (3200 RF cycles by hand settle near 1.12 uA), against
       the aim of 1.3 uA. At -10 dBm it gives 20.9 uA at tt, 17.7 uA at
       ss_cold and 16.6 uA at ff_hot, and the RF-off leakage at ff_hot is
       42.7 nA.
     - Kept. The binding row of 1.0 uA is met on the schematic.
   * - rect_core
     - PMOS of 0.25 um instead of 0.13 um raised ss_cold at -14 dBm to
       1.53 uA but dropped ff_hot at -10 dBm to 10.3 uA. PMOS of 30 um
       gave 0.86 uA at ss_cold, -14 dBm and 8.6 uA at ff_hot, -10 dBm, and
       15 um gave 0.86 uA at ss_cold, -14 dBm.
     - 20 um at 0.13 um kept. The channel length trades the weak corner
       at -14 dBm directly against the strong corner at -10 dBm.
   * - rect_leak
     - At ss_cold the operating point of the held 1.3 V output did not
       converge with the new bias, so the row had no figure.
     - The bench steps the sources in 1000 steps (srcsteps).
   * - rect_core layout
     - A 3.1 um N-well around the PMOS let the DRC deck derive its own
       nBuLay, which notched that of the n-tap (NBL.a).
     - Well narrowed to 2.96 um.
   * - rect_core layout
     - Every Activ inside an isolbox needs 1.24 um of nBuLay around it
       (nmosi.b, nmosi.c).
     - Devices and ties moved inward.
   * - rect_core layout
     - The rhigh bodies were separate nodes in Magic's extraction, held
       by capacitors alone, so the operating point of the extracted core
       was singular and its current near zero. Magic gives each resistor's
       poly body a node of its own, while the kit model already carries
       the body to substrate capacitance.
     - The merge joins each body to vss and drops the repeated
       capacitance, and stops on any other node without a device.
   * - rect_core layout
     - The first drawing ran one Metal2 channel track per net across each
       330 um wide tile. The extraction put 435 fF on rfp, 465 fF on rfn,
       35 to 52 fF on every replica and bias node, and 112 fF on every
       stack node. The tank can absorb about 0.39 pF of rectifier
       capacitance, so the differential drive fell from 308 mV to 127 mV
       and the core gave -0.39 uA at tt and -10 dBm (extracted).
     - Redrawn as a 38.5 um tile with short local Metal2 rows, the feeds
       on TopMetal2 over their own capacitor columns and the rhigh folded
       beside their rows. The feeds fell to about 170 fF, the gate and
       branch nodes to 14 to 17 fF, and the core gave 4.63 uA at tt,
       3.16 uA at ss_cold and -2.32 uA at ff_hot (extracted, match of
       C_a 1.0 pF and C_n 0.7 pF). With every inner wiring capacitance
       halved, a hand run still gave only 10.4 uA at tt, because the
       bottom plate of each MIM alone puts 4 to 6 fF on its node.
   * - match
     - The match was solved for the schematic's estimated wire loads of 2
       and 5 fF. On the drawn core, whose feeds carry about 170 fF, only
       12% of the available power reached the core at tt.
     - C_a and C_n swept on the extracted core at tt with 600 RF cycles
       (C_a 1.0 to 4.0 pF, C_n 0.7 to 0.02 pF). The current rose as C_n
       fell, and C_a 3.0 pF with C_n 0.05 pF gave 14.9 uA at tt, 12.7 uA
       at ss_cold and 8.1 uA at ff_hot, still rising there. ff_hot stays
       short of the 12 uA row and is listed.
   * - rect_core layout
     - The folded rhigh read 102.5 um in Magic against 101 um in the
       schematic, because Magic counts 1.18 um for each bend.
     - Legs sized so that Magic reads 101 um. By the kit model's formula
       they are 99.0 and 99.5 um, 1.5 to 2% less resistance.
   * - rect_core layout
     - The rail jumper ran through a via on the vlo row, so the first
       extraction of the new tile merged every stage rail into one net.
     - The vlo row placed below the vhi row.
   * - rect_core layout
     - DRC found a Metal3 notch between short stub pads (M3.b), a
       TopMetal1 space at a top-plate connection (TM1.b), TopVia2 off the
       5 nm grid, and two rhigh 0.38 um apart against 0.42 um (Sal.b).
     - Each drawn apart or snapped to the grid.

   * - model
     - A drive on rfp alone, with rfn held, carries half its amplitude
       as common mode. At the same differential amplitude and preset the
       extracted core gave 9.2 uA against 17.4 uA for a balanced drive
       (tt, 1.0 V), so a table from one-sided drives could not predict the
       matched core.
     - Each block run drives rfp and rfn together with the common-mode
       ratio that the match gives, found by a short probe run, and the
       second admittance column comes from the mirrored drive.
   * - model
     - The gate rails of every stage are fed only by unloaded replica
       stages through 50 fF and move on nanoamperes, so no block run
       settles them. (An earlier text of this entry gave the 300 kohm
       gate resistors as 300 Mohm.) At tt
       and 0.27 V of balanced drive the core gave 10.5, 17.4 and 23.2 uA
       after 1200 RF cycles with the stack preset scaled to 0.60, 0.76 and
       0.90 of the drive.
     - The block runs preset the stack exactly as the rect bench does,
       from the drive, so the model and the bench describe the same
       state.
   * - model
     - A slip of C_a by 20% (40.0 um square) was planned as the circuit
       fault that the model must catch, but the match is flat there. The
       rect bench gave 14.61 uA at tt with it, 14.62 uA with the spiral's
       ports swapped and 15.01 uA with C_n 20% small, against 14.91 uA,
       all inside the 10% bound of the model row (extracted core, hand
       runs of the rect bench).
     - The planted fault types one side of C_a a decade short, which gave
       4.14 uA. A copy of C_a placed as C_n gave 0.52 uA.
   * - chain_empty
     - The whole circuit from an empty 20 pF rail at tt and -10 dBm ran at
       about 156 RF cycles a minute and reached only 0.62 V after 10 us
       (20,000 cycles), far slower than the settled core charges it. From
       empty, the gate rails start without their static forward bias and
       charge through their 120 us time constant.
     - Not fixed. The run was stopped at 10 us. The model's charge-up
       assumes settled gate rails and is a lower bound on the time from
       an empty rail, which the datasheet states.
   * - comp_noise
     - The first .noise bench assumed plots named noise1 and noise2, but
       ngspice numbers plots over the whole run, so no figure came out.
       The divider's share was then read from the integrated plot, whose
       per-device names end in a blank that no expression can reach, and
       came out zero.
     - Plots found by name, and each segment's spectrum integrated. The
       check that rejects a zero share caught the second fault.
   * - comp_noise
     - Noise taken at the comparator's output landed at a different point
       of its 0.5 mV switching window on every bisection, so the gain and
       slope did not repeat.
     - Noise taken at the first-stage output, with the later stages as
       two poles at the measured decision delay.
   * - trip_sens
     - Sensitivities from operating points found a false trip at 0.906 V,
       and sweeps that started near the trip left the reference in a
       wrong state. With .nodeset the reference still moved 0.45 mV
       between two runs that should agree.
     - Each sensitivity taken from a ramp run, with the 50 ns step cap of
       ramp_slow, because a 0.2 us cap stopped two runs with a time step
       too small in the reference's well diode.
   * - model
     - The first tables preset the stack from each input power and found
       each point's drive by short probe runs. In the grid the probe
       search swung back and forth, and at -7 to 0 dBm the large presets
       gave negative output currents.
     - The preset is fixed at 0.757 of the drive, the ratio of the rect
       bench's own preset at tt, -10 dBm and 1.0 V, and the tables are
       held at nodes of drive and output voltage.
   * - model
     - A grid up to 0.85 V of drive stopped with a time step too small at
       a PMOS gate rail at 0.42 V of drive and above into 0 V.
     - Drive capped at 0.44 V, which leaves 0 dBm into 1.0 and 1.3 V
       outside the table. At tt 11 of 45 points (0.13 to 0.19 V of drive)
       still did not settle within 1% after a rerun of 1280 RF cycles, and
       0.44 V into 0 V still stopped. Not fixed; the model's low-power
       figures are listed.
   * - model
     - The ff_hot grid ran on two jobs beside other runs and stopped at
       the 90-minute limit of its bench after 94 of 100 runs.
     - The bench's limit raised to 300 minutes. The ss_cold and ff_hot
       grids were rerun on four and three jobs with nothing else on those
       cores. 10 and 11 of their 45 points failed, and the sweeps hold all
       three corners.
   * - model
     - Into 1.3 V at tt and -10 dBm the model read 9.24 uA (12.0%) against
       10.57 uA (13.8%) from the rect bench, with the stack preset 0.2037
       against 0.200 V. A table at 1.3 V with the model bench's drives
       0.2 to 0.35 V in 25 mV steps (hand run of the block decks, one job)
       gave 9.29 uA, so the grid's spacing is not the cause. The model's
       drive is 269.2 mV against 272.8 mV on the transistors, and at
       272.8 mV the table gives 10.2 uA.
     - Not fixed. The model's error into 1.3 V stays listed.
   * - model
     - The model read 3.31 uA at tt, -14 dBm and 1.0 V against 2.24 uA
       from the rect bench. The bench presets the stack from the source
       peak (0.126 V at -14 dBm), the block runs from the drive
       (0.757 x 0.213 V = 0.162 V), and the two agree only at -10 dBm.
       With the rect bench's preset set to 0.162 V, the extracted core gave
       3.20 uA at a drive of 213.3 mV, against the model's 3.31 uA at
       213.4 mV (`signoff sim` of rect with ``--at preset_vrf=0.1616``).
     - The model is kept, and its low-power figures are given in its own
       preset state. At ss_cold and -14 dBm the same change of preset
       (0.126 to 0.184 V) moved the transistors from 0.49 to 2.00 uA, so
       the rect bench's figure there depends on a preset whose steady
       state is not proven.
   * - rect
     - A search for the steady gate-rail offsets at tt and -14 dBm (hand
       runs of the rect deck on the extracted core, stage 5, 1200 RF
       cycles from presets of 0.126 and 0.162 V) found every offset still
       moving the same way from both presets between 300 and 600 ns: the
       NMOS gate rail up by 1.6 and 0.8 mV, the PMOS gate rail down by 2.2
       and 2.3 mV, the upper replica down by 2.3 and 6.7 mV and the lower
       replica up by 4.3 and 8.6 mV. The drifts do not bracket a steady
       state, and the ratios between the offsets change with the power. At
       ss_cold, from presets of 0.126 and 0.184 V, the NMOS and PMOS gate
       rails moved by less than 0.4 mV over the same 300 ns, against
       offsets 70 mV apart, so a run of this length cannot tell which
       preset lies nearer the steady state.
     - Not fixed. A steady state needs a run of several 120 us time
       constants or a shooting method on the gate rails, and the rect
       bench keeps its preset from the source peak.
   * - chain_empty
     - With the rectifier's gate rails preset at their offsets and every
       stage at 0 V, the whole circuit at tt and -10 dBm held a 20 pF
       storage at 0.384 V after 1 and after 2 us. The stages rise with the
       storage while the gate rails, 120 us behind, stay where they were
       preset.
     - Not fixed, run stopped at 2 us. The check then started the storage,
       the stack and the gate rails at their preset for 0.8 V.
   * - chain_empty
     - From the preset for 0.8 V the storage rose to 1.018 V in 0.5 us,
       1.062 V in 1.0 us and 1.066 V in 1.5 us, and stalled below the
       1.100 V threshold. The model, with its gate rails settled at every
       rail voltage, gives 1.1 V in 0.40 us and power-good in 1.79 us from
       there.
     - Not fixed, run stopped at 1.5 us. The model's charge-up stands as a
       lower bound, and the datasheet gives these runs beside it. Whether
       the two meet for a charge-up long against the gate rails' time
       constant was not run.
   * - vref
     - With the drains of one device group held at a fixed rail in turn
       (hand runs of ref_dc at tt, an ideal source holding the drains as a
       diagnosis only), the followers MF1 to MF3 carry
       18.9 mV of the 28.6 mV supply slope and the drain of M4 (pg)
       8.9 mV, which raises the core current by 25% over the rail range.
       The PMOS copies and mirror drains carry less than 0.5 mV.
     - The attempts below aim at these two.
   * - vref
     - Followers four times longer (32u/16u, 32 fingers) and M3 and M4 at
       twice their length cut the slope only to 25.1 mV and raised vref by
       63 mV. Each stage still rises 6.8 mV, so the drain effect does not
       come from a short channel.
     - Rejected.
   * - vref
     - Cascodes on the follower drains, biased from a half-unit PMOS copy
       into a dense diode on s3, and a cascode on M4's drain gated from
       node a, cut the slope to 2.9 mV at tt, 1.4 mV at ss_cold and 6.0 mV
       at ff_hot (0.8 to 1.3 V), and the reference still started on 10 us
       and 1 ms ramps. But vref fell by 46 mV to 416 mV at tt and 398 mV at
       ff_hot, below the 438.7 mV minimum of vref_corner, and MF3 keeps only
       88 mV of drain-source voltage at ff_hot and 0.8 V.
     - Not taken. The stage densities must be resized to re-centre vref,
       and MF3 needs more headroom at ff_hot, before the divider is
       retrimmed.
   * - vref
     - Self-cascoded followers and M4 (an upper device 32 times sparser
       on the same gate) cut the slope only to 23.1 mV, because the short
       upper devices pass their drain effect down, and vref fell by 51 mV.
     - Rejected.
   * - rect_core
     - A bleed of kit rhigh from each stage's nbias to its low rail and
       from each pbias to its high rail, in all nine stages, was tried at
       1.2, 5 and 20 Mohm (27 C) on a copy of the extracted core (hand
       runs, the resistors not drawn). With the RF stopped after 400 RF
       cycles into a held 1.3 V at ff_hot, the reverse current 1 us later
       was 0.28, 3.5 and 10.8 uA against 13.1 uA without a bleed. At
       ss_cold, -14 dBm and 1.0 V the output fell from 0.487 uA to
       -0.032, 0.260 (still falling) and 0.400 uA. At ff_hot, -10 dBm and
       1.0 V it read 11.7, 12.4 and 9.3 uA against 9.27 uA, which more
       likely shows a faster settling from the preset than a gain.
     - Not taken. No fixed bleed clears the gate rails within 1 us and
       keeps the output at ss_cold and -14 dBm. A bleed switched on only
       when the RF stops was not tried.
   * - rect_core
     - Into 0.8 V at -10 dBm the nine-stage extracted core gives 10.6% at
       ss_cold and 11.0% at ff_hot against the 12% of eff_0v8. Hand runs
       of the rect decks on a copy of the extracted core with its top
       stages and their parasitics removed, the output taken from the last
       stage kept and the match unchanged, gave 11.8% and 12.5% with seven
       stages and 13.1% and 13.8% with eight. Eight stages also raised
       every -10 dBm figure: 17.05, 15.19 and 11.98 uA into 1.0 V (tt,
       ss_cold, ff_hot, against 14.91, 12.58 and 9.27 uA), 16.0% into
       0.8 V and 14.7% into 1.3 V at tt, and 16.1% into 1.3 V at ss_cold.
       At -14 dBm it gave 2.60, 0.72 and 2.62 uA, and at -16 dBm at ff_hot
       0.38 uA against 0.57 uA. At ff_hot into 1.3 V it read 3.2% and was
       still rising.
     - Not taken here, because the core is drawn. Eight stages, with the
       drawing, the stack preset and the match re-solved for it, are the
       next step for eff_0v8 and rect_m10.
   * - rect
     - At ff_hot, -10 dBm and 1.3 V the rect bench reads 1.9% after 1200
       RF cycles with the output still rising 7% in its last window. A
       hand run of the same deck for 3600 RF cycles read 5.98 uA (7.8%),
       settled within 0.64%, with the input and output currents 0.89%
       apart. For 3600 RF cycles a core of eight stages (as above) read
       8.3%, and the nine-stage core with its stack preset scaled from the
       drive (0.182 V instead of 0.200 V) read 8.96%, with the two
       currents 0.09% apart.
     - The row eff_1v3 stays unmet at ff_hot, and its figure in CI is an
       unsettled low bound.
   * - rect
     - At -14 dBm the input and output currents of the rect bench differ
       by -2.40, -1.63 and -2.95% at tt, ss_cold and ff_hot after 1200 RF
       cycles. Hand runs for 2400 RF cycles gave -1.26, -2.35 and -1.70%
       (2.22, 0.490 and 2.60 uA). With the stack preset scaled from the
       drive (run D1) they were -1.98% at tt and -0.67% at ss_cold, and
       with eight stages -2.06, -2.60 and -2.64%.
     - Not fixed. rect_settled stays unmet at -14 dBm.
   * - chain
     - The chain's RF-on run at tt with a 10 ps step instead of 5 ps took
       13.6 minutes against 26.3 minutes in the CI run beside other jobs,
       and moved power-good from 1.121 to 1.128 us (+0.63%) and the
       closing from 1.402 to 1.410 us (+0.55%), outside the 0.5% that the
       step study allows.
     - Rejected. The chain keeps 5 ps.
   * - rect_core stage
     - Replacement stages for the replica-fed gate rails were tried on the
       schematic with eight stages, in hand runs of a copy of the rect
       deck for 400 RF cycles at tt, -10 dBm into 1.0 V, with C_a and C_n
       swept (C_a 0.6 to 8.4 pF, C_n 0.01 to 2.2 pF) and the rfn return
       raised to about 200 kohm. In the first, every gate was wired
       directly to the opposite branch node of the neighbouring stage,
       above for the NMOS and below for the PMOS, with end cells that
       restore two nodes above the top stage and two below the bottom one.
       The best point gave 7.33 uA, with 29.4% of the available power
       reaching the core and 24.9% of that reaching the output. A branch
       node is clamped to its stage's rails, so it swings by about one
       stage voltage plus the devices' drop, and a gate taken from it
       never turns off. With a first end cell, whose clamps were gated by
       the top stage's own branch nodes, the top stage ran at -0.12 V.
     - Rejected. The gates need the full line swing through their own
       coupling capacitors.
   * - rect_core stage
     - Gates coupled from the lines as now, with each gate's 300 kohm
       biasing resistor taken to a node of the stack instead of a replica
       rail: to the neighbouring stage's branch node of the same phase
       (1.5 stage voltages of offset) or to the next stack node (2 stage
       voltages), the top stage's NMOS gates restored to their own low
       rail so that they collapse when the RF stops. Same runs as above.
       The best points gave 8.42 uA (1.5 stage voltages, 25.8% to the
       core, 32.7% of it out) and 9.05 uA (2 stage voltages, 32.7% and
       27.7%), and 3.85 uA at ss_cold and -10 dBm. Seven and nine stages
       gave 7.94 and 7.95 uA, PMOS of 10 and 40 um 4.82 and 7.38 uA, and
       offsets of two and three stage voltages, in either order, at most
       5.34 uA over the part of the C_n sweep that ran.
     - Rejected. No static share of the stage voltage reached half of
       the 14 uA aim at tt.
   * - rect_core stage
     - Every gate restored by a cross-coupled pair of small devices that
       clamps its low (NMOS) or high (PMOS) peak to a rail, with a
       2.7 Mohm rhigh bleed to that rail, so that the offset follows the
       drive and collapses within about 1 us of the RF stopping. Clamped
       to the stage's own rails the best point gave 2.04 uA (7.2% of the
       core's power out). Clamped one stage over (NMOS gates to the high
       rail, PMOS gates to the low rail, the top stage's NMOS to its own
       low rail as the RF-off block) it gave 6.69 uA, with 39.0% reaching
       the core and only 17.2% of that reaching the output. Adding 0.8 or
       1.4 pF from each line to ground, as the drawn core does, lowered
       it to 0.97 and 0.06 uA.
     - Rejected in this form. The core takes up to 49% of the available
       power in these runs but turns at most 40% of it into output, and
       the loss was not located: the drain currents of stage 4 swing by
       about 25 uA each way, mostly through the gate-drain capacitance,
       which hides the conduction.
   * - rect_core stage
     - The present stage's schematic with the present match, in the
       committed rect bench (`signoff sim` with ``--schematic`` at tt,
       -10 dBm, 1.0 V, 1200 RF cycles), gives -7.10 uA with 187 mV of
       drive and 172 mV of common mode. The match is tuned for the drawn
       core's 1.8 pF on each line, so a stage on the schematic cannot be
       judged with it, and every sweep above also tuned the match.
     - The next stage is to be characterised alone, in a short stack
       driven by a balanced source, before the match is solved for it.
   * - rect_core stage
     - To judge stages apart from the match, eight-stage cores were driven
       by balanced sources of 0.13 V a line (0.26 V across), each through
       1 ohm, into 1.0 V at tt for 400 RF cycles (hand runs, schematic). In
       these diagnosis runs the nodes missing beyond the ends of the stack
       were held by ideal sources. The present stage with its preset gave
       13.43 uA for 29.25 uW (45.9%). Biasing resistors taken to stack
       nodes gave, for NMOS and PMOS offsets in stage voltages, 5.72 uA
       (2 and 2), 8.70 (2 and 2.5), 11.09 (2 and 3), 8.10 (2.5 and 2.5),
       6.35 (1.5 and 3), 13.02 (3 and 3) and 13.20 uA for 27.69 uW (2.5 and
       3, 47.7%, still rising). The last gave 13.99 uA at ff_hot into
       1.0 V but -30.8 uA into 1.3 V, 3.83 uA at ss_cold (still rising), and
       -0.46 uA at ss_cold with 0.09 V a line. The restored gates gave
       -0.12 uA (own rails) and 0.36 uA, still falling (one stage over).
     - An offset of 0.31 V on the NMOS and 0.38 V on the PMOS serves at tt,
       which is about what the present stage's preset gives. As a share of
       the stage voltage it grows 30% from 1.0 to 1.3 V and drives the core
       backwards, and it is too weak at ss_cold. Left on without RF it
       leaves both devices of every branch conducting. The offset must
       follow the threshold and the drive, as the design review's RR17
       states. The restorers fail because their clamp pair sees only
       twice the gate swing, about 0.24 V at tt, at the moment that it
       clamps.
   * - rect_core stage
     - The present stage's replicas made self-compensating, each replica
       gate coupled from the line and biased through 300 kohm from the
       replica's own rail, with a 1.6 Mohm rhigh bleed on each gate rail
       for a time constant near 1.5 us. Balanced drive as above, 800 RF
       cycles, presets at 0.5 and 1.5 of the bench's. At tt the output
       fell from 26.6 to 16.4 uA from the high preset and stayed near
       2.4 uA from the low one. At ss_cold with 0.09 V a line it fell from
       0.60 to 0.32 uA and stayed at 0.006 uA.
     - Rejected. The replicas cannot hold the offset against a bleed that
       clears it within a microsecond or two, so the steady state lies
       near the low preset.
   * - rect_core stage
     - The present replicas made eight times wider (8 um NMOS, 16 um
       PMOS) with 216 fF couplers, and a 1.1 Mohm rhigh bleed on each gate
       rail. Balanced drive and presets as above. At tt the output fell
       from 27.6 to 15.9 uA from the high preset and from 2.49 to 1.65 uA
       from the low one, and at ss_cold with 0.09 V a line from 0.58 to
       0.22 uA and from 0.015 to 0.006 uA, all still falling after 800 RF
       cycles.
     - Rejected. A cross-coupled replica without compensation of its own
       supplies far less than the 0.2 uA that such a bleed draws at the
       offsets that the stage needs.
   * - rect_core stage
     - To size the offset that a new bias must give, the gate resistors
       of an eight-stage core were taken to fixed offsets above each
       stage's low rail (NMOS) and below its high rail (PMOS), held by
       ideal sources in these diagnosis runs only. Balanced drive of
       0.13 V a line into 1.0 V, 400 RF cycles (hand runs, schematic). The
       best of the nine pairs of 0.15, 0.25 and 0.35 V gave 11.57 uA at tt
       (0.25 V NMOS, 0.35 V PMOS, 55% of the core's power out), 15.54 uA
       at ff_hot with the same pair (37%), and 3.75 uA at ss_cold (0.35 V
       on both, 46%). At every corner the PMOS offset counted most: with
       0.15 V on the PMOS no NMOS offset gave more than 1.26 uA at tt and
       every NMOS offset reversed the output at ss_cold.
       In the same kind of run, PMOS offsets of 0.45 and 0.55 V gave at tt
       18.96 uA (0.35 and 0.45 V, 48%) and 20.28 uA (0.35 and 0.55 V), at
       ss_cold 14.59 uA (0.35 and 0.55 V, 62%) and 2.26 uA with 0.09 V a
       line, but at ff_hot 12.78 uA and falling (0.25 and 0.45 V, 19%). At
       ff_hot into 1.3 V the pair of 0.25 and 0.35 V gave only 2.75 uA,
       and every larger pair reversed the output (down to -13.39 uA).
     - Superseded by the settled runs below. These runs started every
       gate from the stack preset of the present stage, two stage voltages
       above or at its rail, and had not settled after 400 RF cycles. The
       same deck at tt with 0.418 and 0.468 V read 9.75 uA after 200 RF
       cycles and 5.32 uA after 800, still falling.
   * - rect_core stage
     - The offset maps were run again so that every run starts at its own
       steady state. In a copy of the balanced-drive deck (0.13 V a line,
       eight stages, 400 RF cycles, hand runs of the schematic) each gate
       resistor was taken to an ideal source a fixed share of the held
       output above its stage's low rail (NMOS) or below its high rail
       (PMOS), and the operating point placed the gates there. The output
       moved by at most 7% over the last 100 RF cycles where it exceeded
       2 uA, against about 10% in the run above. At 1.0 V the best
       shares gave 17.7 uA at tt (3 and 3 stage voltages), 14.2 uA at
       ff_hot (2 and 3) and 20.8 uA at ss_cold (3 and 4, the largest
       tried). At 1.3 V the smallest shares gave only 5.1 uA at tt and
       3.7 uA at ff_hot, and larger ones drove the core backwards, down to
       -57.8 and -116 uA. At 0.8 V ss_cold wanted more than the largest
       share (14.7 uA). A share of the stage voltage grows with the output
       and does not follow the threshold.
     - Rejected as the stage's bias, whatever the share.
   * - rect_core stage
     - In the same deck each gate rail was set by a diode-connected device
       of the main device's type (NMOS 0.5/0.5 um, PMOS 0.5/0.13 um) with a
       fixed current from an ideal source that returns to the stage's own
       rail, a diagnosis of a bias that follows the threshold. One setting,
       1000 nA in the NMOS diode and 300 nA in the PMOS diode, gave offsets
       of 0.42 and 0.51 V at ss_cold, 0.34 and 0.41 V at tt and 0.26 and
       0.30 V at ff_hot, and 22.8, 19.2 and 14.8 uA into 1.0 V, 34.4, 29.3
       and 23.1 uA into 0.8 V and 7.25, 5.67 and 3.74 uA into 1.3 V, with
       no reversal anywhere, each within 2.5% over its last 100 RF
       cycles. The 1.3 V figures are low because 0.13 V a line is near the
       limit of eight stages at 0.16 V each.
     - Kept as the aim of the new bias. A rail set this way carries the
       DC charge of its two gate couplers, about 0.8 pF, so it settles
       with a time constant of C n Vt / I: about 1 us needs about 28 nA
       a rail, 0.45 uA for 16 rails against 1.3 uA of output at
       -14 dBm. Its current needs a node about 0.5 V beyond each rail,
       which the stack gives only in the middle (with eight stages at
       0.8 V, not for the top three NMOS rails nor the bottom four PMOS
       rails).
   * - rect_core stage
     - A prototype of that bias (hand runs of the schematic, balanced
       drive at tt into 1.0 V): each NMOS rail fed by a PMOS mirror output
       from a small pump above the stack, each PMOS rail sunk by an NMOS
       mirror output into a small pump below ground, both pumps switched
       by the gates of the end stages, one reference between them through
       a 100 um PMOS. From four presets of the two pumps the output read
       6.26 to 14.6 uA after 800 RF cycles and was still moving by 0.6 to
       5.3% a 100 cycles, the pump below ground reached only -0.04 to
       -0.11 V and the reference ran at 19 to 53 nA. The bottom stage's
       PMOS rail, which switches that pump, starves with it.
     - Rejected in this form. The end pumps and the bottom stage bias
       each other, and the rails at tens of nanoamperes move on
       microseconds.
   * - rect_core stage
     - A PMOS blocker (20/0.28 um, two fingers) between the top of the
       stack and the output, its gate pulled below ground by a small pump
       with the RF and up to the output by 5.4 Mohm of rhigh without it,
       in the same prototype. In a balanced-drive copy of the rect_leak
       transient (400 RF cycles into a held 1.3 V, then a 4-cycle edge)
       the drain was 993 nA 1 us after the RF stopped and 2.1 nA after
       5 us at tt, 1160 nA and 5.7 nA at ff_hot. With the RF on it
       dropped 2 to 4 mV. Alone, the PMOS leaks 4.6 nA at ff_hot with
       1.3 V across it, against 53 nA for one 6/0.5 um NMOS of the stack.
     - Kept as the way to stop the drain when the RF stops, whatever the
       bias. With a 10/0.28 um blocker and 1.9 Mohm of pull-up the drain
       was 17.9 nA after 1 us and 0.51 nA after 5 us at tt, 14.8 and
       2.88 nA at ff_hot, but the pull-up then draws about 0.7 uA from
       the pump with the RF on (1.3 V across 1.9 Mohm), and the output
       into 1.3 V fell from 5.02 to 4.57 uA at tt. A pull-up that draws nothing with the RF on is
       not yet designed.
   * - rect_core stage
     - At -14 dBm the drive is smaller than the runs above assumed. At
       ss_cold with 0.09 V a line into 1.0 V (the same diagnosis decks),
       eight stages gave at most 0.34 uA with offsets that follow the
       threshold, and the tap shares tried gave -0.61 uA at best. Larger
       offsets drove the core backwards. With the same stage and the
       same bias, ten stages gave 5.11 uA and twelve stages 9.75 uA, and
       15.6 and 24.2 uA with 0.11 V a line. The prototype above, with its
       end pumps, gave -0.21 to 0.29 uA there from four presets and was
       still drifting after 800 RF cycles.
     - The stage count is to be chosen at this point, with the devices
       and couplers of each stage scaled so that the lines keep the
       capacitance that the spiral can tune. Seven and eight stages, as
       RR20 proposed, are too few for the bias that follows the threshold.
   * - rect_core stage
     - The end pumps made of the stage itself: ten stages at 0.8 of the
       present size, two tiles at 0.3 of it stacked below ground for the
       mirrors' low supply and two above the top of the stack for their
       high supply, every tile biased from the same mirrors, and the
       blocker's gate pulled down by a detector on the lowest tiles (hand
       runs of the schematic, balanced drive of 0.13 V a line at tt into
       1.0 V, 800 RF cycles). From the supplies preset 0.2 V beyond the
       ends the output read 12.8 and 12.6 uA, still falling by 1% and 6% a
       100 RF cycles. From 0.6 V below ground it collapsed to 0.53 and
       1.41 uA, with the blocker's gate only 0.27 to 0.30 V below the
       stack and 0.18 to 0.20 V dropped across it.
     - Rejected in this form. The circuit has more than one operating
       point, and the blocker's drive depends on the bias of the tiles
       that it borrows from.
   * - chain
     - From the RF-off state, with only the storage, pg, pgb and the stage
       nodes preset (rows chain_rest_pg, chain_rest_close and
       chain_rest_closings, ``signoff sim`` of the chain on the extracted
       core of the replica-fed stage, 2026-12-27), power-good did not
       assert within the 2 us run at ss_cold. It took 1.648 us at tt and
       1.024 us at ff_hot, and the switch closed at 1.941 and 1.275 us.
       The gate rails of that stage were fed only by unloaded replica
       stages through 50 fF couplers, so they started at rest and moved on
       nanoamperes. The earlier chain runs had started them at the RF-on
       offsets of the stack preset, a state that no run showed the circuit
       reaching.
     - The stage's gate bias was replaced (next entry). The chain bench
       now presets only the storage, pg, pgb and the stage nodes, and every
       other node starts at its operating point with the RF off. From that
       start the mended core's whole circuit asserted power-good at 1.310,
       1.346 and 1.083 us and closed once at 1.577, 1.667 and 1.331 us at
       tt, ss_cold and ff_hot (CI run of 2026-12-27, extracted core).
   * - rect_core stage
     - The stage that replaced it, run as a reference netlist of the core
       without wiring behind the match (C_a 1.2 pF, C_n 0.8 pF), from a
       preset of the stage and pump nodes (hand runs, schematic). Every
       gate rail is set by a diode of the main device's type (NMOS
       0.5/0.5 um above the stage's low rail, PMOS 0.5/0.13 um below its
       high rail) at about 25 nA from rect_bias. The reference of
       rect_bias, about 50 nA through 20 Mohm of rhigh, runs between two
       all-PMOS pump tiles above the output and two all-NMOS pump tiles
       below ground, which are CCDD stages themselves and so follow the
       drive. Stages 1 to 4 carry an auxiliary NMOS peak device and stages
       7 to 9 an auxiliary PMOS clamp, whose gates are biased from the
       neighbouring stage's rail, so that the stack conducts before its
       own rails are up. Into 1.0 V it gave 17.9, 18.9 and 15.4 uA at tt,
       ss_cold and ff_hot at -10 dBm, 4.2, 4.1 and 3.0 uA at -14 dBm and
       1.03, 0.96 and 0.16 uA at -16 dBm.
     - Kept as the stage of the core, in the cells ccdd_stage,
       ccdd_stage_lo, ccdd_stage_hi, ccdd_ext_hi, ccdd_ext_lo and
       rect_bias, and drawn.
   * - rect_core stage
     - Presets of the pump tiles at 0.6 and 1.4 of the bench's converged
       within about 1 us at ff_hot and -10 dBm, but at ss_cold and
       -14 dBm the two runs were still apart after several microseconds
       (hand runs, schematic). There the pump below ground is weak, the
       PMOS rail of stage 1 is starved and stage 1 held about 26 mV. A
       third pump tile below ground, wider pump tiles and 10 Mohm instead
       of 20 Mohm in the reference of rect_bias did not remove the slow
       part.
     - Not fixed. The bracketing runs of ``make bracket`` at ss_cold stay
       outside CI, and rect_settling_proof stays open.
   * - match
     - On the drawn core each line carries 144 fF to ground and about
       110 fF to the core's inner nodes (``make layout``). With the match
       solved on the schematic (C_a 1.2 pF, C_n 0.8 pF, 200 kohm return)
       the extracted core gave 4.57 uA at tt, -10 dBm and 1.0 V. A sweep
       of C_a from 0.6 to 3.0 pF and C_n from 0.05 to 0.8 pF in copies of
       the rect deck of 600 RF cycles (hand runs, extracted core) peaked at
       C_a 3.0 pF and C_n 0.05 pF with 13.45 uA, 41.8% of the available
       power reaching the core. With the rhigh return of 22 kohm at those
       values, the input and output currents of the same deck were still
       1.6% apart after 800 RF cycles, against 0.1% after 600 with
       200 kohm.
     - C_a 3.0 pF and C_n 0.05 pF, with the return raised to 200 kohm
       (rhigh of 68 um).
   * - rect_core stage
     - The mended core, drawn and extracted, behind the re-solved match, in
       copies of the rect deck with window measures added (800 RF cycles,
       hand runs, 2026-12-27): 13.47, 14.68 and 11.70 uA into 1.0 V at tt,
       ss_cold and ff_hot at -10 dBm, 2.63, 2.73 and 1.77 uA at -14 dBm,
       12.3, 13.2 and 11.0% into 0.8 V and 13.0, 14.6 and 10.6% into
       1.3 V. At ff_hot 41% of the available power reaches the core, as at
       tt, but the core turns only 28% of it into output, against 32% at
       tt. With the RF stopped the rect_leak transient still reads 920 to
       1808 nA after 5 us, because rect_bias keeps feeding the rails from
       the output.
     - rect_m14 is met at every corner. rect_m10, eff_0v8 and eff_1v3 stay
       unmet at ff_hot and rect_leak at every corner.
   * - rect_core stage
     - The bracketing runs of ``make bracket`` on the extracted mended core
       at ss_cold (pump tiles preset at 0.6 and 1.4 of the bench's steps,
       800 RF cycles, 2026-12-27) gave 13.08 and 15.13 uA at -10 dBm and
       1.93 and 3.31 uA at -14 dBm, each read as settled by rect_settle.
       Copies of the -10 dBm pair run for 2400 RF cycles (hand runs) read
       14.02 and 14.77 uA, the gap shrinking with a time constant of about
       0.8 us.
     - Not fixed. The ss_cold figures stand between their bracket's ends,
       and rect_settling_proof stays open.
   * - CI
     - The whole ``.ci/run`` of the mended core did not finish within the
       7200 s that CI allows. Its RF benches integrated with gear at a
       5 ps step, whose numerical damping in the match's resonance held
       rect on the extracted core 0.30% under the finest step at tt and
       0.80% under at ss_cold and -14 dBm; the three chain runs took more than 60
       processor-minutes a corner, ramp_slow's 93 runs 111 and rect_leak's
       PWL burst, with a breakpoint every 10 ps, as much as an 800-cycle
       rect run.
     - Trapezoidal integration at 10 ps for rect, rect_leak and the model's
       block runs and at 20 ps for the chain, the burst of rect_leak from a
       behavioural source, ramp_slow at a 0.5 us cap and the model bench
       at three drives (README section 4). ci_time stays open.
   * - monitor
     - With ramp_slow's step cap raised from 50 ns to 0.5 us, mismatch
       sample 13 at ff_hot stopped with a time step too small in an
       isolbox diode of vref at the opening edge, and with 0.2 us sample 4
       at tt at the closing edge (signoff sim of the 93 runs, 2026-12-28).
     - reltol 1e-5 in ramp_slow, with which both samples and all 93 runs
       finish at the 0.5 us cap.
   * - rect_core stage
     - From an empty 20 pF rail the whole circuit at ss_cold and -10 dBm
       reached only 0.224 V in 10 us (chain_empty by ``signoff sim``,
       extracted core, 2026-12-28). Copies of the rect deck with the
       output held and only the stage nodes preset (hand runs, extracted
       core, 1 us) gave 0.61, 0.97, 1.71 and 3.81 uA at ss_cold into 0,
       0.1, 0.25 and 0.5 V, and 3.37 and 3.87 uA at tt into 0 and 0.25 V,
       against 14.69 and 13.49 uA into 1.0 V. The reference of rect_bias
       runs between the pump tiles above the output and below ground,
       whose own gate rails come from that reference: with the output
       at 0 V the top tile stood 0.07 V above it and the bottom tile
       0.09 V below ground at ss_cold after 1 us, too little for the two
       diodes of the reference, and the rails of stages 1 and 9 stood
       within 40 mV of ground. With the output at 0.5 V the rail of
       stage 1 gave its NMOS 0.11 V and that of stage 9 its PMOS 0.31 V.
     - Not fixed. The monitor draws at most 2.3 nA below 0.2 V, so the
       slow start is the core's. charge_up_check stays open.
