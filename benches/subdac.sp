subdac check: select edges, held decisions, power-down current

.param tedge=0.3n lag=0.1n lead=0.3n

* supplies, one per instance and one for the comparator outputs
vdd_run dvdd_run 0 {vddd}
vdd_up dvdd_up 0 {vddd}
vdd_dn dvdd_dn 0 {vddd}
vdd_z dvdd_z 0 {vddd}
vdd_cmp dvdd_cmp 0 {vddd}

* p2e and p2 of channel i as the generator makes them, 40 ns period
ven en 0 pulse(0 {vddd} 20n {tedge} {tedge} {19.6n-lead} 40n)
vamp amp 0 pulse(0 {vddd} {20n+lag} {tedge} {tedge} {19.6n-lag} 40n)
ven1 en1 0 pwl(0 0 20n 0 {20n+tedge} {vddd} {39.6n-lead} {vddd} {39.6n-lead+tedge} 0)
venb enb 0 pulse({vddd} 0 20n {tedge} {tedge} {19.6n-lead} 40n)
ven1b en1b 0 pwl(0 {vddd} 20n {vddd} {20n+tedge} 0 {39.6n-lead} 0 {39.6n-lead+tedge} {vddd})

* decisions through the comparator's output inverters, and their complements for the latches
* channel i's (up, dn, z, up) arrive 1.5 ns before en rises, and channel q's
* (dn, up, dn, dn) just after amp falls, while the latch is closed
vhn hn 0 pwl(0 {vddd} 18.5n {vddd} 18.6n 0 40.5n 0 40.6n {vddd} 80.5n {vddd} 80.6n 0 98.5n 0 98.6n {vddd} 138.5n {vddd} 138.6n 0 160.5n 0 160.6n {vddd})
vln ln 0 pwl(0 {vddd} 40.5n {vddd} 40.6n 0 80.5n 0 80.6n {vddd} 120.5n {vddd} 120.6n 0 138.5n 0 138.6n {vddd} 160.5n {vddd} 160.6n 0)
xh h hn dvdd_cmp 0 sg13g2_inv_1
xl l ln dvdd_cmp 0 sg13g2_inv_1
xhb hb h dvdd_cmp 0 sg13g2_inv_1
xlb lb l dvdd_cmp 0 sg13g2_inv_1
xone one 0 dvdd_cmp 0 sg13g2_inv_1
xzero zero dvdd_cmp dvdd_cmp 0 sg13g2_inv_1

* running
xrun hb lb en enb amp run_hq run_lq run_up run_upb run_dn run_dnb run_z run_zb dvdd_run 0 subdac

* asleep with each decision held, loaded once and then amp and en low
xup zero one en1 en1b 0 up_hq up_lq up_up up_upb up_dn up_dnb up_z up_zb dvdd_up 0 subdac
xdn one zero en1 en1b 0 dn_hq dn_lq dn_up dn_upb dn_dn dn_dnb dn_z dn_zb dvdd_dn 0 subdac
xz one one en1 en1b 0 z_hq z_lq z_up z_upb z_dn z_dnb z_z z_zb dvdd_z 0 subdac

* reference switch gates of one channel, and the wire to the controller
.subckt selectload hq lq up upb dn dnb z zb
xw1 up 0 cparasitic c=75f
xw2 upb 0 cparasitic c=75f
xw3 dn 0 cparasitic c=75f
xw4 dnb 0 cparasitic c=75f
xw5 z 0 cparasitic c=75f
xw6 zb 0 cparasitic c=75f
xw7 hq 0 cparasitic c=10f
xw8 lq 0 cparasitic c=10f
.ends selectload
xlrun run_hq run_lq run_up run_upb run_dn run_dnb run_z run_zb selectload
xlup up_hq up_lq up_up up_upb up_dn up_dnb up_z up_zb selectload
xldn dn_hq dn_lq dn_up dn_upb dn_dn dn_dnb dn_z dn_zb selectload
xlz z_hq z_lq z_up z_upb z_dn z_dnb z_z z_zb selectload

.tran 0.02n 260n

* select delay after amp, up in the first period, dn in the second, z in the third
.meas tran up_on trig v(amp) val='vddd/2' rise=1 td=19n targ v(run_up) val='vddd/2' rise=1 td=19n
.meas tran upb_on trig v(amp) val='vddd/2' rise=1 td=19n targ v(run_upb) val='vddd/2' fall=1 td=19n
.meas tran up_off trig v(amp) val='vddd/2' fall=1 td=30n targ v(run_up) val='vddd/2' fall=1 td=30n
.meas tran upb_off trig v(amp) val='vddd/2' fall=1 td=30n targ v(run_upb) val='vddd/2' rise=1 td=30n
.meas tran dn_on trig v(amp) val='vddd/2' rise=1 td=59n targ v(run_dn) val='vddd/2' rise=1 td=59n
.meas tran dnb_on trig v(amp) val='vddd/2' rise=1 td=59n targ v(run_dnb) val='vddd/2' fall=1 td=59n
.meas tran dn_off trig v(amp) val='vddd/2' fall=1 td=70n targ v(run_dn) val='vddd/2' fall=1 td=70n
.meas tran dnb_off trig v(amp) val='vddd/2' fall=1 td=70n targ v(run_dnb) val='vddd/2' rise=1 td=70n
.meas tran z_on trig v(amp) val='vddd/2' rise=1 td=99n targ v(run_z) val='vddd/2' rise=1 td=99n
.meas tran zb_on trig v(amp) val='vddd/2' rise=1 td=99n targ v(run_zb) val='vddd/2' fall=1 td=99n
.meas tran z_off trig v(amp) val='vddd/2' fall=1 td=110n targ v(run_z) val='vddd/2' fall=1 td=110n
.meas tran zb_off trig v(amp) val='vddd/2' fall=1 td=110n targ v(run_zb) val='vddd/2' rise=1 td=110n
.meas tran select_on_max_ns param='1e9*max(max(max(max(max(up_on,upb_on),dn_on),dnb_on),z_on),zb_on)'
.meas tran select_off_max_ns param='1e9*max(max(max(max(max(up_off,upb_off),dn_off),dnb_off),z_off),zb_off)'
.meas tran select_off_min_ns param='1e9*min(min(min(min(min(up_off,upb_off),dn_off),dnb_off),z_off),zb_off)'
.meas tran complement_skew_ns param='1e9*max(max(abs(up_on-upb_on),abs(dn_on-dnb_on)),abs(z_on-zb_on))'

