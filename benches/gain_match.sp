llapipe gain_match: stage-1 residue gain of each channel apart from its coupling to the other

.include $ROOT/cells/stage1.spice
.include $ROOT/benches/gain_match_bench.spice

* reltol 1e-3 moved single residues by up to 0.4 mV, 3e-4 stays within 0.06 mV of 1e-4
.option klu reltol=3e-4
.param tper=40n trel=50n tclk=150n tlevel={tclk+11.25*tper}

* supplies and references
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddd}
vrefp refpsrc 0 {vrefp}
vrefn refnsrc 0 {vrefn}
rrefp refpsrc refp 50
rrefn refnsrc refn 50

* levels
* Each level lasts one clock. A channel's level changes in the middle of its own amplification phase,
* while its input switches are open, I in p2 and Q in the p1 after it, so that no input moves while
* either channel samples or the other amplifies. Q takes the mirror of I's four levels and then the
* same four. I runs the same sequence twice and returns to its first level, and both channels start at
* I's last level, so in both halves each read sees the other channel at the same levels, with the
* sign of the other channel flipped against its own, and the coupling cancels in the mean of the two.
* In the order of the levels the sum of each level times the one before is zero, so a channel's
* memory of its own last residue does not tilt its slope.
* the levels are 70 mV inside the nominal thresholds, because one mismatch draw moved a threshold by more than 55 mV
vid id 0 pwl(0 -0.030 {tlevel-tper/2} -0.030 {tlevel-tper/2+0.5n} -0.010 {tlevel-tper/2+tper} -0.010 {tlevel-tper/2+tper+0.5n} 0.030
+ {tlevel-tper/2+2*tper} 0.030 {tlevel-tper/2+2*tper+0.5n} 0.010 {tlevel-tper/2+3*tper} 0.010 {tlevel-tper/2+3*tper+0.5n} -0.030
+ {tlevel-tper/2+4*tper} -0.030 {tlevel-tper/2+4*tper+0.5n} -0.010 {tlevel-tper/2+5*tper} -0.010 {tlevel-tper/2+5*tper+0.5n} 0.030
+ {tlevel-tper/2+6*tper} 0.030 {tlevel-tper/2+6*tper+0.5n} 0.010 {tlevel-tper/2+7*tper} 0.010 {tlevel-tper/2+7*tper+0.5n} -0.030
+ {tlevel-tper/2+8*tper} -0.030 {tlevel-tper/2+8*tper+0.5n} -0.010)
vqd qd 0 pwl(0 -0.030 {tlevel} -0.030 {tlevel+0.5n} 0.010 {tlevel+tper} 0.010 {tlevel+tper+0.5n} -0.030
+ {tlevel+2*tper} -0.030 {tlevel+2*tper+0.5n} -0.010 {tlevel+3*tper} -0.010 {tlevel+3*tper+0.5n} 0.030
+ {tlevel+4*tper} 0.030 {tlevel+4*tper+0.5n} -0.010 {tlevel+5*tper} -0.010 {tlevel+5*tper+0.5n} 0.030
+ {tlevel+6*tper} 0.030 {tlevel+6*tper+0.5n} 0.010 {tlevel+7*tper} 0.010 {tlevel+7*tper+0.5n} -0.030
+ {tlevel+8*tper} -0.030 {tlevel+8*tper+0.5n} 0.010)
eip ips 0 vol='vcm+v(id)/2'
ein ins 0 vol='vcm-v(id)/2'
eqp qps 0 vol='vcm+v(qd)/2'
eqn qns 0 vol='vcm-v(qd)/2'
rip ips vinip 100
rin ins vinin 100
rqp qps vinqp 100
rqn qns vinqn 100

* power-down and clock
* ngspice finds no operating point for the switched-capacitor stages, so the run starts from zero.
* pd is released at 50 ns, because a release at 5 ns, while the supplies still charged every node,
* stopped three mismatch draws with timestep too small. The synchroniser starts the phases and the
* cmfb preset once bias_ok has risen, as after a wake-up, and the output common mode is within a few
* mV of vcm when the levels start.
vclk clks 0 pulse(0 {vddd} {tclk} 0.5n 0.5n {tper/2-0.5n} {tper})
vpd pds 0 pwl(0 {vddd} {trel} {vddd} {trel+0.5n} 0)
rclk clks clk 50
rpd pds pd 50

xdut vinip vinin vinqp vinqn refp refn clk pd o1p o1n p1e p2e h1i l1i h1q l1q avdd dvdd 0 gain_match_bench

.control
save v(o1p) v(o1n) v(p1e) v(p2e) v(id) v(qd) v(h1i) v(l1i) v(h1q) v(l1q)
set wr_singlescale
tran 50p 932n 0 1n uic
linearize
wrdata gain_match.dat v(o1p) v(o1n) v(p1e) v(p2e) v(id) v(qd)
wrdata gain_match_decisions.dat v(h1i) v(l1i) v(h1q) v(l1q)
.endc
.end
