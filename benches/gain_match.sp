llapipe gain_match: stage-1 residue gain of each channel from four DC levels

.include $ROOT/cells/stage1.spice
.include $ROOT/cells/stage2.spice
.include $ROOT/benches/stage1_bench.spice

* reltol 1e-3 moved single residues by up to 0.4 mV, 3e-4 stays within 0.06 mV of 1e-4
.option klu reltol=3e-4
.param tper=40n trel=50n tclk=300n tlevel={tclk+10.25*tper} tstep={2*tper}

* supplies and references
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddd}
vrefp refpsrc 0 {vrefp}
vrefn refnsrc 0 {vrefn}
rrefp refpsrc refp 50
rrefn refnsrc refn 50

* four dc levels a channel, in opposite orders, two clocks each
* kept 70 mV inside the nominal thresholds, because one mismatch draw moved a threshold by more than 55 mV
* levels change in the middle of p1, away from every sampling edge
vid id 0 pwl(0 -0.030 {tlevel} -0.030 {tlevel+0.5n} -0.010 {tlevel+tstep} -0.010 {tlevel+tstep+0.5n} 0.010 {tlevel+2*tstep} 0.010 {tlevel+2*tstep+0.5n} 0.030)
vqd qd 0 pwl(0 0.030 {tlevel} 0.030 {tlevel+0.5n} 0.010 {tlevel+tstep} 0.010 {tlevel+tstep+0.5n} -0.010 {tlevel+2*tstep} -0.010 {tlevel+2*tstep+0.5n} -0.030)
eip ips 0 vol='vcm+v(id)/2'
ein ins 0 vol='vcm-v(id)/2'
eqp qps 0 vol='vcm+v(qd)/2'
eqn qns 0 vol='vcm-v(qd)/2'
rip ips vinip 100
rin ins vinin 100
rqp qps vinqp 100
rqn qns vinqn 100

* power-down released at 50 ns, clock held low until tclk
* a release at 5 ns, while the supplies still charge every node from zero, stopped three mismatch draws with timestep too small
* ngspice finds no operating point for the switched-capacitor stages, so the run starts from zero
* and bias, references and vcm settle before the first edge. The synchroniser and the cmfb preset
* then run as after a wake-up.
vclk clks 0 pulse(0 {vddd} {tclk} 0.5n 0.5n {tper/2-0.5n} {tper})
vpd pds 0 pwl(0 {vddd} {trel} {vddd} {trel+0.5n} 0)
rclk clks clk 50
rpd pds pd 50

xdut vinip vinin vinqp vinqn refp refn clk pd o1p o1n p1e p2e avdd dvdd 0 stage1_bench

.control
save v(o1p) v(o1n) v(p1e) v(p2e) v(id) v(qd) v(xdut.h1i) v(xdut.l1i) v(xdut.h1q) v(xdut.l1q)
set wr_singlescale
tran 50p 962n 0 1n uic
linearize
wrdata gain_match.dat v(o1p) v(o1n) v(p1e) v(p2e) v(id) v(qd)
wrdata gain_match_decisions.dat v(xdut.h1i) v(xdut.l1i) v(xdut.h1q) v(xdut.l1q)
.endc
.end
