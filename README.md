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
| `make` | builds every cell of KIT (default sky130A) into build/KIT/ and runs the layout checks of section 2.1 |
| `make pairs` | places the built stages of KIT boundary to boundary into build/KIT/pairs/ (section 2.1) |
| `make test` | runs the tests with pytest |
| `make signoff KIT=...` | runs sign-off on the configuration of KIT (signoff/hvgen_sky130.toml or signoff/hvgen_sg13g2.toml) |
| `make clean` | removes build/ |

make runs the command `python3 -m hodder_lift build --kit KIT --out DIR`. Its option `--design FILE` selects another design file, and each `--set key=value` overrides one design value.

The accepted kits are sky130A and ihp-sg13g2. The build stops with a one-line error and a non-zero exit code, and writes nothing, when the kit is unknown, when the design file cannot be read or is not valid TOML in UTF-8, when a value breaks the rules of section 4, when a generator fails, or when the output folder cannot take the files. Every output is generated in memory, and the output folder and every file name in it are checked before the first file is written. A folder or a symbolic link standing where a cell file must go therefore stops the build with no partial output, and files left by an earlier run stay as they were. The build never writes through a link. Each file is first written under a temporary name in the output folder, and the files are renamed to their own names only when all of them are written, so a write that fails (for example on a full disk) leaves the folder as it was. Only a failure among the renames themselves can leave part of the output. Each cell gives the files below.

| file | contents |
|---|---|
| `<cell>.spice` | one `.subckt` named as the cell |
| `<cell>.gds` | one top cell named as the cell |

On sky130A the library draws its own devices. On ihp-sg13g2 the MOSFETs and MiM capacitors come from the kit's SG13_dev PCells, which run only inside KLayout, so the build starts `klayout -zz -r` with KLAYOUT_PATH set to `$PDK_ROOT/ihp-sg13g2/libs.tech/klayout` and runs the same generators there. Each such host gets a temporary folder of its own (TMPDIR), because the kit's PCell library writes its preprocessed modules there under fixed names and deletes them after the import; two builds that shared one folder lost the library in one of them. Each PCell is converted to a static cell named after the device (for example pump_stage_n_n1). A MOSFET finger under 0.30 um, or a width or length off the 10 nm grid, is refused before the PCell is called, because the kit's PCell then draws the device without contacts. The build stops with an error when PDK_ROOT is unset, when the kit's KLayout folder or the klayout program is missing, or when the PCell library does not load.

### 2.1 Layout checks

Every generated file must be no larger than 50 KB (51,200 bytes). The check is run by make, and can be run on any folder with `python3 -m hodder_lift.checks.filesize DIR`. A missing or empty folder fails the check.

make also places the built stages boundary to boundary in three pairs, as neighbours of a branch are placed in hv_pump (`python3 -m hodder_lift.abutment --kit KIT --out build/KIT/pairs build/KIT`). pair_nn joins two N-stages, pair_np an N-stage to a P-stage and pair_pp two P-stages, each with HIGH of the left stage on LOW of the right one. The layout checks below read these pairs as well as the cells.

