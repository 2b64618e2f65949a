.subckt drvinv y a vdd vss wn=0.74u wp=1.12u ng=1
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng={ng} ad={0.19u*wn} as={0.21u*wn} pd={wn+0.38u*ng} ps={wn+0.38u*ng+2*(wn/ng+0.38u)}
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ng} ad={0.19u*wp} as={0.21u*wp} pd={wp+0.38u*ng} ps={wp+0.38u*ng+2*(wp/ng+0.38u)}
.ends drvinv

* a drives the pmos next to vdd, as in sg13g2_nor2
.subckt drvnor2 y a b vdd vss wn=0.74u wp=1.12u ng=1
xna y a vss vss sg13_lv_nmos w={wn} l=0.13u ng={ng} ad={0.19u*wn} as={0.21u*wn} pd={wn+0.38u*ng} ps={wn+0.38u*ng+2*(wn/ng+0.38u)}
xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u ng={ng} ad={0.19u*wn} as={0.21u*wn} pd={wn+0.38u*ng} ps={wn+0.38u*ng+2*(wn/ng+0.38u)}
xpa mid a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ng} ad={0.19u*wp} as={0.21u*wp} pd={wp+0.38u*ng} ps={wp+0.38u*ng+2*(wp/ng+0.38u)}
xpb y b mid vdd sg13_lv_pmos w={wp} l=0.13u ng={ng} ad={0.19u*wp} as={0.19u*wp} pd={wp+0.38u*ng} ps={wp+0.38u*ng}
.ends drvnor2

.subckt phasegen clk pd bias_ok p1 p1b p2 p2b p1e p1eb p2e p2eb c1 c1b c2 c2b l1 l2 pre preb clkg eq dvdd vss

* clock stop
* clk reaches only pin A (the pmos next to dvdd), so no node fed from dvdd moves while pd is high
xstop clkn clk pd dvdd vss sg13g2_nor2_1
xclkr clkr clkn dvdd vss sg13g2_inv_1
xpdb pdb pd dvdd vss sg13g2_inv_1
xsleep sleep pd dvdd vss sg13g2_buf_2 ; static, gates the stack headers of the big drivers

* release synchroniser
* the phases start once bias_ok has risen, and the first flop then holds itself until pd,
* so that a dip of bias_ok never stops the phases and presets the cmfb again
xhold hold bias_ok sync1 dvdd vss sg13g2_or2_1
xsync1 sync1 sync1n clkr hold pdb dvdd vss sg13g2_dfrbp_1
xsync2 run stop clkr sync1 pdb dvdd vss sg13g2_dfrbp_1
xsync3 runlate runlaten clkr run pdb dvdd vss sg13g2_dfrbp_1
xsync4 settle1 settle1n clkr runlate pdb dvdd vss sg13g2_dfrbp_1
xsync5 settled settledn clkr settle1 pdb dvdd vss sg13g2_dfrbp_1
xgate gclk clkn run dvdd vss sg13g2_lgcp_1
xgclkn gclkn gclk dvdd vss sg13g2_inv_1

* non-overlap core
* the late phase itself is fed back, so the gap covers the driver delay
xcore1 core1 stop gclk sense2 dvdd vss sg13g2_nor3_2
xcore2 core2 stop gclkn sense1 dvdd vss sg13g2_nor3_2
xsense1 sense1 p1 dvdd vss sg13g2_buf_1 ; sets the gap
xsense2 sense2 p2 dvdd vss sg13g2_buf_1 ; sets the gap

* phase 1 early
xearly1 early1n core1 dvdd vss sg13g2_inv_8 ; fan-out 6 into the two drivers
* the 1e and 1 drivers are nor2 stacks with sleep on the top pmos, about a third of an inverter's leakage
xp1e p1e sleep early1n dvdd vss drvnor2 wn=32.56u wp=49.28u ng=44 ; 0.55 pF in 0.3 ns at slow_cold
xearly1p early1p sleep early1n dvdd vss drvnor2 wn=4.44u wp=6.72u ng=6 ; fan-out 3 into the complement driver
xp1eb p1eb early1p dvdd vss drvinv wn=14.8u wp=22.4u ng=20 ; 0.55 pF in 0.3 ns at slow_cold

