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
     - sensed signal at VCM; peak range per code under Input range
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
     - active low, for at least 50 ms after VDD has risen (see Start-up);
       code 00, and every floating gate and pseudo-resistor well is tied to
       its input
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
to VSS through their own cascode. The in-band Gm is 3.28 nA/V, A = 465 and
alpha = 0.094 at typical (ota bench, extracted); the schematic gives
3.23 nA/V, 460 and 0.092. The wider units sit deeper in weak
inversion than the 0.5/20 units of the first cut, which raised Gm by 5 %
although alpha fell from 0.097.

The floating gate's dc level comes from a back-to-back pair of lvt
pseudo-resistors (0.42/20) to its own input. A pair with a fixed gate
rectifies a large tone and walks the floating gate off its input, so the
pair's well and gate follow the mean of its two ends:

- the well (MP, MN) is coupled to the input by CMA (10.3 by 10.3 um,
  220 fF) and to VCM by CMB (7.72 by 7.72 um, 125 fF), which put it near
  (1 + alpha)/2 of the input swing, halfway between the input and the
  floating gate, so both devices carry equal swings. The drawn well adds
  about 35 fF to ground, most of it the nwell's junction to the substrate,
  and 9 fF to the input; CMB is sized for the extracted cell, and the
  divider is twice the size that the ratio alone needs so that this fixed
  capacitance, which does not follow the MIM corner, weighs half as much
  (see the failure notes);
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
drain. The small-signal resistance is 21.3 Tohm at typical, 48.6 Tohm at
slow and 2.22 Tohm at fast (row pr_tohm of the ota bench, extracted, with
the well reset switches), outside the project's window of 3 to 30 Tohm at
both extremes. At 70 C the p+ junctions at the floating gate, two with the
reset switch, act as 3.39 Tohm on their own, and the well switch adds a
junction across the pair's first half, so the fast corner cannot reach
3 Tohm while the switches are there. A narrower replica (212/4) brings slow
to 27.9 Tohm on the schematic but 35.7 Tohm on the extraction, and it slows
overload recovery (see the failure notes). The floating gate's zero sits
at 0.013 Hz at typical, 0.0053 Hz at slow and 0.15 Hz at fast (fg_zero_hz,
extracted), far below the band at every corner.

While RST_N is low, lvt switches (0.42/0.5) tie each floating gate and each
pseudo-resistor well to its input and hold each pseudo-resistor gate and its
dc pair on VPR. VPR itself is never pulled, so each floating gate and well
starts from its input's level. Those switches hang every gate and its
bootstrap capacitor on VPR during reset, which slows VPR's settling after
the supply ramp: held in reset, VPR is within 1 mV of its final level
15 ms after the ramp at fast, 30 ms at typical and 40 ms at slow (copies of
the reset deck, extracted), so RST_N has to stay low for 50 ms (see
Start-up).

Bias
----

issel_bias mirrors IREF from a master diode of nine pfet units (1.5/6,
5.56 nA each at 50 nA); the units are long for matching and whole units set
every ratio. Each filter transconductor's tail has four units (22.2 nA),
T0 has eight for the two input transconductors that share it, the gain
stage's issel_gmsw has 18 and its two loads share 24. A replica of the pair (lvt 2/20 with its well at VDD) at the pair's
current density finds the common source, and an lvt device of 0.42/10
below it sets VBPC for about 0.2 V of source-drain voltage across the pair
at typical. An nfet reference of 2/8 feeds the 2/8 sinks, and a narrow,
long nfet diode (0.42/8) gives VBNC. VPR comes from the pseudo-resistor replica described above, closed
by a 20/1 follower, and VPR2 from a copy of that loop sourced from VPR.
Every output carries an estimated 20 fF of wiring in the schematic.

Biquads
-------

Each biquad is four issel_ota with C1 at the band-pass node and C2 at the
integrator node, both returned to VCM (spice/issel_biquad.spice). C1 is
four MIM units of 19.61 by 19.61 um and C2 44 units of 30 by 30 um, plus
30 fF of wiring on each node. With the gate loads of the three inputs on
the band-pass node (0.54 pF each, extracted), the one on the integrator
node and the transconductors' outputs, the node totals are 4.86 and
80.6 pF at typical (parameters of the model bench). That puts fc on
26.40 Hz at the measured Gm of 3.28 nA/V (ac bench, extracted), and Q is
0.246 against the plan's 0.232. C1 was sized for inputs of about 0.36 pF,
before the extracted cell's load was known, and ends 22 % above the plan's
4 pF, while C2 is 9 % above its 74 pF. The first biquad has a second input
transconductor on IN, so its centre gain is 2 and the noise of everything
after it counts half.

Layout of issel_ota
-------------------

.. image:: issel_ota_layout.png

``layout/issel_ota.tcl`` draws issel_ota in Magic from the kit's device
generators and wires it in its top cell; ``make layout`` runs it and
``make layout-png`` draws the picture with ``layout/issel_ota_png.py``. The cell is
310.66 by 132.90 um. On the left, CA and CB of both sides form one array of four columns by five rows
of 14 by 14 um MIM units inside a ring of dummy units. The P side's
nine CB units fill the two outer columns and the N side's the two inner
ones, so both sides are centred on the array's middle line; the two CA
units sit side by side in the middle row, each in a column of its own
side's CB units. Each floating gate is strapped over its own units only and
leaves the array on its own side. In the middle, the pair
and dump units of both sides stand in two facing rows of eight, each with
a dummy at either end, interleaved so that both sides share the rows'
centroid; sources and gates run in the channel between the rows. The
pseudo-resistors, their bootstrap capacitors, the gate pairs and the reset
switches sit beside the array's exits, and the cascodes and the NMOS
mirror on the right.

signoff/issel_ota.toml judges the drawn cell alone: zero DRC errors, an
LVS match against build/issel_ota.spice, and ota_gm on the
capacitance-only extraction at every corner. Its planted fault,
``tests/faults/ota_cb_off_fg.patch``, leaves one CB unit off its floating
gate, and LVS catches it. signoff/issel.toml gives issel_ota its layout, so
every filter bench simulates the extraction.

Floating-gate walk
------------------

The prwalk bench drives one OTA per kind of input with the largest swing
that the port table allows, at 10 Hz, the band's lower edge: 100 mV at IN,
181 mV at a band-pass node (code 01 with 100 mV in) and 300 mV at OUT as
the load OTAs' feedback input (code 10 with 75 mV in). At the peaks the
pseudo-resistor conducts tens of times its small-signal value, so the
bootstrapped midpoint lags and the walk grows toward low frequency, and
10 Hz is the worst case of the band (the filter passes it about 3 dB
down, so the drives are conservative there). The floating gates, wells
and gates run free from the operating point for 60 s at 50 points a
period, and each floating gate is read against its input over the last
second. On the extracted OTA (``signoff run signoff/issel.toml``):

