comparator thresholds and decision time on the real phases and strobe path, found by successive approximation

.param tper=40n trel=20n rsrc=1k
.param fs={vrefp-vrefn} tap1={fs/4} tap2={fs/2}

* search: ten decisions a comparator from the tap, steps halving from 128 mV, then +1 mV and -1 mV probes
.param first=4 count=10 step0=0.128 probe=1m
.param tstart={first*tper} tprobe={(first+count)*tper} tstop={tprobe+2*tper}
.param cacc=1p width=3n edge=0.5n
.func sarstep(t) {t > tstart && t < tprobe ? step0*pow(0.5, floor((t-tstart)/tper)) : 0}

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddd}

* clock and power-down, 0.5 ns edges through 50 ohm
vclk clks 0 pulse(0 {vddd} 0 0.5n 0.5n {tper/2-0.5n} {tper})
vpd pds 0 pwl(0 {vddd} {trel} {vddd} {trel+0.5n} 0)
rclk clks clk 50
rpd pds pd 50

* references and ladder
vrefp refps 0 {vrefp}
vrefn refns 0 {vrefn}
rrefp refps refp 50
rrefn refns refn 50
xladder refp refn pd vcm t45 t50 t55 t65 t70 t75 avdd 0 refladder

* preamplifier bias
ibias avdd vbn 10u
xbias vbn vbn 0 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* phases with the rest of the converter as load
xphase clk pd dvdd p1 p1b p2 p2b p1e p1eb p2e p2eb c1 c1b c2 c2b l1 l2 pre preb clkg eq dvdd 0 phasegen
xlp1 p1 0 cparasitic c=0.55p
xlp1b p1b 0 cparasitic c=0.55p
xlp2 p2 0 cparasitic c=0.55p
xlp2b p2b 0 cparasitic c=0.55p
xlp1e p1e 0 cparasitic c=0.55p
xlp1eb p1eb 0 cparasitic c=0.55p
xlp2e p2e 0 cparasitic c=0.55p
xlp2eb p2eb 0 cparasitic c=0.55p
xlc1 c1 0 cparasitic c=0.12p
xlc1b c1b 0 cparasitic c=0.12p
xlc2 c2 0 cparasitic c=0.12p
xlc2b c2b 0 cparasitic c=0.12p
xll1 l1 0 cparasitic c=0.12p
xll2 l2 0 cparasitic c=0.12p
xlpre pre 0 cparasitic c=0.12p
xlpreb preb 0 cparasitic c=0.12p
xlclkg clkg 0 cparasitic c=20f

* strobes, one or2 a stage pair and one for the flash, as in the cells
xlats1 lats1 l1 l2 dvdd 0 sg13g2_or2_2
xlats2 lats2 l1 l2 dvdd 0 sg13g2_or2_2
xlatf1 latf1 l1 l2 dvdd 0 sg13g2_or2_2
xlatf2 latf2 l1 l2 dvdd 0 sg13g2_or2_2

* windows after each decision in p1 and in p2, and the input select
* The select changes 3 ns after each clock edge, once the early phase has ended at every corner.
vw1 w1 0 pulse(0 1 {8n-edge} {edge} {edge} {width} {tper})
vw2 w2 0 pulse(0 1 {tper/2+8n-edge} {edge} {edge} {width} {tper})
vsel sel 0 pulse(0 1 {tper/2+3n} 0.5n 0.5n {tper/2-0.5n} {tper})
vprobe dprobe 0 pwl(0 0 {tprobe-tper/2+3n} 0 {tprobe-tper/2+3.5n} {probe} {tprobe+tper/2+3n} {probe} {tprobe+tper/2+3.5n} {-probe})

* Each comparator searches the threshold of one phase's decisions. The other phase samples the
* opposite full-scale extreme, so that a memory of the last sample pulls against the search.
.subckt search inp inn outp outn win sel dprobe vcm tap=0 other=0 phase=1
bacc 0 acc i='cacc/(width+edge)*v(win)*sarstep(time)*(v(outn)-v(outp))/vddd'
cacc acc 0 {cacc}
racc acc 0 1T
bdiff diff 0 v='phase == 1 ? v(sel)*(v(acc)+v(dprobe))+(1-v(sel))*other : (1-v(sel))*(v(acc)+v(dprobe))+v(sel)*other'
bip ips 0 v='v(vcm)+(tap+v(diff))/2'
bin ins 0 v='v(vcm)-(tap+v(diff))/2'
rip ips inp {rsrc}
rin ins inn {rsrc}
bdec dec 0 v='v(outp)+v(outn)'
xwp outp 0 cparasitic c=8f
xwn outn 0 cparasitic c=8f
.ends search