On both kits make runs the guard-ring check `python3 -m hodder_lift.checks.guard_ring --kit KIT FILE...` on the stage layouts. It finds every high-voltage gate (poly over diffusion under the kit's thick-oxide marker) and asserts the four items below for the device that holds it. It names each offending device by its cell and the location of its gate, and exits with 1. It also counts the high-voltage MOSFETs of each type in the cell's netlist beside the GDS (`<cell>.spice`, multipliers included) and fails when the layout holds a different number, so a device that lost its thick-oxide marker is named before LVS sees it as a low-voltage device. A layout with no high-voltage device, a kit layer missing from the kit module, a GDS that is missing or cannot be read, and a netlist that is missing, cannot be read or holds no subcircuit of the cell stop the check with exit code 2, so pump_cap, which holds no such device, is not given to it. Extraction cannot see a missing guard ring, so this check must.

| item | rule |
|---|---|
| deep layer | the device's diffusion lies in the deep n-well (SKY130) or buried n-layer (SG13G2), enclosed by 1.46 um (SKY130, from nwell.6 and hvdifftap.24) or 1.24 um (SG13G2, nmosi.b) for an N device |
| body ring | a closed tap ring of the body's type, with contacts and metal 1, in the device's own well around it |
| isolation ring | for an N device, a closed n-tap ring in the n-well ring over the deep layer's edge |
| substrate ring | a closed p-tap ring to the substrate outside the n-well and the deep layer, around the device's whole deep region |

On ihp-sg13g2, make also runs the buried-layer check `python3 -m hodder_lift.checks.nbl_spacing --kit ihp-sg13g2 DIR` on every layout and on the abutted pairs. The kit's deck judges the three rules below only between nets that it can tell apart, and its connectivity makes one net of every node of a stage (Activ is not cut by the gate) and of two stages whose pins meet, so it flags none of them between neighbouring stages. The check takes each merged island of nBuLay and NWell as a net of its own. The nBuLay that the kit derives under NWell wider than about 3 um is counted with the drawn layer. A GDS that is missing or cannot be read fails the check with exit code 2, and so does a folder in which no layout holds nBuLay.

| rule | limit | between |
|---|---|---|
| NBL.c | 3.20 um | nBuLay of two islands |
| NBL.d | 2.20 um | nBuLay of one island and NWell of another |
| NW.b1 | 1.80 um | NWell of two islands that both hold nBuLay |

On sky130A, make also runs the HV spacing check `python3 -m hodder_lift.checks.hv_spacing DIR` on every layout. It applies the kit rules hvdifftap.18, hvdifftap.20 and hvdifftap.24, which keep the HV n-well 0.43 um from diffusion and taps outside it and keep HV n+ diffusion 0.43 um from any n-well, because signoff's SKY130 decks do not hold these rules. A GDS that is missing or cannot be read fails the check, and so does a folder in which no layout holds an HV n-well or HV n+ diffusion.

## 3 Cells

The library draws the cells below on both kits from the same generators. Device sizes follow from the design file through hodder_lift/sizing.py and are printed in each netlist. The values in the design files come from the sizing study, doc/sizing.rst.

| cell | ports | contents |
|---|---|---|
| `pump_stage_n` | LOW HIGH BOOST VSS APL | N-stage: transfer device N1, auxiliary N2, body devices NB (body to HIGH, gated by LOW) and NB2 (body to LOW, gated by APL), boost capacitor Cg from the gate to BOOST |
| `pump_stage_p` | LOW HIGH BOOST VSS APH | P-stage: P1, P2, PB (body to LOW, gated by HIGH) and PB2 (body to HIGH, gated by APH), and Cg |
| `pump_cap` | TOP BOTTOM | one MiM tile; whole tiles build a branch capacitor and the reservoir |

APL is the node at LOW's position in the antiphase branch and APH the node at HIGH's position there, so the second body device of a stage is driven a full clock swing in antiphase to its own node. Gated from the stage's own HIGH (N) or LOW (P), it opened only a threshold late and the body stood more than 400 mV forward. The antiphase gate leaves the cell on metal 3 at the bottom edge, over the metal 2 buses, so hv_pump places the upper branch mirrored about the x axis, with the bottom edges of both branches facing a routing channel in which each antiphase pin is joined to the node of the other branch at the same position. At the input and output stages that node is the DC input or output.

The devices of each kit are listed below.

| device | sky130A | ihp-sg13g2 |
|---|---|---|
| N-stage MOSFETs | nfet_g5v0d10v5 | sg13_hv_nmos |
| P-stage MOSFETs | pfet_g5v0d10v5 | sg13_hv_pmos |
| MiM (Cg and tile) | cap_mim_m3_1, metal 3 to metal 4 | cap_cmim, Metal5 to TopMetal1 |
| deep layer under each stage | deep n-well | buried n-layer (nBuLay) |

The N-stage sits in its own p-well inside its own deep n-well (on SG13G2 a p-well over the buried n-layer inside an n-well ring). A p-tap ring inside the isolated p-well and an n-tap ring on the n-well over the deep layer's edge both tie the wells to the stage body, and a p-tap ring to VSS surrounds the whole stage. The P-stage sits in its own n-well over the deep layer, with an n-tap ring to its body and a p-tap ring to VSS. The rings and wells carry the stage body, up to the output voltage, so the thick-oxide marker covers the whole stage on both kits, 0.30 um (SKY130) and 0.40 um (SG13G2) beyond the outer ring. On SKY130 the taps keep the kit's HV spacing of 0.43 um from the HV n-well. On SG13G2 the rings follow the kit's thick-oxide well rules NW.e1 and NW.f1 (0.62 um): the n-well encloses each n-tap ring by at least 0.65 um, every p-tap stands 0.65 um from the n-well, and the isolated p-well's p-taps keep 1.50 um inside the buried n-layer (rule nmosi.b, 1.24 um). Cg is a MiM capacitor whose top plate is the gate node, and it is sized for the design file's boost ratio (0.70) with the MiM at its low corner. It is placed above the rings, so that no pump-node wiring runs under its plate.

Each stage has a boundary box (235/4 on SKY130, prBoundary 189/4 on SG13G2). It holds half the spacing of the deep layer around it (3.15 um of the 6.3 um deep n-well spacing on SKY130, 1.60 um of the 3.20 um buried n-layer spacing of rule NBL.c on SG13G2) and half the spacing of the thick-oxide marker around the marker (0.35 um of hvi.2 on SKY130, 0.43 um of TGO.e on SG13G2), so two stages placed boundary to boundary keep the full spacings and no further halo is needed in hv_pump. On SG13G2 the outer ring and marker reach further than the halo, and the buried layers of the abutted pairs stand 4.48 um (pair_pp) to 5.38 um (pair_nn) apart. The pins of the stages lie on the boundary as listed below, and the tile's TOP and BOTTOM are labelled on the MiM's top and bottom metals.

| port | layer on sky130A | layer on ihp-sg13g2 | edge |
|---|---|---|---|
| LOW | metal 2 | Metal2 | left, at the same height as HIGH |
| HIGH | metal 2 | Metal2 | right |
| BOOST | metal 3 | Metal5 | top, from the bottom plate of Cg |
| VSS | metal 1 | Metal1 | bottom, from the outer p-tap ring |
| APL, APH | metal 3 | Metal3 | bottom, at the left of VSS |

The stages of both kits and the SKY130 tile are characterised on their Magic extraction (`signoff extract signoff/hvgen_sky130.toml CELL`, or the SG13G2 configuration), and the tests run each characterisation. The commands below print the figures.

| command | figure |
|---|---|
| `python3 -m hodder_lift.characterise.boost` | boost ratio of each stage at slow_cold, with the MiM at its low corner |
| `python3 -m hodder_lift.characterise.steady --kit KIT` | junction bias, delivered current, coupling ratios, clock, boost and well charges of both stages in steady pumping |
| `python3 -m benches.ideal_pump --grid` | ideal-switch dual pump against the hand analysis of hodder_lift/analysis |
| `make study` | the sizing study's figures of both kits, in build/study/KIT.txt |
| `python3 -m hodder_lift.characterise.junction` | peak forward voltage and current of the P-stage junctions in the first and third period of a start-up from all nodes at 0 V |
| `python3 -m study.chain --kit KIT --corner CORNER` | junctions, reverse charges, branch currents and device stress of every stage in one slice of both branches |
| `python3 -m hodder_lift.characterise.wells FILE` | area and perimeter of the well junction diodes of a built stage |

The tests in tests/test_mim.py compare the drawn capm plate of the MiM tile with the kit's area and edge figures of cap_mim_m3_1. They also charge the tile's Magic extraction from a constant current in ngspice at tt with BOTTOM at ground, so the simulated figure holds the extracted MiM and every extracted wiring capacitance on TOP. The extraction of the design's 125 fF tile simulates above the drawn value by more than the 2 % tolerance of the test, because Magic adds capacitance from TOP to BOTTOM beside the device. This miss is listed in the test file and in signoff/pending.

Magic extracts the SKY130 well and deep n-well capacitance to the substrate as an area term only, and no such term on SG13G2, so every bench that simulates a stage adds the kit's junction diodes from BODY to VSS (sky130_fd_pr__model__parasitic__diode_ps2dn and sky130_fd_pr__model__parasitic__diode_pd2nw on SKY130, ddnwpsub on SG13G2). Their areas and perimeters are measured from the built GDS by hodder_lift/characterise/wells.py. Magic's term is kept beside them, which errs on the side of a slower body. The SG13G2 benches load the kit's PSP models through OSDI.

The junction probe leaves LOW and HIGH on the design's branch capacitor with no source or load, so it shows the start-up and not steady pumping. Nine of its figures miss the project's limit of 400 mV, all on the first or third edge from all nodes at 0 V.

The steady-state bench places one extracted stage between a source and a load. An ideal switch joins LOW to a fixed source in the half period in which the stage before would fill it, and another joins HIGH to a fixed load level in the half period in which the stage after would empty it. The levels follow from the target output, with a gain of (target output minus supply) / stages for each stage. The N-stage is taken as the first stage (LOW filled to VDD) and the P-stage as the second. The pump capacitors are the design's branch capacitor, driven by four-phase clocks of VDD swing with the design's edge time, and Cg is driven by the boost clock of 2 VDD. The bench starts from node voltages near the periodic state, runs eight periods and reports the last one, and it fails when any node moves by more than 10 mV over that period or the delivered charge changes by more than 2 % from the period before. Each stage runs beside an antiphase partner, a second copy of the extracted stage whose clocks and switches are shifted by half a period, and the antiphase port of each is the other's node at the same position. The bench also prints the charge through each body device in its own off window (qoff_fc), which must stay under 1 % of the delivered charge. All its forward voltages stay under 400 mV on both kits, and the largest off-window charge is 0.07 % of the delivered charge. Three SKY130 clock charges miss their hand figure, which counts no charge of the wells, by 2.2 % to 7.4 %.

The half-period shift gives the partner's node a lead of 6 ns over the edge that the body follows, while in the pump the P-set clocks are the complement of the N-set and move on the same edge. The junction limit is therefore judged on the chain of both branches of one slice, `python3 -m study.chain --kit KIT --corner CORNER` (with `--extracted DIR --gds DIR`, and `--end BRANCH:INDEX=NET` to wire an end stage's antiphase port elsewhere). Its input stages sit on VDD and its output stages on VOUT, held at the top of the output window, and every antiphase port is wired to the other branch's node at the same position, which is the DC input or output at the end stages. After 16 settling periods it prints, for every stage cell, the peak forward voltage and forward charge a period of the body to LOW, HIGH and gate node and of the wells to the substrate over 4 periods, the reverse charge of each transfer device, each branch's current, and the largest voltage across each terminal pair of every device against the kit's limit (5.5 V on SKY130, the project's 3.0 V on SG13G2, with the model cards' 1.6 V drain and source to bulk printed as a kit caveat). On SG13G2 every junction holds at typical, slow_cold and fast_hot. On SKY130 the first and second N-stages of the lower branch and the P-stages of the upper branch reach 404 mV to 559 mV, and the upper output stage 402 mV at typical. The steady-state bench holds every junction for a lead of 1 ns to 8 ns and misses at a lead of 0 (doc/sizing.rst, section 3), and in the chain a lower N-stage and an upper P-stage need the opposite order of the same pair of complementary edges, so these misses are out of reach with this stage topology and stay listed.

