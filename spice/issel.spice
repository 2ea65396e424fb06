* issel: filter core and gain-control logic
.subckt issel VDD VSS IREF IN VCM S1 S2 CLK RST_N OUT
XCORE VDD VSS IREF IN VCM EN0 EN1 EN2 RST_N OUT issel_core
XCTRL CLK RST_N S1 S2 EN0 EN1 EN2 VDD VSS issel_ctrl
.ends
