.subckt subdac hn lp en enb amp hq lq up upb dn dnb z zb dvdd vss

* held decisions
* static latches from the comparators' opposite outputs, transparent while en is high
xhpassn hn en hs vss sg13_lv_nmos w=0.42u l=0.13u as=0.14p ad=0.14p ps=1.52u pd=1.52u
xhpassp hn enb hs dvdd sg13_lv_pmos w=0.42u l=0.13u as=0.14p ad=0.14p ps=1.52u pd=1.52u
xhqn hq hs vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
xhqp hq hs dvdd dvdd sg13_lv_pmos w=1.12u l=0.13u as=0.38p ad=0.38p ps=2.92u pd=2.92u
xhkn hs hq vss vss sg13_lv_nmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u            $ keeper, weak against the comparator's output inverter
xhkp hs hq dvdd dvdd sg13_lv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u          $ as xhkn
xlpassn lp en ls vss sg13_lv_nmos w=0.42u l=0.13u as=0.14p ad=0.14p ps=1.52u pd=1.52u
xlpassp lp enb ls dvdd sg13_lv_pmos w=0.42u l=0.13u as=0.14p ad=0.14p ps=1.52u pd=1.52u
xlqn lq ls vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
xlqp lq ls dvdd dvdd sg13_lv_pmos w=1.12u l=0.13u as=0.38p ad=0.38p ps=2.92u pd=2.92u
xlkn ls lq vss vss sg13_lv_nmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u            $ as xhkn
xlkp ls lq dvdd dvdd sg13_lv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u          $ as xhkn

* select
xmid mid hq lq dvdd vss sg13g2_nor2_1

* switch drivers, 75 fF each
* amp low in power-down leaves every nand high and every inverter low
xupb upb hq amp dvdd vss sg13g2_nand2_2
xdnb dnb lq amp dvdd vss sg13g2_nand2_2
xzb zb mid amp dvdd vss sg13g2_nand2_2
xup up upb dvdd vss sg13g2_inv_2
xdn dn dnb dvdd vss sg13g2_inv_2
xz z zb dvdd vss sg13g2_inv_2
.ends
