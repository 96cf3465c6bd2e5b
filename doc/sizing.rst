.. ---------------------------------------------------------------------------
.. sizing.rst: sizing study of the pump on both kits
.. ---------------------------------------------------------------------------

Sizing study
============

The pump is sized from simulations of real extracted stages, combined by a
budget model that an ideal-switch pump and a chain of real stages both check.
Every figure below is printed by ``make study`` into build/study/sky130A.txt
and build/study/ihp-sg13g2.txt, unless the sentence names another run. That
target builds each candidate with ``python3 -m hodder_lift build --set ...``,
extracts its stages with ``signoff extract``, runs the steady-state junction
bench on them with one thread, and evaluates the budget of study/budget.py. It
takes about 11 minutes of CPU, 4.5 minutes on three workers, and a second
run gives the same figures.

1 Chosen values
---------------

The design files hold the values below. The pump clock stays at the
oscillator's 10 MHz, since a divided clock needs a proportionally larger
capacitor for the same drive at slow_cold and gains nothing in skip mode,
where the efficiency is set per pumped period.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - parameter
     - sky130A
     - ihp-sg13g2
   * - stages N
     - 3
     - 4
   * - pump capacitance C, both branches, all slices
     - 6.0 pF
     - 4.8 pF
   * - slices S
     - 2
     - 1
   * - reservoir COUT
     - 60 pF
     - 60 pF
   * - pump clock
     - 10 MHz
     - 10 MHz
   * - boost ratio, MiM at its low corner
     - 0.70
     - 0.70
   * - body devices, N-stage and P-stage
     - 3.36 um and 3.36 um
     - 2.40 um and 3.36 um
   * - auxiliary device N2 and P2
     - 1.68 um and 2.40 um
     - 1.68 um and 4.20 um
   * - clock edge
     - 3 ns
     - 2 ns

Both stage types now tie the body through cross-coupled devices. NB runs from
the body to HIGH gated by LOW and NB2 from the body to LOW gated by HIGH, and
the P-stage is the complement. The first stages gated NB and PB by the gate
node, so the body followed a falling HIGH (N-stage) or a rising LOW (P-stage)
only once the boost opened them, which left 454 mV to 1,065 mV of forward bias
at the listed misses of the first stages. With
the body devices off the gate node, the gate load holds only the transfer
device and N2, so Cg shrinks. The gate-load constants of the kit modules were
lowered to the boost bench's figures on the extracted stages, and
tests/test_boost_ratio.py now finds all four stages within 7 % of the 0.70
target.

2 Hand analysis against the ideal-switch pump
---------------------------------------------

The equations of hodder_lift/analysis/equations.py were run against the
ideal-switch dual pump of benches/ideal_pump.py (``python3 -m
benches.ideal_pump --grid``, 47 runs). The pump has two antiphase branches of
N stages, switches of 1 % settling, clock drivers as ideal switches from the
one VDD source, CL of 20 pF and COUT of 40 pF. Runs are 20 periods of settling
from precharged nodes and 10 measured periods. The set-up runs start with
every node at 0 V and run 160 periods. The table gives the largest error of
each comparison over N = 3 and 4 on both kits' supplies.

.. list-table::
   :header-rows: 1
   :widths: 30 25 15 30

   * - equation and quantity
     - largest error
     - tolerance
     - wrong form that fails
   * - 2.7, Vout at 5, 10 and 15 uA
     - +0.12 %
     - 2 %
     - 2 N and N + 1
   * - 2.7 with a top-plate stray of 0.1 C
     - +0.06 %
     - 2 %
     -
   * - 2.13, Rs from the slope
     - -0.40 %
     - 5 %
     - Rs / 2, N + 1 and 2 N
   * - 2.15, set-up to 90 % with RL
     - +8.9 %
     - 10 %
     - 2 N and Rs / 2
   * - set-up with a constant-current load
     - +8.9 %
     - 10 %
     - 2 N and Rs / 2
   * - 4.1, efficiency at alpha 0.05 and 0.10
     - +0.36 points
     - 3 points
     - 2 alpha and N + 1
   * - 4.4, efficiency with double charge sharing
     - +0.24 points
     - 3 points
     - N + 1, and 2 alpha at alpha 0.10

