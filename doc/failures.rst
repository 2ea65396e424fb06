Design failures
===============

Each entry is a failure met while the first cut was designed, with its cause
and the fix that went into the circuit or the benches. Figures are from
ngspice runs of the schematic as it stood when the failure was met, at the
typical corner unless an entry names another; those runs are not kept, and
the figures of the current design are in the README.

Mirror legs drawn as summed widths
----------------------------------
A leg of one 1.5 um device next to a master of 13.5 um carried 15 nA instead
of 5.56 nA, and the 4.5 um tails 21 nA instead of 16.7 nA. Narrow PMOS
devices of the kit carry more current per micron, so a width ratio is not a
current ratio. Every leg of issel_bias is now built from parallel 1.5/6 unit
devices, and the legs measure within 1 % of 5.56 nA per unit.

Fingered mirror devices
-----------------------
Drawing a leg as one device with nf = 3 moved it into a model bin whose
saturation velocity turns negative at the slow corner, and ngspice stopped
on a fatal parameter check. Separate unit devices avoid the bin.

Diode-connected pseudo-resistor replica
---------------------------------------
A diode-connected replica can only produce a positive source-gate voltage,
while the lvt pseudo-resistor needs its gate 0.1 to 0.3 V above its source
to stay in the teraohm range. The first replica pulled VPR to ground and the
pseudo-resistor measured 0.02 Tohm. The replica now has its gate and drain
apart: its drain sinks the 4.6 pA replica current and a 20/1 follower from
the drain sets the gate, so the loop finds the negative source-gate voltage.
An lvt follower put the replica drain at 0 V at the slow corner and in
triode at the fast corner, and only the regular-Vt follower keeps it inside
the range at all three corners.

Replica current ratio across channel lengths
--------------------------------------------
A 1/400 NMOS ratio made of a 20/1 diode and a 1/20 output came out near 1/5,
because the threshold of the kit's NMOS depends strongly on length. The pA
replica current is now divided in steps of unit 1/8 devices of one length
(5.56 nA / 20 / 20 / 3 = 4.6 pA), which holds the ratio at every corner.

Junction leakage at 70 C
------------------------
At the fast corner the floating gate read 6.2 Tohm with the pseudo-resistor
gates held off, so the p+ junctions at the gate and the midpoint set a floor
that no gate bias can raise. The replica width was chosen so that the
channel gives about 9 Tohm at the fast corner, which keeps the total above
3 Tohm there and under 30 Tohm at the slow corner.

Floating dump nodes at code 11
------------------------------
With every steered unit of issel_gmsw on the output, the dump cascodes
carried no current and their source nodes floated; the operating point did
not converge. A ninth unit per side now always dumps, and the tail has 18
units.

Gain stage at code 11
---------------------
step_11 first read 17.0 dB. At eight units (44 nA) the output cascodes of
issel_gmsw left the pair 0.16 V of source-drain voltage, and the output units
worked near triode. Cascodes of 32/2 and a wider mirror give 17.8 dB. With
mismatch at 1.35 V, 8 of 88 samples still fall outside the step_11 window,
7 of them low at the fast corner, where the nominal step is 17.57 dB. Longer
output cascodes (64/4) and wider mirror cascodes (160/1) added 0.03 and
0.04 dB. The rest of the shortfall is in the ratio of the switched
transconductance itself (7.74 instead of 8 at typical) and is not yet
understood.

Noise of the first cut
----------------------
The first complete filter measured 573 uV in band, with 431 uV of flicker
and 376 uV of white noise. The NMOS mirror of every OTA dominated both: the
kit model gives its channel noise about three times the power of a pair
unit at the same current, and its 32 um2 area left flicker high. The mirror
grew to 16/20 and the distributed-gain fallback of the plan was taken (see
the datasheet), which gives 239 uV.

Cascode headroom at the fast corner
-----------------------------------
With the pair's wells tied to its common source, the source-gate voltage at
70 C and the fast corner falls to 0.26 V, so the pair and its output cascode
share 0.26 V above the 0.45 V output. A read 42 there, step_11 17.4 dB, and
the 150 mV swing of the distributed-gain nodes clipped to a THD of -17.9 dB.
Three splits of the cascode bias (A of 30, 36 and 40) and a narrower pair
unit did not close the gap. The wells of the pair and of its replica are now
tied to VDD. Body effect lifts the pair's source-gate voltage most where the
supply is highest above the common source, which is the fast corner, and
least at the slow corner at 1.35 V, where the tail keeps 252 mV. A is now
509 at the fast corner and 326 at the fast corner at 1.35 V, and the fast
THD is -44.8 dB.

