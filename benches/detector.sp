supply detectors of the bias cell: falling and rising trip of each supply at the pin

* supplies ramp in 1 us with pd high, pd falls at 1.5 us
* avdd then goes from 1.15 V down to 0.9 V and back at 10 mV/us (4 to 54 us), dvdd the same (56 to 106 us)
* the comparator's delay of about 0.1 us costs 1 mV of trip at this rate
vavdd avdd 0 pwl(0 0 100n 0 1.1u {vdd} 3.5u {vdd} 4u 1.15 29u 0.9 54u 1.15 54.5u {vdd})
vdvdd dvdd 0 pwl(0 0 100n 0 1.1u {vddd} 55.5u {vddd} 56u 1.15 81u 0.9 106u 1.15 106.5u {vddd})
vpd pds 0 pwl(0 0 100n 0 1.1u {vddd} 1.5u {vddd} 1.5005u 0)
rpd pds pd 100

* references through their source impedance, with the ladder and its decoupling
vrefp refps 0 {vrefp}
vrefn refns 0 {vrefn}
rrefp refps refp 50
rrefn refns refn 50
xref refp refn pd vcm t45 t50 t55 t65 t70 t75 avdd 0 refladder

xbias pd refn vbn vbcn vbcp vbp vcmi bias_ok avdd dvdd 0 bias
xok bias_ok 0 cparasitic c=5f

* bias loads, three stage amplifiers and nine comparator tails
xota1 vcmi vcmi yp1 yn1 vbp vbn vbcn vbcp avdd 0 ota k=4
ryp1 yp1 vcm 5k
ryn1 yn1 vcm 5k
xota2 vcmi vcmi yp2 yn2 vbp vbn vbcn vbcp avdd 0 ota k=2
ryp2 yp2 vcm 10k
ryn2 yn2 vcm 10k
xota3 vcmi vcmi yp3 yn3 vbp vbn vbcn vbcp avdd 0 ota
ryp3 yp3 vcm 20k
ryn3 yn3 vcm 20k
xpre vcm vbn 0 0 sg13_lv_nmos w=16u l=0.5u ng=4 m=9 as=4.24p ad=4.24p ps=26.12u pd=26.12u
xwvcmi vcmi 0 cparasitic c=0.4p
xwvbn vbn 0 cparasitic c=30f

.control
save v(avdd) v(dvdd) v(xbias.aok) v(xbias.dok) v(bias_ok)
tran 5n 107u 0 20n

* outputs cross half of dvdd, read against the supply at the pin
let aside = v(xbias.aok)-v(dvdd)/2
let dside = v(xbias.dok)-v(dvdd)/2
meas tran tafall when aside=0 fall=1 from=3.5u to=29u
meas tran tarise when aside=0 rise=1 from=29u to=55u
meas tran tdfall when dside=0 fall=1 from=55.5u to=81u
meas tran tdrise when dside=0 rise=1 from=81u to=107u
meas tran avdd_fall_v find v(avdd) at=tafall
meas tran avdd_rise_v find v(avdd) at=tarise
meas tran dvdd_fall_v find v(dvdd) at=tdfall
meas tran dvdd_rise_v find v(dvdd) at=tdrise

* bias_ok must stay low while either supply is below its trip
let a1 = tafall+100n
let a2 = tarise-100n
let d1 = tdfall+100n
let d2 = tdrise-100n
meas tran ok_low_a max v(bias_ok) from=$&a1 to=$&a2
meas tran ok_low_d max v(bias_ok) from=$&d1 to=$&d2

* summary over both supplies
let fall_max = max(avdd_fall_v, dvdd_fall_v)
let fall_min = min(avdd_fall_v, dvdd_fall_v)
let rise_max = max(avdd_rise_v, dvdd_rise_v)
let hyst_a = (avdd_rise_v-avdd_fall_v)*1e3
let hyst_d = (dvdd_rise_v-dvdd_fall_v)*1e3
let hyst_min = min(hyst_a, hyst_d)
let hyst_max = max(hyst_a, hyst_d)
let ok_low = max(ok_low_a, ok_low_d)
echo "fall_max_v = $&fall_max"
echo "fall_min_v = $&fall_min"
echo "rise_max_v = $&rise_max"
echo "avdd_hysteresis_mv = $&hyst_a"
echo "dvdd_hysteresis_mv = $&hyst_d"
echo "hysteresis_mv = $&hyst_min"
echo "hysteresis_max_mv = $&hyst_max"
echo "bias_ok_tripped_v = $&ok_low"
.endc
.end
