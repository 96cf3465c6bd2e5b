# hodder-lift

hodder-lift generates an on-chip high-voltage supply for small non-volatile memory arrays from the logic supply. It is a Python library of layout primitives and of the blocks built from them, and the same sources give the design on two process kits, SKY130 (`sky130A`) and SG13G2 (`ihp-sg13g2`).

The generator is made of two blocks. `hv_pump` holds the four-phase clock generator with its charge-sharing clock drivers, the dual complementary charge pump and the regulation loop. `ring_osc` is a trimmed current-starved ring oscillator that clocks the pump. Every netlist and layout is generated from the sources by make, and none of the outputs is committed.

## 1 Set-up

Python 3.11 or later is required. On a fresh machine, the first command below installs the package with its test dependencies, builds the default kit (sky130A) into build/sky130A/ and runs its sign-off. The second command runs the tests.

```
python3 -m pip install -e '.[test]' && make signoff
make test
```

The project needs the sign-off tool `signoff`, which is installed on the machine (normally in /usr/local/bin) and is not a Python package, so pip does not install it. Sign-off also needs magic, netgen, klayout and ngspice on the PATH, and the process kits under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off.

## 2 Build

A kit other than the default is built with `make KIT=ihp-sg13g2`. The make targets are listed below.

| target | action |
|---|---|
| `make` | builds every cell of KIT (default sky130A) into build/KIT/ and checks the file sizes |
| `make test` | runs the tests with pytest |
| `make signoff KIT=...` | runs sign-off on the configuration of KIT |
| `make clean` | removes build/ |

make runs the command `python3 -m hodder_lift build --kit KIT --out DIR`. Its option `--design FILE` selects another design file, and each `--set key=value` overrides one design value.

The accepted kits are sky130A and ihp-sg13g2. Any other name, or a design file that cannot be read, is rejected with an error, and nothing is written. Every output is generated in memory before the first file is written, so a failing generator leaves no partial output. Each cell gives the files below.

| file | contents |
|---|---|
| `<cell>.spice` | one `.subckt` named as the cell |
| `<cell>.gds` | one top cell named as the cell, written only on kits whose layouts are drawn |

Layouts are not drawn yet on ihp-sg13g2, so only netlists are written for that kit and the build prints a note. Every generated file must be no larger than 50 KB (51,200 bytes). The check is run by make, and can be run on any folder with `python3 -m hodder_lift.checks.filesize DIR`. A missing or empty folder fails the check.

## 3 Cells

The library draws the cells below on SKY130. Device sizes follow from the block parameters in hodder_lift/sizing.py and are printed in each netlist.

| cell | ports | contents |
|---|---|---|
| `pump_stage_n` | LOW HIGH BOOST VSS | N-stage: transfer device N1, auxiliary N2, body devices NB and NB2 (nfet_g5v0d10v5), boost capacitor Cg from the gate to BOOST |
| `pump_stage_p` | LOW HIGH BOOST VSS | P-stage: P1, P2, PB and PB2 (pfet_g5v0d10v5), W about 2.5 times the N-stage's, and Cg |
| `pump_cap` | TOP BOTTOM | one cap_mim_m3_1 tile; whole tiles build a branch capacitor and the reservoir |

The N-stage sits in its own p-well inside its own deep n-well. A p-tap ring inside the deep n-well and an n-tap ring on the n-well over its edge both tie the wells to the stage body, and a p-tap ring to VSS surrounds the whole stage. The P-stage sits in its own n-well over a deep n-well island, with an n-tap ring to its body and a p-tap ring to VSS. Cg is a MiM capacitor whose top plate is the gate node, and it is sized for a boost ratio of 0.85 with the MiM at its low corner. The ports LOW and HIGH are labelled on metal 2, BOOST on metal 3 (the bottom plate of Cg), VSS on metal 1 and the tile's TOP and BOTTOM on metal 4 and metal 3.

The stages and the tile are characterised on their Magic extraction (`signoff extract signoff/hvgen_sky130.toml CELL`), and the tests run each characterisation. The commands below print the figures.

| command | figure |
|---|---|
| `python3 -m hodder_lift.characterise.boost` | boost ratio of each stage at slow_cold, with the MiM at its low corner |
| `python3 -m hodder_lift.characterise.junction` | peak forward voltage and current of the P-stage junctions in the first and third period from an all-zero start |

The MiM tile is compared in tests/test_mim.py with the kit's area and edge figures of cap_mim_m3_1 and with an ngspice run. The junction figures miss the project's limit of 400 mV, and these misses are listed in signoff/pending and explained in doc/design_review.rst.

## 4 Design files

The block parameters of each kit are held in designs/sky130A.toml and designs/ihp-sg13g2.toml. A file names its kit at the top level, and the parameters below go in its `[block]` table.

| key | unit | meaning |
|---|---|---|
| `supply` | V | logic supply |
| `target_output` | V | regulated output voltage |
| `stages` | count | pump stages |
| `pump_capacitance` | F | pump capacitance per stage, both branches together |
| `clock_frequency` | Hz | pump clock frequency |
| `slices` | count | pump slices |
| `load_current` | A | load current of the testbench |
| `load_capacitance` | F | load capacitor of the testbench |
| `reservoir` | F | on-block output reservoir |
| `trim_width` | count | bits of the set-point trim code |

A physical value is a text holding a number and the key's unit, with an optional SI prefix (f, p, n, u, m, k, M or G), for example `"2.4 pF"`. A count is a TOML integer. Every value must be positive. A missing key, an unknown key, a value without its unit or with the wrong unit, and a file made for another kit are rejected with an error that names the key. Overrides given with `--set key=value` follow the same rules.

## 5 Sign-off

Sign-off is run by `signoff run` on signoff/hvgen_sky130.toml for sky130A and on signoff/hvgen_sg13g2.toml for ihp-sg13g2. A run is signed off only when its last line is `SIGNOFF PASS`. Specification items that are not met yet are listed in signoff/pending, each with its reason.

## 6 Continuous integration

The CI job is .ci/run. It installs the package, checks that the sign-off tools are on the PATH, runs the tests, builds sky130A and runs sign-off on the sky130A configuration. It then prints signoff/pending and exits with the exit code of `signoff`. The job therefore fails on `SIGNOFF FAIL` and `SIGNOFF ERROR`, and also when the output does not end on a verdict line. A `SIGNOFF OPEN` verdict, where every failing item stands in signoff/pending, lets the job pass, but it is not signed off.
