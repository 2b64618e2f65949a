model: each stage's network at dc and ac, and its amplifier noise

.param servo=3 cmservo=1 lim=0.1

* starting point
* The bench first solves the operating point alone, from this corner's solution without mismatch or
* from the guesses in guesses/model.spice, and writes it here as nodesets, so that each analysis below
* converges in a few iterations.
.include $RUNDIR/nodeset.spice

* supplies, references, bias
* Each stage has its own copy of the bias cell. With one shared copy, Newton failed at slow_cold under
* mismatch even though each stage alone converged; apart, the three networks converge as each does.
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddd}
vpd pd 0 0
vrefps refps 0 {vrefp}
vrefns refns 0 {vrefn}
rrefp refps refp 50
rrefn refns refn 50
xladder refp refn pd vcm t45 t50 t55 t65 t70 t75 avdd 0 refladder
xbias1 pd refn vbn1 vbcn1 vbcp1 vbp1 vcmi1 bias_ok1 avdd dvdd 0 bias
xbias2 pd refn vbn2 vbcn2 vbcp2 vbp2 vcmi2 bias_ok2 avdd dvdd 0 bias
xbias3 pd refn vbn3 vbcn3 vbcp3 vbp3 vcmi3 bias_ok3 avdd dvdd 0 bias

* phases: si and ai while channel i samples and amplifies, swapped through vswap for channel q
vswap swap 0 0
bsi si 0 v={vddd}*v(swap)
bsib sib 0 v={vddd}*(1-v(swap))
bai ai 0 v={vddd}*(1-v(swap))
baib aib 0 v={vddd}*v(swap)
vpre pre 0 0
vpreb preb 0 {vddd}
vhi hi 0 {vddd}
vlo lo 0 0

* dc servos
* Sum nodes and output common mode reach their working point through 1e9 H, open at the test
* frequency. The differential servo holds each output near vtarget, so the summing node shows the
* amplifier's own input for that output, offset included. Its gain is low on purpose, because the
* output is measured rather than assumed and a stiff servo stops the operating point converging, and
* its swing is held to lim, so that no operating point has the summing nodes near a rail.
vtarget target 0 0

* stage 1, extracted core, up selected on the amplifying channel
xs1 vcm vcm vcm vcm o1p o1n ai aib lo hi lo hi si sib lo hi lo hi si sib ai aib si ai lo pre preb pd vbn1 vbcn1 vbcp1 vbp1 vcmi1 vcm r1p r1n avdd 0 stage1_core
va1p r1p refp dc 0 ac 0
va1n r1n refn dc 0 ac 0 180
ia1p 0 o1p dc 0 ac 0
ia1n 0 o1n dc 0 ac 0 180
x1lp o1p 0 cap_cmim w=14.6u l=14.6u
x1ln o1n 0 cap_cmim w=14.6u l=14.6u
b1sp d1p 0 v=v(vcmi1)+0.5*lim*tanh(servo*(v(o1p)-v(o1n)-v(target))/lim)
b1sn d1n 0 v=v(vcmi1)-0.5*lim*tanh(servo*(v(o1p)-v(o1n)-v(target))/lim)
b1cm d1c 0 v=v(vbp1)+lim*tanh(cmservo*(0.5*(v(o1p)+v(o1n))-v(vcm))/lim)
l1sp xs1.sump d1p 1e9
l1sn xs1.sumn d1n 1e9
l1cm xs1.vcmfb d1c 1e9

