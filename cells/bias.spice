.subckt bias pd refn vbn vbcn vbcp vbp vcmi bias_ok avdd dvdd vss

* power-down complement
xpdinv pdb pd dvdd vss sg13g2_inv_1
xpdinva pdba pd avdd vss sg13g2_inv_1   $ for the avdd clamps, which must stay off when dvdd is low

* beta multiplier, 10 uA
xn1 vbn vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ reference device, every tail finger copies it
xn2 n2d vbn deg vss sg13_lv_nmos w=16u l=0.5u ng=4 as=3.64p ad=3.64p ps=21.82u pd=21.82u   $ four fingers set the gate-source step
xrb deg vss vss rsil w=0.5u l=545u b=0   $ silicide tracks temperature, so the current spreads less over corners
xp1 bpm bpm avdd avdd sg13_lv_pmos w=8u l=1u ng=2 as=2.12p ad=2.12p ps=13.06u pd=13.06u   $ long for mirror accuracy
xc1 bpm pdb n2d vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ cuts the leakage of xn2 in power-down
xp2 vbn bpm avdd avdd sg13_lv_pmos w=8u l=1u ng=2 as=2.12p ad=2.12p ps=13.06u pd=13.06u   $ same as xp1

* start-up
xsu1 sup pd avdd avdd sg13_lv_pmos w=0.3u l=16u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ weak pull-up, under 1 uA
xsu2 sup vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ overrides the pull-up once running
xsu3 bpm sup vbn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ kicks the loop out of zero current

* input common mode, replica of one input finger over the tail headroom
xp3 vcmi bpm avdd avdd sg13_lv_pmos w=8u l=1u ng=2 as=2.12p ad=2.12p ps=13.06u pd=13.06u   $ 10 uA
xr1 vcmi vcmi tailr vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ one ota input finger
xrx tailr vss vss rppd w=1u l=64u b=0   $ tail drain-source voltage
xcvcmi vcmi vss cap_cmim w=36.5u l=36.5u   $ 2 pF, feeds the sampling top plates

* nmos cascode gate
xp4 vbcn bpm avdd avdd sg13_lv_pmos w=8u l=1u ng=2 as=2.12p ad=2.12p ps=13.06u pd=13.06u   $ 10 uA
xr2 vbcn vbcn casr vss sg13_lv_nmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u   $ one ota cascode finger
xrw casr vss vss rppd w=1u l=121u b=0   $ input drain voltage

* pmos cascode gate
xrv avdd loadr vss rppd w=1u l=52u b=0   $ load source-drain voltage
xc2 vbcp pdb n3d vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ cuts the leakage of xn3 in power-down
xr3 vbcp vbcp loadr avdd sg13_lv_pmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u   $ one ota pmos cascode finger
xn3 n3d vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ 10 uA

* load gate, one finger of the ota half circuit
xh1 htail vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ tail finger
xh2 hin vcmi htail vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ input finger
xh3 vbp vbcn hin vss sg13_lv_nmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u   $ cascode finger
xh4 vbp vbcp hload avdd sg13_lv_pmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u   $ pmos cascode finger
xh5 hload vbp avdd avdd sg13_lv_pmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u   $ load finger
xcvbp vbp avdd cap_cmim w=18u l=18u   $ 0.5 pF against switched-capacitor kicks

* current detector
xd1 det vbp avdd avdd sg13_lv_pmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u   $ load finger copy, follows the tails rather than the fast pmos gate
xd2 det vbn ddeg vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.12p ad=2.12p ps=13.06u pd=13.06u   $ half of xn2, so 0.5 at the final point and 2 near zero
xrd ddeg vss vss rsil w=0.5u l=1090u b=0   $ twice the multiplier resistor

* supply detectors
* each supply is divided by 2.51 and compared with refn (0.4 V), so it falls out near 1.0 V
* while a supply is low its fail output shorts the hysteresis segment, the ratio becomes 2.57, and the supply must come back past about 1.02 V
xadiv1 avdd atap vss rhigh w=1.6u l=249u b=0   $ 3.3 uA at 1.2 V, wide for ratio match
xadiv2 atap aseg vss rhigh w=1.6u l=159u b=0   $ falling trip near 1.0 V, mid-way in 0.95 to 1.055 V
xadivh aseg afoot vss rhigh w=1.6u l=6.2u b=0   $ hysteresis segment, about 5 kohm for 22 mV
xahys aseg afail afoot vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ about 1 kohm, small against the segment
xafoot afoot pdb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ opens the divider in power-down
xddiv1 dvdd dtap vss rhigh w=1.6u l=249u b=0   $ as xadiv1
xddiv2 dtap dseg vss rhigh w=1.6u l=159u b=0   $ as xadiv2
xddivh dseg dfoot vss rhigh w=1.6u l=6.2u b=0   $ as xadivh
xdhys dseg dfail dfoot vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ as xahys
xdfoot dfoot pdb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ as xafoot

* avdd comparator
xat atail vbn vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ 2.5 uA
xa1 amir atap atail vss sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u   $ large gate area for offset
xa2 acmp refn atail vss sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u   $ as xa1
xa3 amir amir avdd avdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ long, so its low gm divides its mismatch against the pair
xa4 acmp amir avdd avdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ as xa3
xa5 afail acmp avdd avdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ w/l of xa3, so it balances xa6 at the trip
xa6 afail vbn vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ 1.25 uA
xainv aok afail dvdd vss sg13g2_inv_1   $ rail levels for xok

* dvdd comparator
xvt dtail vbn vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ as xat
xv1 dmir dtap dtail vss sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u   $ as xa1
xv2 dcmp refn dtail vss sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u   $ as xa1
xv3 dmir dmir avdd avdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ as xa3
xv4 dcmp dmir avdd avdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ as xa3
xv5 dfail dcmp avdd avdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ as xa5
xv6 dfail vbn vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ as xa6
xvinv dok dfail dvdd vss sg13g2_inv_1   $ as xainv

* current and both supplies
xok bias_ok det aok dok dvdd vss sg13g2_and3_1

* power-down clamps
xk1 vbn pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ small clamp, only holds a node
xk2 bpm pdb avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ small clamp, only holds a node
xk3 sup pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ small clamp, only holds a node
xk4 vcmi pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ small clamp, only holds a node
xk5 vbcn pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ small clamp, only holds a node
xk6 vbcp pdb avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ small clamp, only holds a node
xk7 vbp pdb avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ small clamp, only holds a node
xk8 det pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ small clamp, only holds a node
xk9 afail pdba avdd avdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ held high, where the comparator has no path to vss, so aok is low
xk10 dfail pdba avdd avdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ as xk9
.ends
