* issel_corefd at code 11 from reset: OUTP - OUTN and OUT's common mode against VCM
* 0.2 to 0.25 s after RST_N rises
.include benches/fd/reset.cir
.include benches/floating_wells.inc

.control
save v(out) v(vcm) v(xdut.vpr) v(outp) v(outn) v(xdut.bp1p) v(xdut.bp1n)
tran 50u 0.3 0 100u uic
write reset.raw v(out) v(vcm) v(xdut.vpr) v(outp) v(outn) v(xdut.bp1p) v(xdut.bp1n)
.endc
.end
