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
| function_typical, sndr_db | at least 28 | 30.54 (Q), 30.88 (I) | | | extracted | sign-off run of b946378 in .ci/run on a clean clone (sim convert typical), 128 words, coherent FFT |
| active_power, power_mw | at most 2.0 | 1.256 | | | extracted | as function_typical (avdd 0.932, dvdd 0.324, references 0.005) |
| model_agreement, sndr_gap_db | at most 1.5 | 0.007 | | | model, extracted | as function_typical: model 30.533 against 30.539 |
| sndr_yield, sndr_met mean | at least 0.95 | 1.00 (lowest 29.68 dB) | 1.00 (lowest 29.44 dB) | 1.00 (lowest 28.69 dB) | model | sign-off run of dd2cf16 in .ci/run on a clean clone (sim model CORNER --samples 200) |
| sndr_yield_stretch, mean (stretch) | at least 0.95 | 0.950 | 0.955 | 0.665 | model | as sndr_yield |
| model_typical, sndr_db (project row) | at least 28 | 30.533 | | | model | sign-off run of b946378 in .ci/run on a clean clone (sim model typical, no mismatch) |
| wakeup, wake_us | at most 2.0 | 0.7025 | 0.9827 | 0.6225 | extracted | sign-off run of b946378 in .ci/run on a clean clone (sim wakeup CORNER) |
| wakeup_stretch, wake_us | at most 1.0 (stretch) | 0.7025 | 0.9827 | 0.6225 | extracted | as wakeup |
| function_corners, code_errors | 0 | 0 of 35 words | 0 of 28 words | 0 of 37 words | extracted | as wakeup, each channel read from the word registered with valid's edge |
| stage1_settling, settle_error_mv | at most 6.25 | 0.358 | 0.882 | 1.529 | extracted | sign-off run of b946378 in .ci/run on a clean clone (sim settling CORNER) |
| stage1_overrange, overrange_error_mv (project row) | at most 12.5 | 9.02 | 9.14 | 10.82 | extracted | as stage1_settling |
| ota_stability, pm_deg | at least 60 | 83.0 | 76.6 | 82.8 | schematic | sign-off run of b946378 in .ci/run on a clean clone (sim stability CORNER) |
| cmfb_stability, cm_pm_deg | at least 45 | 71.1 | 78.9 | 77.6 | schematic | as ota_stability |
| bias_startup, start_us | at most 1.0 | 0.217 | 0.347 | 0.159 | schematic | sign-off run of b946378 in .ci/run on a clean clone (sim startup CORNER) |
| sleep_current, idd_ua | at most 3.0 | 0.078 | 0.004 | 2.57 | extracted | sign-off run of b946378 in .ci/run on a clean clone (sim sleep CORNER) |
| detector_fall_high, fall_max_v (project row) | at most 1.055 | | 1.014 | 1.015 | schematic | sim detector CORNER --samples 30, highest of the draws; the sign-off run of b946378 gave 1.0149 over both corners |
| detector_fall_low, fall_min_v (project row) | at least 0.95 | | 0.988 | 0.987 | schematic | as detector_fall_high, lowest of the draws |
| detector_rise_high, rise_max_v (project row) | at most 1.08 | | 1.039 | 1.035 | schematic | as detector_fall_high, highest of the draws |
| detector_hysteresis, hysteresis_mv (project row) | at least 15 | | 23.1 | 18.5 | schematic | as detector_fall_high, smallest of the draws |
| channel_gain_match, gain_mismatch_pct | at most 1.0 | 0.362 worst of 30 draws | | | extracted | sign-off run of dd2cf16 in .ci/run on a clean clone; one draw ran on its second ngspice run |
| controller_bench, failures | 0 | 0 | | | logic | sim controller typical, 640 vectors from the model (doc/controller.rst) |
| controller_reset, unknown_outputs | 0 | 0 | | | logic | sim controller typical, 996 output reads |
| logic_setup_slack, setup_slack_ns | at least 0 | 14.683 | | | flow | sim flow, slow and fast Liberty, 5% derate (doc/flow.rst) |
| logic_hold_slack, hold_slack_ns | at least 0 | 0.110 | | | flow | sim flow |
| logic_route_violations | 0 | 0 | | | flow | sim flow |

