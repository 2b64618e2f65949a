.subckt stage3 vinp vinn outp outn hi li hq lq p1 p1b p2 p2b p1e p1eb p2e p2eb c1 c1b c2 c2b l1 l2 pre preb pd vbn vbcn vbcp vbp vcmi vcm refp refn t55 t65 avdd dvdd vss

* channel i, 1 unit
xmi vinp vinn sump sumn outp outn vcmi vcm refp refn p1 p1b p1e p2 p2b upi upbi dni dnbi zi zbi avdd vss mdac

* channel q, 1 unit
xmq vinp vinn sump sumn outp outn vcmi vcm refp refn p2 p2b p2e p1 p1b upq upbq dnq dnbq zq zbq avdd vss mdac

* shared amplifier, 1 unit
xota sumn sump outp outn vcmfb vbn vbcn vbcp avdd vss ota
xcmfb outp outn vcmfb vcm vbp p1 p1b p2 p2b pre preb pd avdd vss cmfb

* summing nodes held at vcmi with the outputs, so the amplifier sits at its bias point
xsump sump pre sumpp vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ long, conducts at vcmi at slow_cold
xsump1 sumpp p1 vcmi vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ as xsump
xsump2 sumpp p2 vcmi vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ as xsump
xsumn sumn pre sumnp vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ as xsump
xsumn1 sumnp p1 vcmi vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ as xsump
xsumn2 sumnp p2 vcmi vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ as xsump

* wire loads
xw1 sump vss cparasitic c=4f
xw2 sumn vss cparasitic c=4f
xw3 outp vss cparasitic c=20f
xw4 outn vss cparasitic c=20f

* comparators, +vref/4 and -vref/4
xlat lat l1 l2 dvdd vss sg13g2_or2_2
xch vinp vinn t65 t55 p1e p1eb p2e p2eb c2 c2b c1 c1b lat pd vbn hp hn avdd dvdd vss comparator
xcl vinp vinn t55 t65 p1e p1eb p2e p2eb c2 c2b c1 c1b lat pd vbn lp ln avdd dvdd vss comparator

* held decisions and reference selects
xsdi hn lp p2e p2eb p2 hi li upi upbi dni dnbi zi zbi dvdd vss subdac
xsdq hn lp p1e p1eb p1 hq lq upq upbq dnq dnbq zq zbq dvdd vss subdac
.ends stage3
