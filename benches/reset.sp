* issel_core at code 11 from reset: OUT's level against VCM 0.2 to 0.25 s after RST_N rises
.include benches/reset.cir
.include benches/floating_wells.inc

.control
save v(out) v(vcm) v(xdut.vpr) v(xdut.bp1) v(xdut.bp2)
tran 50u 0.3 0 100u uic
write reset.raw v(out) v(vcm) v(xdut.vpr) v(xdut.bp1) v(xdut.bp2)
.endc
.end
