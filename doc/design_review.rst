.. ---------------------------------------------------------------------------
.. design_review.rst: review findings and how each is covered
.. ---------------------------------------------------------------------------

Design review
=============

1 First review
--------------

The plan was reviewed for ordinary operation, limits and mode changes, and
the budgets. The figures of this section come from short ngspice runs on the
installed kits and on ideal-switch pumps, and from arithmetic on the plan.
None of these runs is kept in the repository. The table below gives each
finding with its failing case, its severity, the fix, and the test or run that
covers it. Where that test is not built yet, its row in signoff/pending is
named. A specification row is named as in hvgen_sky130, and the row of the
same name in hvgen_sg13g2 covers the SG13G2 design.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A boost clock of VDD swing leaves the high-voltage stages at slow_cold
       below threshold (step of 0.85 V on SKY130 against 0.97 V to 1.19 V), and
       the P branch at a third to two fifths of its ideal current.
     - critical
     - Boost clocks swing 2 VDD from local doublers. Cg is sized from the load
       of the gate node for a boost ratio of 0.85 with the MiM at its low
       corner. Case T1 lowers that target.
     - tests/test_boost_ratio.py on the extracted stages of both kits at
       slow_cold; doc/sizing.rst, section 3; hodder:cell:boost_doubler,
       hvgen_sky130:spec:drive
   * - R2
     - With the deep n-well tied to the body, the floating body forward-biases
       its junction to the low node by 0.46 V to 0.82 V every period.
     - major
     - A second body device is drawn in each stage. NB2 joins the N-stage
       body to LOW and is gated by HIGH. PB2 joins the P-stage body to HIGH
       and is gated by LOW.
     - listed misses hodder:junction:CORNER/PERIOD/NODE of the start-up
       probe (section 2.1), which show the P-stage junctions still
       forward-biased; hodder:steady:STAGE/CORNER/NODE, hodder:bench:junction
   * - R3
     - Parked minimum-length core PMOS leak 100 to 260 nA per um at fast_hot,
       so the disabled current is about ten times over.
     - critical
     - Core domain behind a header opened by EN. Powered core PMOS are drawn
       hvt or with L of 0.25 um or more.
     - hodder:cell:header, hvgen_sky130:spec:disabled_current
   * - R4
     - The CI table of one kit sums to 30 minutes, or 60 minutes for two kits
       before installs, and 30 Monte Carlo samples cost about 135
       core-minutes for one kit.
     - critical
     - Windows as counts of periods from the first timing of the extracted
       block, precharged benches, faults at the fewest corners.
     - CI prints the sign-off time; hodder:bench:regulate
   * - R5
     - Ripple at fast_hot reaches 88 mV when the decision is sampled at the
       start of the period.
     - major
     - Sample in the last non-overlap gap, act on the next period, and split
       the pump into two slices.
     - the ideal-switch loop of benches/ideal_pump.py and doc/sizing.rst,
       section 5, which find that a second slice lowers the ripple only on
       the SKY130 N = 3 pump (listed miss hodder:analysis:ripple_two_slices);
       hodder:cell:slice_control, hvgen_sky130:spec:ripple
   * - R6
     - The regulate bench would measure the release transient of 84 to
       110 mV after force-and-compare.
     - major
     - Fixed settling after release, then whole periods.
     - hodder:bench:regulate
   * - R7
     - Equation 2.16 of the dissertation High Efficiency and Low Noise Charge
       Pump Circuits for Non-volatile Memories (section 2.3) ignores the
       455 kOhm load, and the set-up time at 1.62 V with low capacitance
       reaches 18 to 23 us.
     - major
     - Budget with equation 2.15, slow corner paired with low capacitance,
       strength raised through the slices.
     - equation 2.15 against the ideal-switch pump (tests/test_ideal_pump.py)
       and the set-up budget of doc/sizing.rst, section 5;
       hvgen_sky130:spec:setup, hodder:corners:crossings
   * - R8
     - One branch capacitor at a quarter keeps 0.8 of the strength, inside the
       1.25 margin, and a phase swap crashes the set-up measure.
     - major
     - Locked drive row of 10 uA into VOUT at the top of the window. The
       startup bench gives no set-up figure when 90 % is never reached (case
       S2), so the run fails without crashing.
     - doc/sizing.rst, section 8, which expects the chosen margins to hide the
       quarter capacitor; hodder:fault:quarter_cap, hodder:fault:phase_swap
   * - R9
     - The oscillator trim span of plus and minus 40 % reaches only 9.2 MHz at
       SKY130 slow_cold.
     - major
     - Bias resistor named per kit, DAC span of 3 to 1 with the tt code in the
       lower third, steps of 3 % or less.
     - hodder:cell:trim_dac, hvgen_sky130:spec:osc_freq
   * - R10
     - A tap ring drawn with one box a contact is 52.8 KB, over the 50 KB limit.
     - major
     - Contacts and vias are drawn as array references. The MiM tiles of the
       branch capacitors and the reservoir are to be placed the same way in
       hv_pump.
     - tests/test_filesize.py with a case just past the limit, and
       tests/test_build.py and the size check of make on every built file of
       both kits; hodder:cell:hv_pump

