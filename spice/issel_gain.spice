* issel_gain: switched transconductor into a unity-feedback load OTA, gain n = 1, 2, 4, 8
.subckt issel_gain VDD VSS T1 T2 VBPC VBNC VPR IN VCM EN0 EN1 EN2 OUT
XSW VDD VSS T1 IN VCM VCM VBPC VBNC VPR OUT EN0 EN1 EN2 issel_gmsw
XLD VDD VSS T2 VCM OUT VCM VBPC VBNC VPR OUT issel_ota
.ends
