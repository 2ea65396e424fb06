pr_tohm, second attempt: gates pulled low for reset
===================================================

Pulling the pseudo-resistor gates low for reset, in place of a switch on
the floating gate, removes the gate's second junction. The release then
kicks the midpoint through the 300 fF bootstrap capacitor and the
gate-to-well capacitance, and that charge reaches the floating gate over
seconds: OUT sat 69.1 mV off VCM at code 11 after reset at the fast corner
(reset bench, extracted), against the row out_reset_mv of at most 30 mV.
The switch went back on the gate.