2 Second review
---------------

A second reading of the plan and the specification gave four more cases. The
table below gives each case with the rule that it sets and the row that stands
in signoff/pending until the part it concerns is built.

.. list-table::
   :header-rows: 1
   :widths: 5 40 35 20

   * - id
     - failing case
     - rule
     - pending row
   * - S1
     - A regulate sample simulates 5 us of settling and 20 periods. At 15 s of
       CPU per simulated microsecond it costs 105 s, and thirty samples on two
       kits take 6,300 s, or 52 minutes on two cores, against 16 minutes for
       both Monte Carlo benches. That budget leaves 32 s a sample, of which
       model loading takes 17 s, so about 1 us of pump time remains.
     - A Monte Carlo sample starts the stage nodes from a saved steady state,
       halts the pump during the oscillator trim search, simulates at most
       10 periods of the pump and judges vout_v alone over its last periods.
     - hodder:bench:regulate
   * - S2
     - A startup window of 200 periods at 10.5 MHz lasts 19.05 us. When the
       output never reaches 90 % the bench would print the window length,
       which the 20 us row accepts.
     - The startup bench prints no setup_us when 90 % of the target is not
       reached, whatever the window length, so that the run fails.
     - hodder:bench:startup
   * - S3
     - Skip-mode regulation does not repeat every 20 periods, so VOUT can end
       the window up to the ripple of 39 mV lower than it began. On 60 pF that
       is 2.3 pC against 22 pC of load and divider charge, and a true
       efficiency of 23.5 % can read above 25 %.
     - The output energy counts the change of energy stored on CL and COUT
       over the window, negative when VOUT falls.
     - hodder:bench:regulate
   * - S4
     - With every node and well at 0 V, the first clock edge forward-biases a
       P-stage's p+ to n-well junction before its body devices conduct.
     - The clock generator parks the P-set boost clocks high and the N-set
       boost clocks low while disabled and ramps the clock amplitudes at
       enable. The junction bench runs a start-up window from an all-zero
       state as well as one period in regulation, on extracted diffusion
       geometry, probes LOW, HIGH and the gate node of every stage, and fails
       above a forward voltage of 400 mV.
     - hodder:bench:junction, hodder:cell:fourphase

S1 to S3 concern benches and blocks that are not built, so they were checked
by arithmetic alone. The two rates that S1 starts from, 15 s of CPU per
simulated microsecond (as in case R4) and 17 s of model loading, are
estimates, and no run in the repository measures either of them. Every
other figure of S1 is arithmetic on these rates, the 16-minute budget and the
10 MHz clock. The figures of S2 and S3 are arithmetic on the 10.5 MHz top of
the trimmed clock, the ripple budget, the 60 pF of CL and COUT, the 10 uA load
and the divider current. S4 was run with the start-up junction probe below.

2.1 Start-up junction probe
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Case S4 was run with the start-up probe
``python3 -m hodder_lift.characterise.junction --kit sky130A`` on
pump_stage_p. The stage was built by
``python3 -m hodder_lift build --kit sky130A`` from the design file
designs/sky130A.toml and extracted by
``signoff extract signoff/hvgen_sky130.toml pump_stage_p``, and the options
``--extracted`` and ``--gds`` of the probe named the folders of that
extraction and that build. The design file gives the branch capacitor of
1.5 pF (a pump capacitance of 6.0 pF in two slices) and the boost ratio of
0.70 for which Cg is drawn. The number of stages (three) does not enter the
probe. Its period of 100 ns matches the design's clock frequency of 10 MHz,
but the period is fixed in the bench, and so is the edge time of 1 ns, which
is shorter than the design's clock edge of 3 ns.

