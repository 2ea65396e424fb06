* issel_core: bias, two biquads and the gain stage; RST_N low holds the floating gates on their inputs
.subckt issel_core VDD VSS IREF IN VCM EN0 EN1 EN2 RST_N OUT
XBIAS VDD VSS IREF VCM T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 VBPC VBNC VPR VPR2 issel_bias
XBQ1 VDD VSS T0 T1 T2 T3 VBPC VBNC VPR VPR2 RST_N IN VCM BP1 issel_biquad
XBQ2 VDD VSS T4 T5 T6 T7 VBPC VBNC VPR VPR2 RST_N BP1 VCM BP2 issel_biquad

* a second input transconductor doubles gm1 of the first biquad, so its
* centre gain is 6 dB and the noise of everything after it counts half
XGM1B VDD VSS T0 IN VCM VCM VBPC VBNC VPR VPR2 RST_N BP1 issel_ota

XGAIN VDD VSS T8 T9 VBPC VBNC VPR VPR2 RST_N BP2 VCM EN0 EN1 EN2 OUT issel_gain
.ends
