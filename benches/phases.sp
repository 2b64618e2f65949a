phasegen check: non-overlap, early lead, sleep current, release

.param tclk=40n

* supplies, one per instance so each current is its own
* ramped from zero with uic, because the operating point of eight flop-laden instances fails at slow_cold
vdd_sleep dvdd_sleep 0 pwl(0 0 20n {vddd})
vdd_stopped dvdd_stopped 0 pwl(0 0 20n {vddd})
vdd_rel0 dvdd_rel0 0 pwl(0 0 20n {vddd})
vdd_rel1 dvdd_rel1 0 pwl(0 0 20n {vddd})
vdd_rel2 dvdd_rel2 0 pwl(0 0 20n {vddd})
vdd_rel3 dvdd_rel3 0 pwl(0 0 20n {vddd})
vdd_rel4 dvdd_rel4 0 pwl(0 0 20n {vddd})
vdd_rel5 dvdd_rel5 0 pwl(0 0 20n {vddd})

* clock and power-down, 50 ohm sources with 0.5 ns edges
vclk clksrc 0 pulse(0 {vddd} 10n 0.5n 0.5n 19.5n {tclk})
rclk clksrc clk 50
vpdh pdhsrc 0 {vddd}
rpdh pdhsrc pdh 50
vpd0 pdsrc0 0 pwl(0 {vddd} 90.2n {vddd} 90.7n 0 400n 0 400.5n {vddd})
rpd0 pdsrc0 pd0 50
vpd1 pdsrc1 0 pwl(0 {vddd} 100.2n {vddd} 100.7n 0 300n 0 300.5n {vddd})
rpd1 pdsrc1 pd1 50
vpd2 pdsrc2 0 pwl(0 {vddd} 109.9n {vddd} 110.4n 0 300n 0 300.5n {vddd})
rpd2 pdsrc2 pd2 50
vpd3 pdsrc3 0 pwl(0 {vddd} 110.2n {vddd} 110.7n 0 300n 0 300.5n {vddd})
rpd3 pdsrc3 pd3 50
vpd4 pdsrc4 0 pwl(0 {vddd} 120.2n {vddd} 120.7n 0 300n 0 300.5n {vddd})
rpd4 pdsrc4 pd4 50
vpd5 pdsrc5 0 pwl(0 {vddd} 129.9n {vddd} 130.4n 0 300n 0 300.5n {vddd})
rpd5 pdsrc5 pd5 50

* asleep with the clock running, and with it stopped low
xsleep clk pdh dvdd_sleep dvdd_sleep sleep_p1 sleep_p1b sleep_p2 sleep_p2b sleep_p1e sleep_p1eb sleep_p2e sleep_p2eb sleep_c1 sleep_c1b sleep_c2 sleep_c2b sleep_l1 sleep_l2 sleep_pre sleep_preb sleep_clkg sleep_eq dvdd_sleep 0 phasegen
xlsleep_p1 sleep_p1 0 cparasitic c=0.55p
xlsleep_p1b sleep_p1b 0 cparasitic c=0.55p
xlsleep_p2 sleep_p2 0 cparasitic c=0.55p
xlsleep_p2b sleep_p2b 0 cparasitic c=0.55p
xlsleep_p1e sleep_p1e 0 cparasitic c=0.55p
xlsleep_p1eb sleep_p1eb 0 cparasitic c=0.55p
xlsleep_p2e sleep_p2e 0 cparasitic c=0.55p
xlsleep_p2eb sleep_p2eb 0 cparasitic c=0.55p
xlsleep_c1 sleep_c1 0 cparasitic c=0.12p
xlsleep_c1b sleep_c1b 0 cparasitic c=0.12p
xlsleep_c2 sleep_c2 0 cparasitic c=0.12p
xlsleep_c2b sleep_c2b 0 cparasitic c=0.12p
xlsleep_l1 sleep_l1 0 cparasitic c=0.12p
xlsleep_l2 sleep_l2 0 cparasitic c=0.12p
xlsleep_pre sleep_pre 0 cparasitic c=0.12p
xlsleep_preb sleep_preb 0 cparasitic c=0.12p
xlsleep_clkg sleep_clkg 0 cparasitic c=20f
xstopped 0 pdh dvdd_stopped dvdd_stopped stopped_p1 stopped_p1b stopped_p2 stopped_p2b stopped_p1e stopped_p1eb stopped_p2e stopped_p2eb stopped_c1 stopped_c1b stopped_c2 stopped_c2b stopped_l1 stopped_l2 stopped_pre stopped_preb stopped_clkg stopped_eq dvdd_stopped 0 phasegen
xlstopped_p1 stopped_p1 0 cparasitic c=0.55p
xlstopped_p1b stopped_p1b 0 cparasitic c=0.55p
xlstopped_p2 stopped_p2 0 cparasitic c=0.55p
xlstopped_p2b stopped_p2b 0 cparasitic c=0.55p
xlstopped_p1e stopped_p1e 0 cparasitic c=0.55p
xlstopped_p1eb stopped_p1eb 0 cparasitic c=0.55p
xlstopped_p2e stopped_p2e 0 cparasitic c=0.55p
xlstopped_p2eb stopped_p2eb 0 cparasitic c=0.55p
xlstopped_c1 stopped_c1 0 cparasitic c=0.12p
xlstopped_c1b stopped_c1b 0 cparasitic c=0.12p
xlstopped_c2 stopped_c2 0 cparasitic c=0.12p
xlstopped_c2b stopped_c2b 0 cparasitic c=0.12p
xlstopped_l1 stopped_l1 0 cparasitic c=0.12p
xlstopped_l2 stopped_l2 0 cparasitic c=0.12p
xlstopped_pre stopped_pre 0 cparasitic c=0.12p
xlstopped_preb stopped_preb 0 cparasitic c=0.12p
xlstopped_clkg stopped_clkg 0 cparasitic c=20f

