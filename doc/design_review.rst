=============================
ALETH design review findings
=============================

The plan was reviewed before any circuit was drawn, twice, by readers who
had taken no part in it. The first review found DR1 to DR10 and the second
found SR1 to SR5. Each finding below gives the failing case, its severity,
the fix taken or the reason for none, and the run that covers it. Severity
is *blocking* where a binding row of the specification fails, *major* where
one is put at risk, and *minor* otherwise.
The few figures in the table come from ngspice runs of the schematic, or
of single kit devices for ``make device-char``, in the run named beside
them.

1. Findings
===========

The findings and their coverage are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR1
     - At 0.3 V of drive every rectifier device is in weak inversion, and a
       plain stage needs over 1 pF of input capacitance for 12 uA.
     - blocking
     - Threshold compensation in every stage, isolated NMOS with bulk on
       source. The NMOS and PMOS of one side carry 48 fF of gate
       capacitance at tt (``make device-char``), inside the 55 fF
       budget. Nine stages, after six, seven and eight were run.
     - ``make device-char``; bench rect at tt and ss_cold, -10 and -14 dBm.
   * - DR2
     - The match was solved for the wrong load and left out the stages'
       ground capacitance.
     - major
     - C_a and C_n solved with the rectifier as a three-terminal load, and
       a kit resistor from rfn to ground for DC.
     - Bench rect prints vd_mv and vcm_mv at every corner.
   * - DR3
     - The rectifier budget overstated the current, and efficiency cannot
       exceed V_out / (N V_d).
     - major
     - Budget rebased on a 45% share and a 35% rectifier. The 30% stretch
       row is not expected at nine stages either.
     - Bench rect prints eff_pct and vd_mv at every corner.
   * - DR4
     - An NMOS across the top segment, gated by pg, cannot conduct at the
       falling threshold.
     - blocking
     - PMOS with source and bulk on vstore, gated by pgb.
     - Bench hyst_switch (ron_pct, leak_pct); ramp_slow vhyst_v.
   * - DR5
     - An unswitched capacitive copy across a 13 Mohm divider delays the
       hysteresis by hundreds of microseconds.
     - major
     - Superseded by SR1: the capacitive divider no longer spans the
       switched segment.
     - Bench ramp_fed (10 kohm feed, 1 Mohm load, one closing);
       ramp_slow with 30 samples.
   * - DR6
     - Supply current at 1.2 V includes the 1 Mohm load, and a reference
       left at zero current or with its start-up leg on passes.
     - blocking
     - iq_na is supply current less v(vload)/1 Mohm after a ramp from 0 V.
       ref_start prints vref_mv and istart_na.
     - Bench monitor_iq; bench ref_start with the own bound on istart_na.
   * - DR7
     - A ramp that stops at the corner supply never reaches the threshold
       at ss_cold, and a preset above the static trip closes without RF.
     - blocking
     - Every ramp goes to 1.3 V. The chain measures the threshold on the
       1 ms ramp and repeats the run with RF off.
     - Bench chain (closings_rf_off held at zero).
   * - DR8
     - Corner and mismatch errors add linearly, and a threshold-based
       reference spends the whole budget on its own.
     - blocking
     - Linear budget, a reference whose corner shift cancels, threshold
       centred on the 1 ms ramp.
     - Bench ref_dc at every corner; ramp_slow with 30 samples.
   * - DR9
     - The stack reaches about 1.8 V open circuit, above the rail range.
     - minor
     - The chain prints the storage peak. The shunt clamp is the first
       addition after the specification is built.
     - Bench chain (vstore_peak_v). The clamp is listed as pending.
   * - DR10
     - The chain and rect run times were estimated, not measured.
     - major
     - The seconds per RF cycle of one tt chain run and one ss_cold rect
       run at -16 dBm are recorded in the README.
     - README, section on run time.
   * - SR1
     - After an opening, the capacitor of the shorted top segment holds
       0 V, so the tap does not step down and the switch recloses at the
       falling threshold.
     - blocking
     - Capacitive divider from vstore to tap to ground only, with a
       capacitor from pg to tap giving the same step both ways.
     - Bench ramp_reclose (second closing near vrise_v).
   * - SR2
     - A threshold-difference reference cancels at ss and ff but doubles
       its shift at sf and fs.
     - major
     - The reference is to be measured at sf and fs before its structure
       is kept. Not run yet.
     - Bench ref_dc at sf and fs, in the crossing run, which is listed as
       pending.
   * - SR3
     - The compensated gates stay forward biased with RF off and leak from
       the storage, and every rect row is at 1.0 V.
     - major
     - RF-off chain run holds the storage at the preset. Leakage and
       efficiency away from 1.0 V are measured.
     - Bench rect_leak; rect at 0.8 and 1.3 V.
   * - SR4
     - Two adjacent 20 ns windows cannot show a settling time constant of
       0.4 us, so an unsettled current can pass.
     - blocking
     - The rect bench also prints the current from ground into the first
       stage, which equals the output current only when settled.
     - Bench rect, row rect_settled (io_diff_pct). It showed that 400
       cycles overstated the tt current by 3%, so the bench runs 1200.
       At -14 dBm the row is still missed and listed as pending.
   * - SR5
     - A signed model error passes a lone maximum however low the model
       reads.
     - major
     - The model error is the absolute relative error.
     - The command bench model prints iout_err_pct as the absolute
       relative error, row model_iout. tests/test_model.py fails a model
       that reads 15% low and one that reads 15% high.