Pseudo-resistor rectification
-----------------------------
With its gate at a fixed VPR, the pseudo-resistor conducts exponentially
more when its outer terminal rises above the floating gate than when it
falls, so a 75 mV tone walks the floating gate 27 mV off its input over
R C (about 30 s). A chain of four back-to-back pairs did not help (26 mV),
because the asymmetry is between the terminals and the fixed gate. A gate
bootstrapped to the midpoint through 1 pF and 2 pF left 17 and 15 mV after
30 s of tone. The row stays open.

Operating point at gmin 1e-18
-----------------------------
When gmin and source stepping fail, ngspice falls back to a 10 us transient
and keeps whatever it reached as the operating point. Early runs at the slow
corner came back with outputs near 0 V from this fallback, without an error.
Every post script now fails a run whose log shows the fallback.

Overload recovery
-----------------
After 1 s of 100 mV at code 11 the filter's gain stays several dB low for
longer than the 1.5 s record, because the clipped nodes drive the
pseudo-resistors out of their linear range and the floating gates return
with R C of tens of seconds.

Start-up at the fast corner
---------------------------
With the pair's wells at VDD, the supply ramp couples through the gate-well
capacitance into every floating gate, and the biquad nodes overshoot to
0.8 V while C2 charges from 0 V. The floating gates came out of the ramp up
to 40 mV off their inputs, which the OTAs amplify by 1/alpha, and at the
fast corner the output sat at 0.07 V for more than a second (startup read
1198 ms). Two changes fix it. C1 and C2 now return to VCM instead of VSS,
so the biquad nodes start near their operating point. An active-low RST_N
input of issel_bias pulls the pseudo-resistor gates to VSS, which ties every
floating gate to its own input while the chip is in reset; the start-up
bench holds RST_N low for 20 ms. Start-up now settles in 66 ms at all three
corners.

Operating point of mismatch samples
-----------------------------------
Two of the 90 mismatch samples of the ac bench at 1.35 V ran out of Newton
iterations in true gmin stepping and fell back to the transient operating
point, so their runs failed. Raising itl1 from 100 to 500 in the sign-off
options lets every sample converge.

Loop-gain formula
-----------------
The first stab post took the current-injection ratio of the double-injection
method with the wrong sign. On a loop whose forward side is loaded by 30 kohm
it read 1.21 where the return ratio is 0.69. A synthetic loop with a finite
load now checks the formula in tests/test_stab.py.

Code-11 gain loss of the gain stage
-----------------------------------
Each pair unit of issel_gmsw drained through either the output cascode (n
units) or the dump cascode (9 - n units), so the units' drain voltages
changed with the code, and in weak inversion a unit's current follows its
drain voltage. At code 00 the always-on unit sat 179 to 195 mV further from
the tail than the dump units and carried 1.6 to 5.2 % more current, so every
step read low. make gmsw-dc gave 7.82, 7.88 and 7.66 of 8 units at typical,
slow and fast, and the ac bench step_11 17.81, 17.89 and 17.63 dB. Each group
now has its own 8/4 cascode per unit and nfet switches at the cascode drains,
so every unit sits at the same drain voltage at every code: 8.004, 8.005 and
8.010 units, step_11 18.00, 18.01 and 17.99 dB (schematic). A first version
kept pmos switches with their wells on the dumping node and forward-biased
the OUT and MIR drains.

Fixed gate on a bootstrapped midpoint
-------------------------------------
A single-OTA transient at 300 mV and 30 Hz for 20 s showed that coupling the
pseudo-resistor's well to the midpoint of its two ends is not enough: the
gate must follow the well as well, since any swing of the gate-to-well
voltage in phase with the signal modulates the conduction and rectifies.
With the gate bootstrapped from the midpoint by 300 fF and held at dc by a
low-threshold pair with its gates on VPR, the floating gate settled 5.5 mV
off its input at typical but 215 mV off at fast, where that pair conducts
about 10^4 times more than the main one and pins the gate at signal
frequency. The dc pair now has its gates on VPR2, a second replica that sets
it to the main pair's gate-to-well voltage, and the free-running transient
settles within 1.6 mV at every corner.

Model bins of the high-threshold dc pair
----------------------------------------
A high-vt 0.42/20 device for the gate's dc pair falls in a model bin whose
pclm is negative at ss and 0 C, and ngspice stops on the parameter check. At
0.5/20 it simulates, but it reaches about 3000 Tohm at slow, and with a dc
path of 1e16 ohm or more on each gate the operating point fails and falls
back to a transient one. The VPR2 replica keeps that pair within a factor of
two of the main pseudo-resistor at every corner, and every operating point
converges.