Three wrong forms stay inside the tolerance and are listed misses
(hodder:analysis rows). N + 1 in place of N moves Vs and Rs of 2.15 together,
so that form lands 9.9 % from the run. At alpha 0.05 the gain of double
sharing is under 3 points, so 4.1 in place of 4.4 is not caught. The plan's
claim that 2.16 understates the set-up time by almost half does not hold. The
runs find it 27 % to 34 % short. The plan's Rs of 174 kOhm is not equation
2.13 either, which gives 166.7 kOhm for 2.4 pF at 10 MHz.

The budget counts a top-plate stray as an edge charge of C (1 - r) VDD and a
transfer share of r on each node, with r the coupling ratio. Against the ideal
pump with a stray of 0.15 C and alpha of 0.05 it reads 46.7 % against 47.3 %
(SKY130) and 48.6 % against 49.3 % (SG13G2), and without the edge charge it
misses by more than 9 points (tests/test_budget.py).

3 Real-device stage
-------------------

One stage of each type runs in the steady-state junction bench on its Magic
extraction, with the kit's well diodes on the body. LOW and HIGH sit on the
design's branch capacitor and are driven by four-phase clocks of VDD swing,
the ideal neighbour switches refill LOW and empty HIGH at the target's levels,
the boost swings 2 VDD, and the last of eight periods is reported. The grid of
``make study`` runs boost ratios of 0.70 and 0.85, the least, the chosen and
twice the chosen body widths, edges of 1, 2 and 3 ns, and the first cut's
auxiliary devices, at slow_cold, typical and fast_hot.

The boost ratio decides the current and the coupling. At the chosen body width
and the design's edge, 0.70 delivers more current than 0.85 at every corner
and takes less boost charge, because a smaller Cg loads the pump node less,
while the wider transfer device that 0.70 asks for makes up the weaker gate
drive. The table gives the N-stage and the P-stage at slow_cold.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - slow_cold, chosen body
     - SKY130 0.70
     - SKY130 0.85
     - SG13G2 0.70
     - SG13G2 0.85
   * - N-stage current into the target level
     - 6.09 uA
     - 5.92 uA
     - 10.45 uA
     - 10.35 uA
   * - N-stage coupling of LOW
     - 0.901
     - 0.887
     - 0.959
     - 0.945
   * - N-stage boost charge a period
     - 30.6 fC
     - 34.3 fC
     - 24.9 fC
     - 27.4 fC
   * - P-stage current into the target level
     - 6.17 uA
     - 6.04 uA
     - 10.35 uA
     - 10.24 uA
   * - P-stage coupling of HIGH
     - 0.896
     - 0.879
     - 0.943
     - 0.920
   * - P-stage boost charge a period
     - 49.5 fC
     - 51.0 fC
     - 41.5 fC
     - 42.5 fC

The body width decides the forward bias on the body's following side, and the
edge time decides the rest. The table gives the worst peak forward voltage of
each stage over its three nodes at the design's edge and a boost ratio of
0.70 (SKY130 at 3 ns, SG13G2 at 2 ns), against the limit of 400 mV.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - worst forward bias
     - SKY130 slow
     - SKY130 typical
     - SKY130 fast
     - SG13G2 slow
     - SG13G2 typical
     - SG13G2 fast
   * - N-stage, least body
     - 371 mV
     - 557 mV
     - 514 mV
     - 195 mV
     - 308 mV
     - 411 mV
   * - N-stage, chosen body
     - 504 mV
     - 468 mV
     - 329 mV
     - 198 mV
     - 152 mV
     - 172 mV
   * - N-stage, twice the body
     - 494 mV
     - 443 mV
     - 298 mV
     - 174 mV
     - 119 mV
     - 168 mV
   * - P-stage, least body
     - 685 mV
     - 728 mV
     - 695 mV
     - 360 mV
     - 391 mV
     - 397 mV
   * - P-stage, chosen body
     - 255 mV
     - 457 mV
     - 392 mV
     - 101 mV
     - 197 mV
     - 214 mV
   * - P-stage, twice the body
     - 255 mV
     - 422 mV
     - 307 mV
     - 123 mV
     - 148 mV
     - 199 mV