The misses of the benches are listed in signoff/pending and in the tests, and they are explained in sections 2, 3 and 5 of the design review.

### 3.1 Sense path

The regulation senses VOUT through three cells, listed below with their ports.

| cell | ports | contents |
|---|---|---|
| `resistor` | A B VSS | one unit segment of the ladder inside a p-tap ring: res_xhigh_po_0p35 (0.35 um, 2000 ohm a square) on sky130A, drawn by the library, and rhigh (1.00 um, 1360 ohm a square) from the SG13_dev PCell on ihp-sg13g2 |
| `divider` | VOUT VSS T0 ... T31 | the tapped ladder from VOUT to VSS with its two MiM capacitors |
| `tap_mux` | T0 ... T31 TRIMV0 ... TRIMV4 TAP VDD VSS | the 32 to 1 selector that TRIMV drives |

The resistor generator takes the value as an argument (`netlist(design, kit, value)`, by default the ladder's unit) and draws the body length that the kit's model gives for it at the nominal corner. A value under the shortest body (3.48 kOhm on sky130A, one square or 1.64 kOhm on ihp-sg13g2) or past the longest, 100 um, is refused with an error.

The ladder is built from one unit segment, 28.87 kOhm on sky130A and 14.45 kOhm on ihp-sg13g2, so that it draws 1.0 uA at the target. Every section is a whole number of units: 39 in series from VSS to the lowest tap T31, six in parallel for each of the 31 tap steps, and 129 (sky130A) or 205 (ihp-sg13g2) in series from the highest tap T0 to VOUT. The ratio of any tap is therefore a ratio of unit counts, and a tap step of 0.4 % of the set point (4.8 kOhm of a 5 MOhm ladder on sky130A) is one sixth of a unit rather than a segment of another length. Six in parallel is the count that needs the fewest segments (hodder_lift/sizing.py, `divider`). Code c selects tap T<c>, and T0 is the highest tap, so a larger code raises the set point, from 94.0 % of the target at code 0 to 106.5 % at code 31 with the nominal set point between codes 15 and 16. All strips are drawn at one width and one orientation in one array of rows, with a dummy strip tied to VSS at each end of every row, and the places that the upper section leaves free in its last row are also VSS dummies. On ihp-sg13g2 the ladder has no buried n-layer under or near it. No switch sits in the ladder, so the divider stays connected while the block is disabled.

A single speed-up capacitor of about 20 fF across the upper section, as first planned, does not let the tap follow VOUT. The ladder's own capacitance to the substrate (about 0.2 fF a strip on sky130A and 1.5 fF on ihp-sg13g2, with the wiring and the multiplexer) makes the tap settle in 829 ns (sky130A, typical, 8 fF) against one clock period, and a speed-up capacitor alone meets the period only within a window of about 5 %, narrower than the MiM corners. The divider therefore holds a capacitive divider that dominates the parasitics: a MiM from VOUT to T0 (`speedup_capacitance`, 300 fF on sky130A and 1.0 pF on ihp-sg13g2) and a MiM from T0 to VSS (`balance_capacitance`, 420 fF and 3.6 pF). Their ratio matches the ladder's at T0 with the multiplexer and a 20 fF comparator input counted on the lower side. The values were chosen by simulating the extracted divider and multiplexer at typical with ideal capacitors in place of the MiMs (on ihp-sg13g2 also at slow_cold and fast_hot, with the capacitors scaled by 0.9 and 1.1 for the MiM corners), and the divider bench checks them on the extracted cells.

The multiplexer is a binary tree of 62 transmission gates, one level a TRIMV bit with the leaves on TRIMV0, and one inverter a bit for the complements. It needs no decoder, where a decoded selector would need 32 gates and a 5 to 32 decoder, and its path is five switches in series (at most 327 kOhm at slow_cold on sky130A, against the ladder's 0.9 MOhm). Every device is a core device (nfet_01v8 and pfet_01v8 drawn by the library on sky130A, sg13_lv_nmos and sg13_lv_pmos PCells on ihp-sg13g2) of W 0.50 um (n) or 1.00 um (p) and L 0.25 um, since each PMOS stays powered while the block is disabled. Every switch conducts at the top tap at slow_cold (18.5 kOhm at 1.28 V on sky130A, 22.8 kOhm at 0.65 V on ihp-sg13g2). With VOUT up to the top of the output window the highest tap stays at 1.30 V (sky130A) and 0.654 V (ihp-sg13g2), and the largest voltage across any multiplexer device is the supply itself (1.98 V and 1.32 V at fast_hot, gate to body). With VDD at 0 V and the taps up, the PMOS drain diodes to their n-wells clamp the taps to about 0.5 V.

The benches of the sense path are ngspice decks that make writes to build/KIT/benches (`python3 -m benches.sense --kit KIT --out DIR`), and signoff runs them on the extracted divider and multiplexer at tt, slow_cold and fast_hot. The rows are the project's own, in signoff/hvgen_sky130.toml and signoff/hvgen_sg13g2.toml.

| bench | what it does | rows |
|---|---|---|
| trim | for every TRIMV code, operating points at 0.9 and 1.1 times the target; the set point is where TAP meets VREF on the line through them, and `python3 -m benches.trim_figures` reads the set points from the run's log | monotonic = 1, every step between 0.2 % and 0.6 % of the set point, code 0 at 95 % of the target or under, code 31 at 105 % or over |
| divider | the middle code (16), a 100 mV step of VOUT from the target with a 1 ns edge, TAP loaded by 20 fF, 300 ns; the settled tap from an operating point at the new level | TAP within 5 % of its step within 100 ns; the highest tap at the top of the output window under the core supply (1.8 V, 1.2 V); the ladder current there is printed (`ladder_ua`) |
| tap_ratio | the tap ratio of the middle code, 30 mismatch samples at tt | sigma over mean of 1 % or less |

In the signoff runs of both configurations made for this change, every row of the three benches holds at tt, slow_cold and fast_hot: the steps lie between 0.378 % and 0.430 %, code 0 at 93.5 % to 94.0 % and code 31 at 106.0 % to 106.5 % of the target, the tap settles in 33.9 ns to 68.9 ns on sky130A and 39.7 ns to 64.9 ns on ihp-sg13g2, and sigma over mean of the tap ratio is 0.62 % and 0.17 %. For sky130A a hand estimate from the kit's mismatch figure of res_xhigh_po (4.64 % over the square root of the unit's area) over the sections of the middle code gives 0.52 %, for the bodies alone.

A DC sweep of VOUT for the trim bench found false operating points (every tap at -0.77 V with VOUT at 4.5 V, sky130A at slow_cold), so each code is solved at two separate operating points that start from gmin stepping, and a code whose two tap ratios differ by more than 1 % is printed as unsolved and fails the bench. The planted fault divider_leg (tests/faults/divider_leg.patch) draws the bottom section with 45 units in place of 39, which moves every set point down by about 10 %, and must fail the trim bench's row for code 31. The hand check of tests/test_divider_ratio.py counts the sections of the extracted ladder, takes each segment's value from the kit's sheet resistance and its drawn length, and compares the tap ratio of the middle code with the extracted ladder's DC ratio at tt, within 1 %.

### 3.2 Comparator

The regulation's decision is taken by the two cells below.

| cell | ports | contents |
|---|---|---|
| `cc_pair` | D1 D2 G1 G2 S B | common-centroid pair of core devices: two rows A B B A and B A A B, a dummy finger on B at each row end, one tap ring on B |
| `comparator` | TAP VREF SAMPLE IBIAS CMP VDD VSS | preamplifier on a `cc_pair`, double-tail latch clocked by SAMPLE, NAND SR latch and output inverter; CMP is high while TAP is below VREF |

The pair generator (hodder_lift/layout/pair.py) takes the polarity, finger W and L and fingers a device as arguments, and the library cell is the comparator's input pair: n devices, 4 fingers a device of W 1.00 um and L 1.00 um (nfet_01v8 drawn by the library on sky130A, sg13_lv_nmos PCells on ihp-sg13g2). Every finger is drawn the same way round, so a source and drain asymmetry is shared. Both devices reach their metal 2 lines through stubs of equal length, and the trunks of G1 and D1 mirror those of G2 and D2. LVS merges the fingers into two devices of 4 um and drops the shorted dummies. With 2 fingers a device the generator draws one row A B B A.

The comparator works from the core supply, since its inputs stay under 1.3 V. The input pair is n-type on both kits, because a p-type pair has no headroom at VREF: on ihp-sg13g2 at slow_cold a p-type tail would need its source at about 1.15 V of a 1.08 V supply. Each side of the preamplifier is a pair device under an n cascode whose gate is on VDD and a load of 500 kOhm in series bodies of the kit resistor (four on sky130A, eight on ihp-sg13g2), with a MOS capacitor on each output. IBIAS sinks 0.5 uA into a diode, and the tail mirrors twice that, so each side carries 0.5 uA and its load drops about 0.25 V. The cascodes keep the latch's kick off the pair's drains. The capacitors hold the outputs while the latch's first stage takes them down by about a sixth of its own swing, which outgrew a 1 mV input at fast_hot without them. The latch's first stage has a weak tail (L 1.00 um), so that its outputs are still apart when the second stage regenerates. Two inverters buffer the second stage's outputs before the SR latch, because the load of the SR latch's gates depends on the state it holds, and on the bare nodes that load decided the next decision by more than a 5 mV input. The comparator sits behind the EN header, so no device in it is powered while the block is disabled.

The layout (hodder_lift/layout/comparator.py) stacks the pair, the preamplifier row, both latch stages, two logic rows and the interleaved loads. The preamplifier and both latch stages are mirror-symmetric about one vertical axis, A side left, with mirrored wiring, and OA and OB run between VSS shield tracks where they cross. The cell is 23.98 um by 101.94 um on sky130A and 29.91 um by 110.00 um on ihp-sg13g2, and its GDS takes 48.2 KB and 49.9 KB of the 50 KB allowed. A core finger drawn by the kit module does not pass DRC at the comparator's lengths (li.3 at L 0.15 um on sky130A, M1.b at L 0.13 um on ihp-sg13g2), so core.Device trims the inner li strips on sky130A and the metal 1 strips near the gate pad on ihp-sg13g2 wherever they break the rule; at the 0.25 um of tap_mux and the 1.00 um of the pair nothing changes.

On both kits make runs the centroid check `python3 -m hodder_lift.checks.centroid --kit KIT FILE...` on cc_pair.gds and comparator.gds. For every cell whose name starts with cc_pair it finds the gates, tells A from B by tracing each gate through the contacts and metals to the labels G1 and G2, leaves out the dummies, and asserts that the gate-area centroids of A and B coincide within one grid step of the kit in x and y and that A and B have as many fingers in each row. A file that is missing or cannot be read, a file with no pair, a pair without G1 or G2 labels, and a gate that reaches neither label fail the check.

The comparator's benches are ngspice decks that make writes to build/KIT/benches (`python3 -m benches.compare --kit KIT --out DIR`). Signoff runs them on the extracted comparator at tt, slow_cold and fast_hot, and the rows are the project's own. SAMPLE runs at 10 MHz, high for 10 ns with 0.5 ns edges, CMP carries 10 fF, and IBIAS is a 0.5 uA source from VDD. The tap is driven through the ladder's Thevenin resistance at the middle code (911 kOhm on sky130A, 500 kOhm on ihp-sg13g2, without the multiplexer's switches) with the speed-up capacitor alone from TAP to VSS (300 fF and 1.0 pF), where a bench says so, and straight from a source otherwise. The kickback row holds for this source only. Through the multiplexer from the divider, as hv_pump connects TAP, the speed-up capacitor sits on T0 behind the ladder and the switches, and on sky130A the kick on TAP then fails the 0.5 mV limit. On ihp-sg13g2 the kick through the multiplexer has not been measured.

