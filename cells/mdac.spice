.subckt mdac vinp vinn sump sumn outp outn vcmi vcm refp refn ps psb pse pa pab up upb dn dnb z zb avdd vss k=1
xsw vinp vinn sump sumn outp outn vcmi vcm refp refn ps psb pse pa pab up upb dn dnb z zb avdd vss tsp tsn bsp bsn bfp bfn mdac_switches k={k}

* sampling and feedback caps, 25 fF a unit
xcsp tsp bsp cap_cmim w={4.05u*sqrt(k)} l={4.05u*sqrt(k)}
xcfp tsp bfp cap_cmim w={4.05u*sqrt(k)} l={4.05u*sqrt(k)}
xcsn tsn bsn cap_cmim w={4.05u*sqrt(k)} l={4.05u*sqrt(k)}
xcfn tsn bfn cap_cmim w={4.05u*sqrt(k)} l={4.05u*sqrt(k)}

* wire loads
xw1 tsp vss cparasitic c={1.5f*k}
xw2 tsn vss cparasitic c={1.5f*k}
xw3 bsp vss cparasitic c={2f*k}
xw4 bsn vss cparasitic c={2f*k}
xw5 bfp vss cparasitic c={1.5f*k}
xw6 bfn vss cparasitic c={1.5f*k}
.ends mdac

.subckt mdac_units vinp vinn sump sumn outp outn vcmi vcm refp refn ps psb pse pa pab up upb dn dnb z zb avdd vss k=4
xsw vinp vinn sump sumn outp outn vcmi vcm refp refn ps psb pse pa pab up upb dn dnb z zb avdd vss tsp tsn bsp bsn bfp bfn mdac_switches k={k}

* each cap as four units of a quarter of its area; the side is 0.6% short so that the extra edge keeps the total
xcsp1 tsp bsp cap_cmim w={2.0125u*sqrt(k)} l={2.0125u*sqrt(k)}
xcsp2 tsp bsp cap_cmim w={2.0125u*sqrt(k)} l={2.0125u*sqrt(k)}
xcsp3 tsp bsp cap_cmim w={2.0125u*sqrt(k)} l={2.0125u*sqrt(k)}
xcsp4 tsp bsp cap_cmim w={2.0125u*sqrt(k)} l={2.0125u*sqrt(k)}
xcfp1 tsp bfp cap_cmim w={2.0125u*sqrt(k)} l={2.0125u*sqrt(k)}
xcfp2 tsp bfp cap_cmim w={2.0125u*sqrt(k)} l={2.0125u*sqrt(k)}
xcfp3 tsp bfp cap_cmim w={2.0125u*sqrt(k)} l={2.0125u*sqrt(k)}
xcfp4 tsp bfp cap_cmim w={2.0125u*sqrt(k)} l={2.0125u*sqrt(k)}
xcsn1 tsn bsn cap_cmim w={2.0125u*sqrt(k)} l={2.0125u*sqrt(k)}
xcsn2 tsn bsn cap_cmim w={2.0125u*sqrt(k)} l={2.0125u*sqrt(k)}
xcsn3 tsn bsn cap_cmim w={2.0125u*sqrt(k)} l={2.0125u*sqrt(k)}
xcsn4 tsn bsn cap_cmim w={2.0125u*sqrt(k)} l={2.0125u*sqrt(k)}
xcfn1 tsn bfn cap_cmim w={2.0125u*sqrt(k)} l={2.0125u*sqrt(k)}
xcfn2 tsn bfn cap_cmim w={2.0125u*sqrt(k)} l={2.0125u*sqrt(k)}
xcfn3 tsn bfn cap_cmim w={2.0125u*sqrt(k)} l={2.0125u*sqrt(k)}
xcfn4 tsn bfn cap_cmim w={2.0125u*sqrt(k)} l={2.0125u*sqrt(k)}
.ends mdac_units