.. list-table::
   :header-rows: 1

   * - Input
     - Typical
     - Slow
     - Fast
   * - IN, 100 mV
     - -0.39 mV
     - -1.64 mV
     - +0.36 mV
   * - band-pass node, 181 mV
     - +1.31 mV
     - -1.15 mV
     - +2.30 mV
   * - OUT, 300 mV
     - +10.28 mV
     - +4.11 mV
     - +9.48 mV

Row fg_rectify_mv takes the largest of the three, at most 10 mV, and
misses at typical. Between the windows ending 5 s before the end and at
the end, the walk moves at most 0.11, 0.15 and 0.01 mV at typical, slow
and fast (walk_last_5s_mv). A 120 s record of the same drives (``make
walklong``, extracted) ends at 10.33, 4.16 and 9.58 mV for OUT at
typical, slow and fast, 0.1 mV or less from its own value at 60 s. The slow
corner's 30 mismatch samples (row fg_rectify_mc) read 1.6 to 21.5 mV,
ten of them over 10 mV, all at the OUT drive, whose walk spreads from
-6.4 to +21.5 mV around the nominal 4.1 mV: the pairs' mismatch still
makes their current uneven at that amplitude. Both rows stand open in
signoff/pending until the front end is redesigned. The same bench at
30 Hz had read 3.33, -1.26 and 7.23 mV after 20 s (the previous version's
clean-clone run, extracted), and at 10 Hz with 25 points a period the
settled walk moved by up to 0.46 mV (60 s runs of a copy of the deck at
the three corners, not kept), so the bench keeps 50. The first cut's fixed-gate pair walked 186 mV within
1 s at 300 mV, where the input's p+ junction in the midpoint well
conducts on every peak, and the whole filter under the thd tone walked
biquad 1's input floating gate 23.8 mV in 30 s (see Records outside
CI). The walk of the drawn cell depends on the well's fixed capacitance
to the substrate, which the schematic lacks, so the schematic no longer
shows it (see the failure notes).

Input range
-----------

The plan's port table allows 100 mV peak at codes 00 and 01, 75 mV at 10
and 37 mV at 11, which puts OUT at 200 to 300 mV peak. The headroom record
(``make headroom``, runs/long.toml, schematic) drives a 30 Hz tone at the
largest input of codes 01, 10 and 11 with the code held on EN, at 1.35 V,
and again at 0.25 to 0.75 times those inputs (``--at scale=...``). Each
figure is the THD of OUT over the last four periods of 0.35 s.

.. list-table::
   :header-rows: 1

   * - Input (times the port table)
     - Code 01, slow
     - Code 10, slow
     - Code 11, slow
     - Code 01, fast
     - Code 10, fast
     - Code 11, fast
   * - 1
     - -51.6 dB
     - -20.1 dB
     - -18.2 dB
     - -22.2 dB
     - -20.7 dB
     - -20.1 dB
   * - 0.75
     - -55.8 dB
     - -53.8 dB
     - -32.8 dB
     - -29.3 dB
     - -27.1 dB
     - -26.2 dB
   * - 0.625
     - -58.3 dB
     - -56.7 dB
     - -57.0 dB
     - -33.6 dB
     - -31.9 dB
     - -31.1 dB
   * - 0.5
     - -61.2 dB
     - -60.0 dB
     - -60.3 dB
     - -37.9 dB
     - -37.2 dB
     - -37.0 dB
   * - 0.375
     -
     -
     -
     - -42.3 dB
     - -42.1 dB
     - -42.8 dB
   * - 0.25
     -
     -
     -
     - -47.0 dB
     - -47.1 dB
     - -48.2 dB

Slow is ss at 0 C and fast ff at 70 C, both at 1.35 V. At the slow corner
OUT carries about 220 mV peak (0.24 to 0.68 V at code 10 with 56 mV in);
at 75 mV in, code 10 clips at 0.17 and 0.68 V. Code 11 clips earlier,
between 23 and 28 mV in, although OUT is then no larger than at code 10.
At the fast corner at 1.35 V every code distorts alike at the same input
fraction, because the transconductors themselves distort there (see
the failure note on THD at the fast corner below 1.8 V). The input range
that keeps THD at -38 dB or lower at both corners at 1.35 V is therefore:

.. list-table::
   :header-rows: 1

   * - Code
     - Port table
     - Slow, 1.35 V
     - Slow and fast, 1.35 V
   * - 00
     - 100 mV
     - not swept; the thd bench reads -54.5 dB at 75 mV (extracted)
     - not swept; the thd bench reads -30.2 dB at 75 mV at fast
       (schematic)
   * - 01
     - 100 mV
     - 100 mV
     - 37 mV
   * - 10
     - 75 mV
     - 56 mV
     - 28 mV
   * - 11
     - 37 mV
     - 23 mV
     - 14 mV

The last column holds until the fast corner's distortion at low supply is
mended; the case stands in ``signoff/pending`` as issel:spec:thd_low_supply.

Gain stage
----------

issel_gmsw has nine units per side: one always on the output, groups of 1,
2 and 4 steered by EN0, EN1 and EN2, and one always dumping so that the
dump cascodes stay biased at code 11. Every unit drains through a cascode of
its own group, 8/4 per unit, and nfet switches at the cascode drains steer
each group to the output or to VSS, so every unit sits at the same drain
voltage at every code. With the dump and output paths on separate cascodes,
the first cut's units saw code-dependent drain voltages and code 11 reached
7.82 of 8 units. Its CA and CB are scaled by 9/6 with its gate load, and CA
(17.7 um) is 6.5 % larger than a CB unit (17.15 um), which raises its alpha
so that code 00 reads +0.17 dB at typical instead of -0.33 dB (ac bench,
extracted OTA, after and before the trim). Its pseudo-resistors, wells and reset switches are
those of issel_ota, with the well divider of the schematic (7.28 and
6.56 um), since issel_gmsw is not drawn. It drives two issel_ota loads in unity
feedback, so the gain is n/2 with n = 1, 2, 4 or 8.

Logic
-----

