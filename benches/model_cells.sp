* issel model parameters: one transconductor at the corner, and the biquad capacitors

* supplies and references
VSUP sup 0 {vdd}
RSUP sup vdd 10
VCMS vcms 0 0.45
RCM vcms vcm 10k
BIREF iref 0 I=50n*(temper+273.15)/300.15
RIREF iref 0 1G
CIREF iref 0 0.2p

XBIAS vdd 0 iref vcm t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 vbpc vbnc vpr vpr2 issel_bias

* driven through the source impedance at its positive input, the other input
* on VCM and the output held at VCM by VOUT, whose current is the
* short-circuit output current. One kind a run: the operating point of two
* such transconductors in one circuit does not converge at gmin 1e-18
VIN ins vcms dc 0 ac 0
RIN ins inp 10k
* XDUT, from the bench's script: issel_ota on a filter tail, the gain stage's
* two loads as one issel_ota on their shared tail, or issel_gmsw at code 00
.include dut.spice
VOUT out vcms dc 0 ac 0
IPR 0 xdut.fgp dc 0 ac 0

* c1 and c2 of a biquad, driven at their nodes
XCAPS bpc lpc vcm 0 issel_biquad_caps
VC1 bpc vcms dc 0 ac 0
VC2 lpc vcms dc 0 ac 0

.include benches/floating_wells.inc

.control
save all

* each group ends by destroying its plots, so a failed analysis leaves no
* vectors of the one before it for the next group to read

* large-signal transfer, swept up from VCM so that each point starts from its
* neighbour's solution. The sweep stops at 150 mV, where one side of the pair
* is nearly off; the sweep down from VCM ends on singular nodes between the
* NMOS mirror and its cascodes at slow, and the pair's tanh is odd
dc vin 0 0.15 0.01
write dc_pos.raw v(inp) i(vout)
destroy all
reset
foreach device $wells
  altermod $device rbodymod=0
end

* transconductance, divider and input capacitance at the centre frequency
alter vin acmag=1
ac lin 1 26.5 26.5
let gm = abs(i(vout)) / abs(v(inp))
let alpha = abs(v(xdut.fgp)) / abs(v(inp))
let cin = imag((v(ins) - v(inp)) / 10k / v(inp)) / (2 * pi * 26.5)
echo "gm = $&gm"
echo "alpha = $&alpha"
echo "cin = $&cin"
alter vin acmag=0
destroy all

* output admittance with the input at rest
alter vout acmag=1
ac lin 1 26.5 26.5
let y = -i(vout)
let gout = real(y)
let cout = imag(y) / (2 * pi * 26.5)
echo "gout = $&gout"
echo "cout = $&cout"
alter vout acmag=0
destroy all

* pseudo-resistor, far below its corner
alter ipr acmag=1
ac lin 1 1e-6 1e-6
let rpr = abs(v(xdut.fgp))
echo "rpr = $&rpr"
alter ipr acmag=0
destroy all

* node totals of c1 and c2
alter vc1 acmag=1
alter vc2 acmag=1
ac lin 1 26.5 26.5
let c1 = abs(imag(i(vc1))) / (2 * pi * 26.5)
let c2 = abs(imag(i(vc2))) / (2 * pi * 26.5)
echo "c1 = $&c1"
echo "c2 = $&c2"
.endc
.end
