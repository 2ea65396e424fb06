* issel_fd: fully differential filter core and gain-control logic
.subckt issel_fd VDD VSS IREF INP INN VCM S1 S2 CLK RST_N OUTP OUTN
XCORE VDD VSS IREF INP INN VCM EN0 EN1 EN2 RST_N OUTP OUTN issel_corefd
XCTRL CLK RST_N S1 S2 EN0 EN1 EN2 VDD VSS issel_ctrl
.ends