| bench | what it does | row |
|---|---|---|
| cmp_resolve | through the Thevenin source, one decision from rest and then 20 decisions at 0.5 mV under VREF, the same over VREF, and three decisions each with the tap at 0, 0.5, 0.95, 1.05 and 1.10 times VREF; CMP is read 95 ns after each SAMPLE rise | every judged decision right (resolve = 1) |
| cmp_delay | the tap from a source, stepping between VREF minus and plus the overdrive 15 ns after each SAMPLE rise; SAMPLE rise at half its edge to CMP at half the supply, for 1 mV and 100 mV, rising and falling | the worst of the four at most 5 ns |
| cmp_kickback | through the Thevenin source at 1 mV under and over VREF, 10 periods; the largest swing of TAP from its level 1 ns before each SAMPLE rise over the last five periods | at most 0.5 mV |
| cmp_offset | the tap from a source; the threshold halved nine times within 50 mV of VREF, each trial a transient from the operating point whose second decision is read; 30 mismatch samples at tt | three sigma at most 15 mV |

The resolve bench also prints the average supply current over the 20 decisions at 0.5 mV, the 0.5 uA of IBIAS included (supply_ua), and the number of wrong decisions from rest (rest_wrong). The first decision from the operating point starts with the head node of the second stage discharged to about 0.5 V, where in operation the decision before leaves it at about 0.8 V, and on the extracted sky130A comparator it fell the wrong way at 0.5 mV at tt and fast_hot, so it is not judged. After EN rises, the first decision of the block can therefore be wrong within about 1 mV of the set point. The decks raise ngspice's reltol to 1e-4, because at the default of 1e-3 an operating point after an altered input kept 4 mV of the old one on the preamplifier's outputs.

