llapipe datasheet
=================

llapipe is a dual-channel 5-bit pipelined ADC hard macro for the I/Q baseband of a duty-cycled
receiver, on IHP SG13G2 with its 1.2 V devices. It converts I and Q at 25 MS/s each. The two
channels share one pipeline of three 1.5-bit stages and a 2-bit flash by double sampling: each
stage has one fully differential OTA and one pair of comparators, used by I and Q on opposite clock
phases, while each channel keeps its own capacitors. A power-down pin stops the clock at its first
gate, holds every phase low and clamps the bias off; valid stays low after wake-up until the codes
are right.

Ports
-----

==================  =========  ===================================================================
Port                Direction  Function
==================  =========  ===================================================================
vinip, vinin        input      channel I, 0.8 V peak-to-peak differential full scale around 0.6 V,
                               driven through 100 ohm a side
vinqp, vinqn        input      channel Q, as channel I
refp, refn          input      0.8 V and 0.4 V references through 50 ohm
clk                 input      25 MHz, 50% duty, running in power-down
pd                  input      power-down, active high, asynchronous
di[4:0], dq[4:0]    output     offset-binary codes, registered on the rising clock edge
valid               output     high only while di and dq are correct
avdd, dvdd, vss     supply     1.08 to 1.32 V
==================  =========  ===================================================================

Timing
------

