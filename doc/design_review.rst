Design review
=============

The plan was reviewed before any circuit was designed. Each finding below is a failing case worked through the plan, with its severity, the fix that the design carries, and the test or run in this project that covers it. Cases 10 to 12 come from a second reading of the plan and the specification, and cases 13 to 20 from a review of the first cut of the whole converter. Cases 14 to 17 and 19 are not worked yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A latch-based clock gate stopping clk in power-down still toggles its internal inverters, and a gated clock held low reads as "clk low", so p2 would stay high with the stage-1 switches closed.
     - blocks sleep_current
     - clk stops at a static gate with pd. pd forces every phase, early phase and latch phase low. The release passes a two-flop synchroniser and then the latch-based gate.
     - sleep prints idd_clock_na (clock running minus stopped) and phase_swing_mv. The release at several points of the clock cycle is checked in benches/phases.sp, outside sign-off.
   * - 2
     - With pd as the only reset, power-up with pd low leaves count and valid random, and Icarus reads the alignment registers as unknown.
     - blocks the data-valid invariant
     - Every register clears asynchronously on pd or a low bias_ok, released through two flops on the gated clock. bias_ok comes from a detector on a mirrored bias branch.
     - The Icarus reset test and the power-up run with ramped supplies belong to the controller's bench, which is not built yet (pending).
   * - 3
     - After sleep the CMFB capacitors hold rail voltages, and each refresh removes only part of the error, so the output common mode is still off when valid rises.
     - blocks function_corners
     - The CMFB capacitors are preset to their working voltages during the first clock after release, and the wake-up count starts at the reset's release.
     - wakeup prints each OTA's output common mode at valid beside wake_us, and code_errors counts wrong codes with valid high.
   * - 4
     - A shared comparator's single held output can be read only at the edge that launches the other channel's strobe, so the hold margin is a few gate delays.
     - blocks function on silicon
     - Each channel's subdac holds its own latched copy of the decision, closing with the early phase that ends that channel's amplification. The controller reads it at the clock edge in the middle of its steady window.
     - wakeup prints capture_setup_ns and capture_hold_ns. The flow's input delays are not built yet (pending).
   * - 5
     - A comparator whose input moves to the other channel's residue while it still decides can flip, and the flash has no redundancy.
     - degrades margin
     - Every comparator samples its input onto its own capacitors per channel with the early phase, and strobes after both samples are held.
     - benches/comparator.sp reverses the input by 0.8 V right after the strobe and prints flip_after_strobe, at each corner, outside sign-off.
   * - 6
     - An over-range input on one channel saturates the shared OTA, so the other channel's next phase starts from a larger step.
     - degrades margin
     - The OTA's slew rate is sized for the larger step.
     - settling prints overrange_error_mv beside settle_error_mv at every corner.
   * - 7
     - The rows need about 400 CPU-minutes at the first unit costs, so CI cannot finish on two cores.
     - blocks every row
     - Short benches, a model sample of one deck without transient, and faults aimed at short benches.
     - The README records the CPU time of one run of each bench.
   * - 8
     - convert at signoff's default time-out of 30 minutes, started behind hundreds of other runs, times out on a slower netlist.
     - blocks function_typical
     - convert's entry sets minutes = 60, and the locked rows start the longest runs first.
     - convert's run log in the sign-off run.
   * - 9
     - The phase drivers each hold one device off with the full supply across it, and a first cut of all stages leaks 1.3 to 2.2 uA in the phase gates.
     - can block sleep_current
     - The phase gates are budgeted net by net at fast_hot.
     - sleep at fast_hot prints idd_avdd_ua and idd_dvdd_ua apart.
   * - 10
     - pd is low while the supplies ramp from 0 to 1.2 V over 100 us. bias_ok rises near 0.7 V, and after the reset flops and the count valid is high for about 30 us while the OTA cannot reach its output range.
     - blocks the data-valid invariant at power-up
     - bias_ok must also require avdd and dvdd near their range, from a supply detector that pd switches off. Not built yet.
     - A slow supply ramp with pd low through the whole circuit is not built yet (pending).
   * - 11
     - Which Q sample is paired with which I sample was not defined, so an output register could pair I with the Q sample taken half a clock earlier, and a receiver that corrects the stated skew would be wrong by 40 ns.
     - degrades the stated skew
     - Each output pair is the I sample taken at a falling clock edge and the Q sample taken at the next rising edge, registered together four rising edges after the I sample (rtl/controller.sv).
     - convert measures the Q skew from the phases of the two output tones and refuses a record that is not within 5 ns of 20 ns, which also refuses swapped channels. tests/test_measure.py holds the swapped, inverted and early-pairing cases.
   * - 12
     - The settling row is set on the extracted stage-1 layout, but a deck built from the schematic in cells/ with estimated wire loads can report it met.
     - can print a binding row as met
     - The settling row gets a configuration of kind analog on the extracted stage-1 core, and the settling deck of the models configuration takes that netlist and fails without it.
     - Not built yet: the stage-1 layout is pending, and so is the row on the schematic.
   * - 13
     - ngspice binds each d_cosim vector most significant bit first, but the controller's wrapper took the first node as bit 0, so clk came from f2q and valid never rose in the whole circuit.
     - blocks every whole-circuit row
     - The wrapper unpacks both vectors with the first node as the most significant bit.
     - tests/test_cosim.py runs the controller alone in d_cosim through the deck's own binding and checks both codes and the wake count. It fails with the old binding.
   * - 18
     - The whole circuit ran at about 3 CPU-seconds per ns of circuit time, so convert needed over 5 hours.
     - blocks every whole-circuit row
     - xtrtol=7, reltol=1e-3 and KLU in the whole-circuit decks, a 1 ns maximum step, one driver a phase net, one gate a select net, and mdac and ota units as one instance with a size parameter. The circuit has 1952 MOS instances, above the 1500 that the plan assumes (doc/design_notes.rst, comparator).
     - The README lists the CPU time of one run of each bench.
   * - 20
     - In power-down every ladder tap rises to refp, and each comparator's threshold pair conducts into its tail.
     - degrades sleep_current margin
     - The preamplifier loads hang from a pmos header that pd opens.
     - sleep at fast_hot.