One extracted P-stage is simulated. LOW and HIGH are each driven through a
branch capacitor of 1.5 pF by one of two antiphase clocks of VDD swing, which
rise 5 ns and 55 ns into each period. BOOST is held at 0 V, and the gate node
and the body are driven by no source. The kit's well junction diodes, measured
from the built GDS, are added from the body to VSS. Every node and the well
start at 0 V. LOW and HIGH have no source and no load, so the three simulated
periods are a start-up and never steady pumping. The probe ran at slow_cold
(1.62 V) and at typical (1.80 V).

The table below gives the peak forward bias of each p+ node over the well and
the peak of the summed forward current of the p+ junctions in the first and
third periods. A negative peak means that the summed current stayed in
reverse through the period.

.. list-table::
   :header-rows: 1
   :widths: 14 10 12 12 12 16

   * - corner
     - period
     - LOW (mV)
     - HIGH (mV)
     - gate (mV)
     - junction current
   * - slow_cold
     - first
     - 1,096.6
     - 512.9
     - 0.0
     - 165 uA
   * - slow_cold
     - third
     - 229.3
     - 534.2
     - 90.8
     - -1.26 pA
   * - typical
     - first
     - 1,004.9
     - 581.2
     - 12.3
     - 175 uA
   * - typical
     - third
     - 424.5
     - 607.4
     - 74.7
     - 2.99 nA

Seven forward biases exceed the limit of 400 mV of case S4. They are LOW and
HIGH in the first period at both corners, HIGH in the third period at both
corners, and LOW in the third period at typical. These seven are the SKY130
listed misses of tests/test_junction.py, and each stands in signoff/pending
as a row hodder:junction:CORNER/PERIOD/NODE (for example
hodder:junction:typical/third/low). The gate node stays under the limit in
every period. The SG13G2 P-stage, whose two listed misses stand as
hodder:junction_sg13g2 rows, was not run for this section.

In the first period the LOW edge lifts the well through the LOW junction. The
hand value of tests/test_junction.py is the well capacitance Cw times the
edge rate VDD / 1 ns, scaled by the share Cb / (Cb + Cw) of the edge that
reaches the well, with Cb the branch capacitor of 1.5 pF. Cw is 120.6 fF,
made of the well diodes of the built GDS at 0.35 V of reverse bias with the
kit's typical terms (84.5 fF) and the extracted capacitance from the body to
every net but LOW (36.0 fF). The hand value is 180.8 uA at slow_cold and
200.9 uA at typical. The simulated peaks of 164.9 uA and 174.5 uA lie 8.8 %
and 13.1 % below it (the difference over the hand value, as the test
computes it), inside the tolerance of 25 % of the test. Most of the well's
charging current therefore passes through the LOW junction in this run. The
cold LOW junction goes about 1.1 V forward, not the 0.7 V that case S4
assumed (finding F2). Latch-up was not simulated, since the extracted
netlists hold no parasitic bipolar path.

In the third period the HIGH junction is still forward-biased over the limit
at both corners, and so is the LOW junction at typical. These figures
describe the start-up only. The levels of LOW and HIGH are set by the charge
that the first periods left on their capacitors, so the run neither shows nor
rules out a forward bias in steady pumping, and it does not show whether the
body devices are wide enough for the well. The steady-state junction bench of
section 3.1 drives the stage nodes for that purpose.

3 Findings on the first cells
-----------------------------

