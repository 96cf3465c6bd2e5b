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
bench on them with one thread, and evaluates the budget of study/budget.py. On
three workers it takes about 6 minutes for each kit.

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

Both stage types tie the body through two body devices. NB runs from the body
to HIGH gated by LOW, and NB2 from the body to LOW gated by APL, the node at
LOW's position in the antiphase branch. The P-stage is the complement, with PB
from the body to LOW gated by HIGH and PB2 from the body to HIGH gated by APH.
The first stages gated NB and PB by the gate node, so the body followed a
falling HIGH (N-stage) or a rising LOW (P-stage) only once the boost opened
them, which left 454 mV to 1,065 mV of forward bias at the listed misses of
the first stages. The stages of the previous study gated NB2 by HIGH and PB2
by LOW, which section 3 compares with the antiphase gate. With the body
devices off the gate node, the gate load holds only the transfer device and
N2, so Cg shrinks. The gate-load constants of the kit modules were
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
the boost swings 2 VDD, and the last of eight periods is reported. Each stage
runs beside its antiphase partner, a second copy of the extracted stage whose
clocks and switches are shifted by half a period, and the node of each drives
the other's antiphase port. The LOW clock rises 6 ns before the HIGH clock
falls on the N-stage, and the HIGH clock falls 6 ns before the LOW clock rises
on the P-stage, which gives the partner's node a lead of 6 ns over the edge
that the body follows. The grid of ``make study`` runs boost ratios of 0.70
and 0.85, the least, the chosen and twice the chosen body widths, edges of 1,
2 and 3 ns, and the first cut's auxiliary devices, at slow_cold, typical and
fast_hot.

The boost ratio decides the current and the coupling. At the chosen body width
and the design's edge, 0.70 delivers more current than 0.85 at every corner,
because a smaller Cg loads the pump node less, while the wider transfer device
that 0.70 asks for makes up the weaker gate drive. It also takes less boost
charge, except on the P-stage at fast_hot, where it takes 0.91 fC (SKY130) and
0.76 fC (SG13G2) more. The table gives the N-stage and the P-stage at
slow_cold.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - slow_cold, chosen body
     - SKY130 0.70
     - SKY130 0.85
     - SG13G2 0.70
     - SG13G2 0.85
   * - N-stage current into the target level
     - 6.43 uA
     - 6.29 uA
     - 10.43 uA
     - 10.34 uA
   * - N-stage coupling of LOW
     - 0.911
     - 0.896
     - 0.959
     - 0.945
   * - N-stage boost charge a period
     - 29.95 fC
     - 33.74 fC
     - 24.80 fC
     - 27.32 fC
   * - P-stage current into the target level
     - 6.53 uA
     - 6.41 uA
     - 10.37 uA
     - 10.29 uA
   * - P-stage coupling of HIGH
     - 0.915
     - 0.895
     - 0.944
     - 0.921
   * - P-stage boost charge a period
     - 47.41 fC
     - 49.23 fC
     - 40.79 fC
     - 41.84 fC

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
     - 564.3 mV
     - 567.8 mV
     - 500.2 mV
     - 310.6 mV
     - 335.2 mV
     - 391.1 mV
   * - N-stage, chosen body
     - 204.3 mV
     - 196.2 mV
     - 230.9 mV
     - 97.0 mV
     - 133.7 mV
     - 162.0 mV
   * - N-stage, twice the body
     - 178.2 mV
     - 147.4 mV
     - 178.7 mV
     - 85.3 mV
     - 110.8 mV
     - 157.9 mV
   * - P-stage, least body
     - 533.1 mV
     - 755.4 mV
     - 735.4 mV
     - 306.8 mV
     - 397.3 mV
     - 439.1 mV
   * - P-stage, chosen body
     - 300.0 mV
     - 288.7 mV
     - 324.8 mV
     - 166.8 mV
     - 168.8 mV
     - 200.7 mV
   * - P-stage, twice the body
     - 236.7 mV
     - 203.7 mV
     - 226.1 mV
     - 130.6 mV
     - 133.8 mV
     - 155.5 mV

Both kits meet the limit at every corner with the chosen widths and edges,
SKY130 with at most 324.8 mV (LOW of the P-stage at fast_hot) and SG13G2 with
at most 200.7 mV. The three SKY130 misses of the previous run of ``make
study``, on stages that gated NB2 by HIGH and PB2 by LOW, now hold. HIGH of
the N-stage reads 196.2 mV at typical and stays 26.24 mV reverse at slow_cold,
where that run gave 468 mV and 504 mV, and LOW of the P-stage reads 192.1 mV
at typical against 457 mV. A body device gated from the stage's own node
conducts only once that node stands a threshold away from the node that the
body must follow, while the antiphase node has already swung the whole clock
step. These cases are no longer listed misses of tests/test_steady.py.

