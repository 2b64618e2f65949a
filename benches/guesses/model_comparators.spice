* starting guesses for the first operating point of model_comparators.sp: the bias only, since
* guesses for the comparators' inner nodes made gmin stepping twice as long
.nodeset v(xbias.bpm)={vdd-0.51} v(xbias.sup)=0 v(vbn)=0.34 v(xbias.det)={vdd} v(xbias.aok)={vdd} v(xbias.dok)={vdd} v(xbias.amir)={vdd-0.46} v(xbias.dmir)={vdd-0.46} v(xbias.n2d)=0.64 v(xbias.deg)=0.07 v(vbp)={vdd-0.47} v(vbcp)={vdd-0.64} v(vbcn)=0.6 v(vcmi)=0.52 v(bias_ok)={vddd}
