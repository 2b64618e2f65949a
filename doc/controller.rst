Controller testbench
====================

The controller in rtl/controller.sv is verified in Icarus by a self-checking testbench on vectors from the error model and by a reset test. benches/controller.py compiles both with ``iverilog -g2012`` together with the RTL, runs them with vvp and prints the two figures that signoff judges as the controller bench.

=================  =================  ==============================================
Figure             Row                Meaning
=================  =================  ==============================================
failures           controller_bench   mismatches of valid, di or dq in the testbench
unknown_outputs    controller_reset   output reads holding x or z in the reset test
=================  =================  ==============================================

Vectors
-------

tests/cases/controller_vectors.mem is written by ``python3 -m model.vectors`` from model/pipeline.py. Each line holds one sample of both channels in binary, separated by underscores: the nine decisions of I (h1 l1 h2 l2 h3 l3 f0 f1 f2), the nine of Q, then the expected codes of I and Q. The expected codes are the model's codes for the same inputs. The file holds four records, 640 samples in all.

==========  =======  ============================================  ================================================
Record      Samples  Model parameters                              Inputs
==========  =======  ============================================  ================================================
sine        128      ideal                                         test sine on I and its cosine on Q, -1 dBFS, 13 cycles
ramp        256      ideal                                         -0.4125 to 0.4125 V rising on I and falling on Q
distinct    128      ideal                                         random levels whose codes differ on I and Q at every sample
perturbed   128      stage-1 Cs/Cf of 1.04 (I) and 0.97 (Q), OTA   random levels up to 1.05 times full scale
                     gain of 100, thresholds 10 to 30 mV off
==========  =======  ============================================  ================================================

The ramp runs half an LSB past each end of the range, so codes 0 and 31 and every code between appear on both channels, and no step lands on a code boundary. In the perturbed record the stages take other decisions than an ideal pipeline would, so the correction is exercised with digit patterns that the ideal records never produce. Its codes differ from the ideal quantizer's by at most one LSB.

tests/test_vectors.py regenerates the file and requires it to equal the committed copy. It also requires the codes of the ideal records to equal ``measure.ideal_code`` of their inputs, except for inputs that lie exactly on a code boundary (the sine's first sample is 0 V), and checks the coverage of the ramp and the distinct record.

Self-checking testbench
-----------------------

tests/controller_tb.sv streams the vectors without a break and wraps around at the end of the file. Sample k is taken on I at F(k) and on Q at R(k+1), where R(k) is the k-th rising clock edge and F(k) the falling edge after it. Each decision changes 2 ns after the edge opposite to its capture edge, which leaves 18 ns of setup and 22 ns of hold at a 40 ns clock.

===========  ===========  ===============  ===========  ===============
Decision     I captured   I changes        Q captured   Q changes
===========  ===========  ===============  ===========  ===============
stage 1      R(k+1)       F(k) + 2 ns      F(k+1)       R(k+1) + 2 ns
stage 2      F(k+1)       R(k+1) + 2 ns    R(k+2)       F(k+1) + 2 ns
stage 3      R(k+2)       F(k+1) + 2 ns    F(k+2)       R(k+2) + 2 ns
flash        F(k+2)       R(k+2) + 2 ns    R(k+3)       F(k+2) + 2 ns
===========  ===========  ===============  ===========  ===============

While pd is high or bias_ok is low, every decision is driven unknown, so a word that entered the pipeline before the release cannot reach a valid output unnoticed.

The outputs are read at every falling edge, half a clock after they are registered. valid must be high exactly when at least WAKE_CLOCKS + 2 rising edges have passed since the later of pd falling and bias_ok rising. The two extra edges are those of the reset synchroniser, and WAKE_CLOCKS is read from the RTL instance, so the bench follows a change of the count. While valid is expected high, di and dq must equal the codes of sample k at the falling edge after R(k+4). valid must also be low 0.1 ns after every assertion of pd or fall of bias_ok. The bench adds a failure if any of the 32 codes was not checked on either channel, if a vector was never checked, or if fewer code checks than vectors were made.

=============================  ===================================================================
Step                           Stimulus
=============================  ===================================================================
power-up                       pd high and bias_ok low for 4 clocks
release                        pd falls, bias_ok rises 5 clocks later
first pass                     every vector once after valid has risen
pd in mid-record               pd high for 3 clocks with bias_ok kept high
pd during the count            pd high for 12 clocks, then a one-clock pulse WAKE_CLOCKS - 3 clocks later
bias_ok lost                   bias_ok low for 4 clocks with pd low
power-down                     pd high, bias_ok low one clock later, pd low six clocks after that
                               and bias_ok high seven clocks after that
second pass                    every vector once again
=============================  ===================================================================

Every pd and bias_ok change is placed a quarter clock after a rising edge, so the synchroniser never sees an input that changes at its clock edge.

Reset test
----------

tests/controller_reset_tb.sv holds two controllers. The first powers up with pd high. The second powers up with pd low and bias_ok low, which stands for a supply ramp with pd tied low. Every register starts unknown and every decision is unknown while its controller is held in reset, and random otherwise. From the first assertion of each controller's asynchronous reset on, di, dq and valid are read 10 ns after every clock edge, and each read that holds an x or z bit counts as one unknown output. The sequence releases the bias, drops bias_ok for 3 clocks while awake, and then takes both controllers through a power-down with bias_ok following pd. The test stops with an error if valid never rose on either controller.

Bench command
-------------

benches/controller.py works in $SIGNOFF_DIR, or in a temporary folder under build/ when it is run by hand, and leaves bench.log and reset.log there. It exits with an error, and prints no figure, when iverilog or vvp fails, when a summary line is missing, when the testbench read another number of vectors than the file holds, or when it made fewer than three checks a vector. ``make controller`` runs it through ``signoff sim signoff/llapipe.toml controller``.

Planted fault
-------------

tests/faults/wake_count_short.patch makes valid compare the clock count with WAKE_CLOCKS - 2 in place of WAKE_CLOCKS - 1, so valid rises one clock early at each wake-up. The patch leaves WAKE_CLOCKS itself alone, because the bench reads the count from the RTL and would follow it. Its [[fault]] entry in signoff/llapipe.toml expects the row controller_bench to fail. The patch was applied by hand to a scratch copy of the project and the bench command was run there. ``signoff run signoff/llapipe.toml --only faults`` was started once and stopped within seconds, because it first runs every specification row on the clean copy, transistor benches included.

Results
-------

=====================  =======  ============================  ==========================================
Figure                 Clean    wake_count_short.patch        Run
=====================  =======  ============================  ==========================================
failures               0        5, one at each wake-up        python3 benches/controller.py
unknown_outputs        0        0                             python3 benches/controller.py
vectors read           640      640                           python3 benches/controller.py
testbench checks       4230     4230                          python3 benches/controller.py
wake clocks            8        7                             python3 benches/controller.py
reset test reads       996      996                           python3 benches/controller.py
=====================  =======  ============================  ==========================================

``signoff sim signoff/llapipe.toml controller`` gave failures 0 and unknown_outputs 0 on the clean copy, with both rows met. The bench takes about one second.

Five further edits of the RTL in a scratch folder were each caught by the testbench: the stage-1 alignment of I one register short, di formed from the Q decisions, the stage-3 weight with its low bit set, the flash of I reading f1 in place of f2, and the rising-edge registers reset synchronously. The last is not seen by the reset test, since the clock runs through every reset.