SG13G2 meets the limit at every corner with the chosen widths and 2 ns edges.
On SKY130 the N-stage's HIGH and the P-stage's LOW stay over it at typical and
slow_cold. The cross-coupled device conducts only once its gating node stands
a threshold away from the node that the body must follow, and at the start of
HIGH's fall LOW stands less than a threshold over HIGH. The body therefore lags by
about the high-voltage device's threshold whatever its width, and twice the
width gains 10 mV to 35 mV for a coupling loss of 1.3 points. Edges of 1, 2
and 3 ns give 630, 520 and 468 mV on the N-stage at typical, so 3 ns is taken,
the largest edge that the bench's quiet windows allow at 10 MHz. These three
cases are listed misses (hodder:steady rows). Meeting them needs a body tie
that conducts from a smaller node difference, which the stage topology of the
plan does not have.

The first cut's auxiliary devices (0.42 um and 0.60 um on SKY130) leave the
gate node 95 mV to 370 mV forward, against 7 mV to 56 mV with the chosen
widths. At the design's edges the transfer device's reverse charge (T6) is 1.2
fC to 1.3 fC a period on the N-stage and 25 fC to 34 fC on the P-stage of
SKY130 (16 fC to 26 fC on SG13G2), at most 4.1 % of the charge that the stage
delivers, whatever the auxiliary width. It is inside the transfer share that
the budget takes from the bench.

4 Budget model and its check
----------------------------

The budget of study/budget.py builds each branch from N nodes, each with the
coupling ratio that its two neighbouring stage sides leave (the losses of the
bench's LOW and HIGH sides added) and the transfer share that the bench measures
against ideal switches between the same levels. A slice holds N + 1 stages of
each type, each with its own boost net. Per pumped period of one slice it
counts the input charge, the clock charge (coupling times the charge through
each node, plus each stage's edge, well and other node loads as the bench
measures them), the bottom plates at alpha 0.05, the boost charge through a
doubler at three times its charge and halved by sharing the complementary
boost nets, and 10 % of the clock charge for the drivers' own gates. The
consumers that run every period are budgets for the blocks that later issues
build, scaled with VDD squared.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - consumer budget at 10 MHz and the nominal supply
     - sky130A
     - ihp-sg13g2
   * - ring oscillator with its reference
     - 8 uW
     - 5 uW
   * - four-phase generator and slice logic
     - 6 uW
     - 3 uW
   * - comparator with preamplifier
     - 4 uW
     - 2.5 uW
   * - leakage while enabled, fast_hot
     - 10 uW
     - 8 uW

A second simulation checks the model. study/chain.py runs one slice of the
design file as a chain of its extracted stages, two branches with the well
diodes and ideal clocks, VOUT held at the top of the output window, over 16
settling and 4 measured periods (tests/test_chain.py). The budget predicts the
same slice from the steady-state bench at the same levels.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - chain against budget
     - SKY130 typical, 5.10 V
     - SKY130 slow_cold, 5.10 V
     - SG13G2 typical, 3.672 V
   * - output current
     - 17.6 uA, -4.5 %
     - 7.98 uA, -2.8 %
     - 26.4 uA, -0.9 %
   * - clock charge a period
     - 6.93 pC, +1.1 %
     - 3.97 pC, +8.7 %
     - 12.2 pC, +0.1 %
   * - supply charge a period
     - 9.43 pC, +0.1 %
     - 5.40 pC, +6.1 %
     - 15.6 pC, -0.1 %
   * - pump core efficiency
     - 53.0 %, -4.6 %
     - 46.5 %, -8.4 %
     - 51.7 %, -0.8 %

The budget errs on the low side of the current and the high side of the
supply charge. It counts a gate-loaded side on every node where the chain has
2 N - 2, which is most of the slow_cold clock error.

5 Stage count, capacitance and slices
-------------------------------------

Each candidate is built with the chosen stage devices, except the first cut,
which carries the plan's first values (boost ratio 0.85, least body devices,
first-cut auxiliary devices, 1 ns edges). The drive is the current of every
slice at the top of the output window (5.10 V and 3.672 V) with the clock half
a 3 % trim step under 10 MHz (9.85 MHz), at slow_cold with the MiM at its low
corner. Its margin is taken against the 10 uA load and the divider's 1.02 uA.
The set-up time is equation 2.15 with the model's Rs and open-circuit output,
a load of target over 11 uA and CL plus COUT, from 0 V to 90 %. The ideal
pump, run with C times the transfer share and the node stray from 0 V over 300
periods, gives 0.4 us to 0.7 us more. The ripple is the ideal-switch loop at
fast_hot, sampled at 0.8 T, over 40 periods after 40, with the same
equivalent capacitor and stray.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - candidate
     - drive margin, slow_cold
     - set-up, slow_cold
     - efficiency slow, typical, fast
     - ripple S = 1
     - ripple S = 2
     - area
   * - SKY130 first cut, N 4, 2.4 pF, S 2, COUT 40 pF
     - 1.06
     - 14.3 us
     - 30.3, 30.0, 26.9 %
     - 52.2 mV
     - 47.1 mV
     - 0.030 mm2
   * - SKY130 N 4, 2.8 pF, S 1, COUT 60 pF
     - 1.42
     - 14.3 us
     - 35.6, 33.8, 29.7 %
     - 48.6 mV
     - 48.7 mV
     - 0.037 mm2
   * - SKY130 N 3, 6.0 pF, S 1, COUT 60 pF
     - 1.64
     - 6.9 us
     - 39.3, 39.8, 35.3 %
     - 77.1 mV
     - 40.9 mV
     - 0.039 mm2
   * - SKY130 design file, N 3, 6.0 pF, S 2
     - 1.39
     - 7.4 us
     - 34.6, 37.7, 34.3 %
     - 74.3 mV
     - 41.3 mV
     - 0.042 mm2
   * - SG13G2 first cut, N 4, 4.2 pF, S 2, COUT 40 pF
     - 1.23
     - 8.3 us
     - 37.4, 35.6, 30.8 %
     - 57.3 mV
     - 55.1 mV
     - 0.050 mm2
   * - SG13G2 N 4, 4.8 pF, S 2, COUT 60 pF
     - 1.44
     - 9.2 us
     - 39.0, 36.9, 32.1 %
     - 49.2 mV
     - 49.7 mV
     - 0.061 mm2
   * - SG13G2 design file, N 4, 4.8 pF, S 1
     - 1.52
     - 9.0 us
     - 41.1, 38.2, 32.8 %
     - 49.6 mV
     - 51.3 mV
     - 0.059 mm2