.subckt mdac_switches vinp vinn sump sumn outp outn vcmi vcm refp refn ps psb pse pa pab up upb dn dnb z zb avdd vss tsp tsn bsp bsn bfp bfn k=1
* bottom-plate input switches; nmos l=0.5u conducts 70x more than 0.13u at 0.6 V slow_cold
xn1p bsp ps vinp vss sg13_lv_nmos w={1u*k} l=0.5u ng={k} as={0.34p*k} ad={0.34p*k} ps={2.68u*k} pd={2.68u*k}
xp1p bsp psb vinp avdd sg13_lv_pmos w={2u*k} l=0.13u ng={k} as={0.68p*k} ad={0.68p*k} ps={4.68u*k} pd={4.68u*k}
xn2p bfp ps vinp vss sg13_lv_nmos w={1u*k} l=0.5u ng={k} as={0.34p*k} ad={0.34p*k} ps={2.68u*k} pd={2.68u*k}
xp2p bfp psb vinp avdd sg13_lv_pmos w={2u*k} l=0.13u ng={k} as={0.68p*k} ad={0.68p*k} ps={4.68u*k} pd={4.68u*k}
xn1n bsn ps vinn vss sg13_lv_nmos w={1u*k} l=0.5u ng={k} as={0.34p*k} ad={0.34p*k} ps={2.68u*k} pd={2.68u*k}
xp1n bsn psb vinn avdd sg13_lv_pmos w={2u*k} l=0.13u ng={k} as={0.68p*k} ad={0.68p*k} ps={4.68u*k} pd={4.68u*k}
xn2n bfn ps vinn vss sg13_lv_nmos w={1u*k} l=0.5u ng={k} as={0.34p*k} ad={0.34p*k} ps={2.68u*k} pd={2.68u*k}
xp2n bfn psb vinn avdd sg13_lv_pmos w={2u*k} l=0.13u ng={k} as={0.68p*k} ad={0.68p*k} ps={4.68u*k} pd={4.68u*k}

* top plate to vcmi, opens first; nmos alone at vcmi, l=0.5u has the lower threshold at slow_cold
xn3p tsp pse vcmi vss sg13_lv_nmos w={1u*k} l=0.5u ng={k} as={0.34p*k} ad={0.34p*k} ps={2.68u*k} pd={2.68u*k}
xn3n tsn pse vcmi vss sg13_lv_nmos w={1u*k} l=0.5u ng={k} as={0.34p*k} ad={0.34p*k} ps={2.68u*k} pd={2.68u*k}

* top plate to summing node, in the loop; nmos alone at vcmi, l=0.5u for 20x the slow_cold conductance of 0.13u
xn4p tsp pa sump vss sg13_lv_nmos w={2u*k} l=0.5u ng={k} as={0.68p*k} ad={0.68p*k} ps={4.68u*k} pd={4.68u*k}
xn4n tsn pa sumn vss sg13_lv_nmos w={2u*k} l=0.5u ng={k} as={0.68p*k} ad={0.68p*k} ps={4.68u*k} pd={4.68u*k}

* feedback cap bottom plate to output, 0.4..0.8 V swing, in the loop
xn5p bfp pa outp vss sg13_lv_nmos w={2u*k} l=0.5u ng={k} as={0.68p*k} ad={0.68p*k} ps={4.68u*k} pd={4.68u*k}
xp5p bfp pab outp avdd sg13_lv_pmos w={2u*k} l=0.13u ng={k} as={0.68p*k} ad={0.68p*k} ps={4.68u*k} pd={4.68u*k}
xn5n bfn pa outn vss sg13_lv_nmos w={2u*k} l=0.5u ng={k} as={0.68p*k} ad={0.68p*k} ps={4.68u*k} pd={4.68u*k}
xp5n bfn pab outn avdd sg13_lv_pmos w={2u*k} l=0.13u ng={k} as={0.68p*k} ad={0.68p*k} ps={4.68u*k} pd={4.68u*k}

* reference switches: pmos alone passes 0.8 V, nmos alone passes 0.4 V
xp6p bsp upb refp avdd sg13_lv_pmos w={2u*k} l=0.13u ng={k} as={0.68p*k} ad={0.68p*k} ps={4.68u*k} pd={4.68u*k}
xn6p bsp dn refn vss sg13_lv_nmos w={1u*k} l=0.13u ng={k} as={0.34p*k} ad={0.34p*k} ps={2.68u*k} pd={2.68u*k}
xp6n bsn dnb refp avdd sg13_lv_pmos w={2u*k} l=0.13u ng={k} as={0.68p*k} ad={0.68p*k} ps={4.68u*k} pd={4.68u*k}
xn6n bsn up refn vss sg13_lv_nmos w={1u*k} l=0.13u ng={k} as={0.34p*k} ad={0.34p*k} ps={2.68u*k} pd={2.68u*k}
xn7p bsp z vcm vss sg13_lv_nmos w={1u*k} l=0.5u ng={k} as={0.34p*k} ad={0.34p*k} ps={2.68u*k} pd={2.68u*k}
xp7p bsp zb vcm avdd sg13_lv_pmos w={2u*k} l=0.13u ng={k} as={0.68p*k} ad={0.68p*k} ps={4.68u*k} pd={4.68u*k}
xn7n bsn z vcm vss sg13_lv_nmos w={1u*k} l=0.5u ng={k} as={0.34p*k} ad={0.34p*k} ps={2.68u*k} pd={2.68u*k}
xp7n bsn zb vcm avdd sg13_lv_pmos w={2u*k} l=0.13u ng={k} as={0.68p*k} ad={0.68p*k} ps={4.68u*k} pd={4.68u*k}
.ends mdac_switches
