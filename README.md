# llapipe

llapipe is a dual-channel 5-bit pipelined ADC hard macro for the I/Q baseband of a duty-cycled receiver, on IHP SG13G2 with its 1.2 V devices. It converts I and Q at 25 MS/s each. Both channels share one pipeline of three 1.5-bit stages and a 2-bit flash by double sampling: each stage has one fully differential OTA and one pair of comparators, which the two channels use on opposite clock phases, while each channel keeps its own capacitors. Stage 1 samples the input pins directly. A power-down pin stops the clock at its first gate, holds every phase low and clamps the bias off, and valid stays low after wake-up until the codes are right.

```
 vin_i, vin_q ─► inmux ─► comparators ×2 ─► subdac I, subdac Q ─┐
 vin_i, vin_q ─► stage-1 core: mdac I ×4, mdac Q ×4, ota ×4, cmfb ─► stage 2 (×2) ─► stage 3 (×1) ─► flash (3 comparators)
 held decisions of both channels ─► controller (SystemVerilog) ─► di[4:0], dq[4:0], valid
 clk ─► static gate with pd ─► synchroniser ─► clock gate ─► non-overlap phases (sg13g2 cells)
 refp, refn ─► decoupling and ladder ─► thresholds, vcm        pd ─► bias (beta multiplier) ─► OTAs, comparators, bias_ok
```

## Ports

| Port | Direction | Function |
|---|---|---|
| vinip, vinin | input | channel I, 0.8 V peak-to-peak differential full scale around 0.6 V, driven through 100 ohm per side |
| vinqp, vinqn | input | channel Q, as channel I, sampled half a clock after I |
| refp, refn | input | 0.8 V and 0.4 V references through 50 ohm |
| clk | input | 25 MHz, 50% duty, running in power-down |
| pd | input | power-down, active high, asynchronous |
| di[4:0], dq[4:0] | output | offset-binary codes, registered on the rising clock edge |
| valid | output | high only while di and dq are correct |
| avdd, dvdd, vss | supply | 1.08 to 1.32 V |

## Results