issel_ctrl (rtl/issel_ctrl.sv) synchronises S1 and S2 with two flip-flops
each and loads EN = {S1 & S2, S2, S1 | S2} only when the synchronised pair
has agreed on two successive edges, so all EN bits change on one edge and a
skew between the pins within one clock period never loads an intermediate
code. A skew spanning two or more rising edges holds the intermediate code
for two samples, and it is then loaded as a code of its own. RST_N clears
every flip-flop at once and gives code 00. A code reaches EN on the fourth
rising edge after the pins change. Yosys maps issel_ctrl onto
sky130_fd_sc_hd, and the transient benches simulate those cells as
transistors.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
     - Run
   * - Testbench against a cycle model of the behaviour above: the 16
       code-to-code changes, the S1-S2 skew swept across a clock edge
       (61 offsets from 2 us before to 2 us after, down to 1 ps, and
       skews of one to 3.5 periods), reset at five points of a load
     - 0 failures in 30,456 checks (1,424 cases)
     - logic bench, logic/issel_ctrl_tb.sv in Icarus
   * - EN with no X or Z bit from the first assertion of RST_N on,
       through reset and later loads
     - 0 of 440 samples
     - logic bench, logic/issel_ctrl_reset_tb.sv
   * - Stock OpenROAD flow (flow/run.sh, sky130hd, 60 by 60 um die),
       timed on the routed design with one Liberty corner at a time,
       5 % derate
     - worst slack 0.572 ns at ss, 100 C, 1.60 V and 0.104 ns at ff,
       -40 C, 1.95 V, both hold on the first synchroniser stage; setup
       slack about 24.4 us
     - flow bench
   * - Routing DRC and antenna violations after detailed routing
     - 0
     - flow bench

The flow maps 31 cells (nine flip-flops) and adds port buffers and a
four-cell clock tree. S1 and S2 are false paths into their synchronisers,
and RST_N is timed for recovery and removal with an input delay of a fifth
of the period. The planted fault ``tests/faults/en_without_agreement.patch``
loads EN on every edge without the agreement check, and the logic bench
reports 8404 failures on it.

Noise
-----

.. image:: noise.png

The input-referred noise integrated from 10 to 70 Hz is 196 uV at typical,
195 uV at slow and 200 uV at fast (noise bench, extracted). At typical
130 uV comes from the first biquad, 120 uV from the second, 84 uV from the
gain stage and 1.9 uV from the bias; 178 uV is white, 83 uV flicker and
under 0.1 uV from the pseudo-resistors. ngspice has no periodic noise
analysis, so the clocked logic is left out of this estimate. The plot is
from the noise run of ``make tt`` (extracted).

Stability
---------

The stab bench opens seven loops by double injection: the gm2 loop and the
two-integrator loop of each biquad, the two load OTAs of the gain stage at
code 00, and the two replica loops of issel_bias that set VPR and VPR2 (the
replica pseudo-resistor's drain RD through the follower XPF to its gate
RG). The replica loops are opened in a copy of the run's own netlist that
the deck writes before it runs, in which only the follower's gate moves to
a node of its own and the probes close the loop again, so the bench always
judges the cell as netlisted. The method was checked on the biquad's gm2
and two-integrator loops, where it reads the bench-level breaks within
0.001 deg.

.. list-table::
   :header-rows: 1

   * - Loop
     - Typical
     - Slow
     - Fast
   * - gm2, biquad 1 and 2
     - 89.5, 89.4 deg at 113 Hz
     - 89.5, 89.4 deg at 96 Hz
     - 89.5, 89.3 deg at 137 Hz
   * - two integrators, biquad 1 and 2
     - 86.5 deg at 6.4 Hz
     - 86.6, 86.5 deg at 5.4 Hz
     - 85.7, 85.6 deg at 7.8 Hz
   * - load OTAs
     - 87.5 deg at 849 Hz
     - 87.6 deg at 791 Hz
     - 87.5 deg at 924 Hz
   * - VPR replica
     - 79.7 deg at 221 Hz
     - 80.2 deg at 214 Hz
     - 79.7 deg at 218 Hz
   * - VPR2 replica
     - 78.8 deg at 226 Hz
     - 79.6 deg at 214 Hz
     - 78.6 deg at 227 Hz

The worst phase margin, 78.6 deg at fast, is a replica loop's (stab bench,
extracted issel_ota, one run per corner). The replica loops keep about
40 dB of gain at DC, and above 1 kHz their gain stays near -7 dB while the
phase reaches -180 deg near 10 kHz, which leaves a gain margin of 6.5 to
7.1 dB, most likely feed-through from RG to RD through the replica's
gate-drain capacitance. No row holds the gain margin.

Start-up
--------

.. image:: startup.png

The startup bench ramps the supply, VCM and IREF over 100 us from every
node at 0 V with a 20 mV, 26.5 Hz tone at IN, holds RST_N low for 50 ms,
then clocks code 01 into issel_ctrl. The tone is within 1 dB of its final
gain of 6.01 dB 103.8 ms after the ramp at typical and slow and 66.0 ms at
fast (extracted), where the filter already passes the tone at code 00
during reset. The figure is resolved to one period of the tone. The bench
fails a run whose EN0 has not loaded: with gear integration alone the
logic of the fast corner lost its state on every third clock edge after a
50 ms reset, and passed the row at code 00 (see the failure notes).

RST_N has to stay low for at least 50 ms after VDD has risen. While it is
low, VPR carries every pseudo-resistor gate and bootstrap capacitor through
the reset switches and settles within 30 ms at typical and 40 ms at slow;
released earlier, the gates start high and the filter's dc levels take
seconds to recover. From that reset, OUT is within 2.6, 2.3 and 3.3 mV of
VCM at code 11 0.25 to 0.3 s after the ramp at typical, slow and fast
(reset bench, extracted).

Verilog-A model
---------------

``model/issel.va`` is the filter as its equations, for OpenVAF (``make
model`` compiles it to build/model/issel.osdi). It has three pins, IN, VCM
and OUT, and the gain code as a parameter. Every transconductor is its
pair's large-signal transfer driven from a floating gate:

   i_out = 2 nU_T (Gm / alpha) tanh(v_fg / (2 nU_T))

where v_fg is the difference of the two floating gates. The gate on the
signal side is a node of its own, tied to its input by CA = cin / (1 -
alpha) and by the pseudo-resistor R, and to VCM by CA (1 - alpha) / alpha,
so the model has the input load of every gate and its lag network (1 + s R
CA) / (1 + s R C_tot). The gate on the VCM side sits on VCM. Each output
adds its gout and cout to its node. The biquads are C1 and C2 with the
eight transconductors of the plan's Gm-C equations, the first with gm1
doubled, and the gain stage is n units of issel_gmsw into the two loads in
unity feedback, gain n/2.