In the signoff runs of both configurations made for this change (`make signoff`), every comparator row holds at tt, slow_cold and fast_hot on the extracted comparator. The table below gives the figures.

| figure | sky130A (tt, slow_cold, fast_hot) | ihp-sg13g2 (tt, slow_cold, fast_hot) |
|---|---|---|
| resolve | 1, 1, 1 | 1, 1, 1 |
| wrong decisions from rest, not judged | 1, 0, 2 | 0, 0, 0 |
| delay, worst of four | 2.19, 3.17, 1.87 ns | 1.06, 1.43, 0.98 ns |
| kickback, speed-up capacitor on TAP | 0.295, 0.237, 0.402 mV | 0.095, 0.033, 0.213 mV |
| supply current, IBIAS included | 4.83, 3.96, 6.19 uA | 4.02, 3.23, 6.04 uA |
| offset over 30 samples at tt, mean minus and plus three sigma | -10.75 and 11.28 mV | -11.95 and 9.38 mV |

The supply current at tt is 8.7 uW on sky130A and 4.8 uW on ihp-sg13g2, over the comparator's budgets of 4 uW and 2.5 uW (hodder-lift architecture, section 8), and the miss stands in signoff/pending. The schematic draws 2.89 uA at tt on sky130A, so the wiring of the tall cell adds about 1.9 uA. The benches' time step of 50 ps was compared once with 20 ps on the schematic: the delays moved by under 3 % and the nominal offsets not at all.

