.subckt flash vinp vinn f0i f1i f2i f0q f1q f2q p1e p1eb p2e p2eb c1 c1b c2 c2b l1 l2 pd vbn vcm t50 t70 avdd dvdd vss

* comparators at -vref/2, 0 and +vref/2; i tracked in p2, decided in p1
xlat lat l1 l2 dvdd vss sg13g2_or2_2
xc0 vinp vinn t50 t70 p2e p2eb p1e p1eb c1 c1b c2 c2b lat pd vbn o0 n0 avdd dvdd vss comparator
xc1 vinp vinn vcm vcm p2e p2eb p1e p1eb c1 c1b c2 c2b lat pd vbn o1 n1 avdd dvdd vss comparator
xc2 vinp vinn t70 t50 p2e p2eb p1e p1eb c1 c1b c2 c2b lat pd vbn o2 n2 avdd dvdd vss comparator

* held decisions, one latch a channel and comparator
xli0 f0i n0 p1e p1eb dvdd vss hold
xli1 f1i n1 p1e p1eb dvdd vss hold
xli2 f2i n2 p1e p1eb dvdd vss hold
xlq0 f0q n0 p2e p2eb dvdd vss hold
xlq1 f1q n1 p2e p2eb dvdd vss hold
xlq2 f2q n2 p2e p2eb dvdd vss hold
.ends flash

* held decision, static, transparent while en is high
* d is the comparator's opposite output, so q has the polarity of the other one
.subckt hold q d en enb dvdd vss
xpassn d en s vss sg13_lv_nmos w=0.42u l=0.13u as=0.14p ad=0.14p ps=1.52u pd=1.52u
xpassp d enb s dvdd sg13_lv_pmos w=0.42u l=0.13u as=0.14p ad=0.14p ps=1.52u pd=1.52u
xqn q s vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
xqp q s dvdd dvdd sg13_lv_pmos w=1.12u l=0.13u as=0.38p ad=0.38p ps=2.92u pd=2.92u
xkn s q vss vss sg13_lv_nmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u              $ keeper, weak against the output inverter that drives d
xkp s q dvdd dvdd sg13_lv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u            $ as xkn
.ends hold
