Design review
=============

The plan was reviewed before any circuit was designed. Each finding below is a failing case worked through the plan, with its severity, the fix that the design carries, and the test or run in this project that covers it. Cases 10 to 12 come from a second reading of the plan and the specification, cases 13 to 20 from a review of the first cut of the whole converter, and cases 21 to 28 from the review of the whole design.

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
     - The Icarus reset test of the controller bench counts unknown outputs after a power-up with pd high and one with pd low and bias_ok low (doc/controller.rst). make supply-ramp runs the power-up with ramped supplies (doc/design_notes.rst).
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
     - bias_ok also requires avdd and dvdd above about 1.05 V, from two divider-and-comparator detectors that pd switches off (cells/bias.spice).
     - startup prints the trip points at every corner. `make supply-ramp`, outside sign-off, runs the bias, the detectors, the phase generator and the controller through a 10 us ramp with pd low; its results are in doc/design_notes.rst.
   * - 11
     - Which Q sample is paired with which I sample was not defined, so an output register could pair I with the Q sample taken half a clock earlier, and a receiver that corrects the stated skew would be wrong by 40 ns.
     - degrades the stated skew
     - Each output pair is the I sample taken at a falling clock edge and the Q sample taken at the next rising edge, registered together four rising edges after the I sample (rtl/controller.sv).
     - convert measures the Q skew from the phases of the two output tones and refuses a record that is not within 5 ns of 20 ns, which also refuses swapped channels. tests/test_measure.py holds the swapped, inverted and early-pairing cases.
   * - 12
     - The settling row is set on the extracted stage-1 layout, but a deck built from the schematic in cells/ with estimated wire loads can report it met.
     - can print a binding row as met
     - stage1_core has its layout key in signoff/llapipe.toml, so every bench that includes it simulates its extraction, and signoff/stage1_core.toml checks its DRC and LVS. The settling deck probes the top plates by their extracted names.
     - settling on the schematic stops with an unknown node, so the row can't be met there.
   * - 13
     - ngspice binds each d_cosim vector most significant bit first, but the controller's wrapper took the first node as bit 0, so clk came from f2q and valid never rose in the whole circuit.
     - blocks every whole-circuit row
     - The wrapper unpacks both vectors with the first node as the most significant bit.
     - tests/test_cosim.py runs the controller alone in d_cosim through the deck's own binding and checks both codes and the wake count. It fails with the old binding.
   * - 14
     - The stability deck tied Cs and Cf straight to the summing node, so the switches of the amplification network were outside the loop. With both channels' MDAC cells in the deck at their phases' gate voltages, stage 1's phase margin at slow_cold was 27.6 degrees with the first cut's switches.
     - blocks ota_stability and stage1_settling at slow_cold
     - The summing-node and top-plate switches are NMOS alone with 0.5 um length, which conducts 20 times more than 0.13 um at vcmi at slow_cold, and every NMOS near mid-rail has that length (doc/design_notes.rst, switches near mid-rail).
     - stability with both channels' MDAC cells and the extracted stage-1 wiring, at every corner (sim stability): 76.5 degrees at slow_cold.
   * - 15
     - The top-plate switch to vcmi was about 400 kohm at slow_cold, so the top plate would not reach vcmi before p1e falls.
     - can block SNDR at slow_cold
     - The same NMOS of 0.5 um length, 1 um a slice.
     - settling prints top_plate_mv, the largest distance of an I top plate from vcmi where p1e falls, on the extracted core at every corner.
   * - 16
     - At slow_cold the comparator's connect switches share the held sample into the preamplifier gate more slowly than the strobe follows the connect phase, so the threshold moves.
     - can block function_corners and SNDR at slow_cold
     - Shown partly wrong by the run. At slow_cold the ±100 mV and zero thresholds are within 0.5 mV, and only the flash's ±200 mV thresholds are 21 to 25 mV wide, about 3 mV or 0.12 LSB referred to the input. fast_hot is 13 to 23 mV wide there as well, so the error is a threshold gain set by the charge sharing onto the gate node rather than the strobe. Two wider connect switches moved slow_cold toward the taps and fast_hot away from them, so neither was kept (doc/design_notes.rst, comparator thresholds at the slow corner). Not fixed.
     - benches/comparator.sp on the real phase generator and strobe path, with a successive-approximation search of each threshold, at every corner (make comparator).
   * - 17
     - wakeup.py read its first word one period after valid rose, so the word registered with valid's own edge was never checked.
     - hides a data-valid violation
     - The reads start half a period after the gated clock edge that raised valid.
     - tests/test_wakeup.py builds a record in which only the first valid word is wrong and expects it counted, once per channel. It fails with the old read.
   * - 18
     - The whole circuit ran at about 3 CPU-seconds per ns of circuit time, so convert needed over 5 hours.
     - blocks every whole-circuit row
     - xtrtol=7, reltol=1e-3 and KLU in the whole-circuit decks, a 1 ns maximum step, one driver a phase net, one gate a select net, and mdac and ota units as one instance with a size parameter. The circuit has 1948 MOS instances, above the 1500 that the plan assumes (doc/design_notes.rst, comparator).
     - The README lists the CPU time of one run of each bench.
   * - 19
     - wakeup and convert released pd 40 to 100 ns after a start from zero node voltages, and the CMFB preset fired before the bias had settled.
     - can hide a wake-up failure
     - The phases start once bias_ok has risen, and the CMFB preset spans the whole start, from the release of pd to the end of the first phase period, so every vcmfb follows vbp (doc/design_notes.rst, CMFB preset against a settled bias). The wakeup deck starts from the sleep state: pd is held for 300 ns with vcm and the ladder taps at refp and each CMFB's control capacitors and vcmfb at avdd.
     - wakeup at every corner prints each OTA's output common mode at valid and margin_clocks, the clocks between the first word of the all-correct tail and the first valid word. With a count of 12 the slow_cold run gave a margin of 6 clocks, so the count is now 8, and the slow_cold run with 8 gave a margin of 2, 0 code errors and common modes of 0.658, 0.669 and 0.654 V at valid (wakeup deck by hand). fast_hot stops before its end (doc/design_notes.rst, wake-up transient at fast_hot).
   * - 20
     - In power-down every ladder tap rises to refp, and each comparator's threshold pair conducts into its tail.
     - degrades sleep_current margin
     - The preamplifier loads hang from a pmos header that pd opens.
     - sleep at fast_hot.
   * - 21
     - The supply detectors divided each supply by 2.62 and compared it with refn through 2 um by 0.5 um pairs, with no hysteresis and high-impedance outputs into the AND gate. With the kit's mismatch at slow_cold, bias_ok never rose at 1.08 V in 2 of 20 draws.
     - blocks wake-up on part of the silicon
     - An 8 um by 4 um pair with a 4 um by 4 um mirror and a gain stage, a 1.6 um wide rhigh divider of ratio 2.51, 18 to 26 mV of hysteresis from an NMOS across a divider segment, and an inverter on dvdd into the AND gate (doc/design_notes.rst, supply detector trip spread).
     - benches/detector.sp over 30 draws at slow_cold and fast_hot, rows detector_fall_high, detector_fall_low, detector_rise_high and detector_hysteresis: falling trips 0.987 to 1.015 V, sigma 3.6 to 5.0 mV at the pin, highest rising trip 1.039 V (sim detector CORNER --samples 30).
   * - 22
     - An input 1.5 times full scale on one channel moved the other channel's next stage-1 residue by 14.8 to 39.0 mV. The clipped residue left the summing nodes up to 50 mV apart, and that charge stayed on the OTA gates into the other channel's phase.
     - degrades function under a blocker
     - The summing nodes are shorted by an 8 um by 0.5 um NMOS while the new phase eq is high, from the fall of both early phases to the next core phase (doc/design_notes.rst, over-range crosstalk through the summing nodes).
     - project row stage1_overrange, at most 12.5 mV at every corner, from settling: 9.02, 9.14 and 10.82 mV at typical, slow_cold and fast_hot (sim settling CORNER).
   * - 23
     - gain_match drove Q with the mirror of I's levels, so any part of I's residue that follows Q's signal read as I's gain: 0.288% without mismatch on the extracted core, against the model's 0.05%.
     - the row mixed gain with an unmeasured coupling of about 0.3%
     - Both level patterns in one run, Q mirrored and Q equal to I: the gain is half the sum, and coupling_pct, half the difference, is printed beside it. The stage-1 layout has a vss shield between the channels' plate tracks, and the channel nearest the capacitor row alternates between rows (doc/design_notes.rst, gain apart from coupling).
     - gain_match over 30 draws on the extracted core: 0.149% worst of the 29 draws that printed in the clean-clone run of 3fd3a6e, coupling_pct 0.039 to 0.163%. Draw 28 stopped on the bench's common-mode check, which now takes each read against the last one, and its record then gave 0.055%. Without mismatch 0.017% and coupling_pct 0.120% (sim gain_match typical --samples 0 on 7bd034d's circuit).
   * - 24
     - The model converted the sine at ideal instants with noise, the transistor run sampled at the p1e and p2e edges without noise, and the row compared each run's worse channel. The sampling phase alone moves an ideal quantizer's SNDR by half a dB.
     - the agreement row could not see what it claims
     - convert saves p1e and p2e, the model converts each channel at that channel's measured instants without noise, and sndr_gap_db is the larger of the two channels' gaps (doc/design_notes.rst, model agreement on the sampling instants).
     - tests/test_model.py: ideal parameters at the instants of a convert run reproduce an ideal quantizer's codes exactly. convert at typical in the clean-clone run of 3fd3a6e: 0.317 dB, from I (model 30.560 dB against 30.877 dB; Q 30.640 against 30.495), with 14 and 16 codes one LSB apart and none further.
   * - 25
     - The model's thresholds came from the preamplifier's zero crossing with the latch in reset, one sharing ratio served both channels, and the stage deck held the output common mode with an ideal servo.
     - sndr_yield and its stretch were optimistic
     - The latch input pair's threshold difference is the target of a servo on each preamplifier, so the preamplifier refers it to the gates. Each channel has its own sharing ratio from the same comparators. The common-mode servo stays, because moving its target by ±25 mV moved no SNDR (doc/design_notes.rst, comparator thresholds in the model).
     - make offset_agreement, the model's zero-tap sigma over ten draws against the comparator transient's over ten seeds: 22.6 mV (standard error 5.3 mV) against 24.9 mV (4.2 mV), 0.35 of their combined error apart.
   * - 26
     - wakeup at fast_hot stopped with timestep too small at a clock edge. The controller's input bridges had no unknown band, and with a band the clock's 0, x, 1 steps clocked the controller twice an edge.
     - blocks wakeup and function_corners at fast_hot
     - Bridge models with a band from 0.3 to 0.7 of vddd in benches/controller.spice, the cosim wrapper holding the clock through an unknown, and a word with an unknown bit counted as wrong. The stop came back on later netlists, so the whole-circuit decks that run the controller are run again with a smaller maximum step when it occurs (doc/design_notes.rst, wake-up transient at fast_hot).
     - tests/test_cosim.py (one count per clock edge, a decision inside the band reaching the code as unknown) and wakeup at every corner in CI: 0 code errors over 35, 28 and 37 words at typical, slow_cold and fast_hot (sign-off run of b946378).
   * - 27
     - A clean-clone .ci/run took 427 CPU-minutes, so a machine of 2 cores could not land a change.
     - blocks every landing on a smaller machine
     - The model decks run once a draw from their corner's starting point and the sharing deck is gone, settling runs at reltol 3e-4, wakeup ends 1.7 us after the release, gain_match runs both patterns in one start with stage 2 as its sampling load, and the held decisions are static six-device latches (1849 MOS instances). Not enough: the model takes about 9 s a draw and gain_match about 4.6 minutes, against 4 s and 1.5 minutes, and a cut to 1419 instances that timed the comparator equalizers from the phase generator doubled the comparator offset and was not kept (doc/design_notes.rst, comparator equalizer logic and the instance count).
     - The clean-clone run of 3fd3a6e took 331.3 CPU-minutes and 3144 s, against 406 for dd2cf16, each bench's share in the README's CPU table. It ended SIGNOFF FAIL on the settling runs at typical and fast_hot and one gain_match draw, changed since. The row ci_cpu_minutes stays on signoff/pending.
   * - 28
     - The CMFB preset held the OTA outputs at vcm while the bias started with the phases stopped, so the OTAs pulled vcm to 1.04 V, and the common mode at valid was 55 to 70 mV above vcm at slow_cold.
     - degrades wake-up margin
     - The outputs and summing nodes are held only while the phases run, through series switches on p1 or p2, and the preset lasts three phase periods. Four versions were run (doc/design_notes.rst, common mode at valid).
     - wakeup at every corner prints ota1_cm_v to ota3_cm_v at valid: 0.601 to 0.614 V at typical, 0.607 to 0.620 V at slow_cold and 0.600 to 0.617 V at fast_hot, with wake_us 0.703, 0.983 and 0.623 and margins of 2, 3 and 2 clocks, so the count of 8 is the slowest corner's need plus two (sign-off run of b946378). The same change brought stage1_settling at slow_cold from 5.29 to 0.88 mV.
