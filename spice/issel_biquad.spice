* issel_biquad: four-transconductor band-pass, C1 at BP and C2 at LP
.subckt issel_biquad VDD VSS T1 T2 T3 T4 VBPC VBNC VPR VPR2 RST_N IN VCM BP
XGM1 VDD VSS T1 IN VCM VCM VBPC VBNC VPR VPR2 RST_N BP issel_ota
XGM2 VDD VSS T2 VCM BP VCM VBPC VBNC VPR VPR2 RST_N BP issel_ota
XGM3 VDD VSS T3 BP VCM VCM VBPC VBNC VPR VPR2 RST_N LP issel_ota
XGM4 VDD VSS T4 VCM LP VCM VBPC VBNC VPR VPR2 RST_N BP issel_ota

* c1, c2 and their wiring
XCAPS BP LP VCM VSS issel_biquad_caps
.ends