F1 to F3 came from the boost and junction characterisations of the extracted
SKY130 stages, F4 from reading the regulation against the disabled state, and
F5 and F6 from region checks and a port-access check of the stages as first
drawn. The table below gives each finding in the form of section 1.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - The body devices are drawn at the minimum width of 0.42 um, since a
       tenth of the transfer device is narrower, and are too weak to carry
       the well's displacement current in steady pumping. The start-up probe
       could not show this (section 2.1), and the steady-state bench of
       section 3.1 shows body junctions up to 1,065 mV forward. Magic extracts well and deep n-well
       capacitance as an area term only, and the kit's junction diode models
       on the drawn areas and perimeters give two to four times more, so the
       well charge is larger than the extraction shows.
     - critical
     - The sizing study sizes the body devices from the well and deep n-well
       capacitance and the edge rate, together with the well area. The
       benches add the kit's well junction diodes from the drawn well areas
       and perimeters.
     - ``python3 -m hodder_lift.characterise.steady`` and
       tests/test_steady.py, misses as rows hodder:steady:STAGE/CORNER/NODE;
       well diodes of hodder_lift/characterise/wells.py and
       tests/test_wells.py, hodder:pex:well_junctions; doc/sizing.rst,
       section 3, which chose cross-coupled body devices
   * - F2
     - From all nodes at 0 V the LOW junction at slow_cold goes about 1.1 V
       forward in the start-up probe (section 2.1), not the 0.7 V that case
       S4 assumed, so the forward excursion at start-up is larger than first
       estimated.
     - major
     - Boost parking and amplitude ramp as in case S4. The junction limit
       stands.
     - start-up case of ``python3 -m hodder_lift.characterise.junction``,
       listed misses hodder:junction:CORNER/PERIOD/NODE;
       hodder:cell:fourphase, hodder:bench:junction
   * - F3
     - The efficiency budget left out Cg. At a boost ratio of 0.85 the sizing
       gives Cg of 59 fF on the N-stage and 78 fF on the P-stage, as printed
       in the built netlists, against a branch capacitor of 0.6 pF. Cg is
       driven by 2 VDD and loads every pump node through the auxiliary
       device. By arithmetic on the budget, the SKY130 efficiency at tt falls
       from 31 % to about 25 %.
     - critical
     - The sizing study counts the boost energy and the Cg load, and wins
       margin with the boost ratio, the branch capacitor at a divided pump
       clock, shared boost clocks, slices and COUT.
     - the energy budget of doc/sizing.rst, sections 4 and 6, checked in
       tests/test_budget.py and tests/test_chain.py;
       hvgen_sky130:spec:efficiency
   * - F4
     - A divider disconnected while disabled by a switch at its foot lets
       every tap float up to VOUT, so the core-device tap multiplexer sees
       5 V at EN low while CL is still charged.
     - major
     - The divider stays connected while disabled and discharges VOUT. No
       switch is placed in the ladder.
     - hodder:cell:divider, hodder:bench:disabled,
       hvgen_sky130:spec:disabled_current
   * - F5
     - The SKY130 decks of signoff do not check the HV n-well spacing to p+
       tap of 0.43 um (hvdifftap.20 in the FEOL section of the kit's older
       full KLayout deck). The stages as first drawn placed the VSS ring
       0.40 um from the HV n-well and the N-stage's body ring 0.30 um from its
       n-well ring, and passed sign-off.
     - major
     - The kit module holds the HV spacings, and the stages are drawn to
       them. The HV spacing check of the project stands in for the rule that
       the decks lack.
     - ``python3 -m hodder_lift.checks.hv_spacing``, run by make on every
       SKY130 layout, and tests/test_hv_spacing.py; tool row
       hodder:drc:hv_spacing. The SG13G2 deck of signoff holds the kit's
       thick-oxide well spacings (NW.c1 to NW.f1) and the isolated p-well
       rules (nmosi.b), which the SG13G2 stages pass.
   * - F6
     - LOW and HIGH were labelled inside 0.4 um metal 2 buses under the Cg
       plate, no pin reached a cell edge, and the deep n-well sat 1.5 um from
       the cell edge against a deep n-well spacing of 6.3 um, so the stages
       could neither abut nor be routed in hv_pump.
     - major
     - The pins reach the cell edges. LOW and HIGH leave on metal 2 at one
       height on the left and right edges, BOOST on metal 3 at the top and
       VSS on metal 1 at the bottom (on SG13G2 BOOST leaves on Metal5, the
       metal of the Cg bottom plate). LOW and HIGH stay clear of the Cg
       plate, and the boundary holds half the spacing of the deep layer
       (3.15 um of deep n-well on SKY130, 1.60 um of buried n-layer on
       SG13G2).
     - tests/test_ports.py on the built stages of both kits; the hv_pump
       layout through sign-off, hodder:cell:hv_pump

3.1 Steady-state junction bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Findings F1, T6 and T7 were run with the steady-state bench
``python3 -m hodder_lift.characterise.steady --kit sky130A`` on the Magic
extractions of both SKY130 stages. The stages were built by
``python3 -m hodder_lift build --kit sky130A`` from the design file
designs/sky130A.toml and extracted by
``signoff extract signoff/hvgen_sky130.toml pump_stage_n pump_stage_p``, and
the options ``--extracted`` and ``--gds`` of the bench named the folders of
that extraction and that build. No ``--design``, ``--set`` or ``--edge``
option was given, so the bench took its design values from
designs/sky130A.toml. These are three stages, a target output of 5.0 V, a
branch capacitor of 1.5 pF (6.0 pF in two slices), a clock frequency of
10 MHz, a clock edge of 3 ns, body devices of 3.36 um, and Cg drawn for a
boost ratio of 0.70.

