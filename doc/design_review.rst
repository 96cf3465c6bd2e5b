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
