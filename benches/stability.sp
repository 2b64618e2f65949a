stability of the differential and common-mode loops of stages 1 to 3 in their amplification phase, with every switch of both channels

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddd}
vpd pd 0 0
vph1 p1 0 {vddd}
vph1b p1b 0 0
vph2 p2 0 0
vph2b p2b 0 {vddd}
vpre pre 0 0
vpreb preb 0 {vddd}
vrefp refp 0 {vrefp}
vrefn refn 0 {vrefn}


* stage 1 carries the wiring of its extracted layout, 30 fF a summing node and 55 fF more an output, and its open equalizer
* one copy of each stage takes the voltage injections, the other the current injections
* every copy has its own bias and vcm, so that the copies cannot couple
* stage 1, voltage injection
xbias1v pd refn vbn1v vbcn1v vbcp1v vbp1v vcmi1v ok1v avdd dvdd 0 bias
vvcm1v vcms1v 0 {vcm}
rvcm1v vcms1v vcm1v 50
x1vota gp1v gn1v yp1v yn1v cq1v vbn1v vbcn1v vbcp1v avdd 0 ota k=4
x1vcmfb yp1v yn1v cp1v vcm1v vbp1v p1 p1b p2 p2b pre preb pd avdd 0 cmfb
x1vma vcm1v vcm1v sn1v sp1v yp1v yn1v vcmi1v vcm1v refp refn 0 dvdd 0 dvdd 0 0 dvdd 0 dvdd dvdd 0 avdd 0 mdac k=4
x1vmb vcm1v vcm1v sn1v sp1v yp1v yn1v vcmi1v vcm1v refp refn dvdd 0 dvdd 0 dvdd 0 dvdd 0 dvdd 0 dvdd avdd 0 mdac k=4
x1veq sp1v 0 sn1v 0 sg13_lv_nmos w=8u l=0.5u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u
x1vwp sp1v 0 cparasitic c=30f
x1vwn sn1v 0 cparasitic c=30f
x1vwyp yp1v 0 cparasitic c=55f
x1vwyn yn1v 0 cparasitic c=55f
x1vclp yp1v 0 cap_cmim w=14.6u l=14.6u
x1vcln yn1v 0 cap_cmim w=14.6u l=14.6u
l1vdcp sp1v vcmi1v 1meg
l1vdcn sn1v vcmi1v 1meg
l1vocp yp1v ocm1v 1meg
l1vocn yn1v ocm1v 1meg
v1vbat cb1v ocm1v dc 0
c1vdc cb1v 0 1
l1vdc cb1v cq1v 1meg
v1vip gp1v sp1v dc 0 ac 1
v1vin gn1v sn1v dc 0 ac 1 180
i1vip 0 gp1v dc 0 ac 0
i1vin 0 gn1v dc 0 ac 0 180
v1vcq cq1v cp1v dc 0 ac 1
i1vcq 0 cq1v dc 0 ac 0

* stage 1, current injection
xbias1i pd refn vbn1i vbcn1i vbcp1i vbp1i vcmi1i ok1i avdd dvdd 0 bias
vvcm1i vcms1i 0 {vcm}
rvcm1i vcms1i vcm1i 50
x1iota gp1i gn1i yp1i yn1i cq1i vbn1i vbcn1i vbcp1i avdd 0 ota k=4
x1icmfb yp1i yn1i cp1i vcm1i vbp1i p1 p1b p2 p2b pre preb pd avdd 0 cmfb
x1ima vcm1i vcm1i sn1i sp1i yp1i yn1i vcmi1i vcm1i refp refn 0 dvdd 0 dvdd 0 0 dvdd 0 dvdd dvdd 0 avdd 0 mdac k=4
x1imb vcm1i vcm1i sn1i sp1i yp1i yn1i vcmi1i vcm1i refp refn dvdd 0 dvdd 0 dvdd 0 dvdd 0 dvdd 0 dvdd avdd 0 mdac k=4
x1ieq sp1i 0 sn1i 0 sg13_lv_nmos w=8u l=0.5u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u
x1iwp sp1i 0 cparasitic c=30f
x1iwn sn1i 0 cparasitic c=30f
x1iwyp yp1i 0 cparasitic c=55f
x1iwyn yn1i 0 cparasitic c=55f
x1iclp yp1i 0 cap_cmim w=14.6u l=14.6u
x1icln yn1i 0 cap_cmim w=14.6u l=14.6u
l1idcp sp1i vcmi1i 1meg
l1idcn sn1i vcmi1i 1meg
l1iocp yp1i ocm1i 1meg
l1iocn yn1i ocm1i 1meg
v1ibat cb1i ocm1i dc 0
c1idc cb1i 0 1
l1idc cb1i cq1i 1meg
v1iip gp1i sp1i dc 0 ac 0
v1iin gn1i sn1i dc 0 ac 0 180
i1iip 0 gp1i dc 0 ac 1
i1iin 0 gn1i dc 0 ac 1 180
v1icq cq1i cp1i dc 0 ac 0
i1icq 0 cq1i dc 0 ac 1

