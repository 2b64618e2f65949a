.subckt comparator_sampler inp inn ta tab tb tbb sap san sbp sbn avdd vss

* channel a
xtapn inp ta sap vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ helps below 0.5 V
xtapp inp tab sap avdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ about 14 kohm at 0.6 V slow, 0.3 ns with cs
xtann inn ta san vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ as xtapn
xtanp inn tab san avdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ as xtapp
xcsap sap vss cap_cmim w=3.5u l=3.5u                                                   $ 19 fF, kT/C 0.5 mV
xcsan san vss cap_cmim w=3.5u l=3.5u                                                   $ as xcsap

* channel b
xtbpn inp tb sbp vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ as xtapn
xtbpp inp tbb sbp avdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ as xtapp
xtbnn inn tb sbn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ as xtapn
xtbnp inn tbb sbn avdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ as xtapp
xcsbp sbp vss cap_cmim w=3.5u l=3.5u                                                   $ as xcsap
xcsbn sbn vss cap_cmim w=3.5u l=3.5u                                                   $ as xcsap
.ends comparator_sampler

.subckt comparator inp inn thp thn ta tab tb tbb ca cab cb cbb lat pd vbn outp outn avdd dvdd vss

* samples of both channels
xsample inp inn ta tab tb tbb sap san sbp sbn avdd vss comparator_sampler

* connect switches, channel a
xcapn sap ca gp vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ minimum load on the gate node
xcapp sap cab gp avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ charges only the gate node
xcann san ca gn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ as xcapn
xcanp san cab gn avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ as xcapp

* connect switches, channel b
xcbpn sbp cb gp vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ as xcapn
xcbpp sbp cbb gp avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ as xcapp
xcbnn sbn cb gn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ as xcapn
xcbnp sbn cbb gn avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ as xcapp

* gate equalizer
* Once the latch has decided, the preamplifier gates are shorted until the connect phase ends, so the
* next channel's sample starts from zero difference and carries no memory of this one. The next connect
* phase can begin before the last decision has reset, so the short is armed only after ca or cb has
* risen and the latch has been seen in reset with both nodes high.
xeqn gp sh gn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ 20 ns to act, kept small for the gate node
xeqp gp shb gn avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ as xeqn
* the second nand only balances the load on xp and xn
xdecided decided xp xn dvdd vss sg13g2_nand2_1
xbalance balance xn xp dvdd vss sg13g2_nand2_1
xidle idle ca cb dvdd vss sg13g2_nor2_1
xcleared cleared clock decided dvdd vss sg13g2_nor2_1
xarmed armed idle disarmed dvdd vss sg13g2_nor2_1
xdisarmed disarmed cleared armed dvdd vss sg13g2_nor2_1
xsh sh decided armed dvdd vss sg13g2_and2_1
xshb shb sh dvdd vss sg13g2_inv_1

* preamplifier output equalizer
* The outputs are also shorted from the decision until the next connect phase begins. Both the held
* sample and the threshold then build up from zero with the same time constant, so the threshold
* seen by a strobe that comes before the preamplifier has settled is still right.
xeop pop shob pon avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ outputs sit near 1 V, where the pmos conducts well
xshob shob idle sh dvdd vss sg13g2_nor2_1

* power-down clamps
xpdp gp pd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u       $ holds the gates only
xpdn gn pd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u       $ as xpdp

* differential-difference preamplifier
* Both pairs are degenerated so that the threshold pair stays linear out to the flash's 200 mV. The
* sample pair sees the held sample after it shares charge with the gate node, so its resistor is smaller.
xs1 pon gp ss1 vss sg13_lv_nmos w=6u l=0.25u as=2.04p ad=2.04p ps=12.68u pd=12.68u     $ wide, in weak inversion for headroom at 0.6 V
xs2 pop gn ss2 vss sg13_lv_nmos w=6u l=0.25u as=2.04p ad=2.04p ps=12.68u pd=12.68u     $ as xs1
xrs ss1 ss2 vss rppd w=0.5u l=19u b=0                                                   $ 10 kohm, gain of the sample pair
xtails1 ss1 vbn vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ 10 uA
xtails2 ss2 vbn vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ as xtails1
xt1 pop thp st1 vss sg13_lv_nmos w=6u l=0.25u as=2.04p ad=2.04p ps=12.68u pd=12.68u     $ same as the sample pair for matching
xt2 pon thn st2 vss sg13_lv_nmos w=6u l=0.25u as=2.04p ad=2.04p ps=12.68u pd=12.68u     $ as xt1
xrt st1 st2 vss rppd w=0.5u l=46u b=0                                                   $ 24 kohm, linear past 250 mV
xtailt1 st1 vbn vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ 10 uA
xtailt2 st2 vbn vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ as xtailt1
* the threshold pair sees the ladder taps in power-down too, so the loads hang from a header that pd opens
xhead top pd avdd avdd sg13_lv_pmos w=4u l=0.13u ng=2 as=0.92p ad=0.76p ps=6.3u pd=4.38u $ about 20 mV at 40 uA
xrp top pop vss rppd w=0.5u l=29u b=0                                                   $ 15 kohm, 0.3 V drop at balance
xrn top pon vss rppd w=0.5u l=29u b=0                                                   $ as xrp

* latch clock
xlatb latb lat dvdd vss sg13g2_inv_1
xclock clock latb pd dvdd vss sg13g2_nor2_2

* strongarm latch
xltail ltail clock vss vss sg13_lv_nmos w=0.7u l=0.13u as=0.24p ad=0.24p ps=2.08u pd=2.08u $ slow enough that the input pair, not the cross pair, sets the first imbalance
xl1 dp pop ltail vss sg13_lv_nmos w=3u l=0.15u as=1.02p ad=1.02p ps=6.68u pd=6.68u     $ latch offset divided by the preamp gain
xl2 dn pon ltail vss sg13_lv_nmos w=3u l=0.15u as=1.02p ad=1.02p ps=6.68u pd=6.68u     $ as xl1
xl3 xp xn dp vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ small, its gate-source coupling from dp inverts the first imbalance
xl4 xn xp dn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ as xl3
xl5 xp xn dvdd dvdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ regeneration
xl6 xn xp dvdd dvdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ as xl5
* The reset has only the 0.2 ns gap between phases at the fast corner, and a residue of the last
* decision there biases the next one, so both node pairs are also equalized.
xrxp xp clock dvdd dvdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ full reset within the gap
xrxn xn clock dvdd dvdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ as xrxp
xeqx xp clock xn dvdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ removes the residue
xrdp dp clock dvdd dvdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ as xrxp
xrdn dn clock dvdd dvdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ as xrxp
xeqd dp clock dn dvdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ as xeqx

* outputs
xoutp outp xp dvdd vss sg13g2_inv_1
xoutn outn xn dvdd vss sg13g2_inv_1

.ends comparator
