.. ---------------------------------------------------------------------------
.. design_review.rst: review findings and how each is covered
.. ---------------------------------------------------------------------------

Design review
=============

1 First review
--------------

The plan was reviewed for ordinary operation, limits and mode changes, and
the budgets. The table below gives each finding with its failing case, its
severity, the fix, and the test or run that covers it. Where that test is not
built yet, its row in signoff/pending is named.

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
       the P branch at a third of its ideal current.
     - critical
     - Boost clocks swing 2 VDD from local doublers. Cg is sized from the gate
       load of the transfer device for a boost ratio of 0.85 with the MiM at
       its low corner.
     - tests/test_boost_ratio.py on the extracted stages at slow_cold;
       hodder:cell:boost_doubler, hvgen_sky130:spec:drive
   * - R2
     - With the deep n-well tied to the body, the floating body forward-biases
       its junction to the low node by 0.46 V to 0.82 V every period.
     - major
     - A second body device from the body to the low node, gated by the high
       node, is drawn in both stages.
     - LVS of pump_stage_n and pump_stage_p; hodder:bench:junction
   * - R3
     - Parked minimum-length core PMOS leak 100 to 260 nA per um at fast_hot,
       so the disabled current is about ten times over.
     - critical
     - Core domain behind a header opened by EN; powered core PMOS drawn hvt or
       with L of 0.25 um or more.
     - hodder:cell:header, hvgen_sky130:spec:disabled_current
   * - R4
     - The per-kit CI table sums to 60 minutes before installs, and 30 Monte
       Carlo samples cost about 135 core-minutes for one kit.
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
     - hodder:cell:slice_control, hvgen_sky130:spec:ripple
   * - R6
     - The regulate bench would measure the release transient of 84 to
       110 mV after force-and-compare.
     - major
     - Fixed settling after release, then whole periods.
     - hodder:bench:regulate
   * - R7
     - Equation 2.16 ignores the 455 kOhm load, and the set-up time at 1.62 V
       with low capacitance reaches 18 to 23 us.
     - major
     - Budget with equation 2.15, slow corner paired with low capacitance,
       strength raised through the slices.
     - hvgen_sky130:spec:setup, hodder:corners:crossings, hodder:study:sizing
   * - R8
     - One branch capacitor at a quarter keeps 0.8 of the strength, inside the
       1.25 margin, and a phase swap crashes the set-up measure.
     - major
     - Locked drive row, and the startup bench reports when 90 % is never
       reached.
     - hodder:fault:quarter_cap, hodder:fault:phase_swap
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
     - Contacts, vias and MiM tiles are drawn as array references.
     - tests/test_filesize.py and tests/test_build.py on every built file

2 Second review
---------------

A second reading of the plan and the specification gave four more cases. Each
was checked with the shortest run that shows it, or by its arithmetic where
no block of it is built yet. All four hold. The rule that each case sets is
given below, and each stands in signoff/pending until the part it concerns is
built.

.. list-table::
   :header-rows: 1
   :widths: 5 40 35 20

   * - id
     - failing case
     - rule
     - pending row
   * - S1
     - A regulate sample simulates 5 us of settling and 20 periods, so 105 s
       of CPU at 15 s per simulated microsecond. Thirty samples on two kits
       take 6,300 s, or 52 minutes on two cores, against 16 minutes for both
       Monte Carlo benches. That budget leaves 32 s a sample, of which model
       loading takes 17 s, so about 1 us of pump time.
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

Case S4 was simulated with the start-up probe of hodder_lift/characterise/
junction.py (``python3 -m hodder_lift.characterise.junction`` after
``signoff extract`` of pump_stage_p). The probe drives one extracted P-stage
with LOW and HIGH each on 0.6 pF from two antiphase clocks of VDD swing, the
boost clock held low, and a 30 fF well capacitance added in the bench, all
nodes and the well starting at 0 V. In the first period the LOW junction is
forward-biased by 1,114 mV at slow_cold and by 1,030 mV at tt, and the junction
current peaks at 73 uA and 82 uA. That current is the well and body wiring
capacitance times the edge rate, so no body device timed by the gate can take
it. Note that the cold junction clamps at 1.0 V to 1.1 V, not at the 0.7 V that
the case assumed. One-off runs outside the repository, not kept, showed that a
boost clock parked low adds a forward bias of about 1.2 V on the gate node at
its first rising edge, and that clock and boost amplitudes ramped from zero
over 1 us lower the peak junction current to some nanoamperes. Latch-up was
not simulated, since the netlists hold no parasitic bipolar path.

The same probe shows a weakness of the stage itself. In the third period the
HIGH edge still forward-biases the well by 699 mV at slow_cold and 1,002 mV at
tt (45 uA at tt), because the body devices are too narrow to carry the well's
displacement current. The body devices must therefore be sized against the
well capacitance and the clock edge rate, with the gate node watched, in the
sizing study. Both misses are tests of tests/test_junction.py that are marked
as listed misses, and each stands in signoff/pending as a row
hodder:junction:CORNER/WINDOW/NODE.
