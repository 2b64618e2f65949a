controller alone in d_cosim, constant decisions on both channels

.include $ROOT/benches/controller.spice
.param vddd=1.2 tper=40n trel=100n tswap=1.2u tedge=4n tband=790n

* clock with slow edges, so that each edge spends 1.6 ns inside the bridges' band
vclk clk 0 pulse(0 {vddd} 0 {tedge} {tedge} {tper/2-tedge} {tper})
vpd pd 0 pwl(0 {vddd} {trel} {vddd} {trel+0.5n} 0)
vok bias_ok 0 {vddd}

* set a until tswap: i code 19 (b 2 0 1 1), q code 15 (b 0 2 2 3)
* set b after it: i code 0, q code 31
* h1i sits at mid-rail across the rising edge at 800 ns, so one i word is unknown
vh1i h1i 0 pwl(0 {vddd} {tband} {vddd} {tband+0.5n} {vddd/2} {tband+20n} {vddd/2} {tband+20.5n} {vddd} {tswap} {vddd} {tswap+0.5n} 0)
vl1i l1i 0 pwl(0 0 {tswap} 0 {tswap+0.5n} {vddd})
vh2i h2i 0 0
vl2i l2i 0 {vddd}
vh3i h3i 0 0
vl3i l3i 0 pwl(0 0 {tswap} 0 {tswap+0.5n} {vddd})
vf0i f0i 0 pwl(0 {vddd} {tswap} {vddd} {tswap+0.5n} 0)
vf1i f1i 0 0
vf2i f2i 0 0
vh1q h1q 0 pwl(0 0 {tswap} 0 {tswap+0.5n} {vddd})
vl1q l1q 0 pwl(0 {vddd} {tswap} {vddd} {tswap+0.5n} 0)
vh2q h2q 0 {vddd}
vl2q l2q 0 0
vh3q h3q 0 {vddd}
vl3q l3q 0 0
vf0q f0q 0 {vddd}
vf1q f1q 0 {vddd}
vf2q f2q 0 {vddd}
vdvdd dvdd 0 {vddd}

xctl clk pd bias_ok h1i l1i h2i l2i h3i l3i f0i f1i f2i h1q l1q h2q l2q h3q l3q f0q f1q f2q di0 di1 di2 di3 di4 dq0 dq1 dq2 dq3 dq4 valid dvdd 0 controller_tb

.control
tran 0.1n 2u
set wr_singlescale
linearize
wrdata $RUNDIR/cosim.dat v(valid) v(di0) v(di1) v(di2) v(di3) v(di4) v(dq0) v(dq1) v(dq2) v(dq3) v(dq4)
.endc
.end