* stage 2, voltage injection
xbias2v pd refn vbn2v vbcn2v vbcp2v vbp2v vcmi2v ok2v avdd dvdd 0 bias
vvcm2v vcms2v 0 {vcm}
rvcm2v vcms2v vcm2v 50
x2vota gp2v gn2v yp2v yn2v cq2v vbn2v vbcn2v vbcp2v avdd 0 ota k=2
x2vcmfb yp2v yn2v cp2v vcm2v vbp2v p1 p1b p2 p2b pre preb pd avdd 0 cmfb
x2vma vcm2v vcm2v sn2v sp2v yp2v yn2v vcmi2v vcm2v refp refn 0 dvdd 0 dvdd 0 0 dvdd 0 dvdd dvdd 0 avdd 0 mdac k=2
x2vmb vcm2v vcm2v sn2v sp2v yp2v yn2v vcmi2v vcm2v refp refn dvdd 0 dvdd 0 dvdd 0 dvdd 0 dvdd 0 dvdd avdd 0 mdac k=2
x2vwp sp2v 0 cparasitic c=6f
x2vwn sn2v 0 cparasitic c=6f
x2vclp yp2v 0 cap_cmim w=10.6u l=10.6u
x2vcln yn2v 0 cap_cmim w=10.6u l=10.6u
l2vdcp sp2v vcmi2v 1meg
l2vdcn sn2v vcmi2v 1meg
l2vocp yp2v ocm2v 1meg
l2vocn yn2v ocm2v 1meg
v2vbat cb2v ocm2v dc 0
c2vdc cb2v 0 1
l2vdc cb2v cq2v 1meg
v2vip gp2v sp2v dc 0 ac 1
v2vin gn2v sn2v dc 0 ac 1 180
i2vip 0 gp2v dc 0 ac 0
i2vin 0 gn2v dc 0 ac 0 180
v2vcq cq2v cp2v dc 0 ac 1
i2vcq 0 cq2v dc 0 ac 0

* stage 2, current injection
xbias2i pd refn vbn2i vbcn2i vbcp2i vbp2i vcmi2i ok2i avdd dvdd 0 bias
vvcm2i vcms2i 0 {vcm}
rvcm2i vcms2i vcm2i 50
x2iota gp2i gn2i yp2i yn2i cq2i vbn2i vbcn2i vbcp2i avdd 0 ota k=2
x2icmfb yp2i yn2i cp2i vcm2i vbp2i p1 p1b p2 p2b pre preb pd avdd 0 cmfb
x2ima vcm2i vcm2i sn2i sp2i yp2i yn2i vcmi2i vcm2i refp refn 0 dvdd 0 dvdd 0 0 dvdd 0 dvdd dvdd 0 avdd 0 mdac k=2
x2imb vcm2i vcm2i sn2i sp2i yp2i yn2i vcmi2i vcm2i refp refn dvdd 0 dvdd 0 dvdd 0 dvdd 0 dvdd 0 dvdd avdd 0 mdac k=2
x2iwp sp2i 0 cparasitic c=6f
x2iwn sn2i 0 cparasitic c=6f
x2iclp yp2i 0 cap_cmim w=10.6u l=10.6u
x2icln yn2i 0 cap_cmim w=10.6u l=10.6u
l2idcp sp2i vcmi2i 1meg
l2idcn sn2i vcmi2i 1meg
l2iocp yp2i ocm2i 1meg
l2iocn yn2i ocm2i 1meg
v2ibat cb2i ocm2i dc 0
c2idc cb2i 0 1
l2idc cb2i cq2i 1meg
v2iip gp2i sp2i dc 0 ac 0
v2iin gn2i sn2i dc 0 ac 0 180
i2iip 0 gp2i dc 0 ac 1
i2iin 0 gn2i dc 0 ac 1 180
v2icq cq2i cp2i dc 0 ac 0
i2icq 0 cq2i dc 0 ac 1