The least body devices still leave 500.2 mV to 755.4 mV on SKY130 and
439.1 mV on the SG13G2 P-stage at fast_hot. Twice the chosen width lowers the
SKY130 figures by 26 mV to 99 mV for a coupling loss of 0.6 to 1.5 points, a
gain that the limit does not need. On SKY130 edges of 1, 2 and 3 ns give
602.9 mV, 417.5 mV and 324.8 mV on the P-stage at fast_hot, so 3 ns is taken,
the largest edge that the bench's quiet windows allow at 10 MHz. SG13G2 stays
under 300 mV with the chosen widths at every edge of the grid.

With the antiphase gate the first cut's auxiliary devices (0.42 um and
0.60 um on SKY130) leave the gate node 14 mV to 113 mV forward, less than the
95 mV to 206 mV of the chosen widths, and both stay under the limit. At the
design's edges the transfer device's reverse charge (T6) is 1.6 fC to 2.5 fC a
period on the N-stage and 22 fC to 34 fC on the P-stage of SKY130 (15 fC to
25 fC on SG13G2), at most 3.3 % of the charge that the stage delivers,
whatever the auxiliary width. It is inside the transfer share that the budget
takes from the bench.

The antiphase gate needs its node to lead. The steady-state bench was run
apart from ``make study`` with its LOW-rise constant (N_LOW_RISE of
hodder_lift/characterise/steady.py) moved, so that the LOW clock's rise led
the HIGH clock's fall by 0, 1, 2, 4, 6 and 8 ns (the mirror on the P-stage),
and the partner's antiphase node moved with the same lead. Both stage types of
each design file ran on their extracted stages at slow_cold, typical and
fast_hot. The table gives the worst forward bias over both stage types and
their LOW, HIGH, gate and well junctions.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - lead
     - 0 ns
     - 1 ns
     - 2 ns
     - 4 ns
     - 6 ns
     - 8 ns
   * - SKY130 slow_cold
     - 493 mV
     - 314 mV
     - 292 mV
     - 296 mV
     - 300 mV
     - 304 mV
   * - SKY130 typical
     - 468 mV
     - 305 mV
     - 249 mV
     - 273 mV
     - 289 mV
     - 305 mV
   * - SKY130 fast_hot
     - 442 mV
     - 281 mV
     - 262 mV
     - 304 mV
     - 325 mV
     - 337 mV
   * - SG13G2 slow_cold
     - 279 mV
     - 172 mV
     - 166 mV
     - 166 mV
     - 167 mV
     - 176 mV
   * - SG13G2 typical
     - 215 mV
     - 108 mV
     - 135 mV
     - 157 mV
     - 169 mV
     - 189 mV
   * - SG13G2 fast_hot
     - 246 mV
     - 132 mV
     - 151 mV
     - 182 mV
     - 201 mV
     - 214 mV

On SKY130 every junction holds for leads of 1 ns to 8 ns at every corner and
fails at a lead of 0, where both stage types reach 417 mV to 493 mV. SG13G2
holds at every lead tried, 0 included. The four-phase generator must
therefore keep each LOW clock's rise at least 1 ns, and as tried at most 8 ns,
before its HIGH clock's fall on the N-set, and the mirror on the P-set. The
bench runs with a lead of 6 ns unless the constant is moved.

The chain of both branches (section 4) still misses on SKY130. The antiphase
node of a lower-branch N-stage is the upper branch's node at the same
position, clocked by the complement, and it rises on the very edge on which
LOW falls, a lead of 0. An upper-branch P-stage needs the opposite order of
the same pair of edges, with the lower node falling before its HIGH rises. No
timing of complementary clocks gives both a lead, and in chain runs of
study/chain.py a 6 ns lead of either branch's clocks brought the other branch
to 691 mV to 937 mV.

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
diodes and ideal clocks, every antiphase port on the other branch's node at
the same position, VOUT held at the top of the output window, over 16 settling
and 4 measured periods (tests/test_chain.py). The budget predicts the same
slice from the steady-state bench at the same levels.

