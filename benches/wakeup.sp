llapipe wakeup: release of pd with slow distinct signals on I and Q

.include $ROOT/cells/stage1.spice
.include $ROOT/cells/stage2.spice
.include $ROOT/cells/stage3.spice
.include $ROOT/cells/flash.spice
.include $ROOT/cells/llapipe.spice
.include $ROOT/benches/controller.spice

* trtol back to 7 beside the xspice devices, and the whole-circuit tolerance
.option xtrtol=7 reltol=1e-3 klu
.param tper=40n trel=300n

* supplies and references
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddd}
vrefp refpsrc 0 {vrefp}
vrefn refnsrc 0 {vrefn}
rrefp refpsrc refp 50
rrefn refnsrc refn 50

* slow inputs through 100 ohm a side: i a 200 khz sine, q a 130 khz cosine of another amplitude
vip ips 0 sin({vcm} 0.17 200k 0 0 0)
vin ins 0 sin({vcm} -0.17 200k 0 0 0)
vqp qps 0 sin({vcm} 0.12 130k 0 0 90)
vqn qns 0 sin({vcm} -0.12 130k 0 0 90)
rip ips vinip 100
rin ins vinin 100
rqp qps vinqp 100
rqn qns vinqn 100

* clock and power-down, 0.5 ns edges through 50 ohm
vclk clks 0 pulse(0 {vddd} 0 0.5n 0.5n {tper/2-0.5n} {tper})
vpd pds 0 pwl(0 {vddd} {trel} {vddd} {trel+0.5n} 0)
rclk clks clk 50
rpd pds pd 50

xdut vinip vinin vinqp vinqn refp refn clk pd h1i l1i h2i l2i h3i l3i f0i f1i f2i h1q l1q h2q l2q h3q l3q f0q f1q f2q clkg bias_ok avdd dvdd 0 llapipe

* sleep state: the ladder is cut at its bottom, so vcm and every tap sit at refp, and the
* floating cmfb capacitors have drifted to the rails, the far side from their working charge;
* stage 1 is named as extracted, so the deck fails on its schematic
.ic v(xdut.vcm)={vrefp} v(xdut.t45)={vrefp} v(xdut.t50)={vrefp} v(xdut.t55)={vrefp} v(xdut.t65)={vrefp} v(xdut.t70)={vrefp} v(xdut.t75)={vrefp}
.ic v(xdut.xs1.xcore.xcmfb_actl)={vdd} v(xdut.xs1.xcore.xcmfb_bctl)={vdd} v(xdut.xs1.xcore.vcmfb)={vdd}
.ic v(xdut.xs2.xcmfb.actl)={vdd} v(xdut.xs2.xcmfb.bctl)={vdd} v(xdut.xs2.vcmfb)={vdd}
.ic v(xdut.xs3.xcmfb.actl)={vdd} v(xdut.xs3.xcmfb.bctl)={vdd} v(xdut.xs3.vcmfb)={vdd}

* controller
xctl clkg pd bias_ok h1i l1i h2i l2i h3i l3i f0i f1i f2i h1q l1q h2q l2q h3q l3q f0q f1q f2q di0 di1 di2 di3 di4 dq0 dq1 dq2 dq3 dq4 valid dvdd 0 controller_tb

.control
save v(clk) v(pd) v(valid) v(clkg) v(di0) v(di1) v(di2) v(di3) v(di4) v(dq0) v(dq1) v(dq2) v(dq3) v(dq4) v(vinip) v(vinin) v(vinqp) v(vinqn) v(xdut.p1e) v(xdut.p2e) v(h1i) v(l1i) v(h2i) v(l2i) v(h3i) v(l3i) v(f0i) v(f1i) v(f2i) v(h1q) v(l1q) v(h2q) v(l2q) v(h3q) v(l3q) v(f0q) v(f1q) v(f2q) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.o3p) v(xdut.o3n)
* 1.7 us after the release: valid by 1.0 us, then the 16 words that wakeup.py needs
tran 50p 2.0u 0 1n uic
set wr_singlescale
linearize
wrdata $RUNDIR/wakeup.dat v(clk) v(pd) v(valid) v(clkg) v(di0) v(di1) v(di2) v(di3) v(di4) v(dq0) v(dq1) v(dq2) v(dq3) v(dq4) v(vinip) v(vinin) v(vinqp) v(vinqn) v(xdut.p1e) v(xdut.p2e) v(h1i) v(l1i) v(h2i) v(l2i) v(h3i) v(l3i) v(f0i) v(f1i) v(f2i) v(h1q) v(l1q) v(h2q) v(l2q) v(h3q) v(l3q) v(f0q) v(f1q) v(f2q) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.o3p) v(xdut.o3n)
.endc
.end
