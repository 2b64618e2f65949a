.subckt cmfb outp outn vcmfb vcm vbp p1 p1b p2 p2b pre preb pd avdd vss

* sense
xcsp outp vcmfb cap_cmim w=3.6u l=3.6u   $ 20 fF, small beside the refresh caps
xcsn outn vcmfb cap_cmim w=3.6u l=3.6u   $ as its pair

* refresh set a, refreshed in p1 and connected in p2
xcap aop actl cap_cmim w=6.3u l=6.3u   $ 60 fF, a start-up error shrinks by a quarter every phase against the stage-1 gates
xcan aon actl cap_cmim w=6.3u l=6.3u   $ as its pair
xraopn aop p1 vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum switch, 40 fF settles in a few ns
xraopp aop p1b vcm avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ minimum switch
xraonn aon p1 vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum switch
xraonp aon p1b vcm avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ minimum switch
xracn actl p1 vbp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum switch
xracp actl p1b vbp avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ minimum switch
xkaopn aop p2 outp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum switch
xkaopp aop p2b outp avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ minimum switch
xkaonn aon p2 outn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum switch
xkaonp aon p2b outn avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ minimum switch
xkacn actl p2 vcmfb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum switch
xkacp actl p2b vcmfb avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ minimum switch
xsaopn aop pre vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum switch
xsaopp aop preb vcm avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ minimum switch
xsaonn aon pre vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum switch
xsaonp aon preb vcm avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ minimum switch
xsacn actl pre vbp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum switch
xsacp actl preb vbp avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ minimum switch

* refresh set b, refreshed in p2 and connected in p1
xcbp bop bctl cap_cmim w=6.3u l=6.3u   $ 60 fF, a start-up error shrinks by a quarter every phase against the stage-1 gates
xcbn bon bctl cap_cmim w=6.3u l=6.3u   $ as its pair
xrbopn bop p2 vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum switch, 40 fF settles in a few ns
xrbopp bop p2b vcm avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ minimum switch
xrbonn bon p2 vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum switch
xrbonp bon p2b vcm avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ minimum switch
xrbcn bctl p2 vbp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum switch
xrbcp bctl p2b vbp avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ minimum switch
xkbopn bop p1 outp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum switch
xkbopp bop p1b outp avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ minimum switch
xkbonn bon p1 outn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum switch
xkbonp bon p1b outn avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ minimum switch
xkbcn bctl p1 vcmfb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum switch
xkbcp bctl p1b vcmfb avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ minimum switch
xsbopn bop pre vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum switch
xsbopp bop preb vcm avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ minimum switch
xsbonn bon pre vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum switch
xsbonp bon preb vcm avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ minimum switch
xsbcn bctl pre vbp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum switch
xsbcp bctl preb vbp avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ minimum switch

* preset
* the outputs are held at vcm only while the phases run, so they never pull vcm while the bias starts
xsopn outp pre outpp vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ long, conducts near vcm at slow_cold
xsop1 outpp p1 vcm vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ as xsopn
xsop2 outpp p2 vcm vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ as xsopn
xsonn outn pre outnp vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ as xsopn
xson1 outnp p1 vcm vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ as xsopn
xson2 outnp p2 vcm vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ as xsopn
xscn vcmfb pre vbp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum switch
xscp vcmfb preb vbp avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ minimum switch

* power-down
xpdinv pdb pd avdd vss sg13g2_inv_1
xpdup vcmfb pdb avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ turns the loads off
.ends