The model bench (``python3 -m measure.model``, a command bench on
issel_ota, issel_gmsw and issel_bias) takes every parameter from block
simulations at the corner it runs at, with the extracted issel_ota. Each
transconductor is driven at its positive input through 10 kohm with its
output held at VCM: Gm, alpha and cin from AC at 26.5 Hz, gout and cout
from the output admittance, R from a current at the floating gate at 1 uHz,
and nU_T from a tanh fitted to a DC sweep of the input up to 150 mV
(benches/model_cells.sp). The two loads of the gain stage share their tail
and inputs and are measured together. C1 and C2 are the capacitors of
spice/issel_biquad_caps.spice driven at 26.5 Hz. The bench then runs the
model and the transistor filter at code 00 and compares their centre
frequencies:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Typical
     - Slow
     - Fast
   * - Gm of issel_ota (nA/V)
     - 3.28
     - 3.10
     - 3.54
   * - alpha of issel_ota
     - 0.0937
     - 0.0940
     - 0.0934
   * - R of issel_ota (Tohm)
     - 21.3
     - 48.8
     - 2.22
   * - nU_T of issel_ota (mV)
     - 54.0
     - 51.5
     - 58.3
   * - Gm of the two loads together (nA/V)
     - 17.6
     - 17.0
     - 18.5
   * - Gm of one issel_gmsw unit (nA/V)
     - 9.25
     - 8.94
     - 9.74
   * - C1 and C2 as drawn, with wiring (pF)
     - 3.15, 80.0
     - 3.55, 89.8
     - 2.78, 70.8
   * - fc of the model (Hz)
     - 26.21
     - 22.17
     - 31.68
   * - fc of the transistors (Hz)
     - 26.40
     - 22.32
     - 31.93
   * - fc_error_pct, at most 5 %
     - 0.75
     - 0.67
     - 0.80

The figures come from ``signoff sim signoff/issel.toml model`` at each
corner (model against extracted transistors). The fitted nU_T is larger
than the 35 to 40 mV of a pair in weak inversion. The fit describes the
whole transconductor up to 150 mV, not the pair alone, and the reason for
the difference has not been traced. Row
model_fc_hz holds the model's own fc in the specification's window at each
corner. The planted fault ``tests/faults/bias_reference_units.patch``
draws issel_bias's master diode with five units instead of nine; the model
then reads 44.96 Hz against the transistors' 45.30 Hz at typical, and row
model_fc_hz catches it.

The model leaves out the supply rails, the single-ended mirror's even
harmonics, noise, mismatch and the walk of a floating gate under a large
tone (the pseudo-resistor is linear in it). Within those limits it serves
the records that are too long for the transistors:

.. image:: thd_model.png

``make model-thd`` drives a 30 Hz tone of 5 to 200 mV at each code for
1.5 s at 50 us steps, with the parameters of the model bench at typical,
and reads THD over the last four periods. At 75 mV and code 00 the model
reads -57.9 dB, against -54.7 dB on the transistors (thd bench,
extracted), whose single-ended mirror adds even harmonics that the model
lacks. By the model alone,
THD reaches -38 dB at 132 mV at code 10 and 61 mV at code 11, and stays
below it up to 200 mV at codes 00 and 01 (-40.5 and -42.9 dB there). OUT
then swings 0.42 V and more at codes 01 to 11, which the rails of a
1.35 V supply cut short, so the input range per code in Input range, from
the transistors, is the one that holds. With the parameters of the model
bench at ff, 70 C and 1.35 V (``signoff sim signoff/issel.toml model
--corner fast --at vdd=1.35``, then ``python3 -m model.records thd`` on
its card), the model reads -62.0 dB at 75 mV and code 00, where the transistors read -30.9 dB (make crossings, extracted):
the distortion of the fast corner below 1.8 V does not show in the
transconductors' DC transfer up to 150 mV, and the model does not
represent it.

.. image:: spectrum_model.png

``make model-spectrum`` runs 20 mV at 26.5 Hz with 20 mV at 1 kHz at code
01 for 60 s at 20 us steps and fits the tones over the last 59 s: 6.28 dB
at 26.5 Hz and -36.30 dB at 1 kHz, a rejection of 42.6 dB, against 6.16 dB
and 43.4 dB from the transistors' tran bench over 0.35 s (extracted, code
01 loaded through issel_ctrl). HD3 of the tone reads -84.3 dBc, and the
intermodulation products at 973.5 and 1026.5 Hz lie below -180 dBc.

Fully differential version (issel_fd)
-------------------------------------

issel_fd is the same filter with every signal node doubled into a pair. It
takes a bipolar lead on INP and INN, halves each node's swing for the same
differential signal, and cancels the even harmonics of its halves to their
matching. It shares issel_bias, issel_ctrl and the floating-gate front end
with issel, and adds issel_otafd, issel_cmfb, issel_gmswfd and issel_biasfd
(xschem/) and the levels issel_biquadfd, issel_biquad_capsfd, issel_gainfd,
issel_corefd and issel_fd (spice/). Its figures come from schematics:
issel_otafd is not drawn, and issel_fd.toml simulates every cell from its
netlist. Figures are differential: a 75 mV peak at the input is 37.5 mV on
each pin in opposite phase, and noise is referred to the differential input.

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Description
   * - VDD, VSS, VCM, IREF, S1, S2, CLK, RST_N
     - as issel
     - as issel
   * - INP, INN
     - analog in
     - the lead pair at VCM; the common mode may move 50 mV either way
   * - OUTP, OUTN
     - analog out
     - differential output, common mode at VCM, up to 2 pF each

issel_otafd is issel_ota's front end unchanged: CA and CB, the driven-well
pseudo-resistors, the reset switches, the lvt pair units and their
cascodes. The output unit of the P side sources into OUTN and that of the
N side into OUTP, so a rise of INP over INN raises OUTP over OUTN, and its
differential Gm, i(OUTP) - i(OUTN) over v(INP) - v(INN), is issel_ota's.
It has no mirror and no sink: each node pair's sinks sit in issel_cmfb.

issel_cmfb is one filter unit (1.85 nA a side, the current of one output
unit) of a node pair's sinks and of the loop that holds the pair's common
mode at VCM. A pair fed by n output units takes n instances side by side,
so sinks, sense and loop scale together, and the instances of one pair form
one loop. Every ratio in it is a count of equal devices, since the kit bins
its models by width and current does not scale with W across the bins (see
the failure notes). Its devices:

* sense tails, four pfet 1.5/6 in series on issel_bias's master diode line
  for each of two pairs, about 1.9 nA each;
* two matched lvt pairs 1/2, A on NP and VCM and B on NN and VCM, the node
  sides summed into X and the VCM sides into Y, so a differential swing
  leaves X and Y unchanged for matched tanh pairs; the small gates load
  each node with about 10 fF a unit;