* select edges, 10 to 90 percent
.meas tran er_up trig v(run_up) val='0.1*vddd' rise=1 td=19n targ v(run_up) val='0.9*vddd' rise=1 td=19n
.meas tran ef_up trig v(run_up) val='0.9*vddd' fall=1 td=30n targ v(run_up) val='0.1*vddd' fall=1 td=30n
.meas tran ef_upb trig v(run_upb) val='0.9*vddd' fall=1 td=19n targ v(run_upb) val='0.1*vddd' fall=1 td=19n
.meas tran er_upb trig v(run_upb) val='0.1*vddd' rise=1 td=30n targ v(run_upb) val='0.9*vddd' rise=1 td=30n
.meas tran er_z trig v(run_z) val='0.1*vddd' rise=1 td=99n targ v(run_z) val='0.9*vddd' rise=1 td=99n
.meas tran ef_z trig v(run_z) val='0.9*vddd' fall=1 td=110n targ v(run_z) val='0.1*vddd' fall=1 td=110n
.meas tran ef_zb trig v(run_zb) val='0.9*vddd' fall=1 td=99n targ v(run_zb) val='0.1*vddd' fall=1 td=99n
.meas tran er_zb trig v(run_zb) val='0.1*vddd' rise=1 td=110n targ v(run_zb) val='0.9*vddd' rise=1 td=110n
.meas tran select_edge_max_ns param='1e9*max(max(max(max(max(max(max(er_up,ef_up),ef_upb),er_upb),er_z),ef_z),ef_zb),er_zb)'

* held decisions while the other channel's decision is on h and l
.meas tran hold_hq0 pp v(run_hq) from=39.5n to=59.9n
.meas tran hold_lq0 pp v(run_lq) from=39.5n to=59.9n
.meas tran hold_hq1 pp v(run_hq) from=79.5n to=99.9n
.meas tran hold_lq1 pp v(run_lq) from=79.5n to=99.9n
.meas tran hold_hq2 pp v(run_hq) from=119.5n to=139.9n
.meas tran hold_lq2 pp v(run_lq) from=119.5n to=139.9n
.meas tran hold_hq3 pp v(run_hq) from=159.5n to=179.9n
.meas tran hold_lq3 pp v(run_lq) from=159.5n to=179.9n
.meas tran hold_swing_mv param='1e3*max(max(max(max(max(max(max(hold_hq0,hold_lq0),hold_hq1),hold_lq1),hold_hq2),hold_lq2),hold_hq3),hold_lq3)'
.meas tran held0 find v(run_hq) at=50n
.meas tran held1 find v(run_lq) at=90n
.meas tran held2 find v(run_lq) at=130n
.meas tran held3 find v(run_hq) at=170n
.meas tran held_error_mv param='1e3*max(max(max(vddd-held0,vddd-held1),held2),vddd-held3)'

* unselected nets while amp is high, the largest excursion from the rail
.meas tran idle_dn0 max v(run_dn) from=19n to=41n
.meas tran idle_z0 max v(run_z) from=19n to=41n
.meas tran idle_dnb0 min v(run_dnb) from=19n to=41n
.meas tran idle_zb0 min v(run_zb) from=19n to=41n
.meas tran idle_up1 max v(run_up) from=59n to=81n
.meas tran idle_z1 max v(run_z) from=59n to=81n
.meas tran idle_upb1 min v(run_upb) from=59n to=81n
.meas tran idle_zb1 min v(run_zb) from=59n to=81n
.meas tran idle_up2 max v(run_up) from=99n to=121n
.meas tran idle_dn2 max v(run_dn) from=99n to=121n
.meas tran idle_upb2 min v(run_upb) from=99n to=121n
.meas tran idle_dnb2 min v(run_dnb) from=99n to=121n
.meas tran idle_dn3 max v(run_dn) from=139n to=161n
.meas tran idle_z3 max v(run_z) from=139n to=161n
.meas tran idle_dnb3 min v(run_dnb) from=139n to=161n
.meas tran idle_zb3 min v(run_zb) from=139n to=161n
.meas tran idle_high_mv param='1e3*max(max(max(max(max(max(max(idle_dn0,idle_z0),idle_up1),idle_z1),idle_up2),idle_dn2),idle_dn3),idle_z3)'
.meas tran idle_low_mv param='1e3*(vddd-min(min(min(min(min(min(min(idle_dnb0,idle_zb0),idle_upb1),idle_zb1),idle_upb2),idle_dnb2),idle_dnb3),idle_zb3))'

* power-down current with each decision held
.meas tran iup avg i(vdd_up) from=160n to=260n
.meas tran idn avg i(vdd_dn) from=160n to=260n
.meas tran iz avg i(vdd_z) from=160n to=260n
.meas tran idd_pd_up_na param='-iup*1e9'
.meas tran idd_pd_dn_na param='-idn*1e9'
.meas tran idd_pd_z_na param='-iz*1e9'
.meas tran idd_pd_max_na param='-1e9*min(min(iup,idn),iz)'

.end
