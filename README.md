# ALETH

ALETH is a 2 GHz RF energy-harvesting front end on IHP SG13G2. RF from a
50 ohm source passes a lumped matching network into a cross-coupled
differential-drive (CCDD) rectifier, which charges the storage node. A
monitor of about 50 nA watches the storage. Power-good asserts and a PMOS
switch connects the load rail once the storage passes its rising threshold,
and the switch opens again below the falling threshold. Every block is
sg13_lv MOS with the kit's capacitors and resistors. The matching inductor
is a bench model of an on-chip spiral.

```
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
```

## 1. Results

The rectifier core is drawn (doc/rect_core_layout.png) and every figure of
the rectifier below comes from its extracted netlist: Magic's capacitance
extraction of the layout, merged with the isolboxes by `make layout`. The
monitor, the match and the reference are schematics with the kit's junction
areas and estimated wire loads. Every figure was simulated by `signoff run
signoff/aleth.toml` on a fresh clone on 2026-12-28 unless its note says
otherwise, with the RF benches integrated trapezoidally (section 4). The corners are tt
(1.2 V, 27 C), ss_cold (0.8 V, 0 C) and ff_hot (1.3 V, 70 C). Figures that
miss a limit are listed in signoff/pending. The datasheet,
doc/datasheet.rst, describes the IP for its user, with its curves, the
harvester model and the inductor tool.

The specification's rows are given first, with the figure of each corner.

| Row                          | Condition                         | Limit          | tt               | ss_cold          | ff_hot           | View      | Bench      |
| ---------------------------- | --------------------------------- | -------------- | ---------------- | ---------------- | ---------------- | --------- | ---------- |
| rect_m10                     | -10 dBm into 1.0 V                | >= 12 uA       | 13.49 uA         | 14.69 uA         | 11.71 uA         | extracted | rect       |
| rect_m14                     | -14 dBm into 1.0 V                | >= 1.0 uA      | 2.64 uA          | 2.74 uA          | 1.78 uA          | extracted | rect       |
| eff_m10 (stretch)            | -10 dBm into 1.0 V, tt            | >= 30 %        | 13.5 %           |                  |                  | extracted | rect       |
| rect_m16 (stretch)           | -16 dBm into 1.0 V                | >= 1.0 uA      | 0.31 uA          | 0.46 uA          | -0.33 uA         | extracted | rect       |
| monitor_iq                   | 1.2 V, 27 C                       | <= 100 nA      | 49.7 nA          |                  |                  | schematic | monitor_iq |
| vrise                        | 1 ms ramp                         | 0.98 to 1.22 V | 1.100 V          | 1.096 V          | 1.101 V          | schematic | ramp_slow  |
| vrise_mc                     | 30 mismatch samples               | 0.98 to 1.22 V | 1.080 to 1.136 V | 1.079 to 1.133 V | 1.080 to 1.137 V | schematic | ramp_slow  |
| vhyst                        | 1 ms ramp                         | 80 to 200 mV   | 178 mV           | 182 mV           | 167 mV           | schematic | ramp_slow  |
| vhyst_mc                     | 30 mismatch samples               | 80 to 200 mV   | 176 to 183 mV    | 179 to 192 mV    | 164 to 173 mV    | schematic | ramp_slow  |
| ramp_slow closings, openings | 1 ms up, 1 ms down                | 1 and 1        | 1, 1             | 1, 1             | 1, 1             | schematic | ramp_slow  |
| ramp_fast closings, openings | 10 us up, 1 ms down               | 1 and 1        | 1, 1             | 1, 1             | 1, 1             | schematic | ramp_fast  |
| ramp_fast_vclose             | storage at the closing            | >= 0.98 V      | 1.299 V          | 1.299 V          | 1.299 V          | schematic | ramp_fast  |
| ref_start                    | after a 10 us and a 1 ms ramp     | >= 1 nA        | 5.01 nA          | 3.00 nA          | 10.68 nA         | schematic | ref_start  |
| chain_tt, chain_close        | -10 dBm, preset 30 mV below vrise | <= 2 us        | 1.582 us         | 1.674 us         | 1.334 us         | extracted | chain      |
| chain_pg                     | as above                          | <= 2 us        | 1.314 us         | 1.352 us         | 1.086 us         | extracted | chain      |
| chain_closings               | as above                          | 1              | 1                | 1                | 1                | extracted | chain      |
| model_iout                   | model against transistors         | <= 10 %        | 3.04 % (1)       |                  |                  | extracted | model      |