* stage 3, voltage injection
xbias3v pd refn vbn3v vbcn3v vbcp3v vbp3v vcmi3v ok3v avdd dvdd 0 bias
vvcm3v vcms3v 0 {vcm}
rvcm3v vcms3v vcm3v 50
x3vota gp3v gn3v yp3v yn3v cq3v vbn3v vbcn3v vbcp3v avdd 0 ota
x3vcmfb yp3v yn3v cp3v vcm3v vbp3v p1 p1b p2 p2b pre preb pd avdd 0 cmfb
x3vma vcm3v vcm3v sn3v sp3v yp3v yn3v vcmi3v vcm3v refp refn 0 dvdd 0 dvdd 0 0 dvdd 0 dvdd dvdd 0 avdd 0 mdac
x3vmb vcm3v vcm3v sn3v sp3v yp3v yn3v vcmi3v vcm3v refp refn dvdd 0 dvdd 0 dvdd 0 dvdd 0 dvdd 0 dvdd avdd 0 mdac
x3vwp sp3v 0 cparasitic c=3f
x3vwn sn3v 0 cparasitic c=3f
x3vclp yp3v 0 cap_cmim w=6.6u l=6.6u
x3vcln yn3v 0 cap_cmim w=6.6u l=6.6u
l3vdcp sp3v vcmi3v 1meg
l3vdcn sn3v vcmi3v 1meg
l3vocp yp3v ocm3v 1meg
l3vocn yn3v ocm3v 1meg
v3vbat cb3v ocm3v dc 0
c3vdc cb3v 0 1
l3vdc cb3v cq3v 1meg
v3vip gp3v sp3v dc 0 ac 1
v3vin gn3v sn3v dc 0 ac 1 180
i3vip 0 gp3v dc 0 ac 0
i3vin 0 gn3v dc 0 ac 0 180
v3vcq cq3v cp3v dc 0 ac 1
i3vcq 0 cq3v dc 0 ac 0

* stage 3, current injection
xbias3i pd refn vbn3i vbcn3i vbcp3i vbp3i vcmi3i ok3i avdd dvdd 0 bias
vvcm3i vcms3i 0 {vcm}
rvcm3i vcms3i vcm3i 50
x3iota gp3i gn3i yp3i yn3i cq3i vbn3i vbcn3i vbcp3i avdd 0 ota
x3icmfb yp3i yn3i cp3i vcm3i vbp3i p1 p1b p2 p2b pre preb pd avdd 0 cmfb
x3ima vcm3i vcm3i sn3i sp3i yp3i yn3i vcmi3i vcm3i refp refn 0 dvdd 0 dvdd 0 0 dvdd 0 dvdd dvdd 0 avdd 0 mdac
x3imb vcm3i vcm3i sn3i sp3i yp3i yn3i vcmi3i vcm3i refp refn dvdd 0 dvdd 0 dvdd 0 dvdd 0 dvdd 0 dvdd avdd 0 mdac
x3iwp sp3i 0 cparasitic c=3f
x3iwn sn3i 0 cparasitic c=3f
x3iclp yp3i 0 cap_cmim w=6.6u l=6.6u
x3icln yn3i 0 cap_cmim w=6.6u l=6.6u
l3idcp sp3i vcmi3i 1meg
l3idcn sn3i vcmi3i 1meg
l3iocp yp3i ocm3i 1meg
l3iocn yn3i ocm3i 1meg
v3ibat cb3i ocm3i dc 0
c3idc cb3i 0 1
l3idc cb3i cq3i 1meg
v3iip gp3i sp3i dc 0 ac 0
v3iin gn3i sn3i dc 0 ac 0 180
i3iip 0 gp3i dc 0 ac 1
i3iin 0 gn3i dc 0 ac 1 180
v3icq cq3i cp3i dc 0 ac 0
i3icq 0 cq3i dc 0 ac 1

.control
op
let shift = v(vbp1v)-v(vcm1v)
alter v1vbat dc=$&shift
let shift = v(vbp1i)-v(vcm1i)
alter v1ibat dc=$&shift
let shift = v(vbp2v)-v(vcm2v)
alter v2vbat dc=$&shift
let shift = v(vbp2i)-v(vcm2i)
alter v2ibat dc=$&shift
let shift = v(vbp3v)-v(vcm3v)
alter v3vbat dc=$&shift
let shift = v(vbp3i)-v(vcm3i)
alter v3ibat dc=$&shift
op
print v(yp1v) v(yn1v) v(yp2v) v(yp3v) v(yp1i) v(yp2i) v(yp3i) v(cp1v) v(vcmi1v) v(vbp1v)
ac dec 20 10k 10g