The SG13G2 rows were printed before the SG13G2 rings were widened to the
kit's thick-oxide well rules. A rerun of ``python3 -m study.run --kit
ihp-sg13g2`` on the widened stages gives the same drive margin, set-up time
and efficiencies of the design file at the printed precision and an area of
0.059 mm2, but a fast_hot ripple of 51.7 mV with one slice and 51.2 mV with
two. The first cut moves to 37.3, 35.5 and 30.7 % and 0.051 mm2, and N 4 with
two slices to a margin of 1.43, 49.1 mV and 50.0 mV and 0.063 mm2.

The first cut keeps only 1.06 of the load and the divider on SKY130 at
slow_cold and 1.23 on SG13G2, under the 1.25 that the plan asks. N = 3 on SKY130 needs about twice the capacitance of N = 4 for a
similar drive, because each stage then climbs 1.16 V at slow_cold against a
node swing of about 1.44 V, but in one slice it raises the efficiency by 4 to
6 points against N = 4 and halves the set-up time. SG13G2 keeps N = 4, as the
issue asks; N = 3 was not run there.

A second slice lowers the ripple only where one slice can carry the load
alone. With N = 4 it does not: one slice gains only a little over the droop of
one period, so VOUT is often still under the set point at the next sample and
the second slice runs too, and the ripple stays at 49 mV to 51 mV with or
without it (59.6 mV with one slice or two on the first cut in ``python3 -m
benches.ideal_pump --grid``). The plan's
ripple budget of one slice's step is therefore wrong for N = 4. With N = 3 on
SKY130 one slice delivers 2.6 times the load at fast_hot, so the second slice
is almost never called (it runs in under 1 % of the periods) and the ripple
falls from 74 mV to 41 mV. SKY130 takes two slices, at the cost of 1.0 to 4.7
points of efficiency against one, because the smaller branch capacitor raises
the share of the wells and Cg. SG13G2 takes one slice. COUT rises to 60 pF on both kits
for ripple margin, which the set-up time can afford.