vvcm vcmin 0 {vcm}

* stage pairs, +vref/4 and -vref/4, wired as in stage 1
xh1 hp1 hn1 t65 t55 p1e p1eb p2e p2eb c2 c2b c1 c1b lats1 pd vbn oh1 nh1 avdd dvdd 0 comparator
xl1 lp1 ln1 t55 t65 p1e p1eb p2e p2eb c2 c2b c1 c1b lats1 pd vbn ol1 nl1 avdd dvdd 0 comparator
xh2 hp2 hn2 t65 t55 p1e p1eb p2e p2eb c2 c2b c1 c1b lats2 pd vbn oh2 nh2 avdd dvdd 0 comparator
xl2 lp2 ln2 t55 t65 p1e p1eb p2e p2eb c2 c2b c1 c1b lats2 pd vbn ol2 nl2 avdd dvdd 0 comparator
xsh1 hp1 hn1 oh1 nh1 w1 sel dprobe vcmin search tap={tap1} other={-fs} phase=1
xsl1 lp1 ln1 ol1 nl1 w1 sel dprobe vcmin search tap={-tap1} other={fs} phase=1
xsh2 hp2 hn2 oh2 nh2 w2 sel dprobe vcmin search tap={tap1} other={-fs} phase=2
xsl2 lp2 ln2 ol2 nl2 w2 sel dprobe vcmin search tap={-tap1} other={fs} phase=2

* flash, -vref/2, 0 and +vref/2
xb1 bp1 bn1 t50 t70 p2e p2eb p1e p1eb c1 c1b c2 c2b latf1 pd vbn ob1 nb1 avdd dvdd 0 comparator
xz1 zp1 zn1 vcm vcm p2e p2eb p1e p1eb c1 c1b c2 c2b latf1 pd vbn oz1 nz1 avdd dvdd 0 comparator
xt1 tp1 tn1 t70 t50 p2e p2eb p1e p1eb c1 c1b c2 c2b latf1 pd vbn ot1 nt1 avdd dvdd 0 comparator
xb2 bp2 bn2 t50 t70 p2e p2eb p1e p1eb c1 c1b c2 c2b latf2 pd vbn ob2 nb2 avdd dvdd 0 comparator
xz2 zp2 zn2 vcm vcm p2e p2eb p1e p1eb c1 c1b c2 c2b latf2 pd vbn oz2 nz2 avdd dvdd 0 comparator
xt2 tp2 tn2 t70 t50 p2e p2eb p1e p1eb c1 c1b c2 c2b latf2 pd vbn ot2 nt2 avdd dvdd 0 comparator
xsb1 bp1 bn1 ob1 nb1 w1 sel dprobe vcmin search tap={-tap2} other={fs} phase=1
xsz1 zp1 zn1 oz1 nz1 w1 sel dprobe vcmin search tap=0 other={-fs} phase=1
xst1 tp1 tn1 ot1 nt1 w1 sel dprobe vcmin search tap={tap2} other={-fs} phase=1
xsb2 bp2 bn2 ob2 nb2 w2 sel dprobe vcmin search tap={-tap2} other={fs} phase=2
xsz2 zp2 zn2 oz2 nz2 w2 sel dprobe vcmin search tap=0 other={fs} phase=2
xst2 tp2 tn2 ot2 nt2 w2 sel dprobe vcmin search tap={tap2} other={-fs} phase=2

.save v(lats1) v(lats2) v(latf1) v(latf2)
.save v(xsh1.acc) v(xsl1.acc) v(xsh2.acc) v(xsl2.acc) v(xsb1.acc) v(xsz1.acc) v(xst1.acc) v(xsb2.acc) v(xsz2.acc) v(xst2.acc)
.save v(xsh1.dec) v(xsl1.dec) v(xsh2.dec) v(xsl2.dec) v(xsb1.dec) v(xsz1.dec) v(xst1.dec) v(xsb2.dec) v(xsz2.dec) v(xst2.dec)
.save v(oh1) v(oh2) v(ol1) v(ol2) v(ob1) v(ob2) v(oz1) v(oz2) v(ot1) v(ot2)