(1) From the model bench of the same run, with its three drives: 13.90 uA
from the model against 13.49 uA from its transistor run, which is the
rect_m10 figure above.

In the chain the rectifier is the extracted core and the monitor is the
schematic. The chain presets only the storage, pg, pgb and the stage nodes
at their shares of the storage, and every other node, the gate rails
included, starts at its operating point with the RF off. The drawn core also passes its own configuration,
signoff/rect_core.toml, on DRC (zero errors) and on the extracted netlist's
comparison with the schematic, and its row core_m10 gives the same figures
as rect_m10. LVS is left open there because signoff cannot read an isolbox
in the schematic (see signoff/pending).

The project's own rows cover the rectifier away from 1.0 V and with the RF
off, the settling of the rect bench, the reference and the hysteresis
switch.

| Row                   | Condition                             | Limit          | tt       | ss_cold  | ff_hot   | View      | Bench        |
| --------------------- | ------------------------------------- | -------------- | -------- | -------- | -------- | --------- | ------------ |
| eff_0v8               | -10 dBm into 0.8 V                    | >= 12 %        | 12.4 %   | 13.3 %   | 11.0 %   | extracted | rect         |
| eff_1v3               | -10 dBm into 1.3 V                    | >= 12 %        | 13.0 %   | 14.7 %   | 10.6 %   | extracted | rect         |
| rect_leak (2)         | held 1.3 V, 5 us after the RF stops   | <= 50 nA       | 1180 nA  | 920 nA   | 1809 nA  | extracted | rect_leak    |
| rect_settled          | input against output current, -10 dBm | -1 to 1 %      | -0.25 %  | -0.10 %  | -0.71 %  | extracted | rect         |
| rect_settled          | the same at -14 dBm                   | -1 to 1 %      | -1.98 %  | -3.87 %  | -3.20 %  | extracted | rect         |
| vref_corner           | reference with the rail at 1.1 V      | 438.7 to 484.9 mV | 461.8 mV | 459.2 mV | 457.5 mV | schematic | ref_dc    |
| hyst_ron              | on-resistance against its segment     | <= 1 %         | 0.22 %   | 0.17 %   | 0.34 %   | schematic | hyst_switch  |
| hyst_leak             | off-leakage against string current    | <= 1 %         | 0.016 %  | 0.001 %  | 0.42 %   | schematic | hyst_switch  |
| ramp_fed_closings     | 1 ms ramp through 10 kohm             | 1              | 1        | 1        | 1        | schematic | ramp_fed     |
| ramp_reclose_closings | rail raised again after opening       | 2              | 2        | 2        | 2        | schematic | ramp_reclose |
| ramp_reclose_v        | storage at the second closing         | 0.98 to 1.22 V | 1.101 V  | 1.097 V  | 1.101 V  | schematic | ramp_reclose |
| chain_rest_pg         | the chain's run, from the RF-off state | <= 2 us       | 1.314 us | 1.352 us | 1.086 us | extracted | chain        |
| chain_rest_close      | the same                              | <= 2 us        | 1.582 us | 1.674 us | 1.334 us | extracted | chain        |
| chain_rest_closings   | the same                              | 1              | 1        | 1        | 1        | extracted | chain        |
| chain_rf_off          | preset held, RF off                   | 0 closings     | 0        | 0        | 0        | extracted | chain        |

(2) The bench runs 400 RF cycles at -10 dBm from the stack preset into the
held output, stops the RF with a four-cycle edge and reads the current
drawn from the output over the sixth microsecond after that. One
microsecond after the RF stops it reads 1397, 1182 and 1934 nA. With the
RF off the pump tiles collapse onto the ends of the stack, but rect_bias
still feeds every gate rail from the output, so the rails keep their
offsets and the row is unmet at every corner.

