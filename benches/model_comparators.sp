model: comparator thresholds at the preamplifier gates and each channel's charge sharing

.include $ROOT/cells/flash.spice

* starting point
* The bench solves the first operating point from this corner's solution without mismatch
* (guesses/model_comparators_CORNER.spice), or from guesses/model_comparators.spice, as nodesets.
.include $RUNDIR/nodeset.spice

.param gain=1e3 lim=0.35

* supplies, references, bias
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddd}
vpd pd 0 0
vrefps refps 0 {vrefp}
vrefns refns 0 {vrefn}
rrefp refps refp 50
rrefn refns refn 50
xladder refp refn pd vcm t45 t50 t55 t65 t70 t75 avdd 0 refladder
xbias pd refn vbn vbcn vbcp vbp vcmi bias_ok avdd dvdd 0 bias
vhi hi 0 {vddd}
vlo lo 0 0

* phases: sample switches open, latch in reset, channel i connected (the cell's channel a)
vmpre mpre 0 1
vscale scale 0 0
vconnecti connecti 0 1
vconnectq connectq 0 0
bca ca 0 v={vddd}*v(connecti)
bcab cab 0 v={vddd}*(1-v(connecti))
bcb cb 0 v={vddd}*v(connectq)
bcbb cbb 0 v={vddd}*(1-v(connectq))

* comparators
* Mismatch is drawn instance by instance in netlist order, so a new device placed ahead of these
* changes every draw.
xc1h p1h n1h t65 t55 lo hi lo hi ca cab cb cbb lo pd vbn o1h b1h avdd dvdd 0 comparator
xc1l p1l n1l t55 t65 lo hi lo hi ca cab cb cbb lo pd vbn o1l b1l avdd dvdd 0 comparator
xc2h p2h n2h t65 t55 lo hi lo hi ca cab cb cbb lo pd vbn o2h b2h avdd dvdd 0 comparator
xc2l p2l n2l t55 t65 lo hi lo hi ca cab cb cbb lo pd vbn o2l b2l avdd dvdd 0 comparator
xc3h p3h n3h t65 t55 lo hi lo hi ca cab cb cbb lo pd vbn o3h b3h avdd dvdd 0 comparator
xc3l p3l n3l t55 t65 lo hi lo hi ca cab cb cbb lo pd vbn o3l b3l avdd dvdd 0 comparator
xfl vcm vcm f0i f1i f2i f0q f1q f2q lo hi lo hi ca cab cb cbb lo lo pd vbn vcm t50 t70 avdd dvdd 0 flash

* held samples
* Every sample and gate node is held at its comparator's own input through 1e9 H, a short at dc and
* open at 10 kHz. While mpre is set, a servo moves each input until the preamplifier's outputs differ
* by the servo's target: zero for the preamplifier's own threshold at the gates, then the difference
* of the latch input pair's thresholds, so that the input is the comparator's threshold at the gates.
vl1h l1h 0 0
bt1h t1h 0 v=v(scale)*v(l1h)
bd1h d1h 0 v=-v(mpre)*lim*tanh(gain*(v(xc1h.pop)-v(xc1h.pon)-v(t1h))/lim)
bp1h p1h 0 v=v(vcm)+0.5*v(d1h)
bn1h n1h 0 v=v(vcm)-0.5*v(d1h)
la1hp xc1h.sap p1h 1e9
la1hn xc1h.san n1h 1e9
lb1hp xc1h.sbp p1h 1e9
lb1hn xc1h.sbn n1h 1e9
lg1hp xc1h.gp xc1h.sap 1e9
lg1hn xc1h.gn xc1h.san 1e9
vl1l l1l 0 0
bt1l t1l 0 v=v(scale)*v(l1l)
bd1l d1l 0 v=-v(mpre)*lim*tanh(gain*(v(xc1l.pop)-v(xc1l.pon)-v(t1l))/lim)
bp1l p1l 0 v=v(vcm)+0.5*v(d1l)
bn1l n1l 0 v=v(vcm)-0.5*v(d1l)
la1lp xc1l.sap p1l 1e9
la1ln xc1l.san n1l 1e9
lb1lp xc1l.sbp p1l 1e9
lb1ln xc1l.sbn n1l 1e9
lg1lp xc1l.gp xc1l.sap 1e9
lg1ln xc1l.gn xc1l.san 1e9
vl2h l2h 0 0
bt2h t2h 0 v=v(scale)*v(l2h)
bd2h d2h 0 v=-v(mpre)*lim*tanh(gain*(v(xc2h.pop)-v(xc2h.pon)-v(t2h))/lim)
bp2h p2h 0 v=v(vcm)+0.5*v(d2h)
bn2h n2h 0 v=v(vcm)-0.5*v(d2h)
la2hp xc2h.sap p2h 1e9
la2hn xc2h.san n2h 1e9
lb2hp xc2h.sbp p2h 1e9
lb2hn xc2h.sbn n2h 1e9
lg2hp xc2h.gp xc2h.sap 1e9
lg2hn xc2h.gn xc2h.san 1e9
vl2l l2l 0 0
bt2l t2l 0 v=v(scale)*v(l2l)
bd2l d2l 0 v=-v(mpre)*lim*tanh(gain*(v(xc2l.pop)-v(xc2l.pon)-v(t2l))/lim)
bp2l p2l 0 v=v(vcm)+0.5*v(d2l)
bn2l n2l 0 v=v(vcm)-0.5*v(d2l)
la2lp xc2l.sap p2l 1e9
la2ln xc2l.san n2l 1e9
lb2lp xc2l.sbp p2l 1e9
lb2ln xc2l.sbn n2l 1e9
lg2lp xc2l.gp xc2l.sap 1e9
lg2ln xc2l.gn xc2l.san 1e9
vl3h l3h 0 0
bt3h t3h 0 v=v(scale)*v(l3h)
bd3h d3h 0 v=-v(mpre)*lim*tanh(gain*(v(xc3h.pop)-v(xc3h.pon)-v(t3h))/lim)
bp3h p3h 0 v=v(vcm)+0.5*v(d3h)
bn3h n3h 0 v=v(vcm)-0.5*v(d3h)
la3hp xc3h.sap p3h 1e9
la3hn xc3h.san n3h 1e9
lb3hp xc3h.sbp p3h 1e9
lb3hn xc3h.sbn n3h 1e9
lg3hp xc3h.gp xc3h.sap 1e9
lg3hn xc3h.gn xc3h.san 1e9
vl3l l3l 0 0
bt3l t3l 0 v=v(scale)*v(l3l)
bd3l d3l 0 v=-v(mpre)*lim*tanh(gain*(v(xc3l.pop)-v(xc3l.pon)-v(t3l))/lim)
bp3l p3l 0 v=v(vcm)+0.5*v(d3l)
bn3l n3l 0 v=v(vcm)-0.5*v(d3l)
la3lp xc3l.sap p3l 1e9
la3ln xc3l.san n3l 1e9
lb3lp xc3l.sbp p3l 1e9
lb3ln xc3l.sbn n3l 1e9
lg3lp xc3l.gp xc3l.sap 1e9
lg3ln xc3l.gn xc3l.san 1e9
vlf0 lf0 0 0
btf0 tf0 0 v=v(scale)*v(lf0)
bdf0 df0 0 v=-v(mpre)*lim*tanh(gain*(v(xfl.xc0.pop)-v(xfl.xc0.pon)-v(tf0))/lim)
bpf0 pf0 0 v=v(vcm)+0.5*v(df0)
bnf0 nf0 0 v=v(vcm)-0.5*v(df0)
laf0p xfl.xc0.sap pf0 1e9
laf0n xfl.xc0.san nf0 1e9
lbf0p xfl.xc0.sbp pf0 1e9
lbf0n xfl.xc0.sbn nf0 1e9
lgf0p xfl.xc0.gp xfl.xc0.sap 1e9
lgf0n xfl.xc0.gn xfl.xc0.san 1e9
vlf1 lf1 0 0
btf1 tf1 0 v=v(scale)*v(lf1)
bdf1 df1 0 v=-v(mpre)*lim*tanh(gain*(v(xfl.xc1.pop)-v(xfl.xc1.pon)-v(tf1))/lim)
bpf1 pf1 0 v=v(vcm)+0.5*v(df1)
bnf1 nf1 0 v=v(vcm)-0.5*v(df1)
laf1p xfl.xc1.sap pf1 1e9
laf1n xfl.xc1.san nf1 1e9
lbf1p xfl.xc1.sbp pf1 1e9
lbf1n xfl.xc1.sbn nf1 1e9
lgf1p xfl.xc1.gp xfl.xc1.sap 1e9
lgf1n xfl.xc1.gn xfl.xc1.san 1e9
vlf2 lf2 0 0
btf2 tf2 0 v=v(scale)*v(lf2)
bdf2 df2 0 v=-v(mpre)*lim*tanh(gain*(v(xfl.xc2.pop)-v(xfl.xc2.pon)-v(tf2))/lim)
bpf2 pf2 0 v=v(vcm)+0.5*v(df2)
bnf2 nf2 0 v=v(vcm)-0.5*v(df2)
laf2p xfl.xc2.sap pf2 1e9
laf2n xfl.xc2.san nf2 1e9
lbf2p xfl.xc2.sbp pf2 1e9
lbf2n xfl.xc2.sbn nf2 1e9
lgf2p xfl.xc2.gp xfl.xc2.sap 1e9
lgf2n xfl.xc2.gn xfl.xc2.san 1e9

* charge sharing
* A 1 uA current at 10 kHz into the held nodes of one channel sees that channel's capacitance alone
* with both connect switches open, and with the gate node added when its own switch is closed.
vsamplei samplei 0 dc 0 ac 0
vsampleq sampleq 0 dc 0 ac 0
gi1hp 0 xc1h.sap samplei 0 1u
gi1hn xc1h.san 0 samplei 0 1u
gq1hp 0 xc1h.sbp sampleq 0 1u
gq1hn xc1h.sbn 0 sampleq 0 1u
gi1lp 0 xc1l.sap samplei 0 1u
gi1ln xc1l.san 0 samplei 0 1u
gq1lp 0 xc1l.sbp sampleq 0 1u
gq1ln xc1l.sbn 0 sampleq 0 1u
gi2hp 0 xc2h.sap samplei 0 1u
gi2hn xc2h.san 0 samplei 0 1u
gq2hp 0 xc2h.sbp sampleq 0 1u
gq2hn xc2h.sbn 0 sampleq 0 1u
gi2lp 0 xc2l.sap samplei 0 1u
gi2ln xc2l.san 0 samplei 0 1u
gq2lp 0 xc2l.sbp sampleq 0 1u
gq2ln xc2l.sbn 0 sampleq 0 1u
gi3hp 0 xc3h.sap samplei 0 1u
gi3hn xc3h.san 0 samplei 0 1u
gq3hp 0 xc3h.sbp sampleq 0 1u
gq3hn xc3h.sbn 0 sampleq 0 1u
gi3lp 0 xc3l.sap samplei 0 1u
gi3ln xc3l.san 0 samplei 0 1u
gq3lp 0 xc3l.sbp sampleq 0 1u
gq3ln xc3l.sbn 0 sampleq 0 1u
gif0p 0 xfl.xc0.sap samplei 0 1u
gif0n xfl.xc0.san 0 samplei 0 1u
gqf0p 0 xfl.xc0.sbp sampleq 0 1u
gqf0n xfl.xc0.sbn 0 sampleq 0 1u
gif1p 0 xfl.xc1.sap samplei 0 1u
gif1n xfl.xc1.san 0 samplei 0 1u
gqf1p 0 xfl.xc1.sbp sampleq 0 1u
gqf1n xfl.xc1.sbn 0 sampleq 0 1u
gif2p 0 xfl.xc2.sap samplei 0 1u
gif2n xfl.xc2.san 0 samplei 0 1u
gqf2p 0 xfl.xc2.sbp sampleq 0 1u
gqf2n xfl.xc2.sbn 0 sampleq 0 1u

.control
set wr_singlescale
set wr_vecnames
option numdgt=9 itl1=1000

* thresholds at the gates
save v(d1h) v(d1l) v(d2h) v(d2l) v(d3h) v(d3l) v(df0) v(df1) v(df2) v(xc1h.pop) v(xc1h.pon) v(xc1l.pop) v(xc1l.pon) v(xc2h.pop) v(xc2h.pon) v(xc2l.pop) v(xc2l.pon) v(xc3h.pop) v(xc3h.pon) v(xc3l.pop) v(xc3l.pon) v(xfl.xc0.pop) v(xfl.xc0.pon) v(xfl.xc1.pop) v(xfl.xc1.pon) v(xfl.xc2.pop) v(xfl.xc2.pon) @n.xc1h.xl1.nsg13_lv_nmos[vth] @n.xc1h.xl2.nsg13_lv_nmos[vth] @n.xc1l.xl1.nsg13_lv_nmos[vth] @n.xc1l.xl2.nsg13_lv_nmos[vth] @n.xc2h.xl1.nsg13_lv_nmos[vth] @n.xc2h.xl2.nsg13_lv_nmos[vth] @n.xc2l.xl1.nsg13_lv_nmos[vth] @n.xc2l.xl2.nsg13_lv_nmos[vth] @n.xc3h.xl1.nsg13_lv_nmos[vth] @n.xc3h.xl2.nsg13_lv_nmos[vth] @n.xc3l.xl1.nsg13_lv_nmos[vth] @n.xc3l.xl2.nsg13_lv_nmos[vth] @n.xfl.xc0.xl1.nsg13_lv_nmos[vth] @n.xfl.xc0.xl2.nsg13_lv_nmos[vth] @n.xfl.xc1.xl1.nsg13_lv_nmos[vth] @n.xfl.xc1.xl2.nsg13_lv_nmos[vth] @n.xfl.xc2.xl1.nsg13_lv_nmos[vth] @n.xfl.xc2.xl2.nsg13_lv_nmos[vth] v(t1h) v(t1l) v(t2h) v(t2l) v(t3h) v(t3l) v(tf0) v(tf1) v(tf2)
op
wrdata $RUNDIR/preamp.dat v(d1h) v(d1l) v(d2h) v(d2l) v(d3h) v(d3l) v(df0) v(df1) v(df2) v(xc1h.pop,xc1h.pon) v(xc1l.pop,xc1l.pon) v(xc2h.pop,xc2h.pon) v(xc2l.pop,xc2l.pon) v(xc3h.pop,xc3h.pon) v(xc3l.pop,xc3l.pon) v(xfl.xc0.pop,xfl.xc0.pon) v(xfl.xc1.pop,xfl.xc1.pon) v(xfl.xc2.pop,xfl.xc2.pon)
wrdata $RUNDIR/latch_vth.dat @n.xc1h.xl1.nsg13_lv_nmos[vth] @n.xc1h.xl2.nsg13_lv_nmos[vth] @n.xc1l.xl1.nsg13_lv_nmos[vth] @n.xc1l.xl2.nsg13_lv_nmos[vth] @n.xc2h.xl1.nsg13_lv_nmos[vth] @n.xc2h.xl2.nsg13_lv_nmos[vth] @n.xc2l.xl1.nsg13_lv_nmos[vth] @n.xc2l.xl2.nsg13_lv_nmos[vth] @n.xc3h.xl1.nsg13_lv_nmos[vth] @n.xc3h.xl2.nsg13_lv_nmos[vth] @n.xc3l.xl1.nsg13_lv_nmos[vth] @n.xc3l.xl2.nsg13_lv_nmos[vth] @n.xfl.xc0.xl1.nsg13_lv_nmos[vth] @n.xfl.xc0.xl2.nsg13_lv_nmos[vth] @n.xfl.xc1.xl1.nsg13_lv_nmos[vth] @n.xfl.xc1.xl2.nsg13_lv_nmos[vth] @n.xfl.xc2.xl1.nsg13_lv_nmos[vth] @n.xfl.xc2.xl2.nsg13_lv_nmos[vth]

* latch offset: the latch decides where pop - pon equals the input pair's threshold difference,
* taken at the operating point with the latch in reset. The targets are stepped in from zero, because
* a fresh operating point at the full targets slips into the bias cell's zero-current state.
let latch1h = @n.xc1h.xl1.nsg13_lv_nmos[vth] - @n.xc1h.xl2.nsg13_lv_nmos[vth]
alter vl1h dc=$&latch1h
let latch1l = @n.xc1l.xl1.nsg13_lv_nmos[vth] - @n.xc1l.xl2.nsg13_lv_nmos[vth]
alter vl1l dc=$&latch1l
let latch2h = @n.xc2h.xl1.nsg13_lv_nmos[vth] - @n.xc2h.xl2.nsg13_lv_nmos[vth]
alter vl2h dc=$&latch2h
let latch2l = @n.xc2l.xl1.nsg13_lv_nmos[vth] - @n.xc2l.xl2.nsg13_lv_nmos[vth]
alter vl2l dc=$&latch2l
let latch3h = @n.xc3h.xl1.nsg13_lv_nmos[vth] - @n.xc3h.xl2.nsg13_lv_nmos[vth]
alter vl3h dc=$&latch3h
let latch3l = @n.xc3l.xl1.nsg13_lv_nmos[vth] - @n.xc3l.xl2.nsg13_lv_nmos[vth]
alter vl3l dc=$&latch3l
let latchf0 = @n.xfl.xc0.xl1.nsg13_lv_nmos[vth] - @n.xfl.xc0.xl2.nsg13_lv_nmos[vth]
alter vlf0 dc=$&latchf0
let latchf1 = @n.xfl.xc1.xl1.nsg13_lv_nmos[vth] - @n.xfl.xc1.xl2.nsg13_lv_nmos[vth]
alter vlf1 dc=$&latchf1
let latchf2 = @n.xfl.xc2.xl1.nsg13_lv_nmos[vth] - @n.xfl.xc2.xl2.nsg13_lv_nmos[vth]
alter vlf2 dc=$&latchf2
dc vscale 0 1 0.25
wrdata $RUNDIR/preamp_latch.dat v(d1h) v(d1l) v(d2h) v(d2l) v(d3h) v(d3l) v(df0) v(df1) v(df2) v(xc1h.pop,xc1h.pon)-v(t1h) v(xc1l.pop,xc1l.pon)-v(t1l) v(xc2h.pop,xc2h.pon)-v(t2h) v(xc2l.pop,xc2l.pon)-v(t2l) v(xc3h.pop,xc3h.pon)-v(t3h) v(xc3l.pop,xc3l.pon)-v(t3l) v(xfl.xc0.pop,xfl.xc0.pon)-v(tf0) v(xfl.xc1.pop,xfl.xc1.pon)-v(tf1) v(xfl.xc2.pop,xfl.xc2.pon)-v(tf2)

* sharing, inputs at vcm
save v(xc1h.sap) v(xc1h.san) v(xc1l.sap) v(xc1l.san) v(xc2h.sap) v(xc2h.san) v(xc2l.sap) v(xc2l.san) v(xc3h.sap) v(xc3h.san) v(xc3l.sap) v(xc3l.san) v(xfl.xc0.sap) v(xfl.xc0.san) v(xfl.xc1.sap) v(xfl.xc1.san) v(xfl.xc2.sap) v(xfl.xc2.san) v(xc1h.sbp) v(xc1h.sbn) v(xc1l.sbp) v(xc1l.sbn) v(xc2h.sbp) v(xc2h.sbn) v(xc2l.sbp) v(xc2l.sbn) v(xc3h.sbp) v(xc3h.sbn) v(xc3l.sbp) v(xc3l.sbn) v(xfl.xc0.sbp) v(xfl.xc0.sbn) v(xfl.xc1.sbp) v(xfl.xc1.sbn) v(xfl.xc2.sbp) v(xfl.xc2.sbn)
alter vmpre dc=0
alter @vsamplei[acmag]=1
ac lin 1 10k 10k
wrdata $RUNDIR/shared_i.dat v(xc1h.sap,xc1h.san) v(xc1l.sap,xc1l.san) v(xc2h.sap,xc2h.san) v(xc2l.sap,xc2l.san) v(xc3h.sap,xc3h.san) v(xc3l.sap,xc3l.san) v(xfl.xc0.sap,xfl.xc0.san) v(xfl.xc1.sap,xfl.xc1.san) v(xfl.xc2.sap,xfl.xc2.san)
alter vconnecti dc=0
alter @vsampleq[acmag]=1
ac lin 1 10k 10k
wrdata $RUNDIR/held.dat v(xc1h.sap,xc1h.san) v(xc1l.sap,xc1l.san) v(xc2h.sap,xc2h.san) v(xc2l.sap,xc2l.san) v(xc3h.sap,xc3h.san) v(xc3l.sap,xc3l.san) v(xfl.xc0.sap,xfl.xc0.san) v(xfl.xc1.sap,xfl.xc1.san) v(xfl.xc2.sap,xfl.xc2.san) v(xc1h.sbp,xc1h.sbn) v(xc1l.sbp,xc1l.sbn) v(xc2h.sbp,xc2h.sbn) v(xc2l.sbp,xc2l.sbn) v(xc3h.sbp,xc3h.sbn) v(xc3l.sbp,xc3l.sbn) v(xfl.xc0.sbp,xfl.xc0.sbn) v(xfl.xc1.sbp,xfl.xc1.sbn) v(xfl.xc2.sbp,xfl.xc2.sbn)
alter @vsamplei[acmag]=0
alter vconnectq dc=1
ac lin 1 10k 10k
wrdata $RUNDIR/shared_q.dat v(xc1h.sbp,xc1h.sbn) v(xc1l.sbp,xc1l.sbn) v(xc2h.sbp,xc2h.sbn) v(xc2l.sbp,xc2l.sbn) v(xc3h.sbp,xc3h.sbn) v(xc3l.sbp,xc3l.sbn) v(xfl.xc0.sbp,xfl.xc0.sbn) v(xfl.xc1.sbp,xfl.xc1.sbn) v(xfl.xc2.sbp,xfl.xc2.sbn)
echo model_comparators_done
.endc
.end
