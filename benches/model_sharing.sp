model: charge sharing of the comparator's held sample onto its preamplifier gates

* starting point
* The bench first solves the operating point alone, from this corner's solution without mismatch or
* from the guesses in model_sharing_guess.spice, and writes it here as nodesets.
.include $RUNDIR/nodeset.spice

* supplies, bias
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddd}
vpd pd 0 0
vrefns refn 0 {vrefn}
vcms vcm 0 {vcm}
xbias pd refn vbn vbcn vbcp vbp vcmi bias_ok avdd dvdd 0 bias
vhi hi 0 {vddd}
vlo lo 0 0

* charge sharing
* In use, the sample is held on sap and san and then shared with the preamplifier gates, which scales
* it by the ratio of the held capacitance to the shared one. The dc sweep has both switches closed and
* sees no scaling. Two comparators give the ratio from the current driven into the held nodes at
* 10 kHz: xkh with both switches open, xks with the connect switch closed. Floating nodes keep their
* dc level through 1e9 H, open at 10 kHz.

xkh vcm vcm vcm vcm lo hi hi lo lo hi lo hi lo lo hi hi pd vbn khp khn avdd dvdd 0 comparator
xks vcm vcm vcm vcm lo hi hi lo hi lo lo hi lo lo hi hi pd vbn ksp ksn avdd dvdd 0 comparator
lkhsp xkh.sap vcm 1e9
lkhsn xkh.san vcm 1e9
lkhgp xkh.gp xkh.sap 1e9
lkhgn xkh.gn xkh.san 1e9
lkssp xks.sap vcm 1e9
lkssn xks.san vcm 1e9
ikhp 0 xkh.sap dc 0 ac 1u
ikhn 0 xkh.san dc 0 ac 1u 180
iksp 0 xks.sap dc 0 ac 1u
iksn 0 xks.san dc 0 ac 1u 180

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
ac lin 1 10k 10k
wrdata $RUNDIR/sharing.dat v(xkh.sap,xkh.san) v(xks.sap,xks.san)
echo sharing_done
.endc
.end
