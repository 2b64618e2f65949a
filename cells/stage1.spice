.subckt stage1 vinip vinin vinqp vinqn outp outn hi li hq lq p1 p1b p2 p2b p1e p1eb p2e p2eb c1 c1b c2 c2b l1 l2 sh shb shob pre preb eq pd vbn vbcn vbcp vbp vcmi vcm refp refn t55 t65 avdd dvdd vss

xcore vinip vinin vinqp vinqn outp outn upi upbi dni dnbi zi zbi upq upbq dnq dnbq zq zbq p1 p1b p2 p2b p1e p2e eq pre preb pd vbn vbcn vbcp vbp vcmi vcm refp refn avdd vss stage1_core

* comparator input, i pins in p1, q pins in p2
xmux vinip vinin vinqp vinqn cinp cinn p1 p1b p2 p2b avdd vss inmux

* comparators, +vref/4 and -vref/4
xlat lat l1 l2 dvdd vss sg13g2_or2_2
* latch clock, an inverter and a nor with pd, each sized for the two comparators
* The nor is 0.74 of sg13g2_nor2_2 a comparator, so the clock edge is as fast as that gate's was
* into one comparator and its own logic.
xlatbn latb lat vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 as=0.5p ad=0.5p ps=4.32u pd=4.32u
xlatbp latb lat dvdd dvdd sg13_lv_pmos w=2.24u l=0.13u ng=2 as=0.76p ad=0.76p ps=5.84u pd=5.84u
xclockna clock latb vss vss sg13_lv_nmos w=2.2u l=0.13u ng=4 as=0.74p ad=0.42p ps=7.12u pd=3.72u
xclocknb clock pd vss vss sg13_lv_nmos w=2.2u l=0.13u ng=4 as=0.74p ad=0.42p ps=7.12u pd=3.72u
xclockpa clockmid latb dvdd dvdd sg13_lv_pmos w=3.32u l=0.13u ng=4 as=1.12p ad=0.64p ps=9.36u pd=4.84u
xclockpb clock pd clockmid dvdd sg13_lv_pmos w=3.32u l=0.13u ng=4 as=1.12p ad=0.64p ps=9.36u pd=4.84u
xch cinp cinn t65 t55 p1e p1eb p2e p2eb c2 c2b c1 c1b clock sh shb shob pd vbn hp hn avdd dvdd vss comparator
xcl cinp cinn t55 t65 p1e p1eb p2e p2eb c2 c2b c1 c1b clock sh shb shob pd vbn lp ln avdd dvdd vss comparator

* held decisions and reference selects
xsdi hn lp p2e p2eb p2 hi li upi upbi dni dnbi zi zbi dvdd vss subdac
xsdq hn lp p1e p1eb p1 hq lq upq upbq dnq dnbq zq zbq dvdd vss subdac

* wire loads
xw1 cinp vss cparasitic c=10f
xw2 cinn vss cparasitic c=10f
.ends stage1