The rect bench also splits the efficiency. At tt and -10 dBm 41.8% of the
available power reaches the core (eff_match_pct) and the core turns 32.4%
of that into output power (eff_rect_pct). At ff_hot 41.4% reaches the core
and the core keeps 28.4%, which is why rect_m10, eff_0v8 and eff_1v3 miss
there. The match was re-solved on the drawn core, whose lines each carry
144 fF to ground (doc/failures.rst).

On ramp_fast's 10 us ramp the start-up flag of the reference holds the
switch open until 61, 80 and 51 us after the rail has reached 1.3 V at tt,
ss_cold and ff_hot (run S1), which is why ramp_fast closes at the top of
the rail. The chain presets the storage 30 mV below the threshold that
it measures on its own 1 ms ramp (1.100 V at tt, 1.096 V at ss_cold,
1.101 V at ff_hot). Within the chain's 2 us the storage peaks at 1.33 V
at tt, 1.29 V at ss_cold and 1.38 V at ff_hot. The open-circuit output of
nine stages is higher, and no shunt clamp is built yet. From an empty
20 pF rail the whole circuit was run for 20 us at every corner (the
chain_empty bench by `signoff sim`, 2026-12-28, run C3 of the datasheet).
After 10 and 20 us the storage stood at 1.274 and 1.835 V at tt, 0.224
and 0.442 V at ss_cold and 1.624 and 1.705 V at ff_hot, with vload at
most 56 mV and no closing. Because of the start-up flag, a run of chain_empty
to the closing needs 60 to 120 us of RF at a 20 ps step, 1 to 1.7 hours
of processor time for every 10 us, and was not made (signoff/pending,
charge_up_check). Near an empty rail the core gives little current,
0.61 uA into 0 V and 1.71 uA into 0.25 V at ss_cold (doc/failures.rst),
because the reference of its gate bias runs between pump tiles that wait
on that reference. The monitor draws 109 nA at ff_hot and 1.2 V
(`signoff sim` with the corner set by hand), a corner that the
quiescent-current row does not name.

The stage count was chosen from runs of the rect bench at tt and -10 dBm
with 400 RF cycles and the matching network solved for nine stages, on the
schematic of the first stage.

| Stages | Output current | Efficiency |
| -----: | -------------: | ---------: |
| 6      | 7.58 uA        | 7.6 %      |
| 7      | 14.68 uA       | 14.7 %     |
| 8      | 17.97 uA       | 18.0 %     |
| 9      | 17.97 uA       | 18.0 %     |

Eight and nine stages deliver the same current at tt. Runs of 1200 cycles
at -10 dBm gave 17.48 uA at tt and 12.06 uA at ss_cold for eight stages,
against 17.39 uA and 12.21 uA for nine, so nine were kept for the margin at
ss_cold.

### 1.1 Settling of the rect figures

The rect bench starts the stage nodes at their shares of the held output
and the four pump tiles beyond the ends of the stack at steps of 0.82 of
the source peak. Every other node, the gate rails and rect_bias included,
starts at its operating point. It runs 800 RF cycles and averages the last
40. At tt, -10 dBm and 1.0 V the output read 13.22, 13.40, 13.46 and
13.47 uA after 200, 400, 600 and 800 cycles, with the input current within
0.2% of it from 400 cycles on (a copy of the deck with window measures,
integrated with gear at 5 ps as the bench was then).

`make bracket` runs every rect row at ss_cold, the slowest corner, with
the pump tiles preset at 0.6 and 1.4 of the bench's steps. Its rect_m10
and rect_m14 runs of 2026-12-27 on the extracted core follow, integrated
with gear at 5 ps as the bench was then, beside the bench's own preset in
the run of section 1.

| Row      | Figure  | Preset 0.6 | Preset 1.0 (rect) | Preset 1.4 | Apart  |
| -------- | ------- | ---------: | ----------------: | ---------: | -----: |
| rect_m10 | iout_ua | 13.08      | 14.69             | 15.13      | 14.6 % |
| rect_m14 | iout_ua | 1.93       | 2.74              | 3.31       | 52.6 % |

