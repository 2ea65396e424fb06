* pseudo-resistor of issel_ota: DC current against the voltage across it, for the rectification offset
VSUP sup 0 {vdd}
RSUP sup vdd 10
VCMS vcms 0 0.45
RCM vcms vcm 10k
BIREF iref 0 I=50n*(temper+273.15)/300.15
RIREF iref 0 1G
CIREF iref 0 0.2p

XBIAS vdd 0 iref vcm t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 vbpc vbnc vpr vdd issel_bias

* signal input at VCM, the floating gate driven from it through VPRX
VIN ins vcms dc 0
RIN ins inp 10k
XDUT vdd 0 t1 inp out vcm vbpc vbnc vpr out issel_ota
CL out 0 4p
VPRX xdut.fgp inp dc 0

.control
save i(vprx)
op
dc vprx -0.15 0.15 1m
write prdc.raw i(vprx)
.endc
.end
