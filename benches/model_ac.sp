* issel Verilog-A model, band-pass response at code 00

VCMS vcms 0 0.45
RCM vcms vcm 10k
VIN ins vcms dc 0 ac 1
RIN ins in 10k
NDUT in vcm out filter
CL out 0 2p

.control
op
if abs(v(out) - 0.45) > 0.01
  echo "ERROR: model output off VCM"
  quit 1
end
ac dec 50 0.1 10k
write model.raw v(out) v(in)
.endc
.end