Kind says what was simulated: extracted is the whole circuit from schematics with estimated wire loads and the stage-1 core (its OTA, CMFB and both channels' MDACs) as extracted from its layout; schematic is a block bench without the core; model is the Python error model with its parameters from the block decks at that corner and draw; logic and flow are the controller's Icarus benches and its OpenROAD flow. `signoff sim signoff/llapipe.toml BENCH --corner CORNER` is written sim BENCH CORNER. A deck run by hand is the committed deck with the same corner header and cells, and the extracted stage-1 core. The rows that are not met are on signoff/pending.

| Row | Limit | typical | slow_cold | fast_hot | Kind | Run |
|---|---|---|---|---|---|---|
| function_typical, sndr_db | at least 28 | 30.50 (Q), 30.88 (I) | | | extracted | clean-clone run of 3fd3a6e in .ci/run (sim convert typical), 128 words, coherent FFT |
| active_power, power_mw | at most 2.0 | 1.246 | | | extracted | as function_typical (avdd 0.930, dvdd 0.317, references 0.012) |
| model_agreement, sndr_gap_db | at most 1.5 | 0.317 | | | model, extracted | as function_typical: each channel at its own sampling instants without noise, model 30.560 (I) and 30.640 (Q) |
| sndr_yield, sndr_met mean | at least 0.95 | 1.00 (lowest 28.57 dB) | 1.00 (lowest 28.60 dB) | 1.00 (lowest 28.40 dB) | model | clean-clone run of 3fd3a6e (sim model CORNER --samples 200) |
| sndr_yield_stretch, mean (stretch) | at least 0.95 | 0.865 | 0.830 | 0.665 | model | as sndr_yield |
| model_typical, sndr_db (project row) | at least 28 | 30.608 | | | model | clean-clone run of 3fd3a6e (sim model typical, no mismatch) |
| wakeup, wake_us | at most 2.0 | 0.7425 | 1.0227 | 0.6225 | extracted | clean-clone run of 3fd3a6e (sim wakeup CORNER) |
| wakeup_stretch, wake_us | at most 1.0 (stretch) | 0.7425 | 1.0227, missed | 0.6225 | extracted | as wakeup |
| function_corners, code_errors | 0 | 0 of 24 words | 0 of 17 words | 0 of 27 words | extracted | as wakeup |
| stage1_settling, settle_error_mv | at most 6.25 | 0.164 | 0.641 | 0.714 | extracted | slow_cold from clean-clone run of 3fd3a6e; typical and fast_hot by sim settling CORNER on the settling command bench, after the clean-clone run of 3fd3a6e stopped there with timestep too small |
| stage1_overrange, overrange_error_mv (project row) | at most 12.5 | 9.02 | 7.93 | 11.27 | extracted | as stage1_settling |
| ota_stability, pm_deg | at least 60 | 83.0 | 76.6 | 82.8 | schematic | clean-clone run of 3fd3a6e (sim stability CORNER) |
| cmfb_stability, cm_pm_deg | at least 45 | 71.1 | 78.9 | 77.6 | schematic | as ota_stability |
| bias_startup, start_us | at most 1.0 | 0.217 | 0.347 | 0.159 | schematic | clean-clone run of 3fd3a6e (sim startup CORNER) |
| sleep_current, idd_ua | at most 3.0 | 0.076 | 0.0038 | 2.34 | extracted | clean-clone run of 3fd3a6e (sim sleep CORNER) |
| detector_fall_high, fall_max_v (project row) | at most 1.055 | | | 1.0149 | schematic | clean-clone run of 3fd3a6e, highest of 60 draws at slow_cold and fast_hot |
| detector_fall_low, fall_min_v (project row) | at least 0.95 | | | 0.9874 | schematic | as detector_fall_high, lowest |
| detector_rise_high, rise_max_v (project row) | at most 1.08 | | 1.0394 | | schematic | as detector_fall_high, highest |
| detector_hysteresis, hysteresis_mv (project row) | at least 15 | | | 18.5 | schematic | as detector_fall_high, smallest |
| channel_gain_match, gain_mismatch_pct | at most 1.0 | 0.149 worst of 29 draws | | | extracted | clean-clone run of 3fd3a6e; draw 28 stopped on the bench's common-mode check, which now takes each read against the last one, and its record then gave 0.055% |
| controller_bench, failures | 0 | 0 | | | logic | clean-clone run of 3fd3a6e (sim controller), 640 vectors from the model (doc/controller.rst) |
| controller_reset, unknown_outputs | 0 | 0 | | | logic | as controller_bench |
| logic_setup_slack, setup_slack_ns | at least 0 | 14.683 | | | flow | clean-clone run of 3fd3a6e (sim flow, slow and fast Liberty, 5% derate; doc/flow.rst) |
| logic_hold_slack, hold_slack_ns | at least 0 | 0.110 | | | flow | as logic_setup_slack |
| logic_route_violations | 0 | 0 | | | flow | as logic_setup_slack |

The clean-clone run of 3fd3a6e (CI=true, empty HOME, 8 cores) ended in SIGNOFF FAIL. stage1_settling and stage1_overrange had no value at typical and fast_hot, where the settling deck, at reltol 3e-4, stopped with timestep too small, and channel_gain_match had none for draw 28, whose first Q read came 20.2 mV from vcm against the bench's 20 mV check. Both benches were changed after it (doc/design_notes.rst, settling runs that stopped; gain apart from coupling), and the rows above name the runs that stand for them. Every other row passed, and the three planted faults were caught. A clean-clone .ci/run of 101a390 then ended in SIGNOFF PASS for both configurations in 2607 s and 309.2 CPU-minutes (user 18396 s, system 153 s). A clean-clone .ci/run of 1805e1d, which changed only the datasheet, ended in SIGNOFF PASS in 5834 s and 721 CPU-minutes (user 42983 s, system 277 s) on a slower machine (Xeon at 2.00 GHz), where convert alone took 89 CPU-minutes.

doc/datasheet.rst holds the same table, the timing, the model's block figures and the plots. The controller's leakage from the fast standard-cell Liberty is 105.24 nW (sim flow), apart from sleep_current.

The convert run printed the Q sampling skew (19.97 ns from the output tones' phases) and valid 0.603 us after pd fell, ran through on its first ngspice run, and 14 (I) and 16 (Q) of the model's codes differ from the transistors' by one LSB, none by more. The wakeup runs start from the sleep state and printed a margin of the wake count over the first all-correct word of 2, 4 and 2 clocks at typical, slow_cold and fast_hot, and the OTA output common modes at valid (0.609, 0.606 and 0.595 V at typical, 0.603, 0.615 and 0.609 V at slow_cold, 0.611, 0.603 and 0.591 V at fast_hot), from the same run. valid rose one clock later at typical and slow_cold than in the sign-off run of b946378, so bias_ok now meets a later clock edge there, and the slow_cold wake-up misses the 1 us stretch by 23 ns (signoff/pending). The supply detectors are judged by their own bench over 30 mismatch draws (doc/design_notes.rst, supply detector trip spread).

The whole circuit has 1849 MOS instances (`make instances`). The plan's CPU budget assumes at most 1500, and the comparators' equalizer logic is what stands above it. A cut to 1419 that timed the equalizers once in the phase generator doubled the comparator's offset under mismatch and was not kept (doc/design_notes.rst, comparator equalizer logic and the instance count).

CPU time of each bench in the clean-clone run of 3fd3a6e (8 cores, one thread a run), against the plan. The command benches print cpu_s, their own user and system time and their ngspice runs'; the deck benches print none, so theirs is the wall time from their run folders, read where no more runs than cores were going.

| Bench | Runs | Plan (CPU-minutes) | Measured (CPU-minutes) |
|---|---|---|---|
| convert | 1 | 45 | 45.1 (one ngspice run) |
| wakeup | 3 | 36 | 35.8 (11.3 to 12.9 a run) |
| gain_match | 30 | 30 | 118.0 over the 29 draws that printed, 4.1 a draw |
| model | 600 and one without mismatch | 30 | 75.3, 7.5 s a draw |
| settling | 3 | 3 to 9 | about 34 by wall time (10 at typical and fast_hot, which stopped in their second transient, and 14 at slow_cold) |
| sleep, stability, startup, detector, flow, controller, faults, the stage-1 core's sign-off, pytest and lint | | 31 | about 23, the rest of the whole with the gain_match draw that stopped |
| whole .ci/run | | 200 | 331.3 (user 19713.6 s and system 166.2 s, /usr/bin/time), 3144 s of wall time |

So the budget of 200 CPU-minutes for a machine of 2 cores is not met (signoff/pending). The settling bench now runs at reltol 1e-4 through the runner (15.1 and 15.5 CPU-minutes at fast_hot and typical by sim settling, one run each), and gain_match's common-mode check now takes each read against the last one. A clean-clone .ci/run of dd2cf16 took 406 CPU-minutes and of b946378 425.

## Tools

The project needs these tools on the PATH: ngspice 45 with XSPICE and its Icarus bridge (ivlng.so), Icarus Verilog, Yosys with read_slang, KLayout with its Python module, Python 3 with NumPy and pytest, the IHP SG13G2 kit under $PDK_ROOT, OpenROAD and OpenSTA with OpenROAD-flow-scripts under $FLOW_HOME, and `signoff`, the sign-off command of this machine. `make plots` also needs matplotlib (requirements-plots.txt), which CI does not install because it makes no plots. signoff judges every figure against the specification's limits, and only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending.

## Use

The main job, the convert bench at the typical corner, draws the stage-1 core and builds the controller if they are missing, runs the whole circuit for 128 words and the error model, and prints SNDR of both channels and the worse one, the Q sampling skew, power (in all and from avdd, dvdd and the references), the time from pd's fall to valid, the model's SNDR of each channel at the instants that the run sampled, the larger gap, and its own CPU time. It took 45.1 CPU-minutes on one core in the clean-clone run of 3fd3a6e:

    make convert

The error model (model/pipeline.py) takes its parameters from two block decks at the corner and mismatch draw of each run: benches/model.sp (each stage's network at dc and 10 kHz with its OTA held by a slow servo, the OTA's static curve, and .noise) and benches/model_comparators.sp (each comparator's threshold at its gates from a servo on its preamplifier, with the latch input pair's threshold difference as the servo's target, and each channel's own charge sharing onto the gates). The plan asks for one deck; two stand here because the shared version did not converge (doc/design_notes.rst, model decks that did not converge). The model bench, benches/error_model.py, prints the SNDR of both channels for the same -1 dBFS sine as the convert bench, and sndr_met and sndr_stretch_met for the 200-draw rows:

    signoff sim signoff/llapipe.toml model --corner typical --samples 0

In the convert bench the model converts each channel at the instants that the transistor run sampled it (the falling edges of p1e and p2e), without noise, and sndr_gap_db is the larger of the two channels' gaps. `make model-guesses` renews the decks' starting points at each corner (benches/guesses/NAME_CORNER.spice, generated files), `make offset_agreement` compares the model's zero-tap threshold sigma with the comparator transient's over the same number of seeds, and `make plots` renews the datasheet's plots.

The tests, the pytest suite and then the sign-off of the stage-1 core (signoff/stage1_core.toml) and of the whole macro (signoff/llapipe.toml):

    bash .ci/run

`.ci/run` makes a Python environment in build/venv and then runs `make test`, which draws the stage-1 core first.

The stage-1 core is drawn by a klayout.db script. `make layout` writes build/layout/stage1_core.gds, `make drawn` runs its DRC, LVS and extraction through signoff/stage1_core.toml, and `make extract` writes the extracted netlist to build/extracted/stage1_core.spice. `make layout-picture` renews doc/stage1_core_layout.png. `make BENCH CORNER=slow_cold` runs one bench at one corner, and `make instances` counts the MOS instances of the whole circuit and of each block.

Runs outside CI use signoff/sweeps.toml, which holds the three corners and the crossings of the plan: ff transistors at 1.08 V and 85 C (ff_low_hot), and each transistor extreme with the opposite passive corner (ss_fast_passives, ff_slow_passives). `make -j3 crossings` runs settling, stability and wakeup at the crossings, and `make supply-ramp` runs the 10 us supply ramp with pd low at the three corners. Their logs and figures go to build/sweeps, and their results are recorded in doc/design_notes.rst.

## Layout of the sources

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the levels above them (stage1_core, stage1, stage2, stage3, flash, llapipe) |
| benches/ | ngspice decks, their Python post scripts and commands, the controller's bridges and cosim model for every deck that runs it (controller.spice) and its cosim wrapper (controller_cosim.sv), the model decks' starting points (guesses/), block decks run by hand (phases.sp, subdac.sp), and comparator.sp, which `make comparator` runs at three corners |
| rtl/ | the controller |
| layout/ | the klayout.db script that draws the stage-1 core, and the one that renders its picture |
| model/ | the error model (pipeline.py), the reader of its block decks' records (blocks.py), the controller's vectors (vectors.py), and measurement code (coherent-FFT SNDR, channel skew, wake-up time, channel gain) |
| signoff/ | the sign-off configurations (the macro, the drawn stage-1 core, and the sweeps outside CI), the locked limits and the pending list |
| tests/ | pytest suite with its decks and records in tests/cases, the controller's SystemVerilog testbenches, and the planted faults |
| doc/ | datasheet, design review, design notes, controller and flow notes, the plots and their generator (plots.py) |
| flow/ | the controller's OpenROAD-flow-scripts configuration, SDC and run script, described in doc/flow.rst |