Two hand checks run as tests (tests/test_comparator.py) on the schematic, through `python3 -m hodder_lift.characterise.comparator --kit KIT`. The preamplifier's differential gain from the operating point (gm of the four A fingers times the load in parallel with the resistance into the cascode) must lie within 20 % of the DC gain that a sweep of TAP by 1 mV about VREF gives. The sigma of the offset over 30 mismatch samples, each found by the cmp_offset deck's own search, must lie within a factor of 1.5 of the Pelgrom figure of the input pair, A_VT times the square root of 2 over the gate area of one device, with A_VT read from the kit's model files (3.356 mV um for nfet_01v8, 3.9 mV um for sg13_lv_nmos). The seeds of these samples are set by ngspice's seed option, because its rndseed variable left them drawn afresh on every run.

## 4 Design files

The block parameters of each kit are held in designs/sky130A.toml and designs/ihp-sg13g2.toml. A file names its kit at the top level, and the parameters below go in its `[block]` table. Each value must lie within the range given, both ends included.

| key | unit | range | meaning |
|---|---|---|---|
| `supply` | V | 1.0 V to 2.0 V | logic supply |
| `target_output` | V | 2.0 V to 10 V | regulated output voltage |
| `stages` | count | 1 to 16 | pump stages |
| `pump_capacitance` | F | 0.1 pF to 100 pF | pump capacitance per stage, both branches together |
| `clock_frequency` | Hz | 1 MHz to 100 MHz | pump clock frequency |
| `slices` | count | 1 to 8 | pump slices |
| `load_current` | A | 100 nA to 1 mA | load current of the testbench |
| `load_capacitance` | F | 1 pF to 1 nF | load capacitor of the testbench |
| `reservoir` | F | 1 pF to 1 nF | on-block output reservoir |
| `trim_width` | count | 1 to 8 | bits of the set-point trim code |
| `boost_ratio` | ratio | 0.5 to 0.95 | gate swing of the transfer device over the boost swing, with the MiM at its low corner; sets Cg |
| `body_width_n`, `body_width_p` | m | 0.3 um to 50 um | width of each body device of the N-stage and of the P-stage |
| `aux_width_n`, `aux_width_p` | m | 0.3 um to 50 um | width of the auxiliary device of the N-stage and of the P-stage |
| `clock_edge` | s | 0.1 ns to 10 ns | edge time of the pump and boost clocks that the drivers must give |
| `reference` | V | 0.2 V to 2.0 V | comparator reference VREF that the divider tap meets at the set point |
| `divider_current` | A | 100 nA to 5 uA | divider ladder current at the target output |
| `trim_step` | ratio | 0.001 to 0.05 | set-point step of one TRIMV code at the middle code, as a share of the set point |
| `speedup_capacitance` | F | 1 fF to 10 pF | MiM speed-up capacitor across the divider's upper section, from VOUT to T0 |
| `balance_capacitance` | F | 1 fF to 10 pF | MiM from T0 to VSS that, with the speed-up capacitor, sets the divider's capacitive ratio |