==============================  ===================================================================
Item                            Value
==============================  ===================================================================
sampling                        I samples while clk is high and is held at its falling edge; Q
                                samples half a clock, 20 ns, later (skew_ns 19.93 from the output
                                tones' phases, sim convert typical)
latency                         I's sample held at a falling clk edge and Q's sample held at the
                                next rising edge are registered together on the third rising edge
                                after that: 3.5 clocks after I's hold and 3 after Q's
valid                           rises about 3 ns after the 11th rising clk edge after bias_ok
                                rises: the gated clock starts on the 2nd, the reset synchroniser
                                releases on the 3rd, and the wake count of 8 ends on the 11th
                                (counted in the wakeup deck by hand at slow_cold, with bias_ok
                                saved); 0.743, 1.023 and 0.623 us after pd falls in sim wakeup at
                                typical, slow_cold and fast_hot, from the sleep state
over-range                      an input of up to 1.5 times full scale on one channel moves the
                                other channel's stage-1 residue by at most 11.3 mV input-referred
                                at typical, slow_cold and fast_hot (half an LSB is 12.5 mV), and
                                by 19.2 mV with slow transistors and fast passives
                                (signoff/pending), because the stage-1 summing nodes are shorted
                                to each other between the phases; these figures are from the
                                over-range steps of sim settling CORNER only, and the 19.2 mV from
                                a run made before the CMFB preset was changed
power-down                      pd high drops valid at once, stops the clock at its first gate and
                                clamps the bias off
==============================  ===================================================================

Results
-------

Kind says what was simulated: extracted is the whole circuit with the stage-1 core (its OTA, CMFB and
both channels' MDACs) as extracted from its layout and the rest from schematics with estimated wire
loads; schematic is a block bench without the core; model is the Python error model with its
parameters from the block decks at that corner and draw; logic and flow are the controller's Icarus
benches and its OpenROAD flow. sim BENCH CORNER stands for
``signoff sim signoff/llapipe.toml BENCH --corner CORNER``; rows that name the corners issue were
measured there, on the same circuit. Rows that are not met stand on signoff/pending.

=====================================  ==============  ===============  ==============  ==============  ==========  =====================================================
Row, figure                            Limit           typical          slow_cold       fast_hot        Kind        Run
=====================================  ==============  ===============  ==============  ==============  ==========  =====================================================
function_typical, sndr_db              at least 28     30.50 (Q),                                       extracted   clean-clone run of 3fd3a6e, sim convert typical, 128
                                                       30.88 (I)                                                    words, coherent FFT
active_power, power_mw                 at most 2.0     1.246                                            extracted   as function_typical (avdd 0.930, dvdd 0.317, refs
                                                                                                                    0.012)
model_agreement, sndr_gap_db           at most 1.5     0.317                                            model,      as function_typical, each channel at its own
                                                                                                        extracted   sampling instants: model 30.560 (I), 30.640 (Q)
sndr_yield, sndr_met mean              at least 0.95   1.00, lowest     1.00, lowest    1.00, lowest    model       clean-clone run of 3fd3a6e, sim model CORNER --samples
                                                       28.57 dB         28.60 dB        28.40 dB                    200
sndr_yield_stretch, mean (stretch)     at least 0.95   0.865            0.830           0.665           model       as sndr_yield
model_typical, sndr_db (project row)   at least 28     30.608                                           model       clean-clone run of 3fd3a6e, no mismatch
wakeup, wake_us                        at most 2.0     0.7425           1.0227          0.6225          extracted   clean-clone run of 3fd3a6e, sim wakeup CORNER from the
                                                                                                                    sleep state
wakeup_stretch, wake_us (stretch)      at most 1.0     0.7425           1.0227          0.6225          extracted   as wakeup; missed at slow_cold
function_corners, code_errors          0               0 of 24 words    0 of 17 words   0 of 27 words   extracted   as wakeup
stage1_settling, settle_error_mv       at most 6.25    0.164            0.641           0.714           extracted   slow_cold from the clean-clone run of 3fd3a6e; typical
                                                                                                                    and fast_hot by sim settling CORNER after it
stage1_overrange, overrange_error_mv   at most 12.5    9.02             7.93            11.27           extracted   as stage1_settling
(project row)
ota_stability, pm_deg                  at least 60     83.0             76.6            82.8            schematic   clean-clone run of 3fd3a6e, sim stability CORNER
cmfb_stability, cm_pm_deg              at least 45     71.1             78.9            77.6            schematic   as ota_stability
bias_startup, start_us                 at most 1.0     0.217            0.347           0.159           schematic   clean-clone run of 3fd3a6e, sim startup CORNER
sleep_current, idd_ua                  at most 3.0     0.076            0.0038          2.34            extracted   clean-clone run of 3fd3a6e, sim sleep CORNER
detector_fall_high, fall_max_v         at most 1.055                    1.014           1.015           schematic   sim detector CORNER --samples 30, highest of the
(project row)                                                                                                       draws
detector_fall_low, fall_min_v          at least 0.95                    0.988           0.987           schematic   as detector_fall_high, lowest
(project row)
detector_rise_high, rise_max_v         at most 1.08                     1.039           1.035           schematic   as detector_fall_high, highest
(project row)
detector_hysteresis, hysteresis_mv     at least 15                      23.1            18.5            schematic   as detector_fall_high, smallest
(project row)
channel_gain_match, gain_mismatch_pct  at most 1.0     0.149 worst of                                   extracted   clean-clone run of 3fd3a6e, sim gain_match typical
                                                       29 draws                                                     --samples 30; draw 28 stopped (README)
controller_bench, failures             0               0                                                logic       sim controller typical, 640 vectors from the model
controller_reset, unknown_outputs      0               0                                                logic       sim controller typical, 996 output reads
logic_setup_slack, setup_slack_ns      at least 0      14.683                                           flow        sim flow (slow and fast Liberty, 5% derate)
logic_hold_slack, hold_slack_ns        at least 0      0.110                                            flow        sim flow
logic_route_violations                 0               0                                                flow        sim flow
=====================================  ==============  ===============  ==============  ==============  ==========  =====================================================

The controller's leakage is not part of sleep_current, which counts the analog blocks and the phase
gates only. Over the routed netlist it is 105.24 nW from the kit's fast standard-cell Liberty, whose
corner is 1.32 V and -40 C, and 2.6 uW (2617.6 nW) at ff, 1.32 V and 85 C from the kit's standard-cell
SPICE, with pd high, bias_ok and every decision low and the clock stopped low after four edges
(benches/controller_leakage.sp, run by sim flow on the netlist of the same run).

The model's figures at each corner without mismatch (make model-guesses): stage-1 residue gain 1.977
(I) and 1.978 (Q) at typical, 1.986 at slow_cold, 1.966 at fast_hot; stage thresholds ±99.5, ±96.1
and ±104.4 mV; flash thresholds ±201.9 mV at typical and ±210.3 mV at fast_hot; OTA output noise
of stage 1 0.345, 0.366 and 0.520 mV rms, an estimate from .noise between 10 kHz and 10 GHz.

Plots
-----

doc/plots.py made the three plots from the runs named under each; ``make plots`` makes them again
from fresh runs.

.. image:: convert_spectrum.png

Output spectrum of each channel, 128 words (sim convert typical).

.. image:: wakeup.png

pd, valid and the stage-1 OTA outputs from pd's fall (sim wakeup typical).

.. image:: model_yield.png

Model SNDR of the worse channel over the 200 mismatch draws at fast_hot, the corner with the lowest
model SNDR without mismatch (sim model fast_hot --samples 200).

.. image:: stage1_core_layout.png

The stage-1 core as drawn (make layout-picture).