6 Energy budget
---------------

The tables give the supply power of each consumer in regulation at the target
(5.0 V and 3.6 V) with the 10 uA load, 1 uA of divider and the 10 MHz clock,
for the design files. The output power is 50 uW (SKY130) and 36 uW (SG13G2).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - SKY130 power (uW)
     - slow_cold
     - typical
     - fast_hot
   * - input
     - 17.8
     - 19.8
     - 21.8
   * - clocks, coupling times the transferred charge
     - 47.4
     - 52.8
     - 58.2
   * - well swing
     - 14.8
     - 9.7
     - 6.7
   * - Cg and other node loads
     - 17.9
     - 8.8
     - 6.9
   * - bottom plates, alpha 0.05
     - 12.9
     - 8.9
     - 7.6
   * - boost, shared
     - 9.8
     - 6.2
     - 4.8
   * - drivers' own gates
     - 9.3
     - 8.0
     - 7.9
   * - oscillator, logic and comparator
     - 14.6
     - 18.0
     - 21.8
   * - leakage
     - 0.1
     - 0.5
     - 10.0
   * - efficiency, boost shared
     - 34.6 %
     - 37.7 %
     - 34.3 %
   * - efficiency, boost not shared
     - 32.4 %
     - 36.0 %
     - 33.2 %

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - SG13G2 power (uW)
     - slow_cold
     - typical
     - fast_hot
   * - input
     - 11.9
     - 13.2
     - 14.5
   * - clocks, coupling times the transferred charge
     - 44.9
     - 49.7
     - 54.6
   * - well swing
     - 2.5
     - 2.4
     - 2.1
   * - Cg and other node loads
     - 4.4
     - 3.4
     - 3.3
   * - bottom plates, alpha 0.05
     - 6.2
     - 5.6
     - 5.4
   * - boost, shared
     - 3.3
     - 2.9
     - 2.7
   * - drivers' own gates
     - 5.8
     - 6.1
     - 6.5
   * - oscillator, logic and comparator
     - 8.5
     - 10.5
     - 12.7
   * - leakage
     - 0.1
     - 0.5
     - 8.0
   * - efficiency, boost shared
     - 41.1 %
     - 38.2 %
     - 32.8 %
   * - efficiency, boost not shared
     - 39.6 %
     - 37.0 %
     - 32.0 %

Note that slow_cold costs more per delivered charge on SKY130, because the
pump works near its open-circuit output there and pumps 1.25 periods of one
slice a period.

7 Binding rows
--------------

The tables give each binding row's budget for the design files at every
locked corner, and the margin at the worst one. The drive and set-up columns
are taken at 9.85 MHz, the output, ripple and efficiency columns at 10 MHz.
The ripple is the ideal-switch loop with the design's slices at every corner.
The output row counts the mean over the set point as half the ripple, which a
loop that pumps whenever VOUT is under the set point leaves, and half a trim
step of 0.4 %. The disabled and oscillator rows are budgets that their blocks
must meet.

.. list-table::
   :header-rows: 1
   :widths: 24 14 14 14 14 20

   * - sky130A
     - limit
     - slow_cold
     - typical
     - fast_hot
     - margin
   * - output after trim, offset
     - 100 mV
     - 21.9 mV
     - 34.6 mV
     - 30.7 mV
     - 65 mV at typical
   * - ripple
     - 60 mV
     - 23.8 mV
     - 49.2 mV
     - 41.3 mV
     - 10.8 mV at typical
   * - efficiency
     - 25 %
     - 34.6 %
     - 37.7 %
     - 34.3 %
     - 9.3 points at fast_hot
   * - set-up to 90 %
     - 20 us
     - 7.4 us
     - 4.6 us
     - 3.3 us
     - 12.6 us at slow_cold
   * - drive past the divider
     - 10 uA
     - 14.3 uA
     - 32.2 uA
     - 53.6 uA
     - 4.3 uA at slow_cold
   * - disabled current
     - 0.5 uA
     -
     -
     - 0.35 uA
     - 0.15 uA
   * - oscillator after trim
     - 5 %
     - 1.5 %
     - 1.5 %
     - 1.5 %
     - 3.5 % for drift