* released at points through the clock cycle, asleep again once measured
xrel0 clk pd0 dvdd_rel0 dvdd_rel0 rel0_p1 rel0_p1b rel0_p2 rel0_p2b rel0_p1e rel0_p1eb rel0_p2e rel0_p2eb rel0_c1 rel0_c1b rel0_c2 rel0_c2b rel0_l1 rel0_l2 rel0_pre rel0_preb rel0_clkg rel0_eq dvdd_rel0 0 phasegen
xlrel0_p1 rel0_p1 0 cparasitic c=0.55p
xlrel0_p1b rel0_p1b 0 cparasitic c=0.55p
xlrel0_p2 rel0_p2 0 cparasitic c=0.55p
xlrel0_p2b rel0_p2b 0 cparasitic c=0.55p
xlrel0_p1e rel0_p1e 0 cparasitic c=0.55p
xlrel0_p1eb rel0_p1eb 0 cparasitic c=0.55p
xlrel0_p2e rel0_p2e 0 cparasitic c=0.55p
xlrel0_p2eb rel0_p2eb 0 cparasitic c=0.55p
xlrel0_c1 rel0_c1 0 cparasitic c=0.12p
xlrel0_c1b rel0_c1b 0 cparasitic c=0.12p
xlrel0_c2 rel0_c2 0 cparasitic c=0.12p
xlrel0_c2b rel0_c2b 0 cparasitic c=0.12p
xlrel0_l1 rel0_l1 0 cparasitic c=0.12p
xlrel0_l2 rel0_l2 0 cparasitic c=0.12p
xlrel0_pre rel0_pre 0 cparasitic c=0.12p
xlrel0_preb rel0_preb 0 cparasitic c=0.12p
xlrel0_clkg rel0_clkg 0 cparasitic c=20f

xrel1 clk pd1 dvdd_rel1 dvdd_rel1 rel1_p1 rel1_p1b rel1_p2 rel1_p2b rel1_p1e rel1_p1eb rel1_p2e rel1_p2eb rel1_c1 rel1_c1b rel1_c2 rel1_c2b rel1_l1 rel1_l2 rel1_pre rel1_preb rel1_clkg rel1_eq dvdd_rel1 0 phasegen
xlrel1_p1 rel1_p1 0 cparasitic c=0.55p
xlrel1_p1b rel1_p1b 0 cparasitic c=0.55p
xlrel1_p2 rel1_p2 0 cparasitic c=0.55p
xlrel1_p2b rel1_p2b 0 cparasitic c=0.55p
xlrel1_p1e rel1_p1e 0 cparasitic c=0.55p
xlrel1_p1eb rel1_p1eb 0 cparasitic c=0.55p
xlrel1_p2e rel1_p2e 0 cparasitic c=0.55p
xlrel1_p2eb rel1_p2eb 0 cparasitic c=0.55p
xlrel1_c1 rel1_c1 0 cparasitic c=0.12p
xlrel1_c1b rel1_c1b 0 cparasitic c=0.12p
xlrel1_c2 rel1_c2 0 cparasitic c=0.12p
xlrel1_c2b rel1_c2b 0 cparasitic c=0.12p
xlrel1_l1 rel1_l1 0 cparasitic c=0.12p
xlrel1_l2 rel1_l2 0 cparasitic c=0.12p
xlrel1_pre rel1_pre 0 cparasitic c=0.12p
xlrel1_preb rel1_preb 0 cparasitic c=0.12p
xlrel1_clkg rel1_clkg 0 cparasitic c=20f

xrel2 clk pd2 dvdd_rel2 dvdd_rel2 rel2_p1 rel2_p1b rel2_p2 rel2_p2b rel2_p1e rel2_p1eb rel2_p2e rel2_p2eb rel2_c1 rel2_c1b rel2_c2 rel2_c2b rel2_l1 rel2_l2 rel2_pre rel2_preb rel2_clkg rel2_eq dvdd_rel2 0 phasegen
xlrel2_p1 rel2_p1 0 cparasitic c=0.55p
xlrel2_p1b rel2_p1b 0 cparasitic c=0.55p
xlrel2_p2 rel2_p2 0 cparasitic c=0.55p
xlrel2_p2b rel2_p2b 0 cparasitic c=0.55p
xlrel2_p1e rel2_p1e 0 cparasitic c=0.55p
xlrel2_p1eb rel2_p1eb 0 cparasitic c=0.55p
xlrel2_p2e rel2_p2e 0 cparasitic c=0.55p
xlrel2_p2eb rel2_p2eb 0 cparasitic c=0.55p
xlrel2_c1 rel2_c1 0 cparasitic c=0.12p
xlrel2_c1b rel2_c1b 0 cparasitic c=0.12p
xlrel2_c2 rel2_c2 0 cparasitic c=0.12p
xlrel2_c2b rel2_c2b 0 cparasitic c=0.12p
xlrel2_l1 rel2_l1 0 cparasitic c=0.12p
xlrel2_l2 rel2_l2 0 cparasitic c=0.12p
xlrel2_pre rel2_pre 0 cparasitic c=0.12p
xlrel2_preb rel2_preb 0 cparasitic c=0.12p
xlrel2_clkg rel2_clkg 0 cparasitic c=20f