2. Review of the first circuit
==============================

The first complete circuit was read as netlists and run outside CI with
``signoff sim`` on the schematic. The findings RR1 to RR7 and their
coverage are listed in the following table. Figures come from the rect
bench on the schematic, 1200 RF cycles, output held at 1.0 V.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - RR1
     - At ss_cold and -14 dBm the core gave 0.16 uA, unsettled, because
       the gate bias came from the RF swing alone and fell with the drive.
     - blocking
     - The PMOS gate replica takes its source from the stage's low rail,
       so every PMOS gate carries one stage voltage of static forward bias
       on top of the RF-derived part. The schematic now gives 1.10 uA at
       ss_cold and -14 dBm, above the binding 1.0 uA but short of the
       1.3 uA aim after three recorded attempts (see the design
       failures).
     - Rows rect_m14 and rect_settled at every corner.
   * - RR2
     - 12.21 uA at ss_cold and -10 dBm left 1.8% of margin before the
       core was drawn.
     - major
     - The same fix gives 17.7 uA at ss_cold on the schematic. On the
       extracted core, with the match retuned for it, the figure is
       12.58 uA at ss_cold and 9.27 uA at ff_hot, which misses and is
       listed as pending.
     - Row rect_m10 on the extracted core at every corner.
   * - RR3
     - Fed through 10 kohm, the closing pulled the storage through its
       falling threshold at ff_hot and the switch closed twice.
     - major
     - The switch gate is driven by its own slow inverter with a 294 fF
       Miller capacitor, and the comparator's output device is 10 um
       long. ramp_fed closes once at every corner.
     - Row ramp_fed_closings at every corner.
   * - RR4
     - A 5 ps step cap sets the run time of rect and chain.
     - major
     - Step study of rect on the mended core: trapezoidal integration at
       10 ps stays within 0.35% of the finest step where gear at 5 ps
       lost up to 0.80%, in half the time. rect keeps 10 ps and the chain
       20 ps.
     - README, section on run time.
   * - RR5
     - ref_dc was declared but no row used it, so CI never ran it.
     - major
     - Row vref_corner holds the reference within 5% of its typical
       461.8 mV with the rail at 1.1 V.
     - Row vref_corner at every corner; the crossing run.
   * - RR6
     - The rect bench could not split the loss between match and
       rectifier.
     - minor
     - rect prints prect_uw, eff_match_pct and eff_rect_pct.
     - Bench rect at every corner.
   * - RR7
     - The stack preset was written in both rect and chain.
     - minor
     - One preset file, benches/rect_preset.inc, read by both benches with
       the core at the same hierarchy name. The stage count stands in it
       once.
     - Benches rect and chain. The chain at tt gave the same closing time
       with the shared file as with the old text.

3. Review of the changed rectifier stage
========================================

