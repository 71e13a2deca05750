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
     - The model bench, not built yet.