The table below comes from a run of its own, not from ``make study``.
study/chain.py ran the chain at the top of the output window, and the budget's
prediction was formed from the steady-state bench as ``predicted`` of
tests/test_chain.py forms it. Each cell gives the chain's figure and the
budget's error against it.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - chain against budget
     - SKY130 typical, 5.10 V
     - SKY130 slow_cold, 5.10 V
     - SG13G2 typical, 3.672 V
   * - output current
     - 17.92 uA, -4.8 %
     - 9.077 uA, -3.8 %
     - 26.41 uA, -1.0 %
   * - clock charge a period
     - 7.245 pC, +1.5 %
     - 4.292 pC, +5.1 %
     - 12.32 pC, +0.1 %
   * - supply charge a period
     - 9.773 pC, +0.3 %
     - 5.824 pC, +3.1 %
     - 15.76 pC, -0.1 %
   * - pump core efficiency
     - 51.96 %, -5.1 %
     - 49.07 %, -6.7 %
     - 51.29 %, -0.9 %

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
periods, gives 0.3 us to 0.7 us more at the three corners. The ripple is the
ideal-switch loop at fast_hot, sampled at 0.8 T, over 40 periods after 40,
with the same equivalent capacitor and stray.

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
     - 1.095
     - 14.48 us
     - 29.43, 29.09, 26.47 %
     - 53.57 mV
     - 47.28 mV
     - 0.03054 mm2
   * - SKY130 N 4, 2.8 pF, S 1, COUT 60 pF
     - 1.429
     - 14.44 us
     - 34.52, 32.68, 29.11 %
     - 48.36 mV
     - 48.99 mV
     - 0.03739 mm2
   * - SKY130 N 3, 6.0 pF, S 1, COUT 60 pF
     - 1.752
     - 6.708 us
     - 40.23, 39.21, 34.66 %
     - 77.23 mV
     - 40.69 mV
     - 0.03952 mm2
   * - SKY130 design file, N 3, 6.0 pF, S 2
     - 1.563
     - 6.904 us
     - 36.18, 36.73, 33.30 %
     - 74.25 mV
     - 40.44 mV
     - 0.04253 mm2
   * - SG13G2 first cut, N 4, 4.2 pF, S 2, COUT 40 pF
     - 1.236
     - 8.269 us
     - 37.22, 35.21, 30.38 %
     - 56.13 mV
     - 55.95 mV
     - 0.05208 mm2
   * - SG13G2 N 4, 4.8 pF, S 2, COUT 60 pF
     - 1.441
     - 9.220 us
     - 38.85, 36.36, 31.72 %
     - 49.07 mV
     - 50.01 mV
     - 0.06354 mm2
   * - SG13G2 design file, N 4, 4.8 pF, S 1
     - 1.523
     - 9.019 us
     - 41.01, 37.84, 32.59 %
     - 50.02 mV
     - 51.14 mV
     - 0.05973 mm2

The first cut keeps only 1.095 of the load and the divider on SKY130 at
slow_cold and 1.236 on SG13G2, under the 1.25 that the plan asks. N = 3 on
SKY130 needs about twice the capacitance of N = 4 for a similar drive,
because each stage then climbs 1.16 V at slow_cold against a node swing of
about 1.5 V, but in one slice it raises the efficiency by 5.6 to 6.5 points
against N = 4 and cuts the set-up time by more than half. SG13G2 keeps N = 4,
as the issue asks. N = 3 was not run there.

A second slice lowers the ripple only where one slice can carry the load
alone. With N = 4 it does not: one slice gains only a little over the droop of
one period, so VOUT is often still under the set point at the next sample and
the second slice runs too, and with the chosen stage devices the ripple stays
at 48 mV to 51 mV with or without it (59.6 mV with one slice or two on the
first cut in ``python3 -m benches.ideal_pump --grid``). The plan's ripple
budget of one slice's step is therefore wrong for N = 4. With N = 3 on SKY130
one slice delivers 2.6 times the load at fast_hot, so the second slice is
almost never called (it runs in under 1 % of the periods) and the ripple falls
from 74 mV to 40 mV. SKY130 takes two slices, at the cost of 1.4 to 4.1 points
of efficiency against one, because the smaller branch capacitor raises the
share of the wells and Cg. SG13G2 takes one slice. COUT rises to 60 pF on both
kits for ripple margin, which the set-up time can afford.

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
     - 17.82
     - 19.80
     - 21.78
   * - clocks, coupling times the transferred charge
     - 48.33
     - 53.07
     - 58.03
   * - well swing
     - 9.415
     - 7.937
     - 6.732
   * - Cg and other node loads
     - 18.88
     - 13.64
     - 11.08
   * - bottom plates, alpha 0.05
     - 11.69
     - 8.807
     - 7.650
   * - boost, shared
     - 8.565
     - 6.026
     - 4.752
   * - drivers' own gates
     - 8.831
     - 8.345
     - 8.349
   * - oscillator, logic and comparator
     - 14.58
     - 18.00
     - 21.78
   * - leakage
     - 0.1
     - 0.5
     - 10.0
   * - efficiency, boost shared
     - 36.18 %
     - 36.73 %
     - 33.30 %
   * - efficiency, boost not shared
     - 34.07 %
     - 35.18 %
     - 32.28 %

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - SG13G2 power (uW)
     - slow_cold
     - typical
     - fast_hot
   * - input
     - 11.88
     - 13.20
     - 14.52
   * - clocks, coupling times the transferred charge
     - 44.93
     - 49.62
     - 54.47
   * - well swing
     - 2.048
     - 2.480
     - 2.271
   * - Cg and other node loads
     - 5.042
     - 4.143
     - 3.846
   * - bottom plates, alpha 0.05
     - 6.188
     - 5.617
     - 5.389
   * - boost, shared
     - 3.262
     - 2.882
     - 2.659
   * - drivers' own gates
     - 5.821
     - 6.186
     - 6.598
   * - oscillator, logic and comparator
     - 8.505
     - 10.50
     - 12.705
   * - leakage
     - 0.1
     - 0.5
     - 8.0
   * - efficiency, boost shared
     - 41.01 %
     - 37.84 %
     - 32.59 %
   * - efficiency, boost not shared
     - 39.54 %
     - 36.73 %
     - 31.82 %

