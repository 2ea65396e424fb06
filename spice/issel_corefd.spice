* issel_corefd: bias, two fully differential biquads and the gain stage; RST_N low holds the floating gates on their inputs
.subckt issel_corefd VDD VSS IREF INP INN VCM EN0 EN1 EN2 RST_N OUTP OUTN
XBIAS VDD VSS IREF VCM T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 VBPC VBNC VPR VPR2 issel_bias
XBIASFD VDD VSS IREF VBNC VBF issel_biasfd

XBQ1 VDD VSS T0 T1 T2 T3 IREF VBPC VBNC VBF VPR VPR2 RST_N INP INN VCM BP1P BP1N issel_biquadfd
XBQ2 VDD VSS T4 T5 T6 T7 IREF VBPC VBNC VBF VPR VPR2 RST_N BP1P BP1N VCM BP2P BP2N issel_biquadfd

* a second input transconductor doubles gm1 of the first biquad, as in issel_core
XGM1B VDD VSS T0 INP INN VCM VBPC VPR VPR2 RST_N BP1P BP1N issel_otafd
XCMB1B VDD VSS IREF VBF VBNC VCM BP1P BP1N issel_cmfb

XGAIN VDD VSS T8 T9 IREF VBPC VBNC VBF VPR VPR2 RST_N BP2P BP2N VCM EN0 EN1 EN2 OUTP OUTN issel_gainfd
.ends