The PMOS gate replica of the stage was moved from the stage's high rail to
its low rail to close RR1. The changed stage was given to a reader who had
taken no part in it, after its first runs on the schematic, and was worked
through at the worst corners with the RF off and the storage at 0.8 and
1.3 V. The findings F1 to F4 are listed in the following table. The runs
named are ngspice runs of the schematic at ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - F1
     - rect_settled misses at ff_hot, -10 dBm (-1.15%) and at ss_cold,
       -14 dBm (+2.48%), and the ss_cold figure at -14 dBm moves with the
       preset (1.14 uA against 1.10 uA).
     - blocking
     - Not fixed. A longer run costs CI time that the chain needs. The row
       stands in the pending list with its figures.
     - Row rect_settled at every corner.
   * - F2
     - When the RF stops, the gate rails keep their RF-on offsets on about
       0.85 pF behind 300 kohm for about 100 us, so both devices of every
       stage conduct. From a held 1.3 V output the current is 29.9 uA after
       1 ns, 6.8 uA after 1 us and 49.5 nA after 100 us. A floating 20 pF
       storage falls from 1.3 V to 0.945 V within 10 us, against 1.143 V
       with the old stage.
     - major
     - Not fixed. A bleed of about 1.2 Mohm from each gate rail to its
       stage rail would clear the offset within 1 us, but it loads the
       replica by about 0.3 uA, which must first be run at ss_cold and
       -14 dBm. The drain after a loss of RF is listed as pending.
     - A hand deck that stops the RF after 300 cycles; no row yet.
   * - F3
     - At ff_hot, -10 dBm into 1.3 V the output still rose from 9.22 uA at
       1200 RF cycles to 11.07 uA at 2400, while io_diff_pct and settle_pct
       both read within 1%. The slow state draws no DC current from the
       ends of the stack, so the two figures cannot prove a steady state.
     - major
     - Not fixed. The eff_1v3 figure at ff_hot reads low, not high. The
       settling check is listed as pending.
     - Bench rect lengthened to 2400 cycles, by hand.
   * - F4
     - Figures quoted from runs with an older preset were mixed with runs
       of the committed bench.
     - minor
     - Every figure in the README and this document now names the run
       that made it.
     - README, section 1.


4. Review of the drawn core and the model
=========================================

The drawn and extracted core, the model, the inductor tool and the
datasheet were read by a reader who had taken no part in them, as
netlists, benches, the stage's generator and the design-failure notes,
and its figures were checked against the project's recorded runs. The
findings RR8 to RR16 are listed in the following table. Most of them rest
on one cause, the gate rails of the stage, whose replacement is not yet
found. The stages tried so far are recorded in doc/failures.rst.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - RR8
     - The gate rails are fed only by unloaded replica stages and settle
       on leakage, so every rectifier figure follows its preset: 10.5,
       17.4 and 23.2 uA at tt and -10 dBm, and 0.48, 2.00 and 3.67 uA at
       ss_cold and -14 dBm, from three presets, all read as settled.
     - blocking
     - Not fixed. Stages with the biasing resistors taken to stack nodes,
       with gates wired to neighbouring branch nodes, and with restored
       gates were tried on the schematic and reached at most 9.05 uA at
       tt against the 14 uA aim, so the present stage stays. ``make
       bracket`` now runs every rect row at ss_cold with the gate rails
       preset at 0.6 and 1.4 of the bench's offsets, and the two figures
       lie 67 to 182% apart (README, section 1.1).
     - ``make bracket``; pending rows rect_settling_proof and
       rect_settled.
   * - RR9
     - Charge-up stalls below the rising threshold, and after the RF stops
       the storage drains for about 100 us, which rect_leak's operating
       point did not show.
     - blocking
     - rect_leak is now a transient from the RF-on state into a held
       1.3 V output, with the RF stopped and the current read 1 us and
       5 us later: 2353, 420 and 8793 nA at tt, ss_cold and ff_hot after
       5 us, against 50 nA. The stage itself is not changed.
     - Row rect_leak at every corner; pending rows rect_rf_off_drain and
       charge_up_check.
   * - RR10
     - The PMOS carries one stage voltage plus the replica's output as
       static forward bias and conducts backwards at ff_hot: 9.27 uA
       against 12 uA.
     - blocking
     - Not fixed, with RR8.
     - Row rect_m10 at ff_hot, pending.
   * - RR11
     - At ss_cold and -14 dBm the core hardly conducts, and its biasing
       resistors and the rfn return take a large share of the 1.7 uW that
       reaches it.
     - blocking
     - Not fixed, with RR8.
     - Row rect_m14 at ss_cold, pending.
   * - RR12
     - The drawn core carries about 1.8 pF on each line and uses up the
       spiral's tuning range. C_n ended at the edge of its sweep.
     - major
     - Not fixed. The tile is redrawn with the new stage.
     - ``make layout``; the match's values.
   * - RR13
     - The inductor tool refuses a sweep that ends below self-resonance
       and sparse sweeps.
     - major
     - Not fixed. The tool is reworked after the stage.
     - tests/test_inductor.py.
   * - RR14
     - A whole CI run took 68 minutes and 320 processor-minutes, which a
       two-core machine cannot finish within 120 minutes.
     - major
     - Not fixed. It follows from the stage: a core that settles within a
       microsecond shortens rect and the chain.
     - README, section on run time; pending row ci_time.
   * - RR15
     - aleth/model.py is 1,006 lines and mixes the equations with deck
       writing, job pools and the sweeps.
     - minor
     - Not fixed. The model is split when its tables are rebuilt on the
       new core.
     - tests/test_model.py.
   * - RR16
     - Three leaf schematics are typed by Python writers, and match and
       vref have no wires.
     - minor
     - Not fixed. The stage's writer goes with the new stage, the others
       with the rework of the inductor tool and model.
     - ``make netlists``.