xrel3 clk pd3 dvdd_rel3 dvdd_rel3 rel3_p1 rel3_p1b rel3_p2 rel3_p2b rel3_p1e rel3_p1eb rel3_p2e rel3_p2eb rel3_c1 rel3_c1b rel3_c2 rel3_c2b rel3_l1 rel3_l2 rel3_pre rel3_preb rel3_clkg rel3_eq dvdd_rel3 0 phasegen
xlrel3_p1 rel3_p1 0 cparasitic c=0.55p
xlrel3_p1b rel3_p1b 0 cparasitic c=0.55p
xlrel3_p2 rel3_p2 0 cparasitic c=0.55p
xlrel3_p2b rel3_p2b 0 cparasitic c=0.55p
xlrel3_p1e rel3_p1e 0 cparasitic c=0.55p
xlrel3_p1eb rel3_p1eb 0 cparasitic c=0.55p
xlrel3_p2e rel3_p2e 0 cparasitic c=0.55p
xlrel3_p2eb rel3_p2eb 0 cparasitic c=0.55p
xlrel3_c1 rel3_c1 0 cparasitic c=0.12p
xlrel3_c1b rel3_c1b 0 cparasitic c=0.12p
xlrel3_c2 rel3_c2 0 cparasitic c=0.12p
xlrel3_c2b rel3_c2b 0 cparasitic c=0.12p
xlrel3_l1 rel3_l1 0 cparasitic c=0.12p
xlrel3_l2 rel3_l2 0 cparasitic c=0.12p
xlrel3_pre rel3_pre 0 cparasitic c=0.12p
xlrel3_preb rel3_preb 0 cparasitic c=0.12p
xlrel3_clkg rel3_clkg 0 cparasitic c=20f

xrel4 clk pd4 dvdd_rel4 dvdd_rel4 rel4_p1 rel4_p1b rel4_p2 rel4_p2b rel4_p1e rel4_p1eb rel4_p2e rel4_p2eb rel4_c1 rel4_c1b rel4_c2 rel4_c2b rel4_l1 rel4_l2 rel4_pre rel4_preb rel4_clkg rel4_eq dvdd_rel4 0 phasegen
xlrel4_p1 rel4_p1 0 cparasitic c=0.55p
xlrel4_p1b rel4_p1b 0 cparasitic c=0.55p
xlrel4_p2 rel4_p2 0 cparasitic c=0.55p
xlrel4_p2b rel4_p2b 0 cparasitic c=0.55p
xlrel4_p1e rel4_p1e 0 cparasitic c=0.55p
xlrel4_p1eb rel4_p1eb 0 cparasitic c=0.55p
xlrel4_p2e rel4_p2e 0 cparasitic c=0.55p
xlrel4_p2eb rel4_p2eb 0 cparasitic c=0.55p
xlrel4_c1 rel4_c1 0 cparasitic c=0.12p
xlrel4_c1b rel4_c1b 0 cparasitic c=0.12p
xlrel4_c2 rel4_c2 0 cparasitic c=0.12p
xlrel4_c2b rel4_c2b 0 cparasitic c=0.12p
xlrel4_l1 rel4_l1 0 cparasitic c=0.12p
xlrel4_l2 rel4_l2 0 cparasitic c=0.12p
xlrel4_pre rel4_pre 0 cparasitic c=0.12p
xlrel4_preb rel4_preb 0 cparasitic c=0.12p
xlrel4_clkg rel4_clkg 0 cparasitic c=20f

xrel5 clk pd5 dvdd_rel5 dvdd_rel5 rel5_p1 rel5_p1b rel5_p2 rel5_p2b rel5_p1e rel5_p1eb rel5_p2e rel5_p2eb rel5_c1 rel5_c1b rel5_c2 rel5_c2b rel5_l1 rel5_l2 rel5_pre rel5_preb rel5_clkg rel5_eq dvdd_rel5 0 phasegen
xlrel5_p1 rel5_p1 0 cparasitic c=0.55p
xlrel5_p1b rel5_p1b 0 cparasitic c=0.55p
xlrel5_p2 rel5_p2 0 cparasitic c=0.55p
xlrel5_p2b rel5_p2b 0 cparasitic c=0.55p
xlrel5_p1e rel5_p1e 0 cparasitic c=0.55p
xlrel5_p1eb rel5_p1eb 0 cparasitic c=0.55p
xlrel5_p2e rel5_p2e 0 cparasitic c=0.55p
xlrel5_p2eb rel5_p2eb 0 cparasitic c=0.55p
xlrel5_c1 rel5_c1 0 cparasitic c=0.12p
xlrel5_c1b rel5_c1b 0 cparasitic c=0.12p
xlrel5_c2 rel5_c2 0 cparasitic c=0.12p
xlrel5_c2b rel5_c2b 0 cparasitic c=0.12p
xlrel5_l1 rel5_l1 0 cparasitic c=0.12p
xlrel5_l2 rel5_l2 0 cparasitic c=0.12p
xlrel5_pre rel5_pre 0 cparasitic c=0.12p
xlrel5_preb rel5_preb 0 cparasitic c=0.12p
xlrel5_clkg rel5_clkg 0 cparasitic c=20f

.tran 0.2n 700n uic

