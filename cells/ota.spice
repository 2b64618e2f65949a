.subckt ota inp inn outp outn vcmfb vbn vbcn vbcp avdd vss k=1
xt tail vbn vss vss sg13_lv_nmos w={24u*k} l=0.5u ng={6*k} as={5.16p*k} ad={5.16p*k} ps={30.58u*k} pd={30.58u*k}   $ 50 uA, fingers match the 4u reference
xinp drn inp tail vss sg13_lv_nmos w={12u*k} l=0.5u ng={3*k} as={2.88p*k} ad={2.88p*k} ps={17.44u*k} pd={17.44u*k}   $ short and narrow for low input capacitance
xinn drp inn tail vss sg13_lv_nmos w={12u*k} l=0.5u ng={3*k} as={2.88p*k} ad={2.88p*k} ps={17.44u*k} pd={17.44u*k}   $ as xinp
xcn outn vbcn drn vss sg13_lv_nmos w={36u*k} l=1u ng={3*k} as={8.64p*k} ad={8.64p*k} ps={49.44u*k} pd={49.44u*k}   $ long for output resistance
xcp outp vbcn drp vss sg13_lv_nmos w={36u*k} l=1u ng={3*k} as={8.64p*k} ad={8.64p*k} ps={49.44u*k} pd={49.44u*k}   $ as xcn
xpcn outn vbcp srn avdd sg13_lv_pmos w={24u*k} l=0.3u ng={3*k} as={5.76p*k} ad={5.76p*k} ps={33.44u*k} pd={33.44u*k}   $ wide for low saturation voltage
xpcp outp vbcp srp avdd sg13_lv_pmos w={24u*k} l=0.3u ng={3*k} as={5.76p*k} ad={5.76p*k} ps={33.44u*k} pd={33.44u*k}   $ as xpcn
xpsn srn vcmfb avdd avdd sg13_lv_pmos w={18u*k} l=0.3u ng={3*k} as={4.32p*k} ad={4.32p*k} ps={25.44u*k} pd={25.44u*k}   $ short to keep the cmfb gate load small
xpsp srp vcmfb avdd avdd sg13_lv_pmos w={18u*k} l=0.3u ng={3*k} as={4.32p*k} ad={4.32p*k} ps={25.44u*k} pd={25.44u*k}   $ as xpsn
.ends
