llapipe supply_ramp: bias, supply detectors, phase generator and controller through a 10 us supply ramp with pd low

.include benches/controller.spice

.option xtrtol=7 reltol=1e-3 klu
.param tper=40n tramp=10u

* both supplies ramp from zero with pd low throughout, references already up
vavdd avdd 0 pwl(0 0 {tramp} {vdd})
vdvdd dvdd 0 pwl(0 0 {tramp} {vddd})
vrefn refn 0 {vrefn}
vpd pd 0 0

* the clock through 50 ohm into a buffer on dvdd, so that its swing follows the ramp
vclk clks 0 pulse(0 {vddd} 0 0.5n 0.5n {tper/2-0.5n} {tper})
rclk clks clkin 50
xclk clk clkin dvdd 0 sg13g2_buf_1

xbias pd refn vbn vbcn vbcp vbp vcmi bias_ok avdd dvdd 0 bias
xph clk pd bias_ok p1 p1b p2 p2b p1e p1eb p2e p2eb c1 c1b c2 c2b l1 l2 pre preb clkg eq dvdd 0 phasegen

* controller with every decision low, outputs 2 ns after the clock edge as in the whole-circuit decks
xctl clkg pd bias_ok 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 di0 di1 di2 di3 di4 dq0 dq1 dq2 dq3 dq4 valid dvdd 0 controller_tb

.control
save v(avdd) v(dvdd) v(bias_ok) v(valid) v(p1)
tran 1n 11.5u 0 2n
meas tran t_ok when v(bias_ok)=0.6 rise=1
meas tran t_valid when v(valid)=0.6 rise=1
meas tran t_phase when v(p1)=0.5 rise=1
meas tran bias_ok_avdd_v find v(avdd) at=t_ok
meas tran bias_ok_dvdd_v find v(dvdd) at=t_ok
meas tran phases_avdd_v find v(avdd) at=t_phase
meas tran valid_avdd_v find v(avdd) at=t_valid
meas tran valid_dvdd_v find v(dvdd) at=t_valid
meas tran t_avdd when v(avdd)=1.08 rise=1
meas tran t_dvdd when v(dvdd)=1.08 rise=1
let t_range = max(t_avdd, t_dvdd)
meas tran valid_early_v max v(valid) from=0 to=t_range
echo "bias_ok_avdd_v = $&bias_ok_avdd_v"
echo "bias_ok_dvdd_v = $&bias_ok_dvdd_v"
echo "phases_avdd_v = $&phases_avdd_v"
echo "valid_avdd_v = $&valid_avdd_v"
echo "valid_dvdd_v = $&valid_dvdd_v"
echo "valid_before_range_v = $&valid_early_v"
.endc
.end