* stage 2, as in its cell
x2mi vcm vcm s2p s2n o2p o2n vcmi2 vcm r2p r2n si sib si ai aib ai aib lo hi lo hi avdd 0 mdac k=2
x2mq vcm vcm s2p s2n o2p o2n vcmi2 vcm r2p r2n ai aib ai si sib si sib lo hi lo hi avdd 0 mdac k=2
x2ota s2n s2p o2p o2n c2 vbn2 vbcn2 vbcp2 avdd 0 ota k=2
x2cmfb o2p o2n c2 vcm vbp2 si sib ai aib pre preb pd avdd 0 cmfb
x2wsp s2p 0 cparasitic c=6f
x2wsn s2n 0 cparasitic c=6f
x2wop o2p 0 cparasitic c=30f
x2won o2n 0 cparasitic c=30f
va2p r2p refp dc 0 ac 0
va2n r2n refn dc 0 ac 0 180
ia2p 0 o2p dc 0 ac 0
ia2n 0 o2n dc 0 ac 0 180
x2lp o2p 0 cap_cmim w=10.6u l=10.6u
x2ln o2n 0 cap_cmim w=10.6u l=10.6u
b2sp d2p 0 v=v(vcmi2)+0.5*lim*tanh(servo*(v(o2p)-v(o2n)-v(target))/lim)
b2sn d2n 0 v=v(vcmi2)-0.5*lim*tanh(servo*(v(o2p)-v(o2n)-v(target))/lim)
b2cm d2c 0 v=v(vbp2)+lim*tanh(cmservo*(0.5*(v(o2p)+v(o2n))-v(vcm))/lim)
l2sp s2p d2p 1e9
l2sn s2n d2n 1e9
l2cm c2 d2c 1e9

* stage 3, as in its cell
x3mi vcm vcm s3p s3n o3p o3n vcmi3 vcm r3p r3n si sib si ai aib ai aib lo hi lo hi avdd 0 mdac
x3mq vcm vcm s3p s3n o3p o3n vcmi3 vcm r3p r3n ai aib ai si sib si sib lo hi lo hi avdd 0 mdac
x3ota s3n s3p o3p o3n c3 vbn3 vbcn3 vbcp3 avdd 0 ota
x3cmfb o3p o3n c3 vcm vbp3 si sib ai aib pre preb pd avdd 0 cmfb
x3wsp s3p 0 cparasitic c=4f
x3wsn s3n 0 cparasitic c=4f
x3wop o3p 0 cparasitic c=20f
x3won o3n 0 cparasitic c=20f
va3p r3p refp dc 0 ac 0
va3n r3n refn dc 0 ac 0 180
ia3p 0 o3p dc 0 ac 0
ia3n 0 o3n dc 0 ac 0 180
x3lp o3p 0 cap_cmim w=6.6u l=6.6u
x3ln o3n 0 cap_cmim w=6.6u l=6.6u
b3sp d3p 0 v=v(vcmi3)+0.5*lim*tanh(servo*(v(o3p)-v(o3n)-v(target))/lim)
b3sn d3n 0 v=v(vcmi3)-0.5*lim*tanh(servo*(v(o3p)-v(o3n)-v(target))/lim)
b3cm d3c 0 v=v(vbp3)+lim*tanh(cmservo*(0.5*(v(o3p)+v(o3n))-v(vcm))/lim)
l3sp s3p d3p 1e9
l3sn s3n d3n 1e9
l3cm c3 d3c 1e9

.control
set wr_singlescale
set wr_vecnames
option numdgt=9 itl1=1000

