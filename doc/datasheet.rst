ISSEL sensing filter
====================

ISSEL filters the intracardiac electrogram of an implantable pacemaker. Two
cascaded four-transconductor biquads form a fourth-order band-pass, and a
current-division gain stage after them sets 0, 6, 12 or 18 dB from the S1
and S2 pins. The core runs from a lithium cell between 1.35 and 1.8 V. The
measured results, with the run behind each figure, are tabulated in the
README. The sign-off benches simulate the filter with issel_ota as its
capacitance-only extraction from the drawn layout and issel_bias,
issel_gmsw and the logic from their schematics. Figures marked (extracted)
come from those runs, figures marked (schematic) from runs with every
block as a schematic.

.. image:: response.png

The plot shows IN to OUT at the four codes at the typical corner (ac bench).

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Description
   * - VDD, VSS
     - supply
     - 1.35 to 1.8 V
   * - IN
     - analog in
     - sensed signal at VCM; 100 mV peak at codes 00 and 01, 75 mV at 10,
       37 mV at 11
   * - VCM
     - analog in
     - 0.45 V signal reference; it carries no DC load, only capacitance
   * - IREF
     - analog in
     - 50 nA PTAT bias sink (50 nA at 300.15 K)
   * - S1, S2
     - digital in
     - gain code, S2 the MSB
   * - CLK
     - digital in
     - 32.768 kHz; it needs to run only while a code loads
   * - RST_N
     - digital in
     - active low; code 00, and every floating gate is tied to its input
   * - OUT
     - analog out
     - output at VCM, up to 2 pF

Transconductor
--------------