Both runs of each row read settled by rect_settle (within 0.33%), so the
bench's own settling figures do not prove a steady state at ss_cold. Copies
of the rect_m10 pair run for 2400 RF cycles closed to 14.02 and 14.77 uA,
with the gap shrinking by a time constant of about 0.8 us. At ss_cold the
pump tile below ground and the PMOS rail of stage 1 come up over several
microseconds (doc/failures.rst). Copies of the bench's deck at ss_cold
with the two presets, trapezoidal at 10 ps (run H6 of the datasheet),
closed the bracket: at -10 dBm to 14.53 and 14.65 uA (0.8% apart) after
6000 RF cycles, and at -14 dBm to 2.81 and 2.83 uA (0.5% apart) after
20000 RF cycles, where their input currents still read 1.0 and 1.5% under
the output. The bench's 800 cycles give 14.69 and 2.74 uA there, so
rect_m10 and rect_m14 hold at ss_cold in the steady state, but the bench
itself does not reach it, and rect_settling_proof stays in
signoff/pending.

### 1.2 Crossing run

`make crossings` runs the configuration signoff-crossings/crossings.toml,
which CI does not run, at sf and fs (27 C), ss at 70 C (ss_hot) and ff at
0 C (ff_cold). The kit's resistor and capacitor libraries have only
typical, best and worst cases, so sf and fs take the typical ones. Every
row passed in the run of 2026-12-25 (`signoff run
signoff-crossings/crossings.toml -j 2`), on the earlier core with
replica-fed gate rails that started at their RF-on offsets. The crossing
run has not been repeated on the mended core, so its two rectifier rows,
cross_rect_m10 and cross_rect_leak, describe the earlier core. The other
figures come from the schematic of the monitor, which is unchanged.

| Row             | Condition                       | Limit          | sf       | fs       | ss_hot           | ff_cold          |
| --------------- | ------------------------------- | -------------- | -------- | -------- | ---------------- | ---------------- |
| cross_vref      | reference, rail at 1.1 V        | 438.7 to 484.9 mV | 479.5 mV | 444.1 mV | 483.4 mV      | 441.5 mV         |
| cross_vref_rail | same, rail at 0.8 and 1.3 V (stretch) | 438.7 to 484.9 mV | 461.2, 489.6 mV | 425.7, 455.1 mV | 463.0, 494.5 mV | 423.3, 452.9 mV |
| cross_iref      | reference current, 0.8 and 1.3 V | >= 1 nA       | 4.07, 5.15 nA | 4.44, 5.48 nA | 4.76, 5.65 nA | 4.38, 5.80 nA |
| cross_vrise     | 1 ms ramp                       | 0.98 to 1.22 V | 1.147 V  | 1.053 V  | 1.155 V          | 1.046 V          |
| cross_vhyst     | 1 ms ramp                       | 80 to 200 mV   | 184 mV   | 171 mV   | 183 mV           | 172 mV           |
| cross_vrise_mc  | 30 mismatch samples             | 0.98 to 1.22 V |          |          | 1.130 to 1.189 V | 1.029 to 1.086 V |
| cross_vhyst_mc  | 30 mismatch samples             | 80 to 200 mV   |          |          | 181 to 187 mV    | 169 to 176 mV    |
| cross_hyst_ron  | switch on-resistance            | <= 1 %         | 0.22 %   | 0.23 %   | 0.24 %           | 0.25 %           |
| cross_hyst_leak | switch off-leakage              | <= 1 %         | 0.036 %  | 0.008 %  | 0.049 %          | 0.014 %          |
| cross_rect_m10  | -10 dBm into 1.0 V              | >= 12 uA       | 13.50 uA | 14.32 uA | 13.24 uA         | 14.73 uA         |
| cross_rect_leak | held 1.3 V, RF off              | <= 50 nA       | 0.73 nA  | 3.14 nA  | 2.49 nA          | 2.02 nA          |

The reference leaves its 5% window at the ends of the rail range in four
of eight cases, through its supply slope of 57 mV/V at tt. Biased cascodes
on the followers and on M4 cut the slope to a tenth in hand runs, but left
vref 46 mV low, so they wait for the stage densities to be resized
(doc/failures.rst). Before the divider
was retrimmed to centre the rising threshold at 1.10 V, one of 30 samples
at ss_hot rose to 1.2203 V. The cross_rect_leak figures come from the
operating point that the rect_leak bench solved before it became a
transient.

## 2. Ports

The top level aleth_top has the following ports.

