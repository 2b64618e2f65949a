* starting guesses for the first operating point of model.sp
.nodeset v(xbias1.bpm)={vdd-0.51} v(xbias1.sup)=0 v(vbn1)=0.34 v(xbias1.det)={vdd} v(xbias1.aok)={vdd} v(xbias1.dok)={vdd} v(xbias1.amir)={vdd-0.46} v(xbias1.dmir)={vdd-0.46} v(xbias1.n2d)=0.64 v(xbias1.deg)=0.07 v(vbp1)={vdd-0.47} v(vbcp1)={vdd-0.64} v(vbcn1)=0.6 v(vcmi1)=0.52 v(bias_ok1)={vddd}
.nodeset v(xbias2.bpm)={vdd-0.51} v(xbias2.sup)=0 v(vbn2)=0.34 v(xbias2.det)={vdd} v(xbias2.aok)={vdd} v(xbias2.dok)={vdd} v(xbias2.amir)={vdd-0.46} v(xbias2.dmir)={vdd-0.46} v(xbias2.n2d)=0.64 v(xbias2.deg)=0.07 v(vbp2)={vdd-0.47} v(vbcp2)={vdd-0.64} v(vbcn2)=0.6 v(vcmi2)=0.52 v(bias_ok2)={vddd}
.nodeset v(xbias3.bpm)={vdd-0.51} v(xbias3.sup)=0 v(vbn3)=0.34 v(xbias3.det)={vdd} v(xbias3.aok)={vdd} v(xbias3.dok)={vdd} v(xbias3.amir)={vdd-0.46} v(xbias3.dmir)={vdd-0.46} v(xbias3.n2d)=0.64 v(xbias3.deg)=0.07 v(vbp3)={vdd-0.47} v(vbcp3)={vdd-0.64} v(vbcn3)=0.6 v(vcmi3)=0.52 v(bias_ok3)={vddd}
.nodeset v(o1p)={vcm} v(o1n)={vcm} v(xs1.sump)=0.52 v(xs1.sumn)=0.52 v(xs1.vcmfb)={vdd-0.47}
.nodeset v(o2p)={vcm} v(o2n)={vcm} v(s2p)=0.52 v(s2n)=0.52 v(c2)={vdd-0.47}
.nodeset v(o3p)={vcm} v(o3n)={vcm} v(s3p)=0.52 v(s3n)=0.52 v(c3)={vdd-0.47}
