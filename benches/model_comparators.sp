model: comparator thresholds at dc

.include $ROOT/cells/flash.spice

* starting point
* The bench first solves the operating point at the sweep's first point from the guesses in
* model_comparators_guess.spice and writes the solution here as nodesets.
.include $RUNDIR/nodeset.spice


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

* comparators with their sample path closed, latches in reset
* The stage comparators take the taps of their stage cells, and the flash is its own cell. Both
* sample paths track and both of the flash's latches are transparent, so that no node floats and no
* latch has two operating points.
vcin cin 0 0
ecp cinp vcm cin 0 0.5
ecn cinn vcm cin 0 -0.5
xc1h cinp cinn t65 t55 hi lo hi lo hi lo lo hi lo lo hi hi pd vbn c1hp c1hn avdd dvdd 0 comparator
xc1l cinp cinn t55 t65 hi lo hi lo hi lo lo hi lo lo hi hi pd vbn c1lp c1ln avdd dvdd 0 comparator
xc2h cinp cinn t65 t55 hi lo hi lo hi lo lo hi lo lo hi hi pd vbn c2hp c2hn avdd dvdd 0 comparator
xc2l cinp cinn t55 t65 hi lo hi lo hi lo lo hi lo lo hi hi pd vbn c2lp c2ln avdd dvdd 0 comparator
xc3h cinp cinn t65 t55 hi lo hi lo hi lo lo hi lo lo hi hi pd vbn c3hp c3hn avdd dvdd 0 comparator
xc3l cinp cinn t55 t65 hi lo hi lo hi lo lo hi lo lo hi hi pd vbn c3lp c3ln avdd dvdd 0 comparator
xfl cinp cinn f0i f1i f2i f0q f1q f2q hi lo hi lo hi lo lo hi lo lo lo hi hi pd vbn vcm t50 t70 avdd dvdd 0 flash

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
dc vcin -0.35 0.35 10m
wrdata $RUNDIR/thresholds.dat v(xc1h.pop,xc1h.pon) v(xc1l.pop,xc1l.pon) v(xc2h.pop,xc2h.pon) v(xc2l.pop,xc2l.pon) v(xc3h.pop,xc3h.pon) v(xc3l.pop,xc3l.pon) v(xfl.xc0.pop,xfl.xc0.pon) v(xfl.xc1.pop,xfl.xc1.pon) v(xfl.xc2.pop,xfl.xc2.pon)
echo thresholds_done
.endc
.end