5. Review of the fixes for RR8 to RR16
======================================

The planned fixes were read by another reader who had taken no part in
them, against the specification, the plan, the stage and the design
failures. Its findings RR17 to RR21 are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - RR17
     - A static offset that stays on when the RF stops cannot meet both
       rect_leak and rect_m14. About 0.21 V is needed at ss_cold and
       -14 dBm, while a few millivolts at ff_hot and 1.3 V already exceed
       50 nA with the RF off.
     - blocking
     - Confirmed on the schematic: static offsets of 1.5 and 2 stage
       voltages gave at most 9.05 uA at tt and 3.85 uA at ss_cold, both
       at -10 dBm. Offsets restored from the drive collapse when the RF
       stops but gave at most 6.69 uA at tt. Later settled runs showed
       that an offset set by a diode of the main device's type at a fixed
       current serves all three corners with one setting, and that a PMOS
       blocker between the stack and the output stops the drain once the
       RF stops whatever the offset (section 6). The supply of the diode
       currents is not solved, so no structure is built yet.
     - doc/failures.rst; rows rect_m14 and rect_leak.
   * - RR18
     - A clamp that waits for the reference cannot act at 0 dBm, where
       20 pF rises about 5 V/us.
     - blocking
     - Not built. The clamp must act without the reference or any bias
       current.
     - Pending item storage_clamp.
   * - RR19
     - The chain, not rect, sets the CI time, because chain_closings needs
       2 us of RF at the step kept.
     - major
     - Not fixed. The chain's step study is repeated on the new core.
     - Pending row ci_time.
   * - RR20
     - The stage count must also be chosen at ss_cold, -10 dBm and 0.8 V,
       where seven stages gave 11.8% against 12%.
     - major
     - Not done. Seven, eight and nine stages were run only at tt with
       the stages tried, 7.94, 8.42 and 7.95 uA. With offsets that follow
       the threshold, balanced drive of 0.09 V a line at ss_cold into
       1.0 V gave 0.34 uA with eight stages, 5.11 uA with ten and
       9.75 uA with twelve, so the count is to be chosen above eight with
       the stages scaled to the spiral's tuning range.
     - Row eff_0v8, pending.
   * - RR21
     - A bias taken from a neighbouring stage has no neighbour at the ends
       of the stack.
     - major
     - In the stages tried, end cells restored the missing nodes above
       the top stage and below the bottom one from the lines. None of
       them is in the product. A bias that follows the threshold needs
       about 0.5 V beyond both ends of the stack at 0.8 V, which the two
       prototypes of section 6 took from small pumps beyond the ends.
       Both had more than one operating point.
     - doc/failures.rst.

6. Review of the proposed stage bias
====================================

