* bridges and cosim model of every deck that runs the controller
* the input band keeps a slowly moving node from flipping the bridge between newton iterations,
* which d_cosim cannot take back; the cosim wrapper holds the clock's last level through the band
.model bridge_in adc_bridge(in_low={0.3*vddd} in_high={0.7*vddd} rise_delay=10p fall_delay=10p)
.model bridge_out dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=500p t_fall=500p)

* controller in icarus, its outputs 2 ns after the clock edge, clear of the phase edges
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/controller"] delay=2n

.subckt controller_tb clkg pd bias_ok h1i l1i h2i l2i h3i l3i f0i f1i f2i h1q l1q h2q l2q h3q l3q f0q f1q f2q di0 di1 di2 di3 di4 dq0 dq1 dq2 dq3 dq4 valid dvdd vss

* analog to digital, unknown between 0.3 and 0.7 of vddd
aadc [clkg pd bias_ok h1i l1i h2i l2i h3i l3i f0i f1i f2i h1q l1q h2q l2q h3q l3q f0q f1q f2q] [dclk dpd dok dh1i dl1i dh2i dl2i dh3i dl3i df0i df1i df2i dh1q dl1q dh2q dl2q dh3q dl3q df0q df1q df2q] bridge_in

* controller in icarus, both vectors most significant bit first
actl [dclk dpd dok dh1i dl1i dh2i dl2i dh3i dl3i df0i df1i df2i dh1q dl1q dh2q dl2q dh3q dl3q df0q df1q df2q] [ddi4 ddi3 ddi2 ddi1 ddi0 ddq4 ddq3 ddq2 ddq1 ddq0 dvalid] controller

* output pins
adac [ddi0 ddi1 ddi2 ddi3 ddi4 ddq0 ddq1 ddq2 ddq3 ddq4 dvalid] [di0 di1 di2 di3 di4 dq0 dq1 dq2 dq3 dq4 valid] bridge_out
.ends controller_tb