issel_ota is a PMOS pair of lvt units on two floating gates. Each gate is
driven from its input through one 14 by 14 um MIM unit (CA) and tied to VCM
through nine (CB), so the pair sees alpha = 0.092 of the input. Each side
has six units of 1.75/20 um (35 um2, the matching budget's size); one feeds
the output through an lvt cascode into a cascoded NMOS mirror and five dump
to VSS through their own cascode. The in-band Gm is 3.28 nA/V, A = 466 and
alpha = 0.094 at typical (ota bench, extracted); the schematic gives
3.23 nA/V, 460 and 0.092. The wider units sit deeper in weak
inversion than the 0.5/20 units of the first cut, which raised Gm by 5 %
although alpha fell from 0.097.

The floating gate's dc level comes from a back-to-back pair of lvt
pseudo-resistors (0.42/20) to its own input. A pair with a fixed gate
rectifies a large tone and walks the floating gate off its input, so the
pair's well and gate follow the mean of its two ends:

- the well (MP, MN) is coupled to the input by CMA and to VCM by CMB, which
  put it at (1 + alpha)/2 of the input swing, halfway between the input and
  the floating gate, so both devices carry equal swings;
- the gate (GP, GN) is coupled to the well by a 300 fF bootstrap capacitor
  CG, so the gate-to-well voltage, and with it the pair's conduction, stays
  fixed at signal frequency and the current is odd in the voltage across
  the pair;
- the gate's dc comes from VPR through a second pair, 0.5/20, whose gates
  sit on VPR2. issel_bias makes VPR2 with a copy of the VPR replica loop
  sourced from VPR instead of VCM, so VPR2 - VPR equals the main pair's
  gate-to-well voltage and the second pair conducts like the main one at
  every corner. Its time constant with CG is seconds, far below the band.

VPR comes from a replica of the pseudo-resistor with 3600 times its W/L
(360/4), which carries 4.6 pA in a loop closed by a follower from its
drain. The small-signal resistance is 21.8 Tohm at typical, 48 Tohm at slow
and 2.58 Tohm at fast (row pr_tohm of the ota bench, schematic), outside
the project's window of 3 to 30 Tohm at both extremes, and the extracted
OTA reads about a quarter higher. At 70 C the p+ junctions at the floating
gate, two with the reset switch, act as 3.39 Tohm on their own, so the fast
corner cannot reach 3 Tohm while the switch is there. A narrower replica
brings slow inside the window on the schematic but not on the extraction,
and it slows overload recovery (see the failure notes).

While RST_N is low, lvt switches (0.42/0.5) tie each floating gate to its
input and hold each pseudo-resistor gate and its dc pair on VPR. VPR itself
is never pulled, so nothing steps when RST_N rises, and each floating gate
starts from its input's level.

Floating-gate walk
------------------

The prwalk bench drives one OTA per kind of input with the largest 30 Hz
swing that the port table allows: 100 mV at IN, 181 mV at a band-pass node
(code 01 with 100 mV in) and 300 mV at OUT as the load OTAs' feedback input
(code 10 with 75 mV in). The floating gates, wells and gates run free from
the operating point for 20 s, and each floating gate is read against its
input over the last second. At typical the walks are -1.53, -0.72 and
+1.01 mV (schematic). Free-running 20 s records of one OTA at 100 and
300 mV gave -1.55 and +1.01 mV at typical, -1.58 and +0.76 mV at slow and
+0.11 and +0.80 mV at fast. The first cut's fixed-gate pair walked 186 mV
within 1 s at 300 mV, where the input's p+ junction in the midpoint well
conducts on every peak.

Gain stage
----------

issel_gmsw has nine units per side: one always on the output, groups of 1,
2 and 4 steered by EN0, EN1 and EN2, and one always dumping so that the
dump cascodes stay biased at code 11. Every unit drains through a cascode of
its own group, 8/4 per unit, and nfet switches at the cascode drains steer
each group to the output or to VSS, so every unit sits at the same drain
voltage at every code. With the dump and output paths on separate cascodes,
the first cut's units saw code-dependent drain voltages and code 11 reached
7.82 of 8 units. Its CA and CB are scaled by 9/6 with its gate load, so its
alpha is close to the load OTA's. It drives two issel_ota loads in unity
feedback, so the gain is n/2 with n = 1, 2, 4 or 8.

Logic
-----

issel_ctrl synchronises S1 and S2 with two flip-flops each and loads
EN = {S1 & S2, S2, S1 | S2} only when the synchronised pair has agreed on two
successive edges. Yosys maps it onto sky130_fd_sc_hd, and the transient
benches simulate those cells as transistors.

Noise
-----

.. image:: noise.png

The input-referred noise integrated from 10 to 70 Hz is 225 uV at typical,
of which 147 uV comes from the first biquad, 134 uV from the second and
104 uV from the gain stage; 195 uV is white, 111 uV flicker and under
1 uV from the pseudo-resistors (noise bench, typical). ngspice has no
periodic noise analysis, so the clocked logic is left out of this estimate.

Stability
---------

The stab bench opens five loops by double injection: the gm2 loop and the
two-integrator loop of each biquad, and the two load OTAs of the gain stage
at code 00. The worst phase margin is 86.8 deg at typical, in the second
biquad's two-integrator loop.

Start-up
--------

.. image:: startup.png

From a supply ramp with every node at 0 V and RST_N released after 20 ms,
the 26.5 Hz tone is within 1 dB of its final gain 66 ms after the ramp at
all three corners (startup bench). The figure is resolved to one period of
the tone.

Changes from the plan
---------------------

.. list-table::
   :header-rows: 1

   * - Change
     - Reason
   * - Pair wells tied to VDD instead of the common source
     - With the wells at the source, the pair and its cascode shared
       0.26 V at the fast corner, and a sign-off run of that design read A
       of 42 and a fast-corner THD of -17.9 dB. Body effect adds the most source-gate voltage at the
       fast corner, and the tail keeps 252 mV at the slow corner at 1.35 V.
   * - Distributed gain: gm1 of the first biquad doubled by a second OTA,
       two load OTAs in the gain stage
     - The noise bench read 573 uV at typical on the first cut, above the
       250 uV that triggers the plan's fallback.
   * - Pair units of 0.5/20 um (10 um2) instead of about 35 um2
     - A 1 um unit gave A of 12 at the fast corner while the wells were at
       the source. With the wells at VDD the wider unit has not been tried
       again; the mismatch rows now miss in 7 of 450 sample figures.
   * - lvt pseudo-resistors with a replica loop instead of a diode replica
     - The lvt device needs its gate above its source, which a diode cannot
       produce.
   * - RST_N input on issel_bias and issel_core
     - The supply ramp couples into the floating gates through the
       pair's gate-well capacitance; without a reset the fast corner took
       over a second to start.
   * - C1 and C2 return to VCM
     - The biquad nodes then start near their operating point, instead of
       slewing C2 from 0 V with a few nanoamps.
   * - Tail currents of 22.2 nA (four units); Gm 3.07 nA/V instead of
       2.9 nA/V
     - The tail is made of whole 5.56 nA units; fc stays between 23.6 and
       33.1 Hz.

Records outside CI
------------------

.. list-table::
   :header-rows: 1

   * - Record
     - Command
     - Result (typical corner)
   * - Overload recovery: 100 mV at code 11 for 1 s, then 5 mV
     - make overload
     - Not recovered: the gain is -5.05 dB against 18.00 dB at the end of
       the 1.5 s after the step. The clipped nodes drive the
       pseudo-resistors out of their linear range, and the floating gates
       return with R C of tens of seconds. Asserting RST_N restores them.
   * - Whole filter under the thd tone (75 mV, 30 Hz, code 00) for 30 s,
       windows of four periods ending at 0.3, 10, 20 and 30 s
     - make longthd
     - First cut (fixed-gate pseudo-resistors): THD -39.9, -53.8, -52.6 and
       -49.3 dB; HD2 -41.4, -59.7, -57.3 and -50.5 dB; gain at 30 Hz 0.07,
       0.10, -0.03 and -0.17 dB; OUT mean 0.447, 0.412, 0.411 and 0.412 V;
       biquad 1's input floating gate -0.02, 9.4, 17.5 and 23.8 mV against
       IN; LP1 mean 0.454, 0.498, 0.501 and 0.506 V. The 0.3 s window
       still holds the start from the operating point. Present design
       (schematic): THD -56.5, -56.5, -56.4 and -56.3 dB; HD2 -58.4, -59.1,
       -58.8 and -58.5 dB; gain -0.10, -0.09, -0.09 and -0.09 dB; OUT mean
       0.451, 0.453, 0.451 and 0.450 V; floating gate -0.4, -1.2, -1.1 and
       -1.0 mV; LP1 mean 0.449, 0.441, 0.447 and 0.451 V.
   * - OUT against VCM from a supply ramp, RST_N low for 20 ms, code 11,
       30 s
     - make resetlong
     - First cut at typical: -6.7 mV at 0.2 s, -5.7 mV at 1 s, -1.9 mV at
       5 s; at fast -112 mV at 0.2 s, -64 mV at 1 s, +0.4 mV at 5 s, with
       VPR overshooting to 1.17 V after release against 0.79 V settled.
       Present design (schematic): at typical -8.1 mV at 0.2 s, -4.4 mV at
       1 s, +0.2 mV at 5 s; at fast +3.1 mV at 0.2 s, +2.0 mV at 1 s,
       -0.2 mV at 5 s. VPR still overshoots from the supply ramp (1.01 V at
       fast) but settles within the 20 ms of reset, and nothing follows it
       after release.
   * - Crossings: fast and hot at 1.35 V, slow and cold
     - make crossings
     - At the fast corner at 1.35 V, A is 326, fc 31.5 Hz and step_11
       17.57 dB; at the slow corner (1.35 V, 0 C) A is 914 and the tail
       keeps 252 mV. The MIM corner against the transistor corner has not
       been run.
   * - Transient with the clock running for the whole record
     - make tran-timing
     - 3743 s of CPU against 46.9 s with the clock held; the gain at
       26.5 Hz reads 6.30 dB against 6.15 dB.

Open items
----------

The rows that are not met and the parts not built yet are listed in
``signoff/pending``. pr_tohm now misses at both extreme corners, as the
transconductor section explains.

The plots are written by ``doc/plots.py`` from the runs of ``make tt``.