Note that slow_cold costs more per delivered charge on SKY130, because the
pump works near its open-circuit output there and pumps 1.14 periods of one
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
     - 24.9 mV
     - 34.8 mV
     - 30.2 mV
     - 65 mV at typical
   * - ripple
     - 60 mV
     - 29.82 mV
     - 49.65 mV
     - 40.44 mV
     - 10.35 mV at typical
   * - efficiency
     - 25 %
     - 36.18 %
     - 36.73 %
     - 33.30 %
     - 8.30 points at fast_hot
   * - set-up to 90 %
     - 20 us
     - 6.904 us
     - 4.539 us
     - 3.270 us
     - 13.10 us at slow_cold
   * - drive past the divider
     - 10 uA
     - 16.20 uA
     - 32.63 uA
     - 53.53 uA
     - 6.20 uA at slow_cold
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
     - 26.1 mV
     - 32.2 mV
     - 40 mV at fast_hot
   * - ripple
     - 60 mV
     - 27.17 mV
     - 37.89 mV
     - 50.02 mV
     - 9.98 mV at fast_hot
   * - efficiency
     - 25 %
     - 41.01 %
     - 37.84 %
     - 32.59 %
     - 7.59 points at fast_hot
   * - set-up to 90 %
     - 20 us
     - 9.019 us
     - 6.276 us
     - 4.758 us
     - 10.98 us at slow_cold
   * - drive past the divider
     - 10 uA
     - 15.76 uA
     - 24.67 uA
     - 34.88 uA
     - 5.76 uA at slow_cold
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
is not met (49.65 mV on SKY130 at typical, 50.02 mV on SG13G2 at fast_hot).
The pump area of MiM tiles and stage cells, 0.04253 mm2 and 0.05973 mm2,
leaves 0.0375 mm2 and 0.0203 mm2 of the 0.08 mm2 stretch row for the drivers,
doublers, divider and comparator.

8 Quarter-capacitor fault
-------------------------

The planted fault puts one branch capacitor of one stage of one slice at a
quarter of its size. The budget gives 14.55 uA (SKY130) and 13.08 uA (SG13G2)
at the top of the window at slow_cold, that is 13.53 uA and 12.06 uA past the
divider, so spec:drive still passes and would not catch it. A chain run on the
stages of the previous study, which gated NB2 by HIGH and PB2 by LOW, agreed
on SKY130 at slow_cold with VOUT held at 5.10 V and the 10 MHz clock. The
faulted slice delivered 5.12 uA against 7.98 uA, and the two slices 13.1 uA
against 16.0 uA. That run was not repeated with the antiphase gate. The chosen
margins are kept, so the fault will be a listed miss of the load bench.

9 Rows the chosen values cannot meet
------------------------------------

The chosen values leave the following rows open, each with its pending row.

- The 400 mV junction limit on SKY130 in the chain of both branches
  (hodder:chain rows), where the complementary clocks of the two branches give
  the antiphase node no lead (section 3). The steady-state bench, with its
  lead of 6 ns, holds the limit on both kits.
- The start-up junction figures of the floating-node probe on both kits
  (hodder:junction and hodder:junction_sg13g2 rows), which wait for the boost
  parking and amplitude ramp of the four-phase generator.
- The stretch ripple of 30 mV on both kits (49.65 mV and 50.02 mV).

The plan is wrong in four places that this study shows. The one-slice ripple
budget does not hold for N = 4. Equation 2.16 is 27 % to 34 % short, not
almost half. Sizing the body devices together with N2 and the edge rate did
not meet T7's 400 mV limit on SKY130 while NB2 and PB2 were gated from the
stage's own node, and the antiphase gate that meets it in the steady-state
bench needs a clock lead that complementary branch clocks do not give. And the
first cut leaves a drive margin of only 1.095 at SKY130 slow_cold, where the
plan gives 1.14.