* X and Y diodes of four nfet 1/8 each;
* steered sinks, two nfet 1/8 on Y a side, half of the unit at balance; the
  loop moves them from 0 to twice that, so its range is bounded to half
  of the unit either way;
* fixed sinks, one nfet 4/20 on VBF a side at 0.93 nA, long for matching
  between the two nodes, since their mismatch is a differential offset;
* cascodes nfet 8/1 on VBNC, which keep each node's output resistance.

The steered share, the part of the sense current on Y, is 0.5 at the
centre of the range and 0 or 1 at its ends.

issel_gmswfd has issel_gmsw's pair units, cascodes and steering, with the
steered groups sourcing into OUTN and OUTP. The OUT pair carries the
enabled units and the load's two, 3, 4, 6 and 10 unit currents at codes 00
to 11, so its sinks are switched units in groups of 1, 1, 2 and 4 gain
units (always on, EN0, EN1, EN2), three nfet 4/20 to a gain unit under
cascodes of 24/1 per unit. The groups steer at their cascode drains: an
enabled group sinks from OUT, a disabled one from VDD, so no bottom unit or
cascode ever stops. The sinks copy the stage's own two dump units, which run
into a local diode VBL of six nfet 4/20 under a 48/1 cascode, so the
switched sinks follow this cell's unit current whatever the tails, and the
CMFB steers only the mismatch between units of one cell.

issel_biasfd makes VBF: two mirror units pfet 1.5/6 on IREF (11.1 nA) into
twelve nfet 4/20 units under a 48/1 cascode, 0.93 nA a unit.

The levels follow issel's. issel_biquadfd has four issel_otafd, three
issel_cmfb instances on the band-pass pair (gm1, gm2 and gm4 source it) and
one on the integrator pair; the second input transconductor of the first
biquad brings one more on BP1. The gain stage's load is two issel_otafd in
unity feedback with six instances on OUT, so the gain is n/2 as in issel.
Five node pairs, five CM loops, fifteen instances in all.

C1 and C2 are floating capacitors between the two nodes of a pair. In the
differential half-circuit each node sees twice the floating capacitor plus
its own loads, so each is half of issel's node total less that node's own
loads (R24): C1 is two MIM units of 19.61 by 19.61 um and C2 22 units of 30
by 30 um, half of issel's 4 and 44, with 30 fF of wiring on each node
(spice/issel_biquad_capsfd.spice). The units alternate their plate order,
so both nodes of a pair carry the same bottom plate. The common mode sees
only each node's own capacitance, which sets the pole of its loop.

The sign-off configuration ``signoff/issel_fd.toml`` includes the locked
``signoff/issel_fd.limits.toml`` and runs issel's benches on issel_fd,
driven differentially through 10 kohm on each pin and loaded with 2 pF on
each output (benches/fd/): ac at the four codes with the mismatch rows,
thd with hd2_db, noise referred to the differential input, ota of
issel_otafd with one issel_cmfb as its load, power, tran with code 01
loaded through the logic and a step of the pins from 00 to 11 while
running, stab over the differential loops, the replica loops and the five
CM loops, startup from every node at 0 V, reset, and cm, the operating
points of issel_corefd at each code that print each pair's common mode and
the steered share of each pair's CMFB. The README's table of issel_fd holds
every figure of that configuration's run in the clean-clone ``.ci/run``. In
brief, from that run (schematic, typical unless stated): fc
26.45 Hz (22.37 at slow, 31.88 at fast), gain_00 +0.43 dB, steps 6.01,
12.02 and 18.01 dB, THD -59.3 dB and -55.0 dB at ff, 70 C, 1.35 V, Gm
3.22 nA/V, noise 232 uV, power 1.03 uW, phase margin 79.5 deg at worst,
start-up 103.8 ms, OUT's common mode within 4.5 mV of VCM at every code,
corner and supply.

The reset bench reads OUTP - OUTN 0.25 to 0.3 s after a supply ramp, as
issel's reads OUT against VCM; on the nominal netlist both halves are
identical, so that figure is zero by symmetry (1e-5 mV) and says nothing
of the reset. It also reads OUT's common mode against VCM over the same
window, row out_cm_reset_mv: 2.14, 1.53 and 4.31 mV at typical, slow and
fast (``signoff sim signoff/issel_fd.toml reset`` on the working tree,
schematic), the same as the operating points of the cm bench, so every
CMFB has recovered from the reset by then.

.. list-table:: Changes from issel and from the plan in issel_fd
   :header-rows: 1

   * - Change
     - Reason
   * - Every sink ratio a count of equal devices: nfet 4/20 sink units,
       nfet 1/8 for the CMFB's diodes and steered sinks, repeated
       issel_cmfb instances instead of a multiplier
     - The kit bins its models by width, and a 3/20 sink beside a 12/20
       diode carried 1.20 nA instead of 1.41 nA (ota bench, schematic; see
       the failure notes).
   * - OUT sinks biased by the gain stage's own dump units (VBL) rather
       than a bias line of issel_biasfd
     - With one bias unit behind the sinks, code 11 of slow mismatch sample
       18 lay beyond the OUT CMFB's range (ac bench, schematic).
   * - OUT sink groups steered at their cascode drains, a disabled group
       sinking from VDD
     - Switched under their cascodes, the disabled groups stopped, and
       each turn-on kicked VBL: OUT's common mode fell 364 mV at the step
       from code 00 to 11. The disabled groups' current from VDD costs
       power: 1.03 uW at typical against the plan's budget of 1.0 uW
       (0.93 uW before), within the limit of 3.5 uW.
   * - Each CMFB unit steers half of its sink, not a quarter
     - A quarter left the code-11 sinks of one sample in 30 beyond the
       range (see the failure notes). Noise rose from 222 to 232 uV at
       typical with it (noise bench, schematic: a working-tree sign-off
       run before the change and the clean-clone run after it).
   * - chgtol of 0.1 fC in the fd tran bench
     - A latch node of issel_ctrl's flops holds a few fC, below ngspice's
       default of 10 fC, and at the fast corner the flops lost their code
       between clock edges (see the failure notes).

Over the 90 mismatch samples of that run, mean plus and minus 3.3 sigma
reaches past the window for gain_00 (-1.22 to +1.89 dB at slow), step_10
(11.58 to 12.51 dB) and step_11 (17.43 to 18.82 dB), although only step_11
misses in a sample: the fixed samples are not the margin, as in issel.