Trial-level walk bench
----------------------
A first walk bench held the floating gate, and then also the midpoint and
the gate, at trial dc levels with their own swings and solved for zero mean
current. Its answers moved by 10 to 30 mV with the hold chosen for the gate,
because at rest the gate's dc is set by its slow dc pair, while under signal
that pair's own rectification moves it by about 120 mV, and with it the
weight of the junction currents against the channel. The prwalk bench now
lets the gates run free for 20 s and reads each floating gate against its
input over the last second, with the change over the last 5 s as a
settling check.

Reset switch and the junction floor
-----------------------------------
The reset switch between each input and its floating gate adds a second
p+ junction to the gate. At 70 C each such junction acts as about 3.3 Tohm
at zero bias, so pr_tohm at fast fell from 3.38 to 2.25 Tohm, and 2.58 Tohm
with the pseudo-resistors narrowed to 0.42 um. Pulling the pseudo-resistor
gates low for reset instead avoids the junction, but the release then kicks
the midpoint through the 300 fF bootstrap capacitor and the gate-to-well
capacitance, and that charge reaches the floating gate over seconds. The
row stays open.

Logic under trapezoidal steps
-----------------------------
With the new pseudo-resistors the tran, power and start-up benches read the
code-01 gain at -0.08 dB: the EN0 flip-flop of issel_ctrl never loaded
although its D input was high across six clock edges. Disconnecting EN0 from
issel_core, tightening reltol to 1e-5 or switching to gear integration each
let it load, so the failure was numerical. The three benches with the logic
now run with method=gear.

Replica current against the junction floor
------------------------------------------
With the replica at 3600 times the pseudo-resistor's W/L, pr_tohm read
48 Tohm at slow and 2.58 Tohm at fast. Narrowing the replica to 212/4 made
the pseudo-resistors conduct 1.7 times more: 28 Tohm at slow, 12.9 Tohm at
typical and 2.21 Tohm at fast (ota bench, schematic, one run per corner),
and 35.7, 15.8 and 2.34 Tohm with the extracted OTA. From the two settings
the channel alone is 10.8 Tohm at fast and the junctions at the floating
gate 3.39 Tohm, so no replica setting brings the fast corner to 3 Tohm while
the reset switch sits on the gate. With the switches taken out of the
netlist, the narrower replica gives 3.29, 13.2 and 27.9 Tohm, inside the
window. The narrower replica also lost the overload recovery: after 1 s of
100 mV at code 11 the gain was still 1.2 dB low at the end of the record,
because the lower R lets the clipped swing pump the floating gates further
within the second. The replica went back to 360/4, and pr_tohm stays open
at both ends until the floating gate is reset without a junction of its
own.

Operating points by true gmin stepping
--------------------------------------
With the extracted OTA in the filter, and in two mismatch samples at slow
and 1.35 V on the schematic, dynamic gmin stepping failed, true gmin
stepping ran out of its 500 iterations, and the transient fallback left the
band-pass nodes off VCM, which the ac bench reports as an error. The
netlists of the schematic and the extracted OTA have the same devices and
nets apart from dummies and capacitors. With itl1 at 5000, true gmin stepping
completes in each of these cases. A clean-clone run with the extracted OTA
and the rescaled C1 and C2 then fell back to the transient op again in the
ac runs at typical and in slow 1.35 V samples 4, 6, 8 and 10; each log
begins with a singular matrix at a node between an NMOS mirror and its
cascode. Re-run as copies of the same decks, all five converged with a
pivot tolerance of 1e-21 and with the KLU solver, whose gains agreed within
0.01 dB, and KLU took a third of the time. The ac deck now sets KLU. The
other benches keep the sparse solver: ngspice has no noise analysis with
KLU, and at typical the ota bench's floating-gate offset read 1.69 mV with
KLU against 0.40 mV without it, so where a bench reads the floating gate's
dc level, the solver's precision shows.

