stage1_core alone in power-down: supply current with every phase low and the bias off

.include cells/stage1_core.spice

vavdd avdd 0 {vdd}
vrefp refpsrc 0 {vrefp}
vrefn refnsrc 0 {vrefn}
rrefp refpsrc refp 50
rrefn refnsrc refn 50
vvcm vcm 0 {vcm}

* inputs at the common mode through 100 ohm a side
vin ins 0 {vcm}
rip ins vinip 100
rin ins vinin 100
rqp ins vinqp 100
rqn ins vinqn 100

* phases, selects and the bias as the power-down leaves them
vlow low 0 0
vhigh high 0 {vdd}
vpd pd 0 {vddd}
vbias vbp 0 {vdd}
vcasp vbcp 0 {vdd}
vbn vbn 0 0
vcasn vbcn 0 0
vcmi vcmi 0 0

xdut vinip vinin vinqp vinqn outp outn low high low high low high low high low high low high low high low high low low low low high pd vbn vbcn vbcp vbp vcmi vcm refp refn avdd 0 stage1_core

.control
save i(vavdd)
tran 1n 400n
meas tran ia avg i(vavdd) from=300n to=400n
let idd_na = -ia * 1e9
print idd_na
.endc
.end
