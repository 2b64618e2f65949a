.subckt stage1_bench vinip vinin vinqp vinqn refp refn clk pd o1p o1n p1e p2e avdd dvdd vss

* stage 1 with stage 2 as its load, real phases, bias and references
xph clk pd bias_ok p1 p1b p2 p2b p1e p1eb p2e p2eb c1 c1b c2 c2b l1 l2 pre preb clkg eq dvdd vss phasegen
xbias pd refn vbn vbcn vbcp vbp vcmi bias_ok avdd dvdd vss bias
xref refp refn pd vcm t45 t50 t55 t65 t70 t75 avdd vss refladder
xs1 vinip vinin vinqp vinqn o1p o1n h1i l1i h1q l1q p1 p1b p2 p2b p1e p1eb p2e p2eb c1 c1b c2 c2b l1 l2 pre preb eq pd vbn vbcn vbcp vbp vcmi vcm refp refn t55 t65 avdd dvdd vss stage1
xs2 o1p o1n o2p o2n h2i l2i h2q l2q p1 p1b p2 p2b p1e p1eb p2e p2eb c1 c1b c2 c2b l1 l2 pre preb pd vbn vbcn vbcp vbp vcmi vcm refp refn t55 t65 avdd dvdd vss stage2
.ends stage1_bench
