* issel_gain: switched transconductor into two unity-feedback load OTAs, gain n/2 = 0.5, 1, 2, 4
.subckt issel_gain VDD VSS T1 T2 VBPC VBNC VPR VPR2 RST_N IN VCM EN0 EN1 EN2 OUT
XSW VDD VSS T1 IN VCM VCM VBPC VBNC VPR VPR2 RST_N OUT EN0 EN1 EN2 issel_gmsw

* the second load halves the gain to match the doubled gm1 of the first biquad
XLD1 VDD VSS T2 VCM OUT VCM VBPC VBNC VPR VPR2 RST_N OUT issel_ota
XLD2 VDD VSS T2 VCM OUT VCM VBPC VBNC VPR VPR2 RST_N OUT issel_ota
.ends