The replica-fed gate rails are to be replaced by rails that follow the
threshold, with a blocker that stops the drain once the RF stops. The
proposal rests on hand runs of the schematic made on 2026-12-26 with a
balanced-drive copy of the rect deck (each line driven through 1 ohm,
output held, 400 or 800 RF cycles) and a copy of the rect_leak transient
with the same drive. They are recorded in doc/failures.rst. Its parts are
the following.

* Each gate rail is set by a diode-connected device of the main device's
  type at a fixed current, so that the offset follows the threshold of the
  corner. With ideal currents one setting gave 22.8, 19.2 and 14.8 uA into
  1.0 V at ss_cold, tt and ff_hot with 0.13 V a line, and no reversal into
  0.8 or 1.3 V, where every fixed share of the stage voltage failed at one
  end of the storage range. With 0.09 V a line the same setting drove
  eight stages backwards at ss_cold (RR25).
* The diode currents come from a pair of current mirrors supplied from
  beyond both ends of the stack, because a rail that follows the
  threshold sits about 0.35 V above its stage's low rail (NMOS) or 0.45 V
  below its high rail (PMOS), and eight stages hold 0.1 to 0.16 V each.
* A PMOS blocker between the top of the stack and the output, whose gate
  is pulled below ground by the RF and up to the output without it.
* Ten to twelve stages instead of eight, scaled to the spiral's tuning
  range, because eight stages give too little at 0.09 V a line.

The operating points and time constants of the prototypes are listed in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Point
     - Figure
     - Source
   * - ss_cold, 0.09 V a line (-14 dBm), 1.0 V, RF on, ideal rail
       currents
     - 0.34 uA with 8 stages, 5.11 uA with 10, 9.75 uA with 12
     - Schematic, hand runs
   * - Same point, 8 stages, mirrors supplied by pumps beyond the ends
     - -0.21 to 0.29 uA from four presets, still drifting after 800 RF
       cycles
     - Schematic, hand runs
   * - tt, 0.13 V a line, 1.0 V, RF on, 10 stages with end tiles
     - 12.6 to 12.8 uA from two presets, 0.53 and 1.41 uA from two others
     - Schematic, hand runs
   * - ff_hot, 1.3 V, 5 us after the RF stops, 10/0.28 um blocker with
       1.9 Mohm of pull-up
     - 2.88 nA (14.8 nA after 1 us)
     - Schematic, hand run of the transient
   * - Slowest time constant with the RF on
     - About 1 us for 28 nA a rail (C n Vt / I with 0.8 pF of gate
       couplers a rail)
     - Hand analysis
   * - Slowest time constant after the RF stops
     - Blocker gate 42 mV below the output 1 us after the RF stops at
       tt
     - Schematic, hand run of the transient