| Port   | Direction | Description                                         |
| ------ | --------- | --------------------------------------------------- |
| rf_in  | input     | RF from the 50 ohm source                           |
| vstore | inout     | storage rail and monitor supply, external capacitor |
| pg     | output    | power-good, high while the load switch is closed    |
| vload  | output    | switched load rail                                  |
| gnd    | supply    | ground and substrate                                |

## 3. Use

Two commands do the whole set-up on a fresh machine and run the design:

| Command      | Action                                                                                            |
| ------------ | ------------------------------------------------------------------------------------------------- |
| `make chain` | netlists the cells, draws and extracts the core, and runs the whole-circuit bench at tt          |
| `make check` | runs the tests, the rule measurement and `signoff run` on each configuration in signoff/, then prints signoff/pending |

The other targets are listed in the following table.

| Command            | Action                                                                                  |
| ------------------ | --------------------------------------------------------------------------------------- |
| `make layout`      | draws the core into build/layout/rect_core.gds and writes its merged extracted netlist |
| `make rules`       | prints the LU.b tie distance and the wide-line spaces of the drawn core                |
| `make crossings`   | runs the crossing corners, outside CI                                                   |
| `make device-char` | runs the one-device characterisation that sized the stage, into build/device_char      |
| `make venv`        | installs the Python packages of requirements.txt into build/venv                       |
| `make inductor`    | runs the spiral's S-parameter bench and extracts its pi model                          |
| `make model-grid`  | runs the model's rectifier tables at every corner, about an hour a corner              |
| `make power-sweep` | model output current and efficiency from -20 to 0 dBm into 0.8, 1.0 and 1.3 V           |
| `make monitor`     | monitor parameters, threshold spread and chatter estimate at MONITOR_CORNER             |
| `make charge-up`   | model time from an empty rail to power-good against storage capacitance                |
| `make compare`     | the model beside the rectifier rows of the last sign-off run of aleth                   |
| `make plots`       | writes the datasheet's curves into doc/                                                 |
| `make chain-empty` | the whole circuit from an empty 20 pF rail at tt, many hours                            |
| `make bracket`     | every rect row at ss_cold from two presets of the pump tiles, outside CI                |

The project needs the `signoff` sign-off tool, ngspice 45 with the IHP
OSDI models, xschem, Magic and KLayout's Python module, with the kit at
`$PDK_ROOT/ihp-sg13g2`. The layout scripts run with `$PYTHON_EXE`, or with
the Python of build/venv where that is not set. Only a run whose last line
is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing
item is listed in signoff/pending, which the check prints.

### 3.1 Drawn core

layout/rect_core.py draws the core from the kit's PCells as thirteen tiles
stacked from below ground to above the output: two ccdd_ext_lo pump tiles
of 23.5 um, nine stage tiles of 33 um (x1 to x4 with the auxiliary NMOS,
x5 and x6 plain, x7 to x9 with the auxiliary PMOS) and two ccdd_ext_hi
pump tiles. rect_bias stands in a column at the right, its 20 Mohm
reference folded into sixteen rhigh segments of 421 um. The two halves of
each tile are mirror images. rfp and rfn run on TopMetal2 over their own
capacitor columns, and every coupling capacitor has its bottom plate on
the feed, so that the plate's parasitic loads the line and not the node.
Bias rows shared by two tiles are joined by Metal4 jumpers at the right
edge. The core measures 184.7 um by 402 um. Each tile has its isolboxes
and its substrate ties. No end dummies are drawn, so the end tiles see
other surroundings than the inner ones. Magic cannot extract an isolbox,
so layout/merge_extracted.py adds the isolboxes, read from the drawing, to
Magic's capacitance extraction. layout/rule_measure.py measures LU.b and
the wide-line spacing on the GDS. On the drawn core the largest distance
from N+ in the p-well to a p-well tie is 15.3 um against 20 um, and the
only wide lines with a neighbour within ten times their rule are on
Metal5, 1.50 um apart against 0.6 um (`make rules`, 2026-12-27).

## 4. Run time