* phase 1 late
xdelay1 delay1 core1 dvdd vss sg13g2_dlygate4sd1_1 ; early lead
xlate1n late1n core1 delay1 dvdd vss sg13g2_nor2_1
xlate1 late1 late1n dvdd vss sg13g2_inv_2
xlate1d late1d late1 dvdd vss sg13g2_inv_8 ; fan-out 6 into the two drivers
xp1 p1 sleep late1d dvdd vss drvnor2 wn=32.56u wp=49.28u ng=44 ; 0.55 pF in 0.3 ns at slow_cold
xlate1p late1p sleep late1d dvdd vss drvnor2 wn=4.44u wp=6.72u ng=6 ; fan-out 3 into the complement driver
xp1b p1b late1p dvdd vss drvinv wn=14.8u wp=22.4u ng=20 ; 0.55 pF in 0.3 ns at slow_cold

* decision and strobe 1
xc1n c1n core1 late1 dvdd vss sg13g2_nor2_2
xc1 c1 sleep c1n dvdd vss drvnor2 wn=5.92u wp=8.96u ng=8 ; 0.12 pF in 0.35 ns at slow_cold
xc1b c1b c1n dvdd vss sg13g2_buf_4
xl1n l1n c1n dvdd vss sg13g2_buf_1 ; strobe delay
xl1 l1 sleep l1n dvdd vss drvnor2 wn=5.92u wp=8.96u ng=8 ; 0.12 pF in 0.35 ns at slow_cold

* phase 2 early
xearly2 early2n core2 dvdd vss sg13g2_inv_8 ; fan-out 6 into the two drivers
* the 2e and 2 drivers are nor2 stacks with sleep on the top pmos, about a third of an inverter's leakage
xp2e p2e sleep early2n dvdd vss drvnor2 wn=32.56u wp=49.28u ng=44 ; 0.55 pF in 0.3 ns at slow_cold
xearly2p early2p sleep early2n dvdd vss drvnor2 wn=4.44u wp=6.72u ng=6 ; fan-out 3 into the complement driver
xp2eb p2eb early2p dvdd vss drvinv wn=14.8u wp=22.4u ng=20 ; 0.55 pF in 0.3 ns at slow_cold

* phase 2 late
xdelay2 delay2 core2 dvdd vss sg13g2_dlygate4sd1_1 ; early lead
xlate2n late2n core2 delay2 dvdd vss sg13g2_nor2_1
xlate2 late2 late2n dvdd vss sg13g2_inv_2
xlate2d late2d late2 dvdd vss sg13g2_inv_8 ; fan-out 6 into the two drivers
xp2 p2 sleep late2d dvdd vss drvnor2 wn=32.56u wp=49.28u ng=44 ; 0.55 pF in 0.3 ns at slow_cold
xlate2p late2p sleep late2d dvdd vss drvnor2 wn=4.44u wp=6.72u ng=6 ; fan-out 3 into the complement driver
xp2b p2b late2p dvdd vss drvinv wn=14.8u wp=22.4u ng=20 ; 0.55 pF in 0.3 ns at slow_cold

* decision and strobe 2
xc2n c2n core2 late2 dvdd vss sg13g2_nor2_2
xc2 c2 sleep c2n dvdd vss drvnor2 wn=5.92u wp=8.96u ng=8 ; 0.12 pF in 0.35 ns at slow_cold
xc2b c2b c2n dvdd vss sg13g2_buf_4
xl2n l2n c2n dvdd vss sg13g2_buf_1 ; strobe delay
xl2 l2 sleep l2n dvdd vss drvnor2 wn=5.92u wp=8.96u ng=8 ; 0.12 pF in 0.35 ns at slow_cold

* cmfb preset from the release of pd until three phase periods have run
* every vcmfb follows vbp down as the bias starts, and the outputs are held at vcm in the last three periods
xpre pre sleep settled dvdd vss drvnor2 wn=5.92u wp=8.96u ng=8 ; 0.12 pF in 0.4 ns at slow_cold
xpreb preb sleep settled dvdd vss sg13g2_or2_2

* controller clock
xclkg clkg sleep stop gclk dvdd vss sg13g2_nor3_2

* summing-node equalizer
* eq rises once both early phases are low, so the next stage has taken its sample, and falls as soon as
* the next core phase rises, four stages ahead of the late phase that closes the summing-node switches
xeqe eqe p1e p2e sleep dvdd vss sg13g2_or3_1
xeq eq core1 core2 eqe dvdd vss sg13g2_nor3_2
.ends
