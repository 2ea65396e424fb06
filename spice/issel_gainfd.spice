* issel_gainfd: switched transconductor into a unity-feedback load of two output units a side, gain n/2
.subckt issel_gainfd VDD VSS T1 T2 VBP VBPC VBNC VBN VBF VPR VPR2 RST_N INP INN VCM EN0 EN1 EN2 OUTP OUTN
XSW VDD VSS T1 INP INN VCM VBPC VBNC VBN VPR VPR2 RST_N OUTP OUTN EN0 EN1 EN2 issel_gmswfd

* the load's two OTAs share one tail, as in issel_gain
XLD1 VDD VSS T2 OUTN OUTP VCM VBPC VPR VPR2 RST_N OUTP OUTN issel_otafd
XLD2 VDD VSS T2 OUTN OUTP VCM VBPC VPR VPR2 RST_N OUTP OUTN issel_otafd

* the load's two gain units; the enabled units' sinks switch inside issel_gmswfd
XCMO VDD VSS VBP VBF VBNC VCM OUTP OUTN issel_cmfb m=6
.ends
