llapipe convert: 128 samples of a -1 dBFS sine on I and its cosine on Q

.include $ROOT/cells/stage1.spice
.include $ROOT/cells/stage2.spice
.include $ROOT/cells/stage3.spice
.include $ROOT/cells/flash.spice
.include $ROOT/cells/llapipe.spice
.include $ROOT/benches/controller.spice

* trtol back to 7 beside the xspice devices, and the whole-circuit tolerance
.option xtrtol=7 reltol=1e-3 klu
.param tper=40n fin={13/(128*tper)} amp={0.4*10**(-1/20)} trel=40n


* supplies and references
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddd}
vrefp refpsrc 0 {vrefp}
vrefn refnsrc 0 {vrefn}
rrefp refpsrc refp 50
rrefn refnsrc refn 50

* inputs through 100 ohm a side, sine on i, cosine on q
vip ips 0 sin({vcm} {amp/2} {fin} 0 0 0)
vin ins 0 sin({vcm} {-amp/2} {fin} 0 0 0)
vqp qps 0 sin({vcm} {amp/2} {fin} 0 0 90)
vqn qns 0 sin({vcm} {-amp/2} {fin} 0 0 90)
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

* controller
xctl clkg pd bias_ok h1i l1i h2i l2i h3i l3i f0i f1i f2i h1q l1q h2q l2q h3q l3q f0q f1q f2q di0 di1 di2 di3 di4 dq0 dq1 dq2 dq3 dq4 valid dvdd 0 controller_tb

.control
save v(clk) v(pd) v(valid) v(xdut.p1e) v(xdut.p2e) v(di0) v(di1) v(di2) v(di3) v(di4) v(dq0) v(dq1) v(dq2) v(dq3) v(dq4) i(vavdd) i(vdvdd) i(vrefp) i(vrefn)
tran 50p 6.2u 0 1n uic
set wr_singlescale
linearize
wrdata $RUNDIR/convert.dat v(clk) v(pd) v(valid) v(xdut.p1e) v(xdut.p2e) v(di0) v(di1) v(di2) v(di3) v(di4) v(dq0) v(dq1) v(dq2) v(dq3) v(dq4) i(vavdd) i(vdvdd) i(vrefp) i(vrefn)
.endc
.end
