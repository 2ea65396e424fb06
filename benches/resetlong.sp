* issel_core at code 11 from reset for 30 s: OUT's level against VCM
.include benches/reset.cir
.include benches/floating_wells.inc

.control
save v(out) v(vcm) v(xdut.vpr) v(xdut.bp1) v(xdut.bp2)
tran 200u 30 0 200u uic
write reset.raw v(out) v(vcm) v(xdut.vpr) v(xdut.bp1) v(xdut.bp2)
.endc
.end
