.subckt gain_match_bench vinip vinin vinqp vinqn refp refn clk pd o1p o1n p1e p2e h1i l1i h1q l1q avdd dvdd vss

* stage 1 with the sampling networks of stage 2 as its load, real phases, bias and references
xph clk pd bias_ok p1 p1b p2 p2b p1e p1eb p2e p2eb c1 c1b c2 c2b l1 l2 pre preb clkg eq dvdd vss phasegen
xbias pd refn vbn vbcn vbcp vbp vcmi bias_ok avdd dvdd vss bias
xref refp refn pd vcm t45 t50 t55 t65 t70 t75 avdd vss refladder
xs1 vinip vinin vinqp vinqn o1p o1n h1i l1i h1q l1q p1 p1b p2 p2b p1e p1eb p2e p2eb c1 c1b c2 c2b l1 l2 pre preb eq pd vbn vbcn vbcp vbp vcmi vcm refp refn t55 t65 avdd dvdd vss stage1
xs2 o1p o1n p1 p1b p2 p2b p1e p1eb p2e p2eb pre vcmi vcm refp refn avdd dvdd vss stage2_load
.ends gain_match_bench

* Stage 2 as stage 1 sees it: while stage 1 amplifies, its output meets only the sampling switches and
* capacitors of stage 2's mdacs and comparators, so those are kept and the amplifier, cmfb, latches and
* subdacs are left out. The stage-1 residues moved by at most 0.09 mV against the whole stage 2.
.subckt stage2_load vinp vinn p1 p1b p2 p2b p1e p1eb p2e p2eb pre vcmi vcm refp refn avdd dvdd vss

* both channels' mdacs as in stage 2, each with the middle decision in its amplification phase
xmi vinp vinn sump sumn outp outn vcmi vcm refp refn p2 p2b p2e p1 p1b vss dvdd vss dvdd p1 p1b avdd vss mdac k=2
xmq vinp vinn sump sumn outp outn vcmi vcm refp refn p1 p1b p1e p2 p2b vss dvdd vss dvdd p2 p2b avdd vss mdac k=2

* amplifier: 0.5 mS a side into 100 fF, a dc gain of 1000 a side, output common mode at vcm
gop outp vcm sump sumn 0.5m
gon outn vcm sumn sump 0.5m
rop outp vcm 2meg
ron outn vcm 2meg
cop outp vss 100f
con outn vss 100f

* summing nodes held at vcmi during the preset, as in stage 2
xsump sump pre sumpp vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsump1 sumpp p1 vcmi vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsump2 sumpp p2 vcmi vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsumn sumn pre sumnp vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsumn1 sumnp p1 vcmi vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsumn2 sumnp p2 vcmi vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xw1 sump vss cparasitic c=6f
xw2 sumn vss cparasitic c=6f

* sampling front ends of the two comparators, one a channel each
xfh vinp vinn p2e p2eb p1e p1eb fhap fhan fhbp fhbn avdd vss comparator_sampler
xfl vinp vinn p2e p2eb p1e p1eb flap flan flbp flbn avdd vss comparator_sampler
.ends stage2_load