The kit's well junction diodes, measured from the built GDS, are added from
the body to VSS. One stage runs between an ideal switch that fills LOW from a
fixed source in the half period in which the stage before would fill it, and
an ideal switch that empties HIGH into a fixed load level in the half period
in which the stage after would empty it. The levels follow from a gain of
(5.0 V minus VDD) / 3 a stage, which is 1.07 V at typical. The N-stage is
taken as the first stage of its branch (source at VDD, load at VDD plus two
gains) and the P-stage as the second (source at VDD plus one gain, load at
5.0 V). LOW and HIGH are driven through their branch capacitors of 1.5 pF by
four-phase clocks of VDD swing, and BOOST by the boost clock of 2 VDD, all
with 3 ns edges at 10 MHz. The gate node and the body are driven by no
source. Each stage runs beside a copy of itself shifted by half a period,
whose nodes drive its antiphase port (APL or APH), with a lead of 6 ns of the
LOW clock's rise over the HIGH clock's fall. Each run starts from node
voltages near the periodic state, simulates eight periods at a time step of 20 ps, and reports the last period. The bench
fails when any node moves by more than 10 mV over that period or the
delivered charge changes by more than 2 % from the period before, and all
six runs passed that check. The bench ran at typical (1.80 V), slow_cold
(1.62 V) and fast_hot (1.98 V).

The table below gives, for the last period, the peak forward bias of each
junction of the body, the reverse charge of the transfer device and the
current delivered into the load level.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 16 16

   * - stage
     - corner
     - LOW (mV)
     - HIGH (mV)
     - gate (mV)
     - reverse charge
     - delivered current
   * - N
     - typical
     - 184.8
     - 196.2
     - 146.6
     - 1.765 fC
     - 10.11 uA
   * - N
     - slow_cold
     - 204.3
     - -26.2
     - 180.2
     - 2.510 fC
     - 6.43 uA
   * - N
     - fast_hot
     - 156.1
     - 230.9
     - 95.2
     - 1.585 fC
     - 13.69 uA
   * - P
     - typical
     - 192.1
     - 288.7
     - 150.3
     - 28.29 fC
     - 10.09 uA
   * - P
     - slow_cold
     - -250.4
     - 300.0
     - 206.0
     - 21.66 fC
     - 6.53 uA
   * - P
     - fast_hot
     - 324.8
     - 291.4
     - 95.0
     - 33.92 fC
     - 13.66 uA

None of the 18 forward biases exceeds the limit of 400 mV; the largest is
LOW of the P-stage at fast_hot, 75.2 mV under it. With NB2 and PB2 gated by
the node of the stage itself, this bench gave 467.8 mV and 504.0 mV on HIGH
of the N-stage at typical and slow_cold and 456.7 mV on LOW of the P-stage at
typical. Those were the cross-coupled body device conducting only once its
gating node stood a threshold away from the node that the body must follow,
and wider body devices did not remove the lag (V1). The gate node stays under
the limit at every corner, and the wells stay reverse-biased to the substrate
by at least 1.17 V. The antiphase gate holds only where the partner's node
moves ahead of the edge that the body follows; the lead sweep of the sizing
study, section 3, gives the window, and the chain of both branches (V2) shows
where the pump's own clocks leave no lead.

The reverse charge of the transfer device is 0.11 % to 0.35 % of the charge
that it moves forward on the N-stage, and 2.4 % to 3.0 % on the P-stage,
largest in proportion at slow_cold (T6). The hand value of the delivered
current in tests/test_steady.py is C (VDD minus the gain) / T at typical,
which is 11.0 uA for 1.5 pF, 1.80 V, a gain of 1.07 V and 100 ns. The
simulated currents of the N-stage and the P-stage lie 8.1 % and 8.3 % below
it, inside the tolerance of 20 % of the test. The same test file also runs
the bench on the SG13G2 stages, for which it lists no miss, and reruns it at
half the time step at fast_hot on copies of the stages without their body
tie. Neither of these was run for this section.

4 Third review
--------------