Operating points of mismatch samples with the well switches
-----------------------------------------------------------
With the well reset switches, 4 of the 30 ac samples at slow and 1.35 V
(6, 15, 24 and 28) failed dynamic and true gmin stepping and source
stepping at one code, each first reporting a singular matrix at a node
between an NMOS mirror and its cascode, and fell back to the transient op,
which voids the run. Copies of the failing decks run with the kit's
spiceinit (ngspice's hsa mode, one thread), as signoff runs them:

- a nodeset of VCM on BP1, BP2, both LP nodes and OUT: in the next
  clean-clone run samples 12, 15, 24 and 28 failed instead;
- the sparse solver with a pivot tolerance of 1e-21: 24 and 28 still fail;
- itl1 at 50000: 24 still fails; a first op at gmin 1e-12 before the one at
  1e-18, EN changed by alter without a reset, nodesets of 0.15 V on every
  mirror node or of VCM on every floating gate and well, and noopiter: each
  still fails.

Copies run without the kit's spiceinit converged where these did not, so
the earlier tests of this kind, which ran that way, said nothing. A run
that starts each op from scratch reaches the fallback by chance, in 4 of
90 samples of eight operating points each; the deck is back to KLU alone, and the five mismatch rows of
the ac bench are listed in signoff/pending with the figures of the 86
samples that converge. The figures of a sample that converges move with
the path too: slow sample 22 read 18.504 dB at code 11 with the nodeset and
18.538 dB without it, since the floating gates' dc levels sit on tera-ohm
paths that the Newton tolerances do not pin to better than a fraction of a
millivolt. That sample's every step is the highest of the 86, and its code
11 step is over the 18.5 dB limit either way; step_11_mc is listed with
the others. Over the 86 samples the code 11 step has a mean of 18.03 dB
and a standard deviation of 0.13 dB (clean-clone run).

Singular wells of the kit's body network
----------------------------------------

The cause of those fallbacks, and of the singular matrix that every
operating point of the filter started with, is the kit's body-resistor
network (rbodymod = 1). Its 50 ohm resistors tie each floating
pseudo-resistor well and the inner body nodes of the devices on it into a
cluster with about 1e-16 S to the rest of the circuit, which the LU
factorisation loses below a gmin of about 1e-15 S. Every deck now switches
the network off on each PMOS whose body is not the supply
(benches/floating_wells.inc, datasheet section on simulation settings).
The 30 ac samples at slow and 1.35 V then all converge by dynamic gmin
stepping, samples 6, 15, 24 and 28 included, and the floating gates sit
within 4 uV of their inputs where the solver had left 0.2 to 0.57 mV.
``altermod pmos rbodymod=0`` changes nothing, since each kit device carries
its own copy of its model, and a ``reset`` reloads the models, so the ac
bench steps its code pins with ``alter`` instead.

The first form of the setting took every PMOS whose body was not the supply,
cascodes with their wells on their sources included. In the clean-clone run
the walk bench's 20 s record at slow then stopped with too small a timestep
at a dump cascode's source (10.3 s), and so did three of its 30 slow
samples. The setting now takes only PMOS on a floating well, a body node
that no device of another body reaches, which cleared sample 2 but not the
nominal slow run (3.6 s). Copies of that deck with abstol 1e-13, maxord 2 or
reltol 5e-4 stopped at 0.73 to 3.6 s, the first at an NMOS body node. The
walk bench therefore keeps the kit's network, as in every earlier run in
which it converged at all corners and samples.

THD at the fast corner below 1.8 V
----------------------------------
The thd bench at the fast corner's process and temperature (ff, 70 C)
reads -45.7 dB at 1.8 V, but -35.8 dB at 1.5 V and -30.2 dB at 1.35 V
(``signoff sim signoff/issel.toml thd --corner fast --at vdd=1.35,1.5
--schematic``), against the specification's -38 dB over 1.35 to 1.8 V.
Biquad 1's band-pass node already reads -34.3 dB at 1.35 V, so the
transconductors distort before the gain stage. The pair's wells sit on VDD,
and at 1.35 V the smaller body effect lowers the pair's source-gate voltage:
the common source sits at 0.80 V, the pair keeps 148 mV of source-drain
voltage and the output cascode 0.20 V at rest, which a 150 mV peak at the
band-pass node brings down to 50 mV. Three runs of the same deck at
1.35 V, each a copy with one change: the pair wells on a separate 1.8 V
supply read -38.7 dB; VBPC raised by 37 and 60 mV (cascode-bias diode RD
0.84 and 1.68 um wide instead of 0.42), which gives the cascodes headroom
but takes it from the pair, read -30.9 and -30.3 dB. The common source has
to rise at the fast corner without losing the slow corner's tail headroom,
for example by a higher current density in the pair units at the same area,
which costs Gm at the slow corner where fc is 22.4 Hz.

A redesign along that line was simulated on the schematic: each pair unit
of issel_ota made of three lvt 0.6/20 devices in series (36 um2, the same
matching area), one output and three dump units a side, with dump cascodes
narrowed to 6/4 to match, which raises the pair's source-gate voltage by
about 0.12 V at the same area; and the gain stage's units as 70 um2 stacks
of five 0.7/20 devices for R21. Variants of the output cascode's size and
of VBPC read -38.1, -38.5 and -37.7 dB at ff, 70 C and 1.35 V (thd bench,
schematic), short of the -41 dB aimed at, with HD2 at OUT the largest
term. The redesign is not drawn, so the product keeps the drawn issel_ota,
and the locked row thd_low_supply stays listed in signoff/pending with the
extracted OTA's -30.9 dB, together with gain_a at 1.35 V (199 at that
crossing).

