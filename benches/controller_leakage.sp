llapipe controller leakage: routed netlist in power-down with the clock stopped, kit gates at ff, 1.32 V and 85 C

.lib $KIT/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.include $KIT/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $RUNDIR/controller_routed.spice
.temp 85

vdvdd dvdd 0 1.32
vpd pd 0 1.32
vbias bias_ok 0 0

* four clock edges settle every latch that the reset leaves open, then the clock stays low
vclk clk 0 pwl(0 0 20n 0 20.1n 1.32 40n 1.32 40.1n 0 60n 0 60.1n 1.32 80n 1.32 80.1n 0)

* held decisions low
vh1i h1i 0 0
vl1i l1i 0 0
vh2i h2i 0 0
vl2i l2i 0 0
vh3i h3i 0 0
vl3i l3i 0 0
vf0i f0i 0 0
vf1i f1i 0 0
vf2i f2i 0 0
vh1q h1q 0 0
vl1q l1q 0 0
vh2q h2q 0 0
vl2q l2q 0 0
vh3q h3q 0 0
vl3q l3q 0 0
vf0q f0q 0 0
vf1q f1q 0 0
vf2q f2q 0 0

.control
tran 1n 200n
meas tran idvdd avg i(vdvdd) from=150n to=200n
let leakage = -idvdd * 1.32 * 1e9
echo "leakage_ff_hot_nw = $&leakage"
.endc
.end