The plan as changed after sections 2 and 3 was reviewed once more. T1 to T5
come from short ngspice runs of an ideal-switch dual pump of four stages
(2.4 pF a stage, 10 MHz), a behavioural model of the regulation loop and
arithmetic on the plan's figures. T6 and T7 come from a schematic-level run of
the N-stages in one four-phase branch with ideal clocks. None of these runs is
kept in the repository, so the table below gives the figures that follow by
arithmetic and otherwise the outcome against the specification.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - With the other parasitics of a pump node, Cg at a boost ratio of 0.85
       lowers the coupling ratio of the pump to 0.81 to 0.83 from the 0.87
       that was counted. At 1.62 V with low capacitance the drive then barely
       exceeds the load, and the set-up time and the efficiency at tt miss
       their rows.
     - critical
     - A first cut at a boost ratio of about 0.7, which keeps the coupling
       near 0.87. The sizing study sets the ratio from the slow_cold drive and
       the fast_hot efficiency together. The study chose 0.70.
     - doc/sizing.rst, section 3; hvgen_sky130:spec:drive,
       hvgen_sky130:spec:setup, hvgen_sky130:spec:efficiency
   * - T2
     - The efficiency budget was not carried to fast_hot. By arithmetic the
       Palumbo bound there is 47.4 %, and with the larger boost energy and
       leakage the same design reads about 21 % on SKY130 and 24 % on SG13G2
       against 25 %. The boost charge of the P-stage is 42 fC, not the 31 fC
       of the N-stage.
     - critical
     - Shared boost clocks in the first cut, a full budget at each corner
       before sizing, and three stages compared with four on SKY130.
     - the per-corner budget of doc/sizing.rst, section 6, which takes
       three stages on SKY130; hvgen_sky130:spec:efficiency
   * - T3
     - The CI budget fails by the figures of the plan. A regulate sample of
       release, 5 us settling and 20 periods costs 122 s, 30 samples on two
       kits take 61 minutes on two cores, and startup at three corners on two
       kits takes 16 minutes against 12 minutes for all corner benches.
     - critical
     - The bench table carries the rule of case S1. Trims run with the pump
       halted, each sample is released from the corner's saved steady state,
       and a Monte Carlo sample simulates at most 10 periods. The block is
       timed before its windows are fixed.
     - CI prints the sign-off time; hodder:bench:regulate,
       hodder:bench:startup
   * - T4
     - While disabled the parked P-set boost clocks have no supply. Their
       drivers sit behind the header and their 2 VDD comes from doublers that
       need the stopped clock, so the nets decay to 0 V, the on state of the
       P transfer devices. At EN rising they step from 0 V to 2 VDD and lift
       every P gate node far above its well, still at 0 V.
     - major
     - The boost clocks are parked from the always-on supply through hvt or
       long devices outside the header, and the doubler nodes are clamped to
       VDD while disabled. Their leakage is counted in the disabled budget,
       and the EN sequences are ordered.
     - hodder:cell:fourphase, hodder:bench:junction,
       hvgen_sky130:spec:disabled_current
   * - T5
     - No bench sees the case that the ramp exists for. The junction bench
       was planned for one period in regulation and the startup bench prints
       only setup_us, so a build without the ramp passes every bench.
     - major
     - The junction bench runs through EN rising from 0 V, skipped periods,
       EN falling and a re-enable with VOUT charged. It probes the
       body-to-node and gate-node junctions and fails above the junction
       limit.
     - hodder:bench:junction, hodder:cell:fourphase
   * - T6
     - N1 conducts backwards on the falling edge of LOW. GATE follows LOW only
       through N2, whose gate is HIGH, and with 1 ns clock edges a minimum
       N2 cannot slew Cg and the gate load. GATE lags, and N1 turns on in
       reverse during the edge. The output stage, whose N2 gate sits at VOUT,
       is worst, and fast_hot is worse than tt.
     - major
     - N2 is sized for the slew of the gate node at the chosen edge rate, and
       the edge rate of the drivers is set with it.
     - ``python3 -m hodder_lift.characterise.steady``, which prints the
       reverse charge of the transfer device per period, and
       tests/test_steady.py; doc/sizing.rst, section 3;
       hvgen_sky130:spec:efficiency
   * - T7
     - The N-stage body forward-biases too. On the rising edge of LOW's clock
       the body rises over GATE (the n+ source of N2), because NB2 pulls the
       body up faster than N2 lifts GATE. At the end of HIGH's falling edge
       it rises over HIGH before NB turns on. Both exceed the junction limit
       with 1 ns edges.
     - major
     - The body devices, N2 and the edge rate are sized together against the
       junction limit.
     - ``python3 -m hodder_lift.characterise.steady`` on both stage types at
       every corner and tests/test_steady.py, misses as rows
       hodder:steady:STAGE/CORNER/NODE; doc/sizing.rst, section 3, which
       finds the SKY130 cases out of reach of sizing

5 Fourth review: faults of the landed code
------------------------------------------

