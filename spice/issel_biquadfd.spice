* issel_biquadfd: fully differential four-transconductor band-pass, C1 across BP and C2 across LP
.subckt issel_biquadfd VDD VSS T1 T2 T3 T4 VBP VBPC VBNC VBF VPR VPR2 RST_N INP INN VCM BPP BPN
XGM1 VDD VSS T1 INP INN VCM VBPC VPR VPR2 RST_N BPP BPN issel_otafd
XGM2 VDD VSS T2 BPN BPP VCM VBPC VPR VPR2 RST_N BPP BPN issel_otafd
XGM3 VDD VSS T3 BPP BPN VCM VBPC VPR VPR2 RST_N LPP LPN issel_otafd
XGM4 VDD VSS T4 LPN LPP VCM VBPC VPR VPR2 RST_N BPP BPN issel_otafd

* one common-mode loop per node pair; issel_cmfb is one filter unit of sink and
* sense, so a pair takes one for each output unit that sources it
XCMB1 VDD VSS VBP VBF VBNC VCM BPP BPN issel_cmfb
XCMB2 VDD VSS VBP VBF VBNC VCM BPP BPN issel_cmfb
XCMB3 VDD VSS VBP VBF VBNC VCM BPP BPN issel_cmfb
XCML VDD VSS VBP VBF VBNC VCM LPP LPN issel_cmfb

XCAPS BPP BPN LPP LPN VSS issel_biquad_capsfd
.ends
