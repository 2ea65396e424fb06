pr_tohm, third attempt: narrower replica
=======================================

With the replica pseudo-resistor of issel_bias at 360/4 (3600 times the
pseudo-resistor's W/L), pr_tohm read 48 Tohm at slow and 2.58 Tohm at fast.
At 212/4 the pseudo-resistors conducted 1.7 times more: 35.7, 15.8 and
2.34 Tohm at slow, typical and fast (ota bench, extracted). From the two
settings the channel alone is 10.8 Tohm at fast and the junctions at the
floating gate 3.39 Tohm, so no replica setting brings the fast corner to
3 Tohm while the reset switch sits on the gate. The narrower replica also
lost the overload recovery: after 1 s of 100 mV at code 11 the gain was
still 1.2 dB low at the end of the record. The replica went back to 360/4.
After the body-network setting of every deck, the rows read 48.8 Tohm at
slow and 2.23 Tohm at fast (ota bench, extracted).