* sleep current, 10 periods after 300 ns of settling
.meas tran isleep avg i(vdd_sleep) from=300n to=700n
.meas tran istopped avg i(vdd_stopped) from=300n to=700n
.meas tran idd_sleep_na param='-isleep*1e9'
.meas tran idd_sleep_stopped_na param='-istopped*1e9'
.meas tran idd_clock_share_na param='(istopped-isleep)*1e9'
.meas tran swing_p1 pp v(sleep_p1) from=300n to=700n
.meas tran swing_p1b pp v(sleep_p1b) from=300n to=700n
.meas tran swing_p2 pp v(sleep_p2) from=300n to=700n
.meas tran swing_p2b pp v(sleep_p2b) from=300n to=700n
.meas tran swing_p1e pp v(sleep_p1e) from=300n to=700n
.meas tran swing_p1eb pp v(sleep_p1eb) from=300n to=700n
.meas tran swing_p2e pp v(sleep_p2e) from=300n to=700n
.meas tran swing_p2eb pp v(sleep_p2eb) from=300n to=700n
.meas tran swing_c1 pp v(sleep_c1) from=300n to=700n
.meas tran swing_c1b pp v(sleep_c1b) from=300n to=700n
.meas tran swing_c2 pp v(sleep_c2) from=300n to=700n
.meas tran swing_c2b pp v(sleep_c2b) from=300n to=700n
.meas tran swing_l1 pp v(sleep_l1) from=300n to=700n
.meas tran swing_l2 pp v(sleep_l2) from=300n to=700n
.meas tran swing_pre pp v(sleep_pre) from=300n to=700n
.meas tran swing_preb pp v(sleep_preb) from=300n to=700n
.meas tran swing_clkg pp v(sleep_clkg) from=300n to=700n
.meas tran sleep_swing_mv param='1e3*max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(swing_p1,swing_p1b),swing_p2),swing_p2b),swing_p1e),swing_p1eb),swing_p2e),swing_p2eb),swing_c1),swing_c1b),swing_c2),swing_c2b),swing_l1),swing_l2),swing_pre),swing_preb),swing_clkg)'

* steady state, released instance 0
* clk rises at 330 ns and falls at 350 ns
.meas tran gap12 trig v(rel0_p1) val='vddd/2' fall=1 td=345n targ v(rel0_p2e) val='vddd/2' rise=1 td=345n
.meas tran gap21 trig v(rel0_p2) val='vddd/2' fall=1 td=365n targ v(rel0_p1e) val='vddd/2' rise=1 td=365n
.meas tran nonoverlap_min_ns param='1e9*min(gap12,gap21)'
.meas tran nonoverlap_max_ns param='1e9*max(gap12,gap21)'
.meas tran lead1 trig v(rel0_p1e) val='vddd/2' fall=1 td=345n targ v(rel0_p1) val='vddd/2' fall=1 td=345n
.meas tran lead2 trig v(rel0_p2e) val='vddd/2' fall=1 td=365n targ v(rel0_p2) val='vddd/2' fall=1 td=365n
.meas tran early_lead_ns param='1e9*min(lead1,lead2)'
.meas tran early_lead_max_ns param='1e9*max(lead1,lead2)'
.meas tran rise1 trig v(rel0_p1e) val='vddd/2' rise=1 td=325n targ v(rel0_p1) val='vddd/2' rise=1 td=325n
.meas tran late_rise_lag_ns param='1e9*rise1'
.meas tran strobe1 trig v(rel0_c1) val='vddd/2' rise=1 td=325n targ v(rel0_l1) val='vddd/2' rise=1 td=325n
.meas tran strobe1f trig v(rel0_c1) val='vddd/2' fall=1 td=345n targ v(rel0_l1) val='vddd/2' fall=1 td=345n
.meas tran strobe2 trig v(rel0_c2) val='vddd/2' rise=1 td=345n targ v(rel0_l2) val='vddd/2' rise=1 td=345n
.meas tran strobe_delay_ns param='1e9*min(min(strobe1,strobe1f),strobe2)'
.meas tran strobe_delay_max_ns param='1e9*max(max(strobe1,strobe1f),strobe2)'
.meas tran c1rise trig v(rel0_p1e) val='vddd/2' rise=1 td=325n targ v(rel0_c1) val='vddd/2' rise=1 td=325n
.meas tran c1fall trig v(rel0_p1) val='vddd/2' fall=1 td=345n targ v(rel0_c1) val='vddd/2' fall=1 td=345n
.meas tran c1_rise_after_p1e_ns param='1e9*c1rise'
.meas tran c1_fall_after_p1_ns param='1e9*c1fall'
.meas tran skew1 trig v(rel0_p1) val='vddd/2' fall=1 td=345n targ v(rel0_p1b) val='vddd/2' rise=1 td=345n
.meas tran skew1e trig v(rel0_p1e) val='vddd/2' fall=1 td=345n targ v(rel0_p1eb) val='vddd/2' rise=1 td=345n
.meas tran complement_skew_ns param='1e9*max(skew1,skew1e)'
.meas tran er_p1 trig v(rel0_p1) val='0.1*vddd' rise=1 td=325n targ v(rel0_p1) val='0.9*vddd' rise=1 td=325n
.meas tran ef_p1 trig v(rel0_p1) val='0.9*vddd' fall=1 td=325n targ v(rel0_p1) val='0.1*vddd' fall=1 td=325n
.meas tran er_p1b trig v(rel0_p1b) val='0.1*vddd' rise=1 td=325n targ v(rel0_p1b) val='0.9*vddd' rise=1 td=325n
.meas tran ef_p1b trig v(rel0_p1b) val='0.9*vddd' fall=1 td=325n targ v(rel0_p1b) val='0.1*vddd' fall=1 td=325n
.meas tran er_p1e trig v(rel0_p1e) val='0.1*vddd' rise=1 td=325n targ v(rel0_p1e) val='0.9*vddd' rise=1 td=325n
.meas tran ef_p1e trig v(rel0_p1e) val='0.9*vddd' fall=1 td=325n targ v(rel0_p1e) val='0.1*vddd' fall=1 td=325n
.meas tran er_p1eb trig v(rel0_p1eb) val='0.1*vddd' rise=1 td=325n targ v(rel0_p1eb) val='0.9*vddd' rise=1 td=325n
.meas tran ef_p1eb trig v(rel0_p1eb) val='0.9*vddd' fall=1 td=325n targ v(rel0_p1eb) val='0.1*vddd' fall=1 td=325n
.meas tran er_p2 trig v(rel0_p2) val='0.1*vddd' rise=1 td=325n targ v(rel0_p2) val='0.9*vddd' rise=1 td=325n
.meas tran ef_p2 trig v(rel0_p2) val='0.9*vddd' fall=1 td=325n targ v(rel0_p2) val='0.1*vddd' fall=1 td=325n
.meas tran er_p2e trig v(rel0_p2e) val='0.1*vddd' rise=1 td=325n targ v(rel0_p2e) val='0.9*vddd' rise=1 td=325n
.meas tran ef_p2e trig v(rel0_p2e) val='0.9*vddd' fall=1 td=325n targ v(rel0_p2e) val='0.1*vddd' fall=1 td=325n
.meas tran er_c1 trig v(rel0_c1) val='0.1*vddd' rise=1 td=325n targ v(rel0_c1) val='0.9*vddd' rise=1 td=325n
.meas tran ef_c1 trig v(rel0_c1) val='0.9*vddd' fall=1 td=325n targ v(rel0_c1) val='0.1*vddd' fall=1 td=325n
.meas tran er_c1b trig v(rel0_c1b) val='0.1*vddd' rise=1 td=325n targ v(rel0_c1b) val='0.9*vddd' rise=1 td=325n
.meas tran ef_c1b trig v(rel0_c1b) val='0.9*vddd' fall=1 td=325n targ v(rel0_c1b) val='0.1*vddd' fall=1 td=325n
.meas tran er_l1 trig v(rel0_l1) val='0.1*vddd' rise=1 td=325n targ v(rel0_l1) val='0.9*vddd' rise=1 td=325n
.meas tran ef_l1 trig v(rel0_l1) val='0.9*vddd' fall=1 td=325n targ v(rel0_l1) val='0.1*vddd' fall=1 td=325n
.meas tran er_pre trig v(rel0_pre) val='0.1*vddd' rise=1 targ v(rel0_pre) val='0.9*vddd' rise=1
.meas tran ef_pre trig v(rel0_pre) val='0.9*vddd' fall=1 targ v(rel0_pre) val='0.1*vddd' fall=1
.meas tran edge_max_ns param='1e9*max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(er_p1,ef_p1),er_p1b),ef_p1b),er_p1e),ef_p1e),er_p1eb),ef_p1eb),er_p2),ef_p2),er_p2e),ef_p2e),er_c1),ef_c1),er_c1b),ef_c1b),er_l1),ef_l1),er_pre),ef_pre)'