Walk of the extracted OTA
-------------------------
With the drawn issel_ota in the prwalk bench, the floating gate fed from
OUT's 300 mV walked 56.1 mV at typical (extracted, CMB 6.56 um as on the
schematic), against 1.0 mV on the schematic. The extraction puts about
35 fF from each pseudo-resistor well to ground (26 fF of it the nwell to
the substrate, which the schematic's devices do not carry) and 9 fF to the
input, so the well swung at 0.49 of the input instead of (1 + alpha)/2 =
0.55. CMB at 5.41 um restores 0.55 on paper and read 27.5, 20.8 and
33.3 mV at typical, slow and fast; copies of the typical deck with CMB at
6.0, 5.0, 4.6, 4.4 and 4.2 um read 41.7, 17.7, 8.1, 3.5 and -2.9 mV, and
at 4.4 um slow and fast read -5.4 and +10.9 mV. The fixed parasitic does
not follow the MIM corner (cap high at slow, cap low at fast), so the
ratio, and with it the walk, moves 16 mV between the two corners: at
4.3 um the walk read 2.5, -9.5 and +7.0 mV at typical, slow and fast, and
30 samples at slow 6.0 to 10.6 mV, with two samples stopped by a timestep
failure. Doubling the divider halves the weight of the fixed 35 fF: with
CMA 10.3 um, copies of the slow and fast decks read -21.3 and -9.5 mV at
slow and -11.4 and -0.6 mV at fast for CMB 7.0 and 7.5 um, and CMB 7.72 um
centres them. The drawn OTA with CMA 10.3 and CMB 7.72 um reads 1.7, 4.0
and 5.7 mV at typical, slow and fast (``signoff sim signoff/issel.toml
prwalk --samples 0``, extracted). The larger CMA loads each input with
about 50 fF more, which moved fc from 26.52 to 26.27 Hz at typical; C1's
units went from 19.85 to 19.61 um, and fc reads 26.48 Hz (ac bench,
typical, extracted). On the schematic, which lacks the well's fixed
capacitance, the same divider sets the well too high, so the schematic no
longer shows the walk of the drawn cell.

Reset at the fast corner with the extracted OTA
-----------------------------------------------
The clean-clone run with the drawn OTA and the doubled well divider read
out_reset_mv of 17.4, 3.4 and 69.1 mV at typical, slow and fast; at fast
OUT was 134 mV below VCM 0.2 s after the supply ramp at code 11. The
schematic had read at most 8.3 mV. The reset switches hold each floating
gate on its input and each pseudo-resistor gate on VPR, but nothing holds
the pseudo-resistor's well, which the supply ramp sets through CMA and CMB
and only its junctions bring back to its input's level. At 70 C those
junctions conduct most, and a floating-gate error is multiplied by
1/alpha, about 11, at the load OTAs' inputs, which set OUT's level. A
third switch per side (0.42/0.5, like the others) now ties each well to its
input while RST_N is low, drawn in issel_ota beside its pseudo-resistor and
added to issel_gmsw's schematic. With the switch in issel_ota alone the
reset bench read 36.6, 3.2 and 11.5 mV at typical, slow and fast, and with
it in both blocks 39.2, 2.8 and 3.7 mV (extracted). A copy of the typical
deck that printed every floating gate, well and gate showed the cause at
typical: VPR was still at 613.7 mV when RST_N rose at 20 ms, against
576.7 mV settled, because during reset the switches hang every
pseudo-resistor gate with its 300 fF bootstrap capacitor on VPR, so each
gate was released 37 mV high and then relaxed over seconds. At slow VPR
stays near 0.74 V until about 25 ms and settles at 0.41 V near 40 ms, so a
20 ms reset left every gate 0.33 V high and the pseudo-resistors nearly
off, which the small slow-corner figure hid. The RST_N edge also lifts each
well by about 27 mV through the switches' gate capacitance, which then
relaxes through the pseudo-resistors. Copies of the deck with RST_N
released at 30 and 40 ms, run with the kit's spiceinit, read 7.9 mV at
typical (30 ms) and 2.6, 11.7 and 3.3 mV at typical, slow and fast
(40 ms). RST_N must therefore stay low for
50 ms after the supply has risen, which the datasheet states; the reset and
startup benches now release it at 50 ms, and the reset bench reads 2.6,
2.3 and 3.3 mV (``signoff sim signoff/issel.toml reset --samples 0``,
extracted). The new switch's junction from the input to the well lowers
pr_tohm at fast from 2.58 to 2.22 Tohm (ota bench, extracted).

Floating-gate level against gmin at slow
----------------------------------------
The clean-clone run with the well reset switches read fg_gmin_shift_mv of
1.11 mV at slow (0.50 at typical, 0.01 at fast), against 0.84 mV before
them. Copies of the slow deck, run with the kit's spiceinit, that printed
the floating gate against the input at each gmin, each op from a fresh
start and from the others' solutions, read -0.14, -1.25 and -0.01 mV at
gmin 1e-18, 1e-15 and 1e-12 every time, so the solver's path does not set
the figure. At slow the pseudo-resistor is 48.6 Tohm, so a conductance of
1e-15 S at a junction of the pair's well weighs 5 % of it. Three
arrangements on the extracted netlist at slow: the well switch to the
input, 1.11 mV; the switch from the well to the floating gate, 0.97 mV,
which meets the row by 0.03 mV but adds a third junction to the floating
gate, where the fast corner's pr_tohm is already under its floor; no well
switch, 0.78 mV in the copy, where OUT sat 69 mV off VCM after reset at
fast. The switch to the input stays, and fg_gmin_shift_mv is listed in
signoff/pending next to pr_tohm: a pseudo-resistor within its ceiling of
30 Tohm at slow would weigh such conductances less.

Walk runs stopped by the timestep
---------------------------------
In the same run, 3 of the 30 prwalk samples at slow stopped 8.9 s or so
into the record with too small a timestep at the internal drain node of
the VPR2 follower in issel_bias, although the deck integrates with gear.
The 27 others read 3.3 to 4.7 mV. The node is the one that the model's
drain resistance puts a few ohms from VSS. A copy of sample 17 with the
follower's nrd and nrs set to 0 ran the whole 20 s and read 4.7 mV. Both
followers of issel_bias are now drawn without them; at 5.56 nA they drop
under 0.1 uV.

Start-up logic at the fast corner
---------------------------------
With RST_N held for 50 ms, the startup bench at fast read the settling
time of code 00: EN0 ended at 0 V, and the row passed. A copy of the deck
that printed the flops of issel_ctrl 20 us after each clock edge showed the
synchroniser, the code register and EN0 falling back to 0 on every third
edge with RST_N high. The same copy with a reltol of 1e-4 loaded code 01 on
the second edge and held it. The deck now sets reltol to 1e-4 next to
gear, which takes the typical run from 82 to 237 s of CPU, and its post
fails a run whose EN0 has not loaded.

Code 00 gain across mismatch
----------------------------
The same run read gain_00 from -1.61 to +0.69 dB over the 90 samples at
1.35 V, with a mean of -0.47 dB and a standard deviation of 0.50 dB; slow
sample 10 (-1.61 dB) and typical sample 10 (-1.52 dB) fell outside
1.5 dB. At typical the nominal gain was -0.33 dB: 5.92 dB across biquad 1
for 6.02, -0.08 dB across biquad 2 and -6.16 dB across the gain stage
for -6.02. issel_gmsw's CA went from 17.15 to 17.7 um, 6.5 % larger than a
CB unit, which raises its alpha and all four gains by 0.49 dB: gain_00 is
+0.17 dB at typical (ac bench, extracted), and the steps are unchanged.

Operating points of the model bench's transconductors
-----------------------------------------------------
The first model bench held the outputs of issel_ota, the two loads and
issel_gmsw at VCM in one circuit. Each of them alone reached its operating
point, but any two together ended on ngspice's transient-op fallback at
every corner, and the two loads on their shared tail with separately held
outputs did as well. The bench now runs one kind a run, with the two loads
driven together into one held output. Its DC sweep down from VCM then
ended on the fallback for the loads at slow, with singular nodes between
the NMOS mirror and its cascodes, and KLU made it worse (2 minutes, no
convergence). The sweep now runs from VCM up to 150 mV only, since the
pair's tanh is odd, and a run that ends on the fallback fails the bench.
Measured alone on the 24 units of their shared tail, one load OTA read
15.5 nA/V at typical against 17.6 nA/V for the two together, because a
pair at twice the current is no longer as deep in weak inversion, so the
two loads are measured together.

Dead operating-point guard in the model bench
---------------------------------------------
The transistor filter's deck of the model bench took the largest offset of
OUT, BP1 and BP2 from VCM with a three-argument max(), which ngspice
rejects. The guard's comparison then failed too, so a false operating
point would have passed, and the bench's script looked for "ERROR" only and
missed ngspice's "Error:" lines. The deck now compares each node on its
own, as the ac bench does, the script fails on any error line of a log, and
the characterisation deck destroys its plots after each group so that a
failed analysis cannot hand the next group the vectors of the one before.

Floorplan of the logic
----------------------
With CORE_UTILIZATION at 40 % the flow made a die of about 30 um, too narrow
for the platform's met4 straps, and the power grid stopped with PDN-0185.
flow/config.mk sets a 60 by 60 um die instead.

False unknown in the reset test
-------------------------------
Icarus 12 and 13 return 1 from $isunknown on a variable part-select such as
v[3*i +: 3], whatever its bits, and the reset test read one unknown on a
clean EN. The test copies each EN sample into a plain variable first.

C1 sized for a smaller input load
---------------------------------
C1 was drawn for a 4.27 pF node total with inputs of about 0.36 pF each,
but the extracted OTA's inputs measure 0.54 pF (ota and model benches), so
the band-pass node totals 4.86 pF at typical and Q is 0.246 against the
plan's 0.232. The model bench's node totals make this visible: with them
the model's fc agrees with the transistors' within 0.8 %, while the 4.27 pF
of the old netlist comment would put fc at 28.4 Hz. fc reads 26.40 Hz at
the measured Gm, every row holds, and the capacitors are kept; the netlist
comment, the datasheet and the review table now give the measured totals.

Walk at the band's lower edge
-----------------------------
With its drives at 10 Hz instead of 30 Hz and 50 points a period, the
prwalk bench's 20 s record read the OUT drive's floating gate 9.08 mV
above its input at typical, still rising by 0.25 mV/s, and two of the 30
slow samples read over 10 mV. A 120 s record of the same deck (make
walklong, extracted) settles at 10.33 mV at typical, 4.16 mV at slow and
9.58 mV at fast, where the 30 Hz bench had read 3.33, -1.26 and 7.23 mV
after 20 s. At the peaks the pseudo-resistor conducts tens of times its
small-signal value, so the bootstrapped midpoint lags more the lower the
tone, and the gate walks further. One exponential fitted to the first
20 s of each trajectory missed the 120 s figures by 2 to 3 mV at slow,
because the gate settles with several time constants, so the bench now
runs a 60 s record, whose OUT walk ends 0.1 mV or less from the 120 s one at
every corner. 25 points a period moved the settled walk by up to 0.46 mV
and were not taken. With the 60 s record ten of the 30 slow samples read
over 10 mV, and fg_rectify_mv and fg_rectify_mc stand open in
signoff/pending until the front end is redesigned.

Window edges of the walk's mean
-------------------------------
The mean over a window of whole periods was integrated from the first to
the last sample inside the window, so up to one step was missing at each
edge. At 10 Hz with 2 ms steps this moved a synthetic walk by 0.036 mV and
the walk bench's own figures by up to 0.04 mV (its raw files of the
clean-clone run, measured both ways). The window's edges are now interpolated, and a test puts both edges
between two steps.

