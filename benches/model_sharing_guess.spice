* starting guesses for the first operating point of model_sharing.sp
.nodeset v(xbias.bpm)={vdd-0.51} v(xbias.sup)=0 v(vbn)=0.34 v(xbias.det)={vdd} v(xbias.aok)={vdd} v(xbias.dok)={vdd} v(xbias.amir)={vdd-0.46} v(xbias.dmir)={vdd-0.46} v(xbias.n2d)=0.64 v(xbias.deg)=0.07 v(vbp)={vdd-0.47} v(vbcp)={vdd-0.64} v(vbcn)=0.6 v(vcmi)=0.52 v(bias_ok)={vddd}
.nodeset v(xkh.xp)={vddd} v(xkh.xn)={vddd} v(xkh.dp)={vddd} v(xkh.dn)={vddd} v(xkh.decided)=0 v(xkh.armed)=0 v(xkh.disarmed)=0 v(xkh.cleared)={vddd} v(xkh.idle)={vddd} v(xkh.sh)=0 v(xkh.shb)={vddd} v(xkh.shob)=0 v(xkh.clock)=0 v(xkh.latb)={vddd} v(xkh.top)={vdd-0.02} v(xkh.pop)=0.9 v(xkh.pon)=0.9 v(xkh.ss1)=0.26 v(xkh.ss2)=0.26 v(xkh.st1)=0.28 v(xkh.st2)=0.28 v(xkh.gp)={vcm} v(xkh.gn)={vcm} v(xkh.sap)={vcm} v(xkh.san)={vcm} v(xkh.sbp)={vcm} v(xkh.sbn)={vcm}
.nodeset v(xks.xp)={vddd} v(xks.xn)={vddd} v(xks.dp)={vddd} v(xks.dn)={vddd} v(xks.decided)=0 v(xks.armed)={vddd} v(xks.disarmed)=0 v(xks.cleared)={vddd} v(xks.idle)=0 v(xks.sh)=0 v(xks.shb)={vddd} v(xks.shob)={vddd} v(xks.clock)=0 v(xks.latb)={vddd} v(xks.top)={vdd-0.02} v(xks.pop)=0.9 v(xks.pon)=0.9 v(xks.ss1)=0.26 v(xks.ss2)=0.26 v(xks.st1)=0.28 v(xks.st2)=0.28 v(xks.gp)={vcm} v(xks.gn)={vcm} v(xks.sap)={vcm} v(xks.san)={vcm} v(xks.sbp)={vcm} v(xks.sbn)={vcm}
