* issel_biquad_capsfd: floating C1 across the BP pair and C2 across the LP pair, and the wiring of all four nodes
.subckt issel_biquad_capsfd BPP BPN LPP LPN VSS
* each node sees twice the floating capacitor plus its own loads, so each is half
* of issel's node total less those loads; the halves alternate their plate order
* so both nodes of a pair carry the same bottom plate
XC1_1 BPP BPN sky130_fd_pr__cap_mim_m3_1 W=19.61 L=19.61
XC1_2 BPN BPP sky130_fd_pr__cap_mim_m3_1 W=19.61 L=19.61

XC2_1 LPP LPN sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_2 LPN LPP sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_3 LPP LPN sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_4 LPN LPP sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_5 LPP LPN sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_6 LPN LPP sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_7 LPP LPN sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_8 LPN LPP sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_9 LPP LPN sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_10 LPN LPP sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_11 LPP LPN sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_12 LPN LPP sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_13 LPP LPN sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_14 LPN LPP sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_15 LPP LPN sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_16 LPN LPP sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_17 LPP LPN sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_18 LPN LPP sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_19 LPP LPN sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_20 LPN LPP sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_21 LPP LPN sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2_22 LPN LPP sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* wiring
CWBP BPP VSS 30f
CWBN BPN VSS 30f
CWLP LPP VSS 30f
CWLN LPN VSS 30f
.ends
