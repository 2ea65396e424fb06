* issel_biquad_caps: C1 at BP and C2 at LP, both returned to VCM, and the wiring of both nodes
.subckt issel_biquad_caps BP LP VCM VSS
* c1 is 3.12 pF drawn at typical; with 30 fF of wiring, three OTA inputs of 0.54 pF each
* (extracted, through CA and the pseudo-resistor's well divider) and four outputs the node
* total is 4.86 pF, which with c2 puts fc on 26.4 Hz at the measured Gm of 3.28 nA/V
XC1_1 BP VCM sky130_fd_pr__cap_mim_m3_1 W=19.61 L=19.61
XC1_2 BP VCM sky130_fd_pr__cap_mim_m3_1 W=19.61 L=19.61
XC1_3 BP VCM sky130_fd_pr__cap_mim_m3_1 W=19.61 L=19.61
XC1_4 BP VCM sky130_fd_pr__cap_mim_m3_1 W=19.61 L=19.61

* c2 is 80.0 pF drawn at typical, 80.6 pF with one OTA input and its wiring
XC2_1 LP VCM sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_2 LP VCM sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_3 LP VCM sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_4 LP VCM sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_5 LP VCM sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_6 LP VCM sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_7 LP VCM sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_8 LP VCM sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_9 LP VCM sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_10 LP VCM sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_11 LP VCM sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_12 LP VCM sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_13 LP VCM sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_14 LP VCM sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_15 LP VCM sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_16 LP VCM sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_17 LP VCM sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_18 LP VCM sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_19 LP VCM sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_20 LP VCM sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_21 LP VCM sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_22 LP VCM sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_23 LP VCM sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_24 LP VCM sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_25 LP VCM sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_26 LP VCM sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_27 LP VCM sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_28 LP VCM sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_29 LP VCM sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_30 LP VCM sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_31 LP VCM sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_32 LP VCM sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_33 LP VCM sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_34 LP VCM sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_35 LP VCM sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_36 LP VCM sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_37 LP VCM sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_38 LP VCM sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_39 LP VCM sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_40 LP VCM sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_41 LP VCM sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_42 LP VCM sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_43 LP VCM sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_44 LP VCM sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* wiring
CWB BP VSS 30f
CWL LP VSS 30f
.ends