A check of the landed SG13G2 cells, the repairs and the sizing study found
the faults of the code below. Each was fixed at its cause, and no limit or
rule was eased. The stage areas after U1 are 497.8 um2 (N) and 488.9 um2 (P)
on SKY130 and 555.1 um2 (N) and 579.9 um2 (P) on SG13G2, as signoff reports
them from the boundaries.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - U1
     - The SG13G2 stage rings were drawn to the thin-oxide well rules under a
       ThickGateOx marker over the device row only, although they carry the
       stage body at up to 3.6 V. With one marker over the whole stage the
       kit's deck reported NW.f1 four times a stage (p-tap 0.45 um from
       NWell against 0.62 um) and the maximal deck NW.e1 eight times on the
       N-stage and four on the P-stage (0.345 um against 0.62 um).
     - major
     - The marker covers the whole stage, 0.40 um beyond the outer ring. The
       NWell ring over the buried layer's edge is 1.70 um wide, so that it
       encloses its n-tap ring by 0.67 um, the P-stage's NWell encloses its
       n-tap ring by 0.65 um, and every p-tap stands 0.65 um from NWell.
       Stages placed boundary to boundary then showed TGO.e (0.60 um
       against 0.86 um), so the boundary also holds half the marker spacing
       on both kits.
     - signoff's drc on both stages (the kit's deck and its maximal deck),
       signoff's drc on the three abutted pairs of both kits in a probe
       run, and tests/test_ports.py (marker over every well and tap, half
       the marker spacing inside the boundary)
   * - U2
     - Two pump_stage_n placed with their buried layers 3.19 um and 2.18 um
       apart in a scratch top cell pass signoff's DRC without NBL.c (3.20 um),
       NBL.d or NW.b1. The rules run, and two bare nBuLay islands 3.19 um
       apart are flagged, but the deck judges them between different nets
       only, and its connectivity makes one net of every node of a stage
       (Activ is not cut by the gate) and of two stages whose LOW and HIGH
       pins meet. The same pair with Metal2 deleted is flagged NBL.c and
       NW.b1.
     - major
     - The project's check ``python3 -m hodder_lift.checks.nbl_spacing``
       takes every merged island of nBuLay and NWell as a net of its own and
       checks NBL.c, NBL.d and NW.b1 between islands. make runs it on every
       SG13G2 layout and on the abutted pairs that
       ``python3 -m hodder_lift.abutment`` builds, and the row
       hodder:drc:nbl_spacing of signoff/pending says what signoff missed.
     - tests/test_nbl_spacing.py, with a gap 10 nm under each rule, a gap at
       it, two violations in both orders, a built pair pushed 10 nm under
       NBL.c, and missing or unreadable GDS
   * - U3
     - A hole cut in the thick-oxide marker over N1 (and in the PCell's own
       marker on SG13G2) left the guard-ring check at "3 HV devices" and a
       pass on both kits. Only LVS then saw a low-voltage device.
     - major
     - The guard-ring check counts the high-voltage MOSFETs of each type in
       the cell's netlist and fails on a difference. A missing or unreadable
       netlist stops the check.
     - tests/test_guard_ring.py, with the hole on the built N-stage of each
       kit and counts that differ either way
   * - U4
     - ``--set "body_width_n=0.419 um"`` (and 0.4151 um, and
       ``aux_width_p=0.416 um``) built on sky130A with W=0.420, because the
       width was rounded up to the grid before it was compared, and
       ``aux_width_n=0.305 um`` built on ihp-sg13g2 with 0.310 um.
     - minor
     - The width is compared as given. ihp-sg13g2 refuses a width off the
       10 nm grid of its PCells, and sky130A rounds it up to 5 nm.
     - tests/test_cli.py
   * - U5
     - With a cell file of the output folder a symbolic link to a file
       elsewhere, the build wrote through the link. With a link to an
       unwritable target it stopped after four files.
     - minor
     - Links in place of cell files are refused before the first write.
       Every output is written under a temporary name in the output folder
       and renamed only when all are written.
     - tests/test_cli.py, with both links, a write that fails on the third
       file, and the mode of the written files
   * - U6
     - The steady-state bench's forward charge of the transfer device
       (qtransfer_fc) had no second-run check, and doubled in the bench it
       passed tests/test_steady.py.
     - minor
     - The second run integrates the forward part of the transfer device's
       ammeter current over the last period, with its sense written out, and
       compares it within 5 %.
     - test_figures_match_second_run of tests/test_steady.py, which fails on
       all four stage copies with the figure doubled in a scratch copy of
       the bench
   * - U7
     - The forward voltage of the wells to the substrate was only checked to
       be negative, so a doubled figure passed.
     - minor
     - The second run computes VSS minus the body with its sense written out
       and compares it within 20 mV, and the figure must stand further from
       zero than that tolerance.
     - test_figures_match_second_run of tests/test_steady.py, which fails on
       all four stage copies with the figure doubled or its sign swapped in
       a scratch copy of the bench
   * - U8
     - Sections 2.1 and 3.1 quoted tables of a 0.6 pF, four-stage, 1 ns
       bench that no command runs now, with six and 11 misses and a hand
       current "within 5 %".
     - minor
     - Both benches were run again on the stages of the design files, and
       the tables, the counts of misses and the hand-current comparison were
       replaced, each with the command and design values that made it.
     - sections 2.1 and 3.1, tests/test_junction.py and tests/test_steady.py
   * - U9
     - README gave the kickback as TAP's own, measured with the speed-up
       capacitor on TAP, and the MiM miss quoted an earlier tile's figures.
     - minor
     - Both statements now say what holds.
     - README sections 3 and 3.2, signoff/pending, tests/test_mim.py
   * - U10
     - Builds on ihp-sg13g2 started together stopped with "the PCell library
       SG13_dev did not load": the kit's library writes its preprocessed
       modules to the shared temporary folder under fixed names. Three of
       six such builds on two cores failed, as did signoff's divider_leg
       fault build in CI.
     - major
     - Each KLayout host runs with a temporary folder of its own (TMPDIR),
       and the error now carries the end of KLayout's output.
     - tests/test_pcell_host.py, six hosts started together on the
       product's host environment

