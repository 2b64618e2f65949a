.subckt stage1 vinip vinin vinqp vinqn outp outn hi li hq lq p1 p1b p2 p2b p1e p1eb p2e p2eb c1 c1b c2 c2b l1 l2 pre preb eq pd vbn vbcn vbcp vbp vcmi vcm refp refn t55 t65 avdd dvdd vss

xcore vinip vinin vinqp vinqn outp outn upi upbi dni dnbi zi zbi upq upbq dnq dnbq zq zbq p1 p1b p2 p2b p1e p2e eq pre preb pd vbn vbcn vbcp vbp vcmi vcm refp refn avdd vss stage1_core

* comparator input, i pins in p1, q pins in p2
xmux vinip vinin vinqp vinqn cinp cinn p1 p1b p2 p2b avdd vss inmux

* comparators, +vref/4 and -vref/4
xlat lat l1 l2 dvdd vss sg13g2_or2_2
xch cinp cinn t65 t55 p1e p1eb p2e p2eb c2 c2b c1 c1b lat pd vbn hp hn avdd dvdd vss comparator
xcl cinp cinn t55 t65 p1e p1eb p2e p2eb c2 c2b c1 c1b lat pd vbn lp ln avdd dvdd vss comparator

* held decisions and reference selects
xsdi hn lp p2e p2eb p2 hi li upi upbi dni dnbi zi zbi dvdd vss subdac
xsdq hn lp p1e p1eb p1 hq lq upq upbq dnq dnbq zq zbq dvdd vss subdac

* wire loads
xw1 cinp vss cparasitic c=10f
xw2 cinn vss cparasitic c=10f
.ends stage1