Fully differential gain stage: floating sink gates
--------------------------------------------------
The first netlist of issel_gmswfd held 22 nets named net1 to net22, one
on each gate of the OUT sinks, cascodes and group switches: their labels
sat 20 units beside the gate pins with no wire to them, so xschem left
every gate floating and exited with code 10. The gates are now wired to
their labels, and the netlist holds no unnamed net.

CMFB sinks ratioed by width
---------------------------
The first issel_cmfb took three quarters of the node current in an nfet
3/20 beside a 12/20 bias diode, and the first issel_gmswfd sank each gain
unit in a 12/20. The 3/20 carried 1.20 nA instead of 1.41 nA (ota bench,
typical, schematic), because the kit's models are binned by width and
current does not scale with W across bins. The CMFB then steered 0.68 nA
instead of 0.47 nA, its sense sat 31 mV off VCM, and the gain stage's
switched sinks would have been off by the same share at code 11, more than
the OUT loop can steer. Every sink is now the same nfet 4/20 unit: the
fixed part of each CMFB sink is one unit on VBF, a diode of equal units
on two bias units of issel_biasfd, and the gain stage's OUT sinks are
three units to a gain unit (see the next note for their bias). The
steered sinks and the Y diode are likewise nfet 1/8 units. OUT's
common mode then read 1.5 mV off VCM at typical in the ota bench.

