llapipe gain_match: stage-1 residue against four DC levels on each channel

.include cells/stage1_core.spice
.include cells/stage1.spice
.include cells/stage2.spice
.include benches/stage1_bench.spice

.option klu
.param tper=40n trel=20n tstep=80n tstart=600n

* supplies and references
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddd}
vrefp refpsrc 0 {vrefp}
vrefn refnsrc 0 {vrefn}
rrefp refpsrc refp 50
rrefn refnsrc refn 50

* four dc levels a channel inside the middle decision region, in opposite orders
vid id 0 pwl(0 -0.07 {tstart+tstep} -0.07 {tstart+tstep+0.5n} -0.025 {tstart+2*tstep} -0.025 {tstart+2*tstep+0.5n} 0.025 {tstart+3*tstep} 0.025 {tstart+3*tstep+0.5n} 0.07)
vqd qd 0 pwl(0 0.07 {tstart+tstep} 0.07 {tstart+tstep+0.5n} 0.025 {tstart+2*tstep} 0.025 {tstart+2*tstep+0.5n} -0.025 {tstart+3*tstep} -0.025 {tstart+3*tstep+0.5n} -0.07)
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

.control
save v(o1p) v(o1n) v(p1e) v(p2e) v(id) v(qd)
set wr_singlescale
tran 50p 0.93u 0 1n uic
linearize
wrdata gain_match.dat v(o1p) v(o1n) v(p1e) v(p2e) v(id) v(qd)
.endc
.end
