.subckt llapipe vinip vinin vinqp vinqn refp refn clk pd h1i l1i h2i l2i h3i l3i f0i f1i f2i h1q l1q h2q l2q h3q l3q f0q f1q f2q clkg bias_ok avdd dvdd vss

* clock, phases and bias
xph clk pd bias_ok p1 p1b p2 p2b p1e p1eb p2e p2eb c1 c1b c2 c2b l1 l2 pre preb clkg eq dvdd vss phasegen
xbias pd refn vbn vbcn vbcp vbp vcmi bias_ok avdd dvdd vss bias
xref refp refn pd vcm t45 t50 t55 t65 t70 t75 avdd vss refladder

* pipeline
xs1 vinip vinin vinqp vinqn o1p o1n h1i l1i h1q l1q p1 p1b p2 p2b p1e p1eb p2e p2eb c1 c1b c2 c2b l1 l2 pre preb eq pd vbn vbcn vbcp vbp vcmi vcm refp refn t55 t65 avdd dvdd vss stage1
xs2 o1p o1n o2p o2n h2i l2i h2q l2q p1 p1b p2 p2b p1e p1eb p2e p2eb c1 c1b c2 c2b l1 l2 pre preb pd vbn vbcn vbcp vbp vcmi vcm refp refn t55 t65 avdd dvdd vss stage2
xs3 o2p o2n o3p o3n h3i l3i h3q l3q p1 p1b p2 p2b p1e p1eb p2e p2eb c1 c1b c2 c2b l1 l2 pre preb pd vbn vbcn vbcp vbp vcmi vcm refp refn t55 t65 avdd dvdd vss stage3
xfl o3p o3n f0i f1i f2i f0q f1q f2q p1e p1eb p2e p2eb c1 c1b c2 c2b l1 l2 pd vbn vcm t50 t70 avdd dvdd vss flash

* wire loads of the shared phase and bias nets
xw1 p1 vss cparasitic c=60f
xw2 p2 vss cparasitic c=60f
xw3 p1e vss cparasitic c=60f
xw4 p2e vss cparasitic c=60f
xw5 p1b vss cparasitic c=60f
xw6 p2b vss cparasitic c=60f
xw7 p1eb vss cparasitic c=60f
xw8 p2eb vss cparasitic c=60f
xw9 vcmi vss cparasitic c=30f
xw10 vbn vss cparasitic c=30f
.ends llapipe