OUT sinks on a bias line of their own
-------------------------------------
The OUT sinks of issel_gmswfd first sat on a bias line VBN of
issel_biasfd, three 4/20 units on one 5.56 nA bias unit, while the source
units they take come from issel_gmsw's tails. The two sides then mismatch
independently, and in slow mismatch sample 18 of the ac bench (schematic)
the difference at code 11, ten unit currents, lay beyond what the OUT
CMFB can steer, so OUT's common mode left VCM. The sinks now copy the
gain stage's own dump units: the two always-dumping units (one gain unit
a side) run into a local diode VBL of six 4/20 units under a 48/1 cascode,
so the switched sinks follow this cell's unit current whatever the tail
and the bias line, and the CMFB steers only the mismatch between units of
one cell. VBN is gone. With it, OUT's common mode reads within 3 mV of
VCM and the steered fraction 0.51 at every code (cm bench, typical,
schematic).

OUT CMFB range at code 11
-------------------------
Each CMFB unit first steered a quarter of its sink (one nfet 1/8 on Y a
side, the fixed part 1.39 nA on VBF), so the six units on OUT could move
OUT's sinks by 5 % of their current at code 11, where they carry ten unit
currents. The OUT sinks copy two dump units, whose current has a sigma of
about 2 % against the enabled units', so the share needed at code 11 spread
with a sigma of 0.20 over 30 slow samples (ac bench, schematic, a working
copy that printed the share), and in sample 15 at typical and slow it ran
past the range: OUT's common mode rose 172 mV and the ac bench stopped on
its guard (signoff run of signoff/issel_fd.toml). Each unit now steers half
of its sink, two nfet 1/8 on Y a side, with the fixed part at 0.93 nA
(twelve units on VBF's 11.1 nA). Over 30 slow samples of the next draw the
share at code 11 reads 0.25 to 0.75 with a sigma of 0.105, and OUT's common
mode has a sigma of 18 mV (ac bench, schematic); the CM loops keep 82 to 85
degrees at typical with their unity gain at 3.0 to 4.4 kHz (stab bench,
``signoff sim`` at typical on the working tree).
Row steer_out_mc now holds the share at code 11 in every ac sample.

CMFB sense tails by stacking
----------------------------
Three pfet 1.5/6 in series on the bias line were to carry a third of the
5.56 nA bias unit. They carried about 2.45 nA at typical, since a stack in
weak inversion carries more than its length ratio, so the Y side balanced
short of the nominal steered current and the common mode sat 20 mV under
VCM. Four in series carry about 1.9 nA, and the pair's common mode sits
within 5 mV of VCM at the three corners (ota bench, schematic).

OUT sinks that stopped while disabled
-------------------------------------
issel_gmswfd first switched each OUT sink group by a series nfet under its
cascode. A disabled group's bottom drains fell to VSS and its cascode
source floated up to 0.41 V. At each turn-on the bottom drains rose again,
their gate-drain charge lifted VBL by 30 mV for every enabled group, and
OUT's common mode fell 364 mV for about half a millisecond at the step from
code 00 to 11 (tran bench, typical, schematic), with both outputs near
0.1 V. The groups now steer at their cascode drains, into OUT when enabled
and from VDD when disabled, so the bottom units and cascodes never stop.
The same step moves OUT's common mode 19.5 mV. A disabled group draws its
current from VDD, which raises the power at code 01 from 0.93 to 1.03 uW
(power bench, typical).

Flops losing their state at the fast corner
-------------------------------------------
In the first fd tran runs at ff, 70 C, 1.8 V the code 11 loaded and was
lost again within a clock period, and the flops of issel_ctrl fell to 0 at
falling clock edges with RST_N high. The logic alone in the same deck lost
code 01 the same way. ngspice bounds the truncation error of a capacitor by
its charge against chgtol, 10 fC by default, and a latch node of the kit's
flops holds a few fC, so their error went unchecked at the long steps
between edges. With chgtol at 0.1 fC (or reltol at 1e-4) every code loads
and holds, and the bench's CPU time is unchanged. The fd tran bench sets
chgtol, and issel's tran bench, which passes at every corner, was not
changed.
