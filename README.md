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

Every figure below comes from the schematic, with the kit's junction areas
and estimated wire loads, simulated by `signoff sim signoff/aleth.toml
BENCH --corner CORNER` on 2026-12-25. No block is drawn yet, so there is
no figure from an extracted layout, and the harvester model is not built
yet. The corners are tt (1.2 V, 27 C), ss_cold (0.8 V, 0 C) and ff_hot
(1.3 V, 70 C). Figures that miss a limit are listed in signoff/pending.

The specification's rows are given first, with the figure of each corner.

| Row                          | Condition                         | Limit          | tt               | ss_cold          | ff_hot           | Bench      |
| ---------------------------- | --------------------------------- | -------------- | ---------------- | ---------------- | ---------------- | ---------- |
| rect_m10                     | -10 dBm into 1.0 V                | >= 12 uA       | 17.39 uA         | 12.21 uA         | 18.50 uA         | rect       |
| rect_m14                     | -14 dBm into 1.0 V                | >= 1.0 uA      | 1.60 uA          | 0.14 uA          | 4.41 uA          | rect       |
| eff_m10 (stretch)            | -10 dBm into 1.0 V, tt            | >= 30 %        | 17.4 %           |                  |                  | rect       |
| rect_m16 (stretch)           | -16 dBm into 1.0 V                | >= 1.0 uA      | 0.16 uA          | 0.003 uA         | 1.07 uA          | rect       |
| monitor_iq                   | 1.2 V, 27 C                       | <= 100 nA      | 48.1 nA          |                  |                  | monitor_iq |
| vrise                        | 1 ms ramp                         | 0.98 to 1.22 V | 1.116 V          | 1.112 V          | 1.120 V          | ramp_slow  |
| vrise_mc                     | 30 mismatch samples               | 0.98 to 1.22 V | 1.095 to 1.153 V | 1.093 to 1.150 V | 1.096 to 1.152 V | ramp_slow  |
| vhyst                        | 1 ms ramp                         | 80 to 200 mV   | 169 mV           | 173 mV           | 160 mV           | ramp_slow  |
| vhyst_mc                     | 30 mismatch samples               | 80 to 200 mV   | 167 to 174 mV    | 170 to 183 mV    | 158 to 164 mV    | ramp_slow  |
| ramp_slow closings, openings | 1 ms up, 1 ms down                | 1 and 1        | 1, 1             | 1, 1             | 1, 1             | ramp_slow  |
| ramp_fast closings, openings | 10 us up, 1 ms down               | 1 and 1        | 1, 1             | 1, 1             | 1, 1             | ramp_fast  |
| ramp_fast_vclose             | storage at the closing            | >= 0.98 V      | 1.272 V          | 1.271 V          | 1.280 V          | ramp_fast  |
| ref_start                    | after a 10 us and a 1 ms ramp     | >= 1 nA        | 5.01 nA          | 3.00 nA          | 10.68 nA         | ref_start  |
| chain_tt, chain_close        | -10 dBm, preset 30 mV below vrise | <= 2 us        | 0.845 us         | 0.924 us         | 0.659 us         | chain      |
| chain_pg                     | as above                          | <= 2 us        | 0.829 us         | 0.923 us         | 0.655 us         | chain      |
| chain_closings               | as above                          | 1              | 1                | 1                | 1                | chain      |
| model_iout                   | model against transistors         | <= 10 %        | not built        |                  |                  |            |

The project's own rows cover the rectifier away from 1.0 V and with the RF
off, the settling of the rect bench, and the hysteresis switch.