Open for issel_fd (``signoff/pending``): step_11_mc, 3 of 90 samples over
18.5 dB at the gain stage's 35 um2 units (R21); gain_a at ff, 70 C and
1.35 V, 190 against 300, on issel's front end (R19); the planted fault
cmfb_sense_swapped, whose faulted circuit does not reach an operating
point by ngspice's DC methods at slow and 1.35 V; and layout_otafd, since
the fd cells are schematics and the model's differential form comes with
their layout. The planted fault ``tests/faults/outsink_en2_short.patch``,
the OUT sinks' EN2 group left at the EN1 group's six units, reads OUT's
common mode 215 to 597 mV off VCM at code 11 and is caught by out_cm_mv.

Changes from the reference design
---------------------------------

.. list-table::
   :header-rows: 1

   * - Change
     - Reason
   * - 0.35 um CMOS to SKY130, 1.35 to 1.8 V
     - The target process and cell.
   * - Gm from 4.9 to 3.28 nA/V, C1 and C2 node totals of 4.86 and 80.6 pF
     - Moves f0 from 40 Hz to 26.5 Hz, the geometric centre of 10 and 70 Hz.
   * - Floating-gate charge set by a gate-biased pseudo-resistor to the
       input, with its well and gate driven at signal frequency
     - The kit cannot program floating charge, DC coupling closes every
       loop at DC, and a fixed-gate pair rectifies a large tone.
   * - Cascoded output branches
     - The floating-gate divider cuts Gm but not the output conductance.
   * - C1 and C2 drawn less the input loads of the transconductors
     - The design equation needs node totals.
   * - A gain stage after the filter, not shared with the biquads
     - The specification places one gain step after the filter.
   * - PTAT IREF
     - Subthreshold Gm follows I / U_T.

Changes from the plan
---------------------

.. list-table::
   :header-rows: 1

   * - Change
     - Reason
   * - Pair wells tied to VDD instead of the common source
     - With the wells at the source, the pair and its cascode shared
       0.26 V at the fast corner, and a sign-off run of that design read A
       of 42 and a fast-corner THD of -17.9 dB. Body effect adds the most
       source-gate voltage at the fast corner, and the tail keeps 305 mV
       at the slow corner at 1.35 V (ota bench, extracted). The same body
       effect shrinks at a lower supply, which costs THD at the fast corner
       at 1.35 V (see Input range and the failure notes).
   * - Distributed gain: gm1 of the first biquad doubled by a second OTA,
       two load OTAs in the gain stage
     - The noise bench read 573 uV at typical on the first cut, above the
       250 uV that triggers the plan's fallback.
   * - lvt pseudo-resistors with a replica loop instead of a diode replica
     - The lvt device needs its gate above its source, which a diode cannot
       produce.
   * - Each pseudo-resistor's gate coupled to its driven well by a 300 fF
       capacitor, with its dc through a second pair from VPR2, instead of a
       low-current follower of the well
     - A capacitor carries the well's swing at signal frequency with no
       bias current, offset or noise of its own, and VPR2 comes from a copy
       of the replica loop, so the second pair conducts like the main one at
       every corner.
   * - Reset switches in issel_ota and issel_gmsw: while RST_N is low, each
       floating gate is tied to its input and each pseudo-resistor gate to
       VPR; issel_bias has no reset
     - The supply ramp couples into the floating gates through the pair's
       gate-well capacitance, and pulling VPR low for reset made it
       overshoot to 1.17 V at release at the fast corner.
   * - C1 and C2 return to VCM
     - The biquad nodes then start near their operating point, instead of
       slewing C2 from 0 V with a few nanoamps.
   * - Tail currents of 22.2 nA (four units); Gm 3.28 nA/V at typical
       (ota bench, extracted) instead of 2.9 nA/V
     - The tail is made of whole 5.56 nA units.
   * - C1 and C2 node totals of 4.86 and 80.6 pF at typical instead of 4
       and 74 pF
     - Together they put fc on 26.40 Hz at the measured Gm (ac bench,
       extracted). C1 was sized for inputs of about 0.36 pF, and the
       extracted OTA's inputs load it with 0.54 pF each, so Q is 0.246
       against 0.232 (see Biquads).
   * - A cascode and nfet steering per group in issel_gmsw
     - With shared output and dump cascodes the units' drain voltages
       changed with the code, and code 11 reached 7.82 of 8 units.
   * - Input range per code at 1.35 V lower than the port table at codes 10
       and 11, and at every code at the fast corner
     - The headroom record (see Input range).
   * - Well divider of issel_ota doubled: CMA 10.3 by 10.3 um and CMB 7.72
       by 7.72 um instead of 7.28 and 6.56 um
     - The drawn well carries about 35 fF to ground that does not follow
       the MIM corner; at the schematic's size it walked the floating gate
       56 mV at typical with 300 mV at OUT (prwalk, extracted; see the
       failure notes).
   * - issel_gmsw's CA 17.7 um, 6.5 % above a CB unit
     - Code 00 read -0.33 dB at typical (ac bench, extracted), and 2 of 90
       mismatch samples fell below -1.5 dB in a clean-clone run; the larger CA raises the gain
       stage's alpha and centres code 00 on 0 dB.
   * - A switch per side ties each pseudo-resistor well to its input while
       RST_N is low, in issel_ota and issel_gmsw, and RST_N stays low for at
       least 50 ms after the supply has risen
     - Without the switch the supply ramp left the wells off their inputs,
       and OUT sat 69 mV from VCM 0.25 s after the ramp at fast (reset
       bench, extracted); a 20 ms
       reset released the pseudo-resistor gates before VPR had settled
       (see the failure notes).

Simulation settings
-------------------

Every transistor deck of the project but the walk bench includes
``benches/floating_wells.inc`` before its control block. It lists the expanded netlist and switches the
kit's body-resistor network off (``altermod ... rbodymod=0``) on every PMOS
whose body is a floating well, that is a node that no device of another
body reaches by its drain, gate or source: the pseudo-resistors, their gate
pairs and their reset switches. The kit's FET models carry rbodymod = 1, a network of about
50 ohm from the body terminal to the device's inner body nodes. Around a
floating well that network forms a cluster of nodes tied by 0.02 S with
about 1e-16 S to the rest of the circuit, which the LU factorisation loses
below a gmin of about 1e-15 S. With it, every operating point started
singular and reached its point only by true gmin stepping, and four of 30
ac samples at slow and 1.35 V stalled near 1e-15 S and ended on the
transient op. The network carries no current worth a microvolt at these
currents, so switching it off changes no figure but the solver's error:
the ac bench at typical reads the same fc (26.404 Hz) and steps within
0.002 dB, every floating gate sits within 4 uV of its input where the
solver left 0.2 to 0.57 mV before (fg_offset_mv 0.0017, 0.0039 and 0.0003
mV at typical, slow and fast, ota bench, extracted), and all 30 slow
samples of the ac bench converge by dynamic gmin stepping. A ``reset``
reloads the models, so a deck that resets applies the setting again. The
walk bench (prwalk) keeps the network: with it switched off its
transient at slow stopped with too small a timestep at a dump cascode's
source, at 2.5 to 10.3 s, with abstol, maxord or reltol changed as well,
while with the network on its operating point converges and the record
runs at every corner and sample. A
user's own deck must do the same, for example with the include above and
``$ROOT`` replaced by the project's folder.

