start-up of the bias from power-down release, with the tails, cascodes and preamplifier mirrors it feeds

* supplies ramp in 1 us with pd high, pd falls at 2 us
* then each supply dips to 0.8 V and back, one after the other, for the detector trips
vavdd avdd 0 pwl(0 0 100n 0 1.1u {vdd} 3.6u {vdd} 4.6u 0.8 5.6u {vdd})
vdvdd dvdd 0 pwl(0 0 100n 0 1.1u {vddd} 5.8u {vddd} 6.8u 0.8 7.8u {vddd})
vrefn refn 0 {vrefn}
vpd pds 0 pwl(0 0 100n 0 1.1u {vddd} 2u {vddd} 2.0005u 0)
rpd pds pd 100
vvcm vcms 0 {vcm}
rvcm vcms vcm 50

* bias, supply currents measured apart
vmeas avdd avddb 0
vmeasd dvdd dvddb 0
xbias pd refn vbn vbcn vbcp vbp vcmi bias_ok avddb dvddb 0 bias
xok bias_ok 0 cparasitic c=5f

* the three stages' amplifiers, outputs held near vcm
xota1 vcmi vcmi yp1 yn1 vbp vbn vbcn vbcp avdd 0 ota k=4
ryp1 yp1 vcm 5k
ryn1 yn1 vcm 5k
xota2 vcmi vcmi yp2 yn2 vbp vbn vbcn vbcp avdd 0 ota k=2
ryp2 yp2 vcm 10k
ryn2 yn2 vcm 10k
xota3 vcmi vcmi yp3 yn3 vbp vbn vbcn vbcp avdd 0 ota
ryp3 yp3 vcm 20k
ryn3 yn3 vcm 20k

* preamplifier tails of nine comparators, four 10 uA tails each
xpre1 vcm vbn 0 0 sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=4.24p ps=26.12u pd=26.12u
xpre2 vcm vbn 0 0 sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=4.24p ps=26.12u pd=26.12u
xpre3 vcm vbn 0 0 sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=4.24p ps=26.12u pd=26.12u
xpre4 vcm vbn 0 0 sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=4.24p ps=26.12u pd=26.12u
xpre5 vcm vbn 0 0 sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=4.24p ps=26.12u pd=26.12u
xpre6 vcm vbn 0 0 sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=4.24p ps=26.12u pd=26.12u
xpre7 vcm vbn 0 0 sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=4.24p ps=26.12u pd=26.12u
xpre8 vcm vbn 0 0 sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=4.24p ps=26.12u pd=26.12u
xpre9 vcm vbn 0 0 sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=4.24p ps=26.12u pd=26.12u

* vcmi load, sampling top plates
xcvcmi vcmi 0 cparasitic c=0.4p

* copy of the reference device, drain near its own gate voltage
xsense sd vbn 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vsense sdd sd 0
vsd sdd 0 0.35

.control
save v(avdd) v(dvdd) v(pd) v(bias_ok) v(xbias.aok) v(xbias.dok) i(vsense) i(vmeas) i(vmeasd) i(vavdd) v(vbn) v(vbp) v(vcmi) v(vbcn) v(vbcp)
tran 1n 7.8u 0 2n
let isense = i(vsense)
let icell = i(vmeas)
meas tran ifinal avg isense from=3.3u to=3.5u
meas tran icellf avg icell from=3.3u to=3.5u
meas tran idd_sleep avg i(vavdd) from=1.8u to=1.95u
meas tran icell_sleep avg i(vmeas) from=1.8u to=1.95u
meas tran iddd_sleep avg i(vmeasd) from=1.8u to=1.95u
meas tran ok_pd max v(bias_ok) from=1.2u to=1.99u
meas tran vdh find v(dvdd) at=3u
let half = vdh/2
meas tran tpd when v(pd)=half fall=1
let err = abs(isense-ifinal)/ifinal
meas tran tsettle when err=0.02 cross=last from=2u to=3.5u
meas tran tok when v(bias_ok)=half rise=1 td=2u
meas tran iok find isense at=tok
let okfrac = iok/ifinal
let start = (tsettle-tpd)/1e-6
let okt = (tok-tpd)/1e-6
let ib = ifinal/1e-6
let icl = icellf/1e-6
let isl = -idd_sleep/1e-9
let isld = iddd_sleep/1e-9
let islb = icell_sleep/1e-9
echo "start_us = $&start"
echo "bias_ok_us = $&okt"
echo "bias_ok_fraction = $&okfrac"
echo "i_bias_ua = $&ib"
echo "i_cell_ua = $&icl"
echo "sleep_avdd_na = $&isl"
echo "sleep_bias_avdd_na = $&islb"
echo "sleep_bias_dvdd_na = $&isld"
echo "bias_ok_pd_v = $&ok_pd"

* detector trips
let aside = v(xbias.aok)-v(dvdd)/2
let dside = v(xbias.dok)-v(dvdd)/2
let okside = v(bias_ok)-v(dvdd)/2
meas tran tafall when aside=0 fall=1 from=3.6u to=4.6u
meas tran tarise when aside=0 rise=1 from=4.6u to=5.6u
meas tran tdfall when dside=0 fall=1 from=5.8u to=6.8u
meas tran tdrise when dside=0 rise=1 from=6.8u to=7.8u
meas tran okafall when okside=0 fall=1 from=3.6u to=4.6u
meas tran okdfall when okside=0 fall=1 from=5.8u to=6.8u
meas tran avdd_trip_fall_v find v(avdd) at=tafall
meas tran avdd_trip_rise_v find v(avdd) at=tarise
meas tran dvdd_trip_fall_v find v(dvdd) at=tdfall
meas tran dvdd_trip_rise_v find v(dvdd) at=tdrise
meas tran bias_ok_avdd_v find v(avdd) at=okafall
meas tran bias_ok_dvdd_v find v(dvdd) at=okdfall
echo "avdd_trip_v = $&avdd_trip_fall_v"
echo "avdd_trip_rise_v = $&avdd_trip_rise_v"
echo "dvdd_trip_v = $&dvdd_trip_fall_v"
echo "dvdd_trip_rise_v = $&dvdd_trip_rise_v"
echo "bias_ok_off_avdd_v = $&bias_ok_avdd_v"
echo "bias_ok_off_dvdd_v = $&bias_ok_dvdd_v"
.endc
.end
