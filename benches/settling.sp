llapipe settling: stage-1 residue at the end of its phase against its settled value

.include $ROOT/cells/stage1.spice
.include $ROOT/cells/stage2.spice
.include $ROOT/benches/stage1_bench.spice

.option klu
.param tper=40n trel=20n tstep=160n tstart=600n
.param vx=0.39 vo=0.6

* supplies and references
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddd}
vrefp refpsrc 0 {vrefp}
vrefn refnsrc 0 {vrefn}
rrefp refpsrc refp 50
rrefn refnsrc refn 50

* differential inputs: each channel at an extreme, the other at the opposite one, then over-range on the other
vid id 0 pwl(0 {vx} {tstart+tstep} {vx} {tstart+tstep+0.5n} {-vx} {tstart+2*tstep} {-vx} {tstart+2*tstep+0.5n} {vx} {tstart+3*tstep} {vx} {tstart+3*tstep+0.5n} {-vo})
vqd qd 0 pwl(0 {-vx} {tstart+tstep} {-vx} {tstart+tstep+0.5n} {vx} {tstart+2*tstep} {vx} {tstart+2*tstep+0.5n} {-vo} {tstart+3*tstep} {-vo} {tstart+3*tstep+0.5n} {vx})
eip ips 0 vol='vcm+v(id)/2'
ein ins 0 vol='vcm-v(id)/2'
eqp qps 0 vol='vcm+v(qd)/2'
eqn qns 0 vol='vcm-v(qd)/2'
rip ips vinip 100
rin ins vinin 100
rqp qps vinqp 100
rqn qns vinqn 100

* clock and power-down, 0.5 ns edges through 50 ohm
vclk clks 0 pulse(0 {vddd} 0 0.5n 0.5n {tper/2-0.5n} {tper})
vpd pds 0 pwl(0 {vddd} {trel} {vddd} {trel+0.5n} 0)
rclk clks clk 50
rpd pds pd 50

xdut vinip vinin vinqp vinqn refp refn clk pd o1p o1n p1e p2e avdd dvdd 0 stage1_bench

* the top plates are the extracted core's nets, so the deck fails on the schematic
.control
save v(o1p) v(o1n) v(p1e) v(p2e) v(id) v(qd) v(xdut.vcmi) v(xdut.xs1.xcore.xmi_tsp) v(xdut.xs1.xcore.xmi_tsn)
set wr_singlescale
tran 50p 1.25u 0 1n uic
linearize
wrdata settling_fast.dat v(o1p) v(o1n) v(p1e) v(p2e) v(id) v(qd) v(xdut.vcmi) v(xdut.xs1.xcore.xmi_tsp) v(xdut.xs1.xcore.xmi_tsn)
reset
alterparam tper=200n
alterparam tstep=600n
alterparam tstart=1200n
reset
tran 100p 2.45u 0 1n uic
linearize
wrdata settling_slow.dat v(o1p) v(o1n) v(p1e) v(p2e) v(id) v(qd)
.endc
.end