A physical value is a text holding a number and the key's unit, with an optional SI prefix (f, p, n, u, m, k, M or G), for example `"2.4 pF"`. A count is a TOML integer, and a ratio a TOML number without quotes. A device width under the kit's least high-voltage gate width (0.42 um on sky130A, 0.30 um on ihp-sg13g2) is refused by the build with an error that names the key. The width is compared as given, before any rounding, so 0.419 um is refused on sky130A. On sky130A a width off the 5 nm grid is rounded up to it, and on ihp-sg13g2 a width off the 10 nm grid of the kit's PCells is refused. A missing key, an unknown key, a value without its unit or with the wrong unit, a value outside its range, and a file made for another kit are rejected with an error that names the key. The error for a value outside its range also gives the range. Overrides given with `--set key=value` follow the same rules, and the target output must be above the supply once they are applied.

A branch capacitor holds the pump capacitance divided by twice the number of slices. It and the reservoir are built from whole MiM tiles of one size, which must divide both values in whole femtofarads and lie between 20 fF and 250 fF. Values that find no such tile are rejected with an error that names pump_capacitance, slices and reservoir. A pump capacitance of 4.2 pF in 8 slices is one such case, as its branch capacitor of 262.5 fF shares no tile with a reservoir of 40 pF.

## 5 Sign-off

Sign-off is run by `signoff run` on signoff/hvgen_sky130.toml for sky130A and on signoff/hvgen_sg13g2.toml for ihp-sg13g2. Each includes its kit's locked limits file, and each plants the fault guard_ring_deleted (tests/faults/guard_ring_deleted.patch), which draws the N-stage without its p-tap ring to the substrate. DRC, extraction and LVS all pass on that layout, so the fault counts as caught only when `make check` fails with the guard-ring check's message. A run is signed off only when its last line is `SIGNOFF PASS`. Specification items that are not met yet are listed in signoff/pending, each with its reason.

## 6 Continuous integration

The CI job is .ci/run. It installs the package, checks that the sign-off tools are on the PATH, runs the tests, builds both kits with their layout checks, and runs sign-off on both configurations side by side. It prints each kit's sign-off output with its time, then signoff/pending, and exits with the first non-zero exit code of `signoff`. The job therefore fails on `SIGNOFF FAIL` and `SIGNOFF ERROR`, and also when the output does not end on a verdict line. A `SIGNOFF OPEN` verdict, where every failing item stands in signoff/pending, lets the job pass, but it is not signed off.