| Row                   | Condition                             | Limit          | tt      | ss_cold | ff_hot  | Bench        |
| --------------------- | ------------------------------------- | -------------- | ------- | ------- | ------- | ------------ |
| eff_0v8               | -10 dBm into 0.8 V                    | >= 12 %        | 15.3 %  | 10.9 %  | 16.4 %  | rect         |
| eff_1v3               | -10 dBm into 1.3 V                    | >= 12 %        | 19.3 %  | 13.2 %  | 20.1 %  | rect         |
| rect_leak             | held 1.3 V output, RF off             | <= 50 nA       | 0.56 nA | 0.35 nA | 27.2 nA | rect_leak    |
| rect_settled          | input against output current, -10 dBm | -1 to 1 %      | -0.54 % | 0.21 %  | -0.69 % | rect         |
| rect_settled          | the same at -14 dBm                   | -1 to 1 %      | 2.80 %  | 58.1 %  | -1.07 % | rect         |
| hyst_ron              | on-resistance against its segment     | <= 1 %         | 0.22 %  | 0.17 %  | 0.34 %  | hyst_switch  |
| hyst_leak             | off-leakage against string current    | <= 1 %         | 0.016 % | 0.001 % | 0.42 %  | hyst_switch  |
| ramp_fed_closings     | 1 ms ramp through 10 kohm             | 1              | 1       | 1       | 2       | ramp_fed     |
| ramp_reclose_closings | rail raised again after opening       | 2              | 2       | 2       | 2       | ramp_reclose |
| ramp_reclose_v        | storage at the second closing         | 0.98 to 1.22 V | 1.116 V | 1.112 V | 1.119 V | ramp_reclose |
| chain_rf_off          | preset held, RF off                   | 0 closings     | 0       | 0       | 0       | chain        |

On the 10 us ramp the start-up flag of the reference holds the switch open
until about 70 to 90 us after the rail has reached 1.3 V, which is why
ramp_fast closes near the top of the rail. The chain presets the storage
30 mV below the threshold that it measures on its own 1 ms ramp (1.119 V at
tt, 1.114 V at ss_cold, 1.121 V at ff_hot). Within its 2 us the storage
peaks at 1.48 V at tt, 1.44 V at ss_cold and 1.69 V at ff_hot, above the
1.5 V limit of the sg13_lv devices, because no shunt clamp is built yet.

At ss_cold the operating point of rect_leak converged only through
ngspice's transient fallback, which signoff notes, so the 0.35 nA there may
come from an unsettled node. Node sets on the stage, bias and latch nodes
did not help.

The stage count was chosen from runs of the rect bench at tt and -10 dBm
with 400 RF cycles and the matching network solved for nine stages.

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
| `make chain` | netlists the cells and runs the whole-circuit bench at tt                                         |
| `make check` | runs the tests, then `signoff run` on each configuration in signoff/, then prints signoff/pending |

`make device-char` runs the one-device characterisation that sized the
rectifier stage. Its results are written to build/device_char. `make venv`
installs the Python packages of requirements.txt into build/venv, which
`make check` also does on its own.

The project needs the `signoff` sign-off tool, ngspice 45 with the IHP
OSDI models, and xschem, with the kit at `$PDK_ROOT/ihp-sg13g2`. Only a run
whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
every failing item is listed in signoff/pending, which the check prints.

## 4. Run time

The following times were measured on one core per ngspice run, with other
runs sharing the machine.

| Run                                   | Wall time | Per RF cycle |
| ------------------------------------- | --------: | -----------: |
| chain at tt, whole bench              | 1317 s    | 0.33 s       |
| rect at ss_cold, -16 dBm, 1200 cycles | 262 s     | 0.22 s       |

A whole `bash .ci/run` on a fresh clone took 24 minutes on 8 cores, with the
three chain runs in parallel as its longest part. The chain's time is
almost all in its 4000 RF cycles, so the figure per cycle is the whole
bench's time divided by 4000. Its 1 ms ramp with the RF off takes about
12 s.

## 5. Layout of the repository

| Folder   | Contents                                                  |
| -------- | --------------------------------------------------------- |
| cells/   | xschem leaf cells and the SPICE levels above them         |
| models/  | the spiral's pi model                                     |
| benches/ | ngspice benches, one per figure group                     |
| signoff/ | the locked limits, the configuration and the pending list |
| tests/   | tests of the cell netlists, with their planted cases      |
| doc/     | design review findings and design failures                |
