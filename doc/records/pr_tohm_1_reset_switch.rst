pr_tohm, first attempt: reset switch on the floating gate
=========================================================

The reset switch between each input and its floating gate adds a second p+
junction to the gate. At 70 C each such junction acts as about 3.3 Tohm at
zero bias. pr_tohm at fast fell from 3.38 to 2.25 Tohm with the switch, and
read 2.58 Tohm with the pseudo-resistors narrowed to 0.42 um (ota bench,
schematic, fast corner). The floor under 3 Tohm comes from the junction,
not from the pseudo-resistor's channel.
