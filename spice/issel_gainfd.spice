* issel_gainfd: switched transconductor into a unity-feedback load of two output units a side, gain n/2
.subckt issel_gainfd VDD VSS T1 T2 VBP VBPC VBNC VBF VPR VPR2 RST_N INP INN VCM EN0 EN1 EN2 OUTP OUTN
XSW VDD VSS T1 INP INN VCM VBPC VBNC VPR VPR2 RST_N OUTP OUTN EN0 EN1 EN2 issel_gmswfd

* the load's two OTAs share one tail, as in issel_gain
XLD1 VDD VSS T2 OUTN OUTP VCM VBPC VPR VPR2 RST_N OUTP OUTN issel_otafd
XLD2 VDD VSS T2 OUTN OUTP VCM VBPC VPR VPR2 RST_N OUTP OUTN issel_otafd

* the load's two gain units, six filter units; the enabled units' sinks
* switch inside issel_gmswfd
XCMO1 VDD VSS VBP VBF VBNC VCM OUTP OUTN issel_cmfb
XCMO2 VDD VSS VBP VBF VBNC VCM OUTP OUTN issel_cmfb
XCMO3 VDD VSS VBP VBF VBNC VCM OUTP OUTN issel_cmfb
XCMO4 VDD VSS VBP VBF VBNC VCM OUTP OUTN issel_cmfb
XCMO5 VDD VSS VBP VBF VBNC VCM OUTP OUTN issel_cmfb
XCMO6 VDD VSS VBP VBF VBNC VCM OUTP OUTN issel_cmfb
.ends