* stage 1
let tv = -(v(sp1v)-v(sn1v))/(v(gp1v)-v(gn1v))
let idm = (i(v1iip)-i(v1iin))/2
let ti = idm/(1-idm)
let t = (tv*ti-1)/(tv+ti+2)
let tm = mag(t)
let tp = 180/pi*cph(t)
let aol = (v(yp1v)-v(yn1v))/(v(gp1v)-v(gn1v))
let am = mag(aol)
let tvc = -v(cp1v)/v(cq1v)
let tic = i(v1icq)/(1-i(v1icq))
let tc = (tvc*tic-1)/(tvc+tic+2)
let tcm = mag(tc)
let tcp = 180/pi*cph(tc)
meas ac loop1 when tm=1 fall=1
meas ac ph1 find tp at=loop1
meas ac ugf1 when am=1 fall=1
meas ac a1 find am at=1e4
meas ac cmloop1 when tcm=1 fall=1
meas ac cmph1 find tcp at=cmloop1
meas ac tc1 find tcm at=1e5
let pm1 = 180+ph1
let cmpm1 = 180+cmph1
let g1 = 20*log10(a1)
let cg1 = 20*log10(tc1)
let fu1 = ugf1/1e6
let fl1 = loop1/1e6
let fc1 = cmloop1/1e6
echo "pm1_deg = $&pm1"
echo "cm_pm1_deg = $&cmpm1"
echo "gain1_db = $&g1"
echo "ugf1_mhz = $&fu1"
echo "loop1_mhz = $&fl1"
echo "cm_loop1_db = $&cg1"
echo "cm_loop1_mhz = $&fc1"

* stage 2
let tv = -(v(sp2v)-v(sn2v))/(v(gp2v)-v(gn2v))
let idm = (i(v2iip)-i(v2iin))/2
let ti = idm/(1-idm)
let t = (tv*ti-1)/(tv+ti+2)
let tm = mag(t)
let tp = 180/pi*cph(t)
let aol = (v(yp2v)-v(yn2v))/(v(gp2v)-v(gn2v))
let am = mag(aol)
let tvc = -v(cp2v)/v(cq2v)
let tic = i(v2icq)/(1-i(v2icq))
let tc = (tvc*tic-1)/(tvc+tic+2)
let tcm = mag(tc)
let tcp = 180/pi*cph(tc)
meas ac loop2 when tm=1 fall=1
meas ac ph2 find tp at=loop2
meas ac ugf2 when am=1 fall=1
meas ac a2 find am at=1e4
meas ac cmloop2 when tcm=1 fall=1
meas ac cmph2 find tcp at=cmloop2
meas ac tc2 find tcm at=1e5
let pm2 = 180+ph2
let cmpm2 = 180+cmph2
let g2 = 20*log10(a2)
let cg2 = 20*log10(tc2)
let fu2 = ugf2/1e6
let fl2 = loop2/1e6
let fc2 = cmloop2/1e6
echo "pm2_deg = $&pm2"
echo "cm_pm2_deg = $&cmpm2"
echo "gain2_db = $&g2"
echo "ugf2_mhz = $&fu2"
echo "loop2_mhz = $&fl2"
echo "cm_loop2_db = $&cg2"
echo "cm_loop2_mhz = $&fc2"

* stage 3
let tv = -(v(sp3v)-v(sn3v))/(v(gp3v)-v(gn3v))
let idm = (i(v3iip)-i(v3iin))/2
let ti = idm/(1-idm)
let t = (tv*ti-1)/(tv+ti+2)
let tm = mag(t)
let tp = 180/pi*cph(t)
let aol = (v(yp3v)-v(yn3v))/(v(gp3v)-v(gn3v))
let am = mag(aol)
let tvc = -v(cp3v)/v(cq3v)
let tic = i(v3icq)/(1-i(v3icq))
let tc = (tvc*tic-1)/(tvc+tic+2)
let tcm = mag(tc)
let tcp = 180/pi*cph(tc)
meas ac loop3 when tm=1 fall=1
meas ac ph3 find tp at=loop3
meas ac ugf3 when am=1 fall=1
meas ac a3 find am at=1e4
meas ac cmloop3 when tcm=1 fall=1
meas ac cmph3 find tcp at=cmloop3
meas ac tc3 find tcm at=1e5
let pm3 = 180+ph3
let cmpm3 = 180+cmph3
let g3 = 20*log10(a3)
let cg3 = 20*log10(tc3)
let fu3 = ugf3/1e6
let fl3 = loop3/1e6
let fc3 = cmloop3/1e6
echo "pm3_deg = $&pm3"
echo "cm_pm3_deg = $&cmpm3"
echo "gain3_db = $&g3"
echo "ugf3_mhz = $&fu3"
echo "loop3_mhz = $&fl3"
echo "cm_loop3_db = $&cg3"
echo "cm_loop3_mhz = $&fc3"

* worst stage
let pmw = pm1
if pm2 < pmw
  let pmw = pm2
end
if pm3 < pmw
  let pmw = pm3
end
let cmw = cmpm1
if cmpm2 < cmw
  let cmw = cmpm2
end
if cmpm3 < cmw
  let cmw = cmpm3
end
echo "pm_deg = $&pmw"
echo "cm_pm_deg = $&cmw"
.endc
.end