* channel i amplifies
save v(r1p) v(r1n) v(xs1.sump) v(xs1.sumn) v(o1p) v(o1n) i(va1p) v(r2p) v(r2n) v(s2p) v(s2n) v(o2p) v(o2n) i(va2p) v(r3p) v(r3n) v(s3p) v(s3n) v(o3p) v(o3n) i(va3p)
alter @va1p[acmag]=1
alter @va1n[acmag]=1
alter @va2p[acmag]=1
alter @va2n[acmag]=1
alter @va3p[acmag]=1
alter @va3n[acmag]=1
ac lin 1 10k 10k
wrdata $RUNDIR/dac_i.dat v(r1p,r1n) v(xs1.sump,xs1.sumn) v(o1p,o1n) i(va1p) v(r2p,r2n) v(s2p,s2n) v(o2p,o2n) i(va2p) v(r3p,r3n) v(s3p,s3n) v(o3p,o3n) i(va3p)
save onoise_spectrum inoise_spectrum onoise_total inoise_total
noise v(o1p,o1n) va1p dec 10 1e4 1e10
print onoise_total > $RUNDIR/noise1.txt
noise v(o2p,o2n) va2p dec 10 1e4 1e10
print onoise_total > $RUNDIR/noise2.txt
noise v(o3p,o3n) va3p dec 10 1e4 1e10
print onoise_total > $RUNDIR/noise3.txt
alter @va1p[acmag]=0
alter @va1n[acmag]=0
alter @va2p[acmag]=0
alter @va2n[acmag]=0
alter @va3p[acmag]=0
alter @va3n[acmag]=0
save v(xs1.sump) v(xs1.sumn) v(o1p) v(o1n) v(s2p) v(s2n) v(o2p) v(o2n) v(s3p) v(s3n) v(o3p) v(o3n)
alter @ia1p[acmag]=1u
alter @ia1n[acmag]=1u
alter @ia2p[acmag]=1u
alter @ia2n[acmag]=1u
alter @ia3p[acmag]=1u
alter @ia3n[acmag]=1u
ac lin 1 10k 10k
wrdata $RUNDIR/out_i.dat v(xs1.sump,xs1.sumn) v(o1p,o1n) v(s2p,s2n) v(o2p,o2n) v(s3p,s3n) v(o3p,o3n)
save v(refp) v(refn) v(o1p) v(o1n) v(xs1.sump) v(xs1.sumn) v(o2p) v(o2n) v(s2p) v(s2n) v(o3p) v(o3n) v(s3p) v(s3n)
dc vtarget 0 -0.45 -0.05
wrdata $RUNDIR/ota_low.dat v(refp,refn) v(o1p,o1n) v(xs1.sump,xs1.sumn) v(o2p,o2n) v(s2p,s2n) v(o3p,o3n) v(s3p,s3n)
dc vtarget 0 0.45 0.05
wrdata $RUNDIR/ota_high.dat v(refp,refn) v(o1p,o1n) v(xs1.sump,xs1.sumn) v(o2p,o2n) v(s2p,s2n) v(o3p,o3n) v(s3p,s3n)

* channel q amplifies
save v(xs1.sump) v(xs1.sumn) v(o1p) v(o1n) v(s2p) v(s2n) v(o2p) v(o2n) v(s3p) v(s3n) v(o3p) v(o3n)
alter vswap dc=1
ac lin 1 10k 10k
wrdata $RUNDIR/out_q.dat v(xs1.sump,xs1.sumn) v(o1p,o1n) v(s2p,s2n) v(o2p,o2n) v(s3p,s3n) v(o3p,o3n)
alter @ia1p[acmag]=0
alter @ia1n[acmag]=0
alter @ia2p[acmag]=0
alter @ia2n[acmag]=0
alter @ia3p[acmag]=0
alter @ia3n[acmag]=0
save v(r1p) v(r1n) v(xs1.sump) v(xs1.sumn) v(o1p) v(o1n) i(va1p) v(r2p) v(r2n) v(s2p) v(s2n) v(o2p) v(o2n) i(va2p) v(r3p) v(r3n) v(s3p) v(s3n) v(o3p) v(o3n) i(va3p)
alter @va1p[acmag]=1
alter @va1n[acmag]=1
alter @va2p[acmag]=1
alter @va2n[acmag]=1
alter @va3p[acmag]=1
alter @va3n[acmag]=1
ac lin 1 10k 10k
wrdata $RUNDIR/dac_q.dat v(r1p,r1n) v(xs1.sump,xs1.sumn) v(o1p,o1n) i(va1p) v(r2p,r2n) v(s2p,s2n) v(o2p,o2n) i(va2p) v(r3p,r3n) v(s3p,s3n) v(o3p,o3n) i(va3p)
echo model_done
.endc
.end