doc/datasheet.rst holds the same table, the timing, the model's block figures and the plots. The controller's leakage from the fast standard-cell Liberty is 105.24 nW (sim flow), apart from sleep_current.

The convert run printed the Q sampling skew (19.97 ns from the output tones' phases) and valid 0.603 us after pd fell. Its first ngspice run stopped with timestep too small at 227.19 ns and the second, with the maximum step scaled by 0.93, ran to its end (doc/design_notes.rst, wake-up transient at fast_hot). The wakeup runs start from the sleep state and printed the margin of the wake count over the first all-correct word (2 clocks at typical and fast_hot, 3 at slow_cold, so the count of 8 is the slowest corner's need plus two) and the OTA output common modes at valid (0.614, 0.610 and 0.601 V at typical, 0.607, 0.618 and 0.620 V at slow_cold, 0.617, 0.613 and 0.600 V at fast_hot), all from the sign-off run of b946378. The settling runs printed the largest distance of an I top plate from vcmi just before it is sampled. The startup runs printed bias_ok 0.183, 0.316 and 0.119 us after the release of pd. The supply detectors are judged by their own bench over 30 mismatch draws (doc/design_notes.rst, supply detector trip spread).

The whole circuit has 2065 MOS instances (`make instances`). The plan's CPU budget assumes at most 1500, and the comparator's equalizer logic is what stands above it (doc/design_notes.rst).

CPU time of one run of each bench, on a machine shared with other runs:

| Bench | Plan | Measured | Run |
|---|---|---|---|
| convert | 45 min | about 47 min | sim convert typical |
| wakeup | 12 min | 12 to 16 min with xtrtol=7, and once more where ngspice stops with timestep too small (benches/run.py) | wakeup deck by hand at typical and slow_cold |
| settling | 1 to 3 min | 12 to 15 min | settling deck by hand at each corner |
| gain_match | 1 min | 4.1 min, and once more where ngspice stops with timestep too small (3 of 30 draws in the sign-off run of b946378) | gain_match deck by hand, one run without mismatch |
| sleep | 1 to 3 min | 1.7 min | sim sleep typical |
| stability, startup | 1 to 3 min | under 0.5 min each | sim stability typical, sim startup typical |
| model | a few CPU-seconds a draw | about 12 s a draw: 2406 s of user time over 201 runs at fast_hot and 2342 s at typical, eight at a time; of one draw at typical, 3.4 s stage deck, 4 to 6 s comparator deck and 0.8 s sharing deck, the rest their first operating points and ngspice's start | sim model fast_hot and typical, --samples 200 |

A clean-clone .ci/run of dd2cf16 on 8 cores ended in SIGNOFF PASS after 3230 s of wall time and 406 CPU-minutes (user 24002 s and system 368 s, /usr/bin/time), so the budget of 200 CPU-minutes for a machine of 2 cores is not met (signoff/pending). The run of b946378 before it took 3364 s and 425 CPU-minutes and ended in SIGNOFF FAIL on three gain_match draws and one model draw (doc/design_notes.rst).

## Tools

The project needs these tools on the PATH: ngspice 45 with XSPICE and its Icarus bridge (ivlng.so), Icarus Verilog, Yosys with read_slang, KLayout with its Python module, Python 3 with NumPy and pytest, the IHP SG13G2 kit under $PDK_ROOT, OpenROAD and OpenSTA with OpenROAD-flow-scripts under $FLOW_HOME, and `signoff`, the sign-off command of this machine. `make plots` also needs matplotlib (requirements-plots.txt), which CI does not install because it makes no plots. signoff judges every figure against the specification's limits, and only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending.

## Use

The main job, the convert bench at the typical corner, draws the stage-1 core and builds the controller if they are missing, runs the whole circuit for 128 words and the error model, and prints SNDR of both channels and the worse one, the Q sampling skew, power (in all and from avdd, dvdd and the references), the time from pd's fall to valid, the model's SNDR and the gap to it. It takes about 47 CPU-minutes on one core (sim convert typical):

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