.tran 50p {tstop} 0 1n uic

* threshold errors, the searched level once the search has ended
.meas tran err_p100_1_mv find par('1e3*v(xsh1.acc)') at={tprobe-1n}
.meas tran err_m100_1_mv find par('1e3*v(xsl1.acc)') at={tprobe-1n}
.meas tran err_p200_1_mv find par('1e3*v(xst1.acc)') at={tprobe-1n}
.meas tran err_m200_1_mv find par('1e3*v(xsb1.acc)') at={tprobe-1n}
.meas tran err_zero_1_mv find par('1e3*v(xsz1.acc)') at={tprobe-1n}
.meas tran err_p100_2_mv find par('1e3*v(xsh2.acc)') at={tprobe-1n}
.meas tran err_m100_2_mv find par('1e3*v(xsl2.acc)') at={tprobe-1n}
.meas tran err_p200_2_mv find par('1e3*v(xst2.acc)') at={tprobe-1n}
.meas tran err_m200_2_mv find par('1e3*v(xsb2.acc)') at={tprobe-1n}
.meas tran err_zero_2_mv find par('1e3*v(xsz2.acc)') at={tprobe-1n}

* decision time and decision at +1 mV and -1 mV from the searched threshold
.meas tran rise_p100_1 trig v(lats1) val='vddd/2' rise=1 td={tprobe} targ v(xsh1.dec) val='vddd/2' rise=1 td={tprobe}
.meas tran fall_p100_1 trig v(lats1) val='vddd/2' rise=1 td={tprobe+tper} targ v(xsh1.dec) val='vddd/2' rise=1 td={tprobe+tper}
.meas tran high_p100_1 find v(oh1) at={tprobe+tper/4}
.meas tran low_p100_1 find v(oh1) at={tprobe+tper+tper/4}
.meas tran rise_m100_1 trig v(lats1) val='vddd/2' rise=1 td={tprobe} targ v(xsl1.dec) val='vddd/2' rise=1 td={tprobe}
.meas tran fall_m100_1 trig v(lats1) val='vddd/2' rise=1 td={tprobe+tper} targ v(xsl1.dec) val='vddd/2' rise=1 td={tprobe+tper}
.meas tran high_m100_1 find v(ol1) at={tprobe+tper/4}
.meas tran low_m100_1 find v(ol1) at={tprobe+tper+tper/4}
.meas tran rise_p200_1 trig v(latf1) val='vddd/2' rise=1 td={tprobe} targ v(xst1.dec) val='vddd/2' rise=1 td={tprobe}
.meas tran fall_p200_1 trig v(latf1) val='vddd/2' rise=1 td={tprobe+tper} targ v(xst1.dec) val='vddd/2' rise=1 td={tprobe+tper}
.meas tran high_p200_1 find v(ot1) at={tprobe+tper/4}
.meas tran low_p200_1 find v(ot1) at={tprobe+tper+tper/4}
.meas tran rise_m200_1 trig v(latf1) val='vddd/2' rise=1 td={tprobe} targ v(xsb1.dec) val='vddd/2' rise=1 td={tprobe}
.meas tran fall_m200_1 trig v(latf1) val='vddd/2' rise=1 td={tprobe+tper} targ v(xsb1.dec) val='vddd/2' rise=1 td={tprobe+tper}
.meas tran high_m200_1 find v(ob1) at={tprobe+tper/4}
.meas tran low_m200_1 find v(ob1) at={tprobe+tper+tper/4}
.meas tran rise_zero_1 trig v(latf1) val='vddd/2' rise=1 td={tprobe} targ v(xsz1.dec) val='vddd/2' rise=1 td={tprobe}
.meas tran fall_zero_1 trig v(latf1) val='vddd/2' rise=1 td={tprobe+tper} targ v(xsz1.dec) val='vddd/2' rise=1 td={tprobe+tper}
.meas tran high_zero_1 find v(oz1) at={tprobe+tper/4}
.meas tran low_zero_1 find v(oz1) at={tprobe+tper+tper/4}
.meas tran rise_p100_2 trig v(lats2) val='vddd/2' rise=1 td={tprobe+tper/2} targ v(xsh2.dec) val='vddd/2' rise=1 td={tprobe+tper/2}
.meas tran fall_p100_2 trig v(lats2) val='vddd/2' rise=1 td={tprobe+3*tper/2} targ v(xsh2.dec) val='vddd/2' rise=1 td={tprobe+3*tper/2}
.meas tran high_p100_2 find v(oh2) at={tprobe+tper/2+tper/4}
.meas tran low_p100_2 find v(oh2) at={tprobe+3*tper/2+tper/4}
.meas tran rise_m100_2 trig v(lats2) val='vddd/2' rise=1 td={tprobe+tper/2} targ v(xsl2.dec) val='vddd/2' rise=1 td={tprobe+tper/2}
.meas tran fall_m100_2 trig v(lats2) val='vddd/2' rise=1 td={tprobe+3*tper/2} targ v(xsl2.dec) val='vddd/2' rise=1 td={tprobe+3*tper/2}
.meas tran high_m100_2 find v(ol2) at={tprobe+tper/2+tper/4}
.meas tran low_m100_2 find v(ol2) at={tprobe+3*tper/2+tper/4}
.meas tran rise_p200_2 trig v(latf2) val='vddd/2' rise=1 td={tprobe+tper/2} targ v(xst2.dec) val='vddd/2' rise=1 td={tprobe+tper/2}
.meas tran fall_p200_2 trig v(latf2) val='vddd/2' rise=1 td={tprobe+3*tper/2} targ v(xst2.dec) val='vddd/2' rise=1 td={tprobe+3*tper/2}
.meas tran high_p200_2 find v(ot2) at={tprobe+tper/2+tper/4}
.meas tran low_p200_2 find v(ot2) at={tprobe+3*tper/2+tper/4}
.meas tran rise_m200_2 trig v(latf2) val='vddd/2' rise=1 td={tprobe+tper/2} targ v(xsb2.dec) val='vddd/2' rise=1 td={tprobe+tper/2}
.meas tran fall_m200_2 trig v(latf2) val='vddd/2' rise=1 td={tprobe+3*tper/2} targ v(xsb2.dec) val='vddd/2' rise=1 td={tprobe+3*tper/2}
.meas tran high_m200_2 find v(ob2) at={tprobe+tper/2+tper/4}
.meas tran low_m200_2 find v(ob2) at={tprobe+3*tper/2+tper/4}
.meas tran rise_zero_2 trig v(latf2) val='vddd/2' rise=1 td={tprobe+tper/2} targ v(xsz2.dec) val='vddd/2' rise=1 td={tprobe+tper/2}
.meas tran fall_zero_2 trig v(latf2) val='vddd/2' rise=1 td={tprobe+3*tper/2} targ v(xsz2.dec) val='vddd/2' rise=1 td={tprobe+3*tper/2}
.meas tran high_zero_2 find v(oz2) at={tprobe+tper/2+tper/4}
.meas tran low_zero_2 find v(oz2) at={tprobe+3*tper/2+tper/4}
.meas tran decide_max_ns param='1e9*max(max(max(max(max(max(max(max(max(max(rise_p100_1,fall_p100_1),max(rise_m100_1,fall_m100_1)),max(rise_p200_1,fall_p200_1)),max(rise_m200_1,fall_m200_1)),max(rise_zero_1,fall_zero_1)),max(rise_p100_2,fall_p100_2)),max(rise_m100_2,fall_m100_2)),max(rise_p200_2,fall_p200_2)),max(rise_m200_2,fall_m200_2)),max(rise_zero_2,fall_zero_2))'
.meas tran probes_wrong param='(high_p100_1 < vddd/2)+(low_p100_1 > vddd/2)+(high_m100_1 < vddd/2)+(low_m100_1 > vddd/2)+(high_p200_1 < vddd/2)+(low_p200_1 > vddd/2)+(high_m200_1 < vddd/2)+(low_m200_1 > vddd/2)+(high_zero_1 < vddd/2)+(low_zero_1 > vddd/2)+(high_p100_2 < vddd/2)+(low_p100_2 > vddd/2)+(high_m100_2 < vddd/2)+(low_m100_2 > vddd/2)+(high_p200_2 < vddd/2)+(low_p200_2 > vddd/2)+(high_m200_2 < vddd/2)+(low_m200_2 > vddd/2)+(high_zero_2 < vddd/2)+(low_zero_2 > vddd/2)'

.end
