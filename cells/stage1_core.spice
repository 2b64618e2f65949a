.subckt stage1_core vinip vinin vinqp vinqn outp outn upi upbi dni dnbi zi zbi upq upbq dnq dnbq zq zbq p1 p1b p2 p2b p1e p2e eq pre preb pd vbn vbcn vbcp vbp vcmi vcm refp refn avdd vss

* channel i, 4 units
xmi vinip vinin sump sumn outp outn vcmi vcm refp refn p1 p1b p1e p2 p2b upi upbi dni dnbi zi zbi avdd vss mdac_units k=4

* channel q, 4 units
xmq vinqp vinqn sump sumn outp outn vcmi vcm refp refn p2 p2b p2e p1 p1b upq upbq dnq dnbq zq zbq avdd vss mdac_units k=4

* shared amplifier, 4 units
xota sumn sump outp outn vcmfb vbn vbcn vbcp avdd vss ota k=4
xcmfb outp outn vcmfb vcm vbp p1 p1b p2 p2b pre preb pd avdd vss cmfb

* summing nodes held at vcmi with the outputs, so the amplifier sits at its bias point
xsump sump pre sumpp vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ long, conducts at vcmi at slow_cold
xsump1 sumpp p1 vcmi vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ as xsump
xsump2 sumpp p2 vcmi vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ as xsump
xsumn sumn pre sumnp vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ as xsump
xsumn1 sumnp p1 vcmi vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ as xsump
xsumn2 sumnp p2 vcmi vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ as xsump

* summing nodes shorted between the phases, so that a clipped residue leaves no charge on the amplifier input
xeq sump eq sumn vss sg13_lv_nmos w=8u l=0.5u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u

.ends stage1_core