Every sign-off run sets gmin to 1e-18, abstol to 1e-14, itl1 to 5000 and noopiter.
With noopiter the operating point goes straight to gmin stepping, where
ngspice would otherwise first spend up to itl1 Newton iterations on a
direct solve that does not converge for this circuit: that attempt took
2.2 s of the 3 s operating point of the ota bench at typical, and the
point found is the same within 0.3 uV at the floating gates (operating
points of a copy of that deck, extracted). The ota bench at typical went
from 33 to 8 s of CPU and the stab bench from 171 to 37 s, with the same
figures (``signoff sim signoff/issel.toml BENCH --corner tt`` timed with
/usr/bin/time, other runs sharing the machine). The ac bench sets keepopinfo and checks
each sweep's own operating point, which that option writes as a plot of
its own, so the point is solved once for each code and not twice.

A transient that runs issel_ctrl keeps its code only under gear
integration with a reltol of 1e-4 around the clock edges: with gear alone
and the default reltol, every flop of issel_ctrl fell to 0 on a falling
clock edge at the fast corner, and with trapezoidal steps the code never
loaded. The tran, power and startup benches use these settings and fail a
run whose code did not load or did not hold to the end.

Records outside CI
------------------

.. list-table::
   :header-rows: 1

   * - Record
     - Command
     - Result (typical corner unless stated)
   * - Overload recovery: 100 mV at code 11 for 1 s, then 5 mV
     - make overload
     - Extracted OTA, each corner against its own reference run without the
       overload: the 5 mV tone's gain is back within 1 dB 28.3 ms after the
       step at typical (reference 18.18 dB), 405.7 ms at slow (18.15 dB),
       where R is 48.8 Tohm, and 141.5 ms at fast (18.07 dB). First cut
       (fixed-gate pseudo-resistors): not recovered, -5.05 dB against
       18.00 dB at the end of the 1.5 s after the step.
   * - Whole filter under the thd tone (75 mV, 30 Hz, code 00) for 30 s,
       windows of four periods ending at 0.3, 10, 20 and 30 s
     - make longthd
     - First cut (fixed-gate pseudo-resistors): THD -39.9, -53.8, -52.6 and
       -49.3 dB; HD2 -41.4, -59.7, -57.3 and -50.5 dB; gain at 30 Hz 0.07,
       0.10, -0.03 and -0.17 dB; OUT mean 0.447, 0.412, 0.411 and 0.412 V;
       biquad 1's input floating gate -0.02, 9.4, 17.5 and 23.8 mV against
       IN; LP1 mean 0.454, 0.498, 0.501 and 0.506 V. The 0.3 s window
       still holds the start from the operating point. Driven-well
       pseudo-resistors (schematic, before the well divider was doubled and
       the well switches were added): THD -56.5, -56.5, -56.4 and -56.3 dB; HD2 -58.4, -59.1,
       -58.8 and -58.5 dB; gain -0.10, -0.09, -0.09 and -0.09 dB; OUT mean
       0.451, 0.453, 0.451 and 0.450 V; floating gate -0.4, -1.2, -1.1 and
       -1.0 mV; LP1 mean 0.449, 0.441, 0.447 and 0.451 V.
       A rerun on the extracted OTA stopped at the record's 60-minute
       time-out: with the drawn OTA the filter costs about 120 s of CPU per
       simulated second at 100 us steps (the reset bench's 0.3 s took
       36.9 s), against about 26 s on the schematic. The prwalk bench
       shows the settled walk of the drawn cell.
   * - OUT against VCM from a supply ramp, code 11, 30 s, with RST_N low
       for 20 ms (earlier designs) or 50 ms (present design)
     - make resetlong
     - First cut at typical: -6.7 mV at 0.2 s, -5.7 mV at 1 s, -1.9 mV at
       5 s; at fast -112 mV at 0.2 s, -64 mV at 1 s, +0.4 mV at 5 s, with
       VPR overshooting to 1.17 V after release against 0.79 V settled.
       Driven-well pseudo-resistors without well switches (schematic): at
       typical -8.1 mV at 0.2 s, -4.4 mV at 1 s, +0.2 mV at 5 s; at fast
       +3.1 mV at 0.2 s, +2.0 mV at 1 s, -0.2 mV at 5 s. Present design with
       the well switches and a 50 ms reset (extracted): at typical +2.9,
       +3.3, +4.0, +3.1, +0.9 and -0.1 mV at 0.2, 1, 5, 10, 20 and 30 s;
       at fast +3.7, +4.0, +0.1, +0.2, +0.1 and +0.1 mV. VPR peaks at
       0.63 V at typical and 0.87 V at fast during reset and settles to
       0.577 and 0.794 V before RST_N rises.
   * - Crossings: slow and cold, fast and hot at 1.35 V, and the MIM and
       resistor corners against the opposite transistor corner
     - make crossings
     - Present design, extracted OTA, runs/crossings.toml. ss, 0 C,
       1.35 V: A 562, tail 305 mV, fc 24.79 Hz, step_11 18.02 dB, THD
       -54.7 dB. ff, 70 C, 1.35 V: A 201, fc 27.54 Hz, step_11 17.98 dB,
       THD -30.9 dB (listed as thd_fast_low_supply). ff, 70 C, 1.8 V with
       high MIM and resistors: A 321, fc 25.69 Hz, step_11 18.00 dB, THD
       -45.4 dB. ss, 0 C, 1.35 V with low MIM and resistors: A 557, fc
       27.70 Hz, step_11 18.02 dB, THD -55.1 dB. gain_00 is +0.05 to
       +0.21 dB across the four. pr_tohm reads 48.6 Tohm at both slow
       crossings and 2.25 and 2.23 Tohm at the fast ones. A at ff, 70 C and
       1.35 V is under the 300 of the project's row gain_a, which is judged
       at the three sign-off corners, where fast is at 1.8 V; the gain rows
       still hold at this crossing.
   * - issel_fd at the same four crossings
     - make crossings (runs/crossings_fd.toml)
     - Schematic. ss, 0 C, 1.35 V: A 555, tail 305 mV, fc 24.84 Hz,
       step_11 18.02 dB, THD -57.7 dB. ff, 70 C, 1.35 V: A 192, fc
       27.53 Hz, step_11 17.98 dB, THD -55.2 dB. ff, 70 C, 1.8 V with high
       MIM and resistors: A 313, fc 25.70 Hz, step_11 18.00 dB, THD
       -60.1 dB. ss, 0 C, 1.35 V with low MIM and resistors: A 548, fc
       27.74 Hz, step_11 18.02 dB, THD -58.8 dB. gain_00 is +0.31 to
       +0.43 dB, OUT's common mode 1.4 to 4.5 mV off VCM at every code and
       HD2 -96 to -105 dB across the four (nominal netlist, so HD2 cancels).
   * - HD2 and THD of both versions at 75 mV, code 00, on ten fixed-seed
       mismatch samples at ff, 70 C and 1.35 V (R25)
     - make hd2fd (runs/fdrecords.toml)
     - issel extracted, issel_fd schematic. Sample by sample, 1 to 10,
       issel's HD2 and issel_fd's HD2 in dB: -31.4 and -55.4, -30.4 and
       -56.3, -32.4 and -57.3, -31.8 and -70.6, -31.4 and -59.9, -31.9 and
       -52.9, -29.6 and -67.0, -31.2 and -54.9, -30.8 and -50.9, -29.5 and
       -55.2: issel_fd is 20.1 to 38.8 dB under issel in every sample, the
       plan's aim of 20 dB, with sample 9 the closest. issel_fd's THD reads
       -49.4 to -54.5 dB, under the -38 dB limit but short of the plan's
       aim of -55 dB in every sample; issel's reads -28.9 to -31.8 dB
       (open in signoff/pending as thd_low_supply). The make target exits
       with 1 because issel's rows miss there.
   * - issel_fd's input common mode moved 50 mV either way, and a
       common-mode tone at 26.5 and 50 Hz, same ten samples and corner
     - make cmfd (runs/fdrecords.toml, benches/fd/cmac.sp)
     - Schematic. Every gain row holds at -50, 0 and +50 mV in every
       sample: gain_00 -1.16 to +0.92 dB, step_01 5.84 to 6.21, step_10
       11.82 to 12.17 and step_11 17.78 to 18.23 dB; the shift moves
       gain_00 by up to 0.46 dB (lower at -50 mV) and the steps by 0.01 dB
       or less. The rejection of a common-mode tone at code 00, the
       differential gain over the common-mode-to-differential gain, reads
       51.5 to 69.6 dB at 26.5 Hz and 51.5 to 71.2 dB at 50 Hz at the
       centre, and down to 40.1 dB at 26.5 and 50 Hz in sample 6 at
       -50 mV, just over the record's own bar of 40 dB (the
       specification sets no rejection limit).
   * - OUT's swing at the largest input per code at 1.35 V
     - make headroom
     - See Input range (schematic, before the well divider was doubled).
   * - 200 mismatch samples of the ac bench at slow and 1.35 V
     - make mismatch200
     - Extracted OTA, every one of the 200 operating points converges by
       dynamic gmin stepping (op_fallbacks 0 in all). Mean, sigma and the
       mean less and plus 3.3 sigma against each window: gain_00 0.183
       and 0.445 dB, -1.284 to +1.650 dB (outside -1.5 to 1.5); step_01
       6.038 and 0.125 dB, 5.625 to 6.450 dB (inside); step_10 12.066 and
       0.149 dB, 11.575 to 12.557 dB (outside); step_11 18.107 and
       0.180 dB, 17.512 to 18.702 dB (outside). The samples themselves
       read fc 21.29 to 23.34 Hz, gain_00 -1.25 to +1.40 dB, step_01 5.71
       to 6.32 dB, step_10 11.69 to 12.47 dB and step_11 17.63 to
       18.73 dB. Only step_11 leaves its window, in samples 22, 149, 163,
       176 and 199 (18.51 to 18.73 dB). Before the body-network setting,
       22 of the 200 samples ended on the transient-op fallback.
   * - Floating-gate walk for 120 s, drives at 10 Hz as in prwalk
     - make walklong
     - Extracted OTA, floating gate against its input over the last
       second for IN, the band-pass node and OUT: typical +0.24, +1.34 and
       +10.33 mV; slow -1.03, -0.93 and +4.16 mV; fast +0.37, +2.32 and
       +9.58 mV. At 60 s the same run reads OUT 10.28, 4.11 and 9.48 mV,
       as the prwalk bench does, so OUT moves 0.1 mV or less after 60 s,
       while IN still drifts by 0.6 mV at typical and slow.
   * - THD against input amplitude at each code, 30 Hz
     - make model-thd
     - Verilog-A model with the model bench's parameters at typical; see
       Verilog-A model. THD reaches -38 dB at 132 mV at code 10 and 61 mV
       at code 11, and stays below it up to 200 mV at codes 00 and 01.
   * - 26.5 Hz with a 1 kHz interferer for 60 s, code 01
     - make model-spectrum
     - Verilog-A model at typical: 6.28 dB at 26.5 Hz, 42.6 dB of
       rejection at 1 kHz, HD3 -84.3 dBc.
   * - Transient with the clock running for the whole record
     - make tran-timing
     - 3743 s of CPU against 46.9 s with the clock held; the gain at
       26.5 Hz reads 6.30 dB against 6.15 dB.

Open items
----------

The rows that are not met are listed in ``signoff/pending``, each with its
best figure and reason. pr_tohm misses at both extreme corners and across
the slow samples, as the transconductor section explains, and stands as out
of reach after three recorded attempts. THD at the fast corner and 1.35 V
reads -30.9 dB against -38 dB, and gain_a there reads 199 against 300,
because the pair's source-gate voltage does not cover the pair, the output
cascode and the band-pass node's swing (see the failure notes). One slow
mismatch sample's code 11 step reads 18.51 dB, 0.01 dB over, since the gain
stage's code-00 reference is a single unit a side, and over 200 samples
gain_00, step_10 and step_11 reach past their windows at 3.3 sigma. The
floating gate under OUT's 300 mV walks 10.28 mV at typical and up to
21.5 mV across the slow samples at 10 Hz (Floating-gate walk). The fully
differential version's open items are listed in its section; its cells
are schematics and are not drawn yet.

The response, noise and start-up plots are written by ``doc/plots.py``
from the runs of ``make tt``, and the two model plots by
``model/records.py`` from ``make model-thd`` and ``make model-spectrum``.
