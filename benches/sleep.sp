llapipe sleep: power-down current with the clock running, then stopped

.include cells/stage1_core.spice
.include cells/stage1.spice
.include cells/stage2.spice
.include cells/stage3.spice
.include cells/flash.spice
.include cells/llapipe.spice

* whole-circuit tolerance, sparse solver
.option xtrtol=7 reltol=1e-3 klu
.param tper=40n tstop_clk=1.2u

* supplies and references
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddd}
vrefp refpsrc 0 {vrefp}
vrefn refnsrc 0 {vrefn}
rrefp refpsrc refp 50
rrefn refnsrc refn 50

* inputs held at the common mode through 100 ohm a side
vip ips 0 {vcm}
vqp qps 0 {vcm}
rip ips vinip 100
rin ips vinin 100
rqp qps vinqp 100
rqn qps vinqn 100

* clock runs to tstop_clk, then rests low; pd high throughout
vclk clks 0 pulse(0 {vddd} 0 0.5n 0.5n {tper/2-0.5n} {tper} 30)
vpd pds 0 {vddd}
rclk clks clk 50
rpd pds pd 50

xdut vinip vinin vinqp vinqn refp refn clk pd h1i l1i h2i l2i h3i l3i f0i f1i f2i h1q l1q h2q l2q h3q l3q f0q f1q f2q clkg bias_ok avdd dvdd 0 llapipe

.control
save i(vavdd) i(vdvdd) v(xdut.p1) v(xdut.p1b) v(xdut.p2) v(xdut.p2b) v(xdut.p1e) v(xdut.p1eb) v(xdut.p2e) v(xdut.p2eb) v(xdut.c1) v(xdut.c1b) v(xdut.c2) v(xdut.c2b) v(xdut.l1) v(xdut.l2) v(xdut.pre) v(xdut.preb) v(xdut.eq) v(clkg) v(xdut.xs1.lat) v(xdut.xs2.lat) v(xdut.xs3.lat) v(xdut.xfl.lat)
tran 0.2n 2.4u 0 1n uic
meas tran ia_run avg i(vavdd) from=0.6u to=1.0u
meas tran id_run avg i(vdvdd) from=0.6u to=1.0u
meas tran ia_stop avg i(vavdd) from=1.8u to=2.2u
meas tran id_stop avg i(vdvdd) from=1.8u to=2.2u
let swing = 0
foreach net xdut.p1 xdut.p1b xdut.p2 xdut.p2b xdut.p1e xdut.p1eb xdut.p2e xdut.p2eb xdut.c1 xdut.c1b xdut.c2 xdut.c2b xdut.l1 xdut.l2 xdut.pre xdut.preb xdut.eq clkg xdut.xs1.lat xdut.xs2.lat xdut.xs3.lat xdut.xfl.lat
  meas tran pp_net pp v($net) from=0.6u to=1.0u
  if pp_net > swing
    let swing = pp_net
  end
end
let idd = -(ia_run + id_run) * 1e6
let idd_a = -ia_run * 1e6
let idd_d = -id_run * 1e6
let clock_share = (ia_stop + id_stop - ia_run - id_run) * 1e9
let swing_mv = swing * 1e3
echo "idd_ua = $&idd"
echo "idd_avdd_ua = $&idd_a"
echo "idd_dvdd_ua = $&idd_d"
echo "idd_clock_na = $&clock_share"
echo "phase_swing_mv = $&swing_mv"
.endc
.end