.. list-table::
   :header-rows: 1
   :widths: 24 14 14 14 14 20

   * - ihp-sg13g2
     - limit
     - slow_cold
     - typical
     - fast_hot
     - margin
   * - output after trim, offset
     - 72 mV
     - 20.8 mV
     - 26.2 mV
     - 32.0 mV
     - 40 mV at fast_hot
   * - ripple
     - 60 mV
     - 27.2 mV
     - 38.0 mV
     - 49.6 mV
     - 10.4 mV at fast_hot
   * - efficiency
     - 25 %
     - 41.1 %
     - 38.2 %
     - 32.8 %
     - 7.8 points at fast_hot
   * - set-up to 90 %
     - 20 us
     - 9.0 us
     - 6.3 us
     - 4.8 us
     - 11.0 us at slow_cold
   * - drive past the divider
     - 10 uA
     - 15.7 uA
     - 24.7 uA
     - 34.9 uA
     - 5.7 uA at slow_cold
   * - disabled current
     - 0.5 uA
     -
     -
     - 0.30 uA
     - 0.20 uA
   * - oscillator after trim
     - 5 %
     - 1.5 %
     - 1.5 %
     - 1.5 %
     - 3.5 % for drift

The disabled budget is the header (pfet_01v8_hvt on SKY130, 0.15 uA, and
sg13_hv_pmos on SG13G2, 0.10 uA), the parked P-set boost nets (0.10 uA), the
doublers' clamps (0.05 uA) and the rest (0.05 uA), from the leakage table of
the plan. No disabled bench was run. The oscillator row assumes the trim steps
of 3 % or less of the plan, so a trimmed clock lies within 1.5 % of 10 MHz.

The budget holds every binding row on both kits. The stretch ripple of 30 mV
is not met (49.2 mV on SKY130 at typical, 49.6 mV on SG13G2 at fast_hot). The
pump area of MiM tiles and stage cells, 0.042 mm2 and 0.059 mm2, leaves
0.038 mm2 and 0.021 mm2 of the 0.08 mm2 stretch row for the drivers,
doublers, divider and comparator.

8 Quarter-capacitor fault
-------------------------

The planted fault puts one branch capacitor of one stage of one slice at a
quarter of its size. The budget gives 12.8 uA (SKY130) and 13.1 uA (SG13G2)
at the top of the window at slow_cold, that is 11.8 uA and 12.0 uA past the
divider, so spec:drive still passes and would not catch it. The chain bench
agrees on SKY130 at slow_cold with VOUT held at 5.10 V and the 10 MHz clock:
the faulted slice delivers 5.12 uA against 7.98 uA, and the two slices 13.1 uA
against 16.0 uA. The chosen margins are kept, so the fault
will be a listed miss of the load bench.

9 Rows the chosen values cannot meet
------------------------------------

The chosen values leave the following rows open, each with its pending row.

- The 400 mV junction limit on SKY130 in steady pumping, at the N-stage's HIGH
  (468 mV typical, 504 mV slow_cold) and the P-stage's LOW (457 mV typical),
  for the threshold lag of section 3 (hodder:steady rows).
- The start-up junction figures of the floating-node probe on both kits
  (hodder:junction and hodder:junction_sg13g2 rows), which wait for the boost
  parking and amplitude ramp of the four-phase generator.
- The stretch ripple of 30 mV on both kits (49.2 mV and 49.6 mV).

The plan is wrong in four places that this study shows. The one-slice ripple
budget does not hold for N = 4. Equation 2.16 is 27 % to 34 % short, not
almost half. Sizing the body devices together with N2 and the edge rate
cannot meet T7's 400 mV limit on SKY130, because of the threshold lag. And the
first cut leaves a drive margin of only 1.06 at SKY130 slow_cold, where the plan
gives 1.14.