* first two pulses of every phase after each release
.meas tran w0_p1_1 trig v(rel0_p1) val='vddd/2' rise=1 targ v(rel0_p1) val='vddd/2' fall=1
.meas tran w0_p1_2 trig v(rel0_p1) val='vddd/2' rise=2 targ v(rel0_p1) val='vddd/2' fall=2
.meas tran w0_p2_1 trig v(rel0_p2) val='vddd/2' rise=1 targ v(rel0_p2) val='vddd/2' fall=1
.meas tran w0_p2_2 trig v(rel0_p2) val='vddd/2' rise=2 targ v(rel0_p2) val='vddd/2' fall=2
.meas tran w0_p1e_1 trig v(rel0_p1e) val='vddd/2' rise=1 targ v(rel0_p1e) val='vddd/2' fall=1
.meas tran w0_p1e_2 trig v(rel0_p1e) val='vddd/2' rise=2 targ v(rel0_p1e) val='vddd/2' fall=2
.meas tran w0_p2e_1 trig v(rel0_p2e) val='vddd/2' rise=1 targ v(rel0_p2e) val='vddd/2' fall=1
.meas tran w0_p2e_2 trig v(rel0_p2e) val='vddd/2' rise=2 targ v(rel0_p2e) val='vddd/2' fall=2
.meas tran w0_c1_1 trig v(rel0_c1) val='vddd/2' rise=1 targ v(rel0_c1) val='vddd/2' fall=1
.meas tran w0_c1_2 trig v(rel0_c1) val='vddd/2' rise=2 targ v(rel0_c1) val='vddd/2' fall=2
.meas tran w0_c2_1 trig v(rel0_c2) val='vddd/2' rise=1 targ v(rel0_c2) val='vddd/2' fall=1
.meas tran w0_c2_2 trig v(rel0_c2) val='vddd/2' rise=2 targ v(rel0_c2) val='vddd/2' fall=2
.meas tran w0_l1_1 trig v(rel0_l1) val='vddd/2' rise=1 targ v(rel0_l1) val='vddd/2' fall=1
.meas tran w0_l1_2 trig v(rel0_l1) val='vddd/2' rise=2 targ v(rel0_l1) val='vddd/2' fall=2
.meas tran w0_l2_1 trig v(rel0_l2) val='vddd/2' rise=1 targ v(rel0_l2) val='vddd/2' fall=1
.meas tran w0_l2_2 trig v(rel0_l2) val='vddd/2' rise=2 targ v(rel0_l2) val='vddd/2' fall=2
.meas tran w0_clkg_1 trig v(rel0_clkg) val='vddd/2' rise=1 targ v(rel0_clkg) val='vddd/2' fall=1
.meas tran w0_clkg_2 trig v(rel0_clkg) val='vddd/2' rise=2 targ v(rel0_clkg) val='vddd/2' fall=2
.meas tran w1_p1_1 trig v(rel1_p1) val='vddd/2' rise=1 targ v(rel1_p1) val='vddd/2' fall=1
.meas tran w1_p1_2 trig v(rel1_p1) val='vddd/2' rise=2 targ v(rel1_p1) val='vddd/2' fall=2
.meas tran w1_p2_1 trig v(rel1_p2) val='vddd/2' rise=1 targ v(rel1_p2) val='vddd/2' fall=1
.meas tran w1_p2_2 trig v(rel1_p2) val='vddd/2' rise=2 targ v(rel1_p2) val='vddd/2' fall=2
.meas tran w1_p1e_1 trig v(rel1_p1e) val='vddd/2' rise=1 targ v(rel1_p1e) val='vddd/2' fall=1
.meas tran w1_p1e_2 trig v(rel1_p1e) val='vddd/2' rise=2 targ v(rel1_p1e) val='vddd/2' fall=2
.meas tran w1_p2e_1 trig v(rel1_p2e) val='vddd/2' rise=1 targ v(rel1_p2e) val='vddd/2' fall=1
.meas tran w1_p2e_2 trig v(rel1_p2e) val='vddd/2' rise=2 targ v(rel1_p2e) val='vddd/2' fall=2
.meas tran w1_c1_1 trig v(rel1_c1) val='vddd/2' rise=1 targ v(rel1_c1) val='vddd/2' fall=1
.meas tran w1_c1_2 trig v(rel1_c1) val='vddd/2' rise=2 targ v(rel1_c1) val='vddd/2' fall=2
.meas tran w1_c2_1 trig v(rel1_c2) val='vddd/2' rise=1 targ v(rel1_c2) val='vddd/2' fall=1
.meas tran w1_c2_2 trig v(rel1_c2) val='vddd/2' rise=2 targ v(rel1_c2) val='vddd/2' fall=2
.meas tran w1_l1_1 trig v(rel1_l1) val='vddd/2' rise=1 targ v(rel1_l1) val='vddd/2' fall=1
.meas tran w1_l1_2 trig v(rel1_l1) val='vddd/2' rise=2 targ v(rel1_l1) val='vddd/2' fall=2
.meas tran w1_l2_1 trig v(rel1_l2) val='vddd/2' rise=1 targ v(rel1_l2) val='vddd/2' fall=1
.meas tran w1_l2_2 trig v(rel1_l2) val='vddd/2' rise=2 targ v(rel1_l2) val='vddd/2' fall=2
.meas tran w1_clkg_1 trig v(rel1_clkg) val='vddd/2' rise=1 targ v(rel1_clkg) val='vddd/2' fall=1
.meas tran w1_clkg_2 trig v(rel1_clkg) val='vddd/2' rise=2 targ v(rel1_clkg) val='vddd/2' fall=2
.meas tran w2_p1_1 trig v(rel2_p1) val='vddd/2' rise=1 targ v(rel2_p1) val='vddd/2' fall=1
.meas tran w2_p1_2 trig v(rel2_p1) val='vddd/2' rise=2 targ v(rel2_p1) val='vddd/2' fall=2
.meas tran w2_p2_1 trig v(rel2_p2) val='vddd/2' rise=1 targ v(rel2_p2) val='vddd/2' fall=1
.meas tran w2_p2_2 trig v(rel2_p2) val='vddd/2' rise=2 targ v(rel2_p2) val='vddd/2' fall=2
.meas tran w2_p1e_1 trig v(rel2_p1e) val='vddd/2' rise=1 targ v(rel2_p1e) val='vddd/2' fall=1
.meas tran w2_p1e_2 trig v(rel2_p1e) val='vddd/2' rise=2 targ v(rel2_p1e) val='vddd/2' fall=2
.meas tran w2_p2e_1 trig v(rel2_p2e) val='vddd/2' rise=1 targ v(rel2_p2e) val='vddd/2' fall=1
.meas tran w2_p2e_2 trig v(rel2_p2e) val='vddd/2' rise=2 targ v(rel2_p2e) val='vddd/2' fall=2
.meas tran w2_c1_1 trig v(rel2_c1) val='vddd/2' rise=1 targ v(rel2_c1) val='vddd/2' fall=1
.meas tran w2_c1_2 trig v(rel2_c1) val='vddd/2' rise=2 targ v(rel2_c1) val='vddd/2' fall=2
.meas tran w2_c2_1 trig v(rel2_c2) val='vddd/2' rise=1 targ v(rel2_c2) val='vddd/2' fall=1
.meas tran w2_c2_2 trig v(rel2_c2) val='vddd/2' rise=2 targ v(rel2_c2) val='vddd/2' fall=2
.meas tran w2_l1_1 trig v(rel2_l1) val='vddd/2' rise=1 targ v(rel2_l1) val='vddd/2' fall=1
.meas tran w2_l1_2 trig v(rel2_l1) val='vddd/2' rise=2 targ v(rel2_l1) val='vddd/2' fall=2
.meas tran w2_l2_1 trig v(rel2_l2) val='vddd/2' rise=1 targ v(rel2_l2) val='vddd/2' fall=1
.meas tran w2_l2_2 trig v(rel2_l2) val='vddd/2' rise=2 targ v(rel2_l2) val='vddd/2' fall=2
.meas tran w2_clkg_1 trig v(rel2_clkg) val='vddd/2' rise=1 targ v(rel2_clkg) val='vddd/2' fall=1
.meas tran w2_clkg_2 trig v(rel2_clkg) val='vddd/2' rise=2 targ v(rel2_clkg) val='vddd/2' fall=2
.meas tran w3_p1_1 trig v(rel3_p1) val='vddd/2' rise=1 targ v(rel3_p1) val='vddd/2' fall=1
.meas tran w3_p1_2 trig v(rel3_p1) val='vddd/2' rise=2 targ v(rel3_p1) val='vddd/2' fall=2
.meas tran w3_p2_1 trig v(rel3_p2) val='vddd/2' rise=1 targ v(rel3_p2) val='vddd/2' fall=1
.meas tran w3_p2_2 trig v(rel3_p2) val='vddd/2' rise=2 targ v(rel3_p2) val='vddd/2' fall=2
.meas tran w3_p1e_1 trig v(rel3_p1e) val='vddd/2' rise=1 targ v(rel3_p1e) val='vddd/2' fall=1
.meas tran w3_p1e_2 trig v(rel3_p1e) val='vddd/2' rise=2 targ v(rel3_p1e) val='vddd/2' fall=2
.meas tran w3_p2e_1 trig v(rel3_p2e) val='vddd/2' rise=1 targ v(rel3_p2e) val='vddd/2' fall=1
.meas tran w3_p2e_2 trig v(rel3_p2e) val='vddd/2' rise=2 targ v(rel3_p2e) val='vddd/2' fall=2
.meas tran w3_c1_1 trig v(rel3_c1) val='vddd/2' rise=1 targ v(rel3_c1) val='vddd/2' fall=1
.meas tran w3_c1_2 trig v(rel3_c1) val='vddd/2' rise=2 targ v(rel3_c1) val='vddd/2' fall=2
.meas tran w3_c2_1 trig v(rel3_c2) val='vddd/2' rise=1 targ v(rel3_c2) val='vddd/2' fall=1
.meas tran w3_c2_2 trig v(rel3_c2) val='vddd/2' rise=2 targ v(rel3_c2) val='vddd/2' fall=2
.meas tran w3_l1_1 trig v(rel3_l1) val='vddd/2' rise=1 targ v(rel3_l1) val='vddd/2' fall=1
.meas tran w3_l1_2 trig v(rel3_l1) val='vddd/2' rise=2 targ v(rel3_l1) val='vddd/2' fall=2
.meas tran w3_l2_1 trig v(rel3_l2) val='vddd/2' rise=1 targ v(rel3_l2) val='vddd/2' fall=1
.meas tran w3_l2_2 trig v(rel3_l2) val='vddd/2' rise=2 targ v(rel3_l2) val='vddd/2' fall=2
.meas tran w3_clkg_1 trig v(rel3_clkg) val='vddd/2' rise=1 targ v(rel3_clkg) val='vddd/2' fall=1
.meas tran w3_clkg_2 trig v(rel3_clkg) val='vddd/2' rise=2 targ v(rel3_clkg) val='vddd/2' fall=2
.meas tran w4_p1_1 trig v(rel4_p1) val='vddd/2' rise=1 targ v(rel4_p1) val='vddd/2' fall=1
.meas tran w4_p1_2 trig v(rel4_p1) val='vddd/2' rise=2 targ v(rel4_p1) val='vddd/2' fall=2
.meas tran w4_p2_1 trig v(rel4_p2) val='vddd/2' rise=1 targ v(rel4_p2) val='vddd/2' fall=1
.meas tran w4_p2_2 trig v(rel4_p2) val='vddd/2' rise=2 targ v(rel4_p2) val='vddd/2' fall=2
.meas tran w4_p1e_1 trig v(rel4_p1e) val='vddd/2' rise=1 targ v(rel4_p1e) val='vddd/2' fall=1
.meas tran w4_p1e_2 trig v(rel4_p1e) val='vddd/2' rise=2 targ v(rel4_p1e) val='vddd/2' fall=2
.meas tran w4_p2e_1 trig v(rel4_p2e) val='vddd/2' rise=1 targ v(rel4_p2e) val='vddd/2' fall=1
.meas tran w4_p2e_2 trig v(rel4_p2e) val='vddd/2' rise=2 targ v(rel4_p2e) val='vddd/2' fall=2
.meas tran w4_c1_1 trig v(rel4_c1) val='vddd/2' rise=1 targ v(rel4_c1) val='vddd/2' fall=1
.meas tran w4_c1_2 trig v(rel4_c1) val='vddd/2' rise=2 targ v(rel4_c1) val='vddd/2' fall=2
.meas tran w4_c2_1 trig v(rel4_c2) val='vddd/2' rise=1 targ v(rel4_c2) val='vddd/2' fall=1
.meas tran w4_c2_2 trig v(rel4_c2) val='vddd/2' rise=2 targ v(rel4_c2) val='vddd/2' fall=2
.meas tran w4_l1_1 trig v(rel4_l1) val='vddd/2' rise=1 targ v(rel4_l1) val='vddd/2' fall=1
.meas tran w4_l1_2 trig v(rel4_l1) val='vddd/2' rise=2 targ v(rel4_l1) val='vddd/2' fall=2
.meas tran w4_l2_1 trig v(rel4_l2) val='vddd/2' rise=1 targ v(rel4_l2) val='vddd/2' fall=1
.meas tran w4_l2_2 trig v(rel4_l2) val='vddd/2' rise=2 targ v(rel4_l2) val='vddd/2' fall=2
.meas tran w4_clkg_1 trig v(rel4_clkg) val='vddd/2' rise=1 targ v(rel4_clkg) val='vddd/2' fall=1
.meas tran w4_clkg_2 trig v(rel4_clkg) val='vddd/2' rise=2 targ v(rel4_clkg) val='vddd/2' fall=2
.meas tran w5_p1_1 trig v(rel5_p1) val='vddd/2' rise=1 targ v(rel5_p1) val='vddd/2' fall=1
.meas tran w5_p1_2 trig v(rel5_p1) val='vddd/2' rise=2 targ v(rel5_p1) val='vddd/2' fall=2
.meas tran w5_p2_1 trig v(rel5_p2) val='vddd/2' rise=1 targ v(rel5_p2) val='vddd/2' fall=1
.meas tran w5_p2_2 trig v(rel5_p2) val='vddd/2' rise=2 targ v(rel5_p2) val='vddd/2' fall=2
.meas tran w5_p1e_1 trig v(rel5_p1e) val='vddd/2' rise=1 targ v(rel5_p1e) val='vddd/2' fall=1
.meas tran w5_p1e_2 trig v(rel5_p1e) val='vddd/2' rise=2 targ v(rel5_p1e) val='vddd/2' fall=2
.meas tran w5_p2e_1 trig v(rel5_p2e) val='vddd/2' rise=1 targ v(rel5_p2e) val='vddd/2' fall=1
.meas tran w5_p2e_2 trig v(rel5_p2e) val='vddd/2' rise=2 targ v(rel5_p2e) val='vddd/2' fall=2
.meas tran w5_c1_1 trig v(rel5_c1) val='vddd/2' rise=1 targ v(rel5_c1) val='vddd/2' fall=1
.meas tran w5_c1_2 trig v(rel5_c1) val='vddd/2' rise=2 targ v(rel5_c1) val='vddd/2' fall=2
.meas tran w5_c2_1 trig v(rel5_c2) val='vddd/2' rise=1 targ v(rel5_c2) val='vddd/2' fall=1
.meas tran w5_c2_2 trig v(rel5_c2) val='vddd/2' rise=2 targ v(rel5_c2) val='vddd/2' fall=2
.meas tran w5_l1_1 trig v(rel5_l1) val='vddd/2' rise=1 targ v(rel5_l1) val='vddd/2' fall=1
.meas tran w5_l1_2 trig v(rel5_l1) val='vddd/2' rise=2 targ v(rel5_l1) val='vddd/2' fall=2
.meas tran w5_l2_1 trig v(rel5_l2) val='vddd/2' rise=1 targ v(rel5_l2) val='vddd/2' fall=1
.meas tran w5_l2_2 trig v(rel5_l2) val='vddd/2' rise=2 targ v(rel5_l2) val='vddd/2' fall=2
.meas tran w5_clkg_1 trig v(rel5_clkg) val='vddd/2' rise=1 targ v(rel5_clkg) val='vddd/2' fall=1
.meas tran w5_clkg_2 trig v(rel5_clkg) val='vddd/2' rise=2 targ v(rel5_clkg) val='vddd/2' fall=2
.meas tran wmin0 param='min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(w0_p1_1,w0_p1_2),w0_p2_1),w0_p2_2),w0_p1e_1),w0_p1e_2),w0_p2e_1),w0_p2e_2),w0_c1_1),w0_c1_2),w0_c2_1),w0_c2_2),w0_l1_1),w0_l1_2),w0_l2_1),w0_l2_2),w0_clkg_1),w0_clkg_2)'
.meas tran wmin1 param='min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(w1_p1_1,w1_p1_2),w1_p2_1),w1_p2_2),w1_p1e_1),w1_p1e_2),w1_p2e_1),w1_p2e_2),w1_c1_1),w1_c1_2),w1_c2_1),w1_c2_2),w1_l1_1),w1_l1_2),w1_l2_1),w1_l2_2),w1_clkg_1),w1_clkg_2)'
.meas tran wmin2 param='min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(w2_p1_1,w2_p1_2),w2_p2_1),w2_p2_2),w2_p1e_1),w2_p1e_2),w2_p2e_1),w2_p2e_2),w2_c1_1),w2_c1_2),w2_c2_1),w2_c2_2),w2_l1_1),w2_l1_2),w2_l2_1),w2_l2_2),w2_clkg_1),w2_clkg_2)'
.meas tran wmin3 param='min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(w3_p1_1,w3_p1_2),w3_p2_1),w3_p2_2),w3_p1e_1),w3_p1e_2),w3_p2e_1),w3_p2e_2),w3_c1_1),w3_c1_2),w3_c2_1),w3_c2_2),w3_l1_1),w3_l1_2),w3_l2_1),w3_l2_2),w3_clkg_1),w3_clkg_2)'
.meas tran wmin4 param='min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(w4_p1_1,w4_p1_2),w4_p2_1),w4_p2_2),w4_p1e_1),w4_p1e_2),w4_p2e_1),w4_p2e_2),w4_c1_1),w4_c1_2),w4_c2_1),w4_c2_2),w4_l1_1),w4_l1_2),w4_l2_1),w4_l2_2),w4_clkg_1),w4_clkg_2)'
.meas tran wmin5 param='min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(w5_p1_1,w5_p1_2),w5_p2_1),w5_p2_2),w5_p1e_1),w5_p1e_2),w5_p2e_1),w5_p2e_2),w5_c1_1),w5_c1_2),w5_c2_1),w5_c2_2),w5_l1_1),w5_l1_2),w5_l2_1),w5_l2_2),w5_clkg_1),w5_clkg_2)'
.meas tran release_min_phase_ns param='1e9*min(min(min(min(min(wmin0,wmin1),wmin2),wmin3),wmin4),wmin5)'
.meas tran pre0 trig v(rel0_pre) val='vddd/2' rise=1 targ v(rel0_pre) val='vddd/2' fall=1
.meas tran pre1 trig v(rel1_pre) val='vddd/2' rise=1 targ v(rel1_pre) val='vddd/2' fall=1
.meas tran pre2 trig v(rel2_pre) val='vddd/2' rise=1 targ v(rel2_pre) val='vddd/2' fall=1
.meas tran pre3 trig v(rel3_pre) val='vddd/2' rise=1 targ v(rel3_pre) val='vddd/2' fall=1
.meas tran pre4 trig v(rel4_pre) val='vddd/2' rise=1 targ v(rel4_pre) val='vddd/2' fall=1
.meas tran pre5 trig v(rel5_pre) val='vddd/2' rise=1 targ v(rel5_pre) val='vddd/2' fall=1
.meas tran pre_min_ns param='1e9*min(min(min(min(min(pre0,pre1),pre2),pre3),pre4),pre5)'
.meas tran pre_max_ns param='1e9*max(max(max(max(max(pre0,pre1),pre2),pre3),pre4),pre5)'

.end