The step of the RF benches was studied on the mended core in copies of the
rect deck (800 RF cycles, extracted core, hand runs of 2026-12-28 with
other runs beside them on 8 cores). Each figure is the output current,
with its difference from the finest step of that column: trapezoidal
integration at 2.5 ps at tt, at 5 ps at ss_cold and ff_hot. The gear 5 ps
figures at ss_cold and ff_hot come from the CI run of 2026-12-27.

| Integration, largest step | tt, -10 dBm      | ss_cold, -14 dBm | ff_hot, -10 dBm   | Processor time at tt |
| ------------------------- | ---------------: | ---------------: | ----------------: | -------------------: |
| trapezoidal, 2.5 ps       | 13.513 uA        |                  |                   | 1341 s               |
| trapezoidal, 5 ps         | 13.508 uA, -0.04 % | 2.7505 uA      | 11.7248 uA        | 635 s                |
| trapezoidal, 10 ps        | 13.491 uA, -0.16 % | 2.7410 uA, -0.35 % | 11.7135 uA, -0.10 % | 323 s          |
| trapezoidal, 15 ps        | 13.443 uA, -0.52 % | 2.7202 uA, -1.10 % | 11.6777 uA, -0.40 % | 237 s          |
| trapezoidal, 20 ps        | 13.389 uA, -0.92 % |                |                   | 181 s                |
| gear, 2.5 ps              | 13.507 uA, -0.04 % |                |                   | 1250 s               |
| gear, 5 ps (until then)   | 13.473 uA, -0.30 % | 2.7284 uA, -0.80 % | 11.6963 uA, -0.24 % | 676 s          |
| gear, 10 ps               | 13.277 uA, -1.75 % |                |                   | 341 s                |

Gear's numerical damping takes current out of the match's resonance, so
the RF benches integrate trapezoidally. rect, rect_leak and the model's
block runs keep the step at 10 ps, the largest within 0.5% of the finest
in every column. The chain's figures are times to power-good and to the
closing. At tt its RF-on run gave power-good at 1.3096, 1.3085 and
1.3144 us and the closing at 1.5768, 1.5756 and 1.5823 us with gear at
5 ps, trapezoidal at 10 ps and trapezoidal at 20 ps, in 2127 s of
processor time at 10 ps and 1441 s at 20 ps, so the chain and chain_empty
run at 20 ps, within 0.45% of 10 ps.

rect_leak drove its burst through a PWL source with a breakpoint every
10 ps, which held the step near 5 ps under the RF. A behavioural source
of time sets no breakpoints, and at tt the drain read 1179.9 nA against
1179.4 nA on the 10 ps grid (both trapezoidal), in 159 s against 736 s.
ramp_slow caps its step at 0.5 us with reltol 1e-5 instead of 50 ns, which
moves no threshold of its 93 runs by more than 0.06 mV and cuts them from
about 111 to 11 processor-minutes. The model bench runs three drives instead of
four, which moved its output current by 0.001% on the table of 2026-12-27.

A whole `bash .ci/run` on a fresh clone with an empty HOME took 56
minutes of wall time and 268 processor-minutes on 8 cores on 2026-12-28,
beside two one-thread runs of chain_empty. The aleth configuration's spec
check took 43 minutes of it and its faults 6. The whole run of the day
before, at gear's 5 ps, had taken 140 minutes and 647 processor-minutes. Most of what remains is the fifteen rect runs,
the three chain runs and the model bench, which the match fault runs a
second time, all of them at the RF step. That is still over the 180
processor-minutes within which a two-core machine lands in 120 minutes
(signoff/pending, ci_time).

## 5. Layout of the repository

| Folder             | Contents                                                         |
| ------------------ | ---------------------------------------------------------------- |
| cells/             | xschem leaf cells, the scripts that typed two of them, and the SPICE levels above them |
| models/            | the spiral's pi model                                            |
| aleth/             | the harvester model (model.py, monitor.py) and the inductor tool |
| benches/           | ngspice benches, one per figure group, and the shared stack preset |
| layout/            | the core's drawing, extraction merge and rule measurement        |
| signoff/           | the locked limits, both configurations and the pending list      |
| signoff-crossings/ | the crossing corners, outside CI                                 |
| tests/             | tests of the netlists, the layout, the rule measurement, the model and the inductor tool, with their cases and planted faults |
| doc/               | the datasheet with its curves and their generator, design review findings and design failures |