The same check found three faults of the design itself, given below in the
same form.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - The second body device gated from the stage's own node opens a
       threshold late. With N = 3 on SKY130 the stage gain takes most of the
       clock swing, and the steady-state bench found the N-stage body 468 mV
       (typical) and 504 mV (slow_cold) over HIGH as HIGH falls, and the
       P-stage body 457 mV under LOW as LOW rises, whatever the body width or
       an edge up to 3 ns.
     - major
     - NB2 is gated by APL, the antiphase branch's node at LOW's position,
       and PB2 by APH, the antiphase node at HIGH's position. Both are a
       fifth port of the stage cell on its bottom edge.
     - ``python3 -m hodder_lift.characterise.steady``, which runs each
       stage beside its antiphase partner and prints the charge through each
       body device in its own off window, and tests/test_steady.py
   * - V2
     - The steady-state bench cannot see the end stages, whose LOW sits on
       VDD (input) or HIGH on VOUT (output). In the chain of both branches
       at fast_hot five nodes passed 400 mV (596 mV at the lower branch's P
       output stage, 29 fC a period in all) and at typical six (541 mV),
       while tests/test_chain.py asserted only the well. The P-stage's p+
       to n-well to substrate path is a vertical PNP into the substrate.
     - major
     - The 400 mV limit is judged on the chain of both branches, and the end
       stages take a body tie of their own through the wiring of their
       antiphase port.
     - ``python3 -m study.chain`` at typical, slow_cold and fast_hot on both
       kits, and tests/test_chain.py on every junction
   * - V3
     - No bench printed the device stress. The chain at fast_hot gave 2.51 V
       from drain to bulk on SG13G2 against the model cards' 1.6 V, and
       3.74 V from source to bulk on SKY130.
     - major
     - The chain prints the largest voltage across each terminal pair of
       every stage device against the kit's limit, with the SG13G2 cards'
       1.6 V drain and source to bulk figure named as a kit caveat beside
       the project's hold of 3.0 V.
     - ``python3 -m study.chain`` and tests/test_chain.py

The antiphase gate holds every junction of the steady-state bench under
400 mV on both kits, with at most 325 mV (SKY130 P-stage, fast_hot). That
bench shifts the partner by half a period, which gives its node a lead of
6 ns over the edge that the body follows. In the pump the P-set clocks are
the complement of the N-set, so the antiphase node moves on the same edge,
and ``python3 -m study.chain`` still finds SKY130 junctions of the middle
stages at 404 mV to 559 mV (typical and slow_cold) and 424 mV to 449 mV
(fast_hot), with at most 2.1 fC a period. SG13G2 holds every junction at the
three corners. The end stages keep their antiphase port on the DC input or
output, because a second body device held on there gave 572 mV to 766 mV and
own-node gating of the output stages 518 mV to 565 mV at fast_hot. Body
devices of twice the width gained nothing, and a lead of 6 ns of either
branch's clock relieved one branch and drove the other to 691 mV to 937 mV.
The remaining misses stand as rows hodder:chain of signoff/pending.