The proposal and the prototype netlists were then read by a reviewer who
had taken no part in them, who ran 16 simulations of the prototype of
eight stages with its end pumps and blocker on the schematic (balanced
drive, tt, ss_cold and ff_hot, one variant with the supplies beyond the
ends held by ideal sources as a diagnosis). Its findings RR22 to RR29 are
listed in the following table. None is fixed, because the structure is
not built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - RR22
     - The pumps beyond the ends cannot hold their outputs with the RF
       on. At ss_cold, -14 dBm and 1.0 V the supply below ground rose
       from -0.25 V to -0.044 V in 1 us and +0.042 V in 3 us, the
       reference fell from 47 to 5.9 nA and the output from 1.12 uA at
       0.1 us to 0.016 uA at 3 us. The same collapse came at -10 dBm
       (tt 13.0 to 1.72 uA in 3 us). The pump switches take their gate
       DC from stage rails referred to the ends of the stack, so in their
       off phase they see up to 0.49 V of drive and conduct backwards,
       and the clamp below ground is gated from the bottom stage's PMOS
       rail, which that supply feeds. With both supplies held by ideal
       sources, ss_cold into 0.8 V gave 28.2 uA, settled within 0.2 us.
     - blocking
     - Not fixed. Pump cells whose switches are biased from their own
       terminals, sized for 0.3 to 0.9 uA of rail load, are proposed.
     - Prototype runs of the review.
   * - RR23
     - The rails at the ends get no current. At ss_cold, 0.8 V and
       -10 dBm the PMOS rails of stages 1 to 6 carried -0.01 to 0.94 nA
       after 1 us, stage 1 held 5 mV and the output fell from 16.5 to
       6.3 uA, against 30.4 to 34.4 uA with ideal rails. At ff_hot and
       1.3 V the bottom PMOS rail carried 2.2 nA and the top NMOS rail
       had 62 mV of headroom.
     - blocking
     - Not fixed, with RR22. No other fix is obvious.
     - Prototype runs of the review; row eff_0v8.
   * - RR24
     - From an empty storage (every node at 0 V, 5 pF, RF on) the bias
       never comes up: -0.13 and -0.37 mV after 4 us at ss_cold, 16 mV
       after 2 us at tt, 0.257 V and falling at ff_hot. The reference
       needs about 1 V between the two supplies, and the unbiased stack
       reaches at most 0.26 V.
     - blocking
     - Not fixed. A start-up bias that does not depend on the pumps, for
       example a default offset from stack taps, is to be tried.
     - ``make chain-empty`` once the stage is built; pending item
       charge_up_check.
   * - RR25
     - The rail current that serves -10 dBm drives the core backwards at
       -14 dBm. At ss_cold, 0.09 V a line and 1.0 V, ideal rails of 1000
       and 300 nA gave -3.31 uA and 100 and 30 nA gave +0.94 uA, still
       rising. The mirrors' reference follows the voltage between the two
       supplies, so the offsets would rise once RR22 is fixed.
     - major
     - Not fixed. The rail current is to be set at -14 dBm first and
       checked at -10 dBm, with a reference that does not follow the
       supplies.
     - Row rect_m14 at ss_cold.
   * - RR26
     - With the RF off the isolated stack moves only on leakage for more
       than 10 us. At ff_hot and 1.3 V, 10 us after the RF stopped, the
       top of the stack was at 0.927 V and falling 7.8 mV/us and the
       supply below ground at +0.496 V and rising. The drain itself was
       12.1 uA after 20 to 40 ns, 0.993 uA after 1 us, 48.6 nA after
       2 us and 5.32 nA after 5 us, mostly through the blocker.
     - major
     - Not fixed. A defined DC path for the isolated stack would cost
       output current with the RF on.
     - Row rect_leak.
   * - RR27
     - The blocker's gate pull-up is slow and draws current with the RF
       on. With the 20/0.28 um blocker and 5.4 Mohm of pull-up (at 27 C)
       the gate reached 0.918 V 1 us after the RF stopped at ff_hot, a
       time constant of about 0.7 us, and about twice that is expected at
       ss_cold from the resistor's corner (not run). With the RF on it draws
       121 nA at ss_cold and 1.0 V, 12% of rect_m14, and 289 nA at ff_hot
       and 1.3 V.
     - major
     - Not fixed. A pull-up switched by the RF, or a smaller blocker, is
       proposed.
     - Rows rect_leak and rect_m14.
   * - RR28
     - The slowest time constant with the RF on is not bounded near 1 us.
       By hand, a mid-stack rail has about 0.95 us at ss_cold (29.5 nA)
       and 0.64 us at ff_hot (55 nA), but the starved rails have 16 to
       88 us or none. No RF-on run settled within 2 to 3 us, while with
       the supplies held the rails settled within 0.2 us.
     - major
     - Not fixed, with RR22 and RR23.
     - Row rect_settled and item rect_settling_proof.
   * - RR29
     - The mirror outputs differ from the reference by up to 7.7 times
       (9.9 nA against 76.6 nA in one rail at ss_cold and -10 dBm), and
       at ff_hot and 1.3 V the rails draw 0.91 uA in all against the
       0.45 uA budgeted.
     - minor
     - Not fixed. The cause is not isolated. Mirrors with matched drain
       voltages are proposed, to be checked once RR22 is fixed.
     - Prototype runs of the review.
   * - RR30
     - From the RF-off state the replica-fed gate rails start at rest; at
       ss_cold the chain missed power-good within 2 us.
     - blocking
     - Diode-set rails fed by rect_bias between pump tiles; auxiliary
       end-stage devices.
     - Rows chain_rest_pg, chain_rest_close, chain_rest_closings.
