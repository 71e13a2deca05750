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
  (50 ohm)    | C_a,   |   rfn   | 7 CCDD stages|     |                 |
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

The results below come from the schematic with junction areas and
estimated wire loads. No block is drawn yet, so there is no figure from an
extracted layout. The harvester model is not built yet. Each figure names
the bench and the corner of the run that made it.

RESULTS_TABLE

## 2. Use

Two commands do the whole set-up on a fresh machine and run the design:

| Command      | Action                                                            |
|--------------|-------------------------------------------------------------------|
| `make chain` | netlists the cells and runs the whole-circuit bench at tt         |
| `make check` | runs the tests, then `signoff run` on each configuration in signoff/, then prints signoff/pending |

`make device-char` runs the one-device characterisation that sized the
rectifier stage. Its results are written to build/device_char.

The project needs the `signoff` sign-off tool, ngspice 45 with the IHP
OSDI models, and xschem, with the kit at `$PDK_ROOT/ihp-sg13g2`. Only a run
whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
every failing item is listed in signoff/pending, which the check prints.

## 3. Run time

RUN_TIME

## 4. Layout of the repository

| Folder     | Contents                                                      |
|------------|---------------------------------------------------------------|
| cells/     | xschem leaf cells and the SPICE levels above them             |
| models/    | the spiral's pi model                                         |
| benches/   | ngspice benches, one per figure group                         |
| signoff/   | the locked limits, the configuration and the pending list     |
| tests/     | tests of the cell netlists, with their planted cases          |
| doc/       | design review findings and design failures                    |
