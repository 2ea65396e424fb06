# ISSEL

ISSEL is the atrial and ventricular sensing filter of an implantable
pacemaker, on SKY130 at transistor level. A fourth-order Gm-C band-pass
centred near 26.5 Hz passes the intracardiac electrogram, and a gain stage
after it gives 0, 6, 12 or 18 dB from the S1 and S2 pins. Every
transconductor is a PMOS current-division OTA whose pair sits on two
floating gates, each driven through a 1/9 MIM divider and held at its
input's DC level by a gate-biased pseudo-resistor. The filter draws 0.83 uW
from 1.5 V (power bench, typical corner).

```
             biquad 1 (gm1 doubled)     biquad 2                gain stage
IN --10k--> [gm1 gm1 gm2 gm3 gm4] -BP1-> [gm1 gm2 gm3 gm4] -BP2-> [gmsw(n) into two load OTAs] --> OUT (2 pF)
              C1 = 4.86, C2 = 80.6 pF       C1, C2                   gain n/2, n = 1, 2, 4, 8
                  ^                           ^                          ^
IREF --> [issel_bias: tails, cascode biases, pseudo-resistor gate biases VPR and VPR2]
S1 S2 CLK RST_N --> [issel_ctrl, sky130_fd_sc_hd cells] --> EN0 EN1 EN2 ----+
VCM (0.45 V) --10k--> every CB plate, C1 and C2 return, the OTAs' reference inputs
```

issel_fd is the fully differential version of the same filter: every
signal node is a pair with its own common-mode loop, C1 and C2 float
between the two nodes of a pair, and the gain stage's output sinks switch
with the code. It takes a bipolar lead on INP and INN, halves each node's
swing and cancels the even harmonics to the matching of its halves. It
shares issel_bias, issel_ctrl and the floating-gate front end with issel,
and draws 1.03 uW at typical (power bench, schematic). Both versions are
in the product and in CI.

```
               fd biquad 1 (gm1 doubled)     fd biquad 2              fd gain stage
INP --10k--> [gm1 gm1 gm2 gm3 gm4] ==BP1==> [gm1 gm2 gm3 gm4] ==BP2==> [gmswfd(n) into two load OTAs] ==> OUTP, OUTN (2 pF each)
INN --10k-->  CMFB on BP1 and LP1            CMFB on BP2 and LP2       CMFB on OUT, OUT sinks switched on EN
               C1 = 2 x 0.77 pF, C2 = 22 x 1.8 pF, floating, halves in opposite plate order
IREF --> [issel_bias, and issel_biasfd for the CMFBs' fixed sinks]   S1 S2 CLK RST_N --> [issel_ctrl] --> EN0 EN1 EN2
```

The datasheet is `doc/datasheet.rst`. The review findings and how each is
covered are in `doc/design_review.rst`, and the design failures met so far
in `doc/failures.rst`.

## Results of issel

The figures below come from the clean-clone `.ci/run` (`signoff run
signoff/issel.toml`), which simulates issel_ota as the capacitance-only
extraction of its drawn layout and issel_bias, issel_gmsw and the logic
from their schematics. Typical is tt, 1.5 V, 27 C; slow is ss, 1.35 V, 0 C
with high resistors and MIM; fast is ff, 1.8 V, 70 C with low resistors and
MIM. The margin is the worst figure's distance from the nearer limit, as a
share of the window for two-sided rows. Rows marked open stand in
`signoff/pending` with their reasons.

| Row | Limit | Typical | Slow | Fast | Margin at the worst | Bench |
|---|---|---|---|---|---|---|
| fc | 20 to 35 Hz | 26.40 | 22.32 | 31.93 | 15 % (slow) | ac |
| gain_00 | -1.5 to 1.5 dB | 0.17 | 0.19 | 0.14 | 44 % (slow) | ac |
| step_01 | 5.5 to 6.5 dB | 6.01 | 6.01 | 6.02 | 48 % (fast) | ac |
| step_10 | 11.5 to 12.5 dB | 12.02 | 12.02 | 12.03 | 47 % (fast) | ac |
| step_11 | 17.5 to 18.5 dB | 18.01 | 18.02 | 18.00 | 48 % (slow) | ac |
| thd, 75 mV at 30 Hz | at most -38 dB | -54.8 | -54.4 | -44.5 | 6.5 dB (fast) | thd |
| thd_low_supply, ff, 70 C, 1.35 V | at most -38 dB | | | -30.6 | open: 7.4 dB over | thd |
| ota_gm | 2.2 to 3.8 nA/V | 3.28 | 3.10 | 3.54 | 16 % (fast) | ota |
| noise, 10 to 70 Hz | at most 300 uV | 196 | 195 | 200 | 100 uV (fast) | noise |
| power | at most 3.5 uW | 0.83 | | | 2.67 uW | power |
| function (26.5 Hz at code 01) | 4 to 8 dB | 6.16 | 6.13 | 6.05 | 46 % (typical) | tran |
| stability (seven loops) | at least 60 deg | 78.8 | 79.6 | 78.6 | 18.6 deg (fast) | stab |
| startup | at most 1000 ms | 103.8 | 103.8 | 66.0 | 896 ms | startup |
| gain_a at 1.35 V | at least 300 | 445 | 569 | 199 | open: 101 under (fast) | ota |
| gain_a at 1.8 V | at least 300 | 501 | 603 | 315 | 5 % (fast) | ota |
| tail_vsd_mv at 1.35 V | at least 150 mV | 416 | 305 | 550 | 155 mV (slow) | ota |
| fg_offset_mv | at most 20 mV | 0.0018 | 0.0022 | 0.0004 | 20.0 mV | ota |
| fg_gmin_shift_mv | at most 1 mV | 0.007 | 0.006 | 0.162 | 0.84 mV (fast) | fgdc |
| pr_tohm | 3 to 30 Tohm | 21.4 | 48.8 | 2.23 | open, out of reach: out at slow and fast | ota |
| fg_rectify_mv, 10 Hz | at most 10 mV | 10.28 | 4.11 | 9.48 | open: 0.28 mV over (typical) | prwalk |
| out_reset_mv | at most 30 mV | 2.63 | 2.26 | 3.20 | 26.8 mV (fast) | reset |
| model_fc (model against transistors) | at most 5 % | 0.76 | 0.67 | 0.79 | 4.2 % (fast) | model |
| model_fc_hz (the model's fc) | 20 to 35 Hz | 26.20 | 22.17 | 31.68 | 14 % (slow) | model |
| op_fallbacks | 0 runs | 0 | 0 | 0 | 0 | ac |
| logic_bench | 0 failures | 0 | | | 0 | logic |
| logic_reset | 0 unknowns | 0 | | | 0 | logic |
| flow_slack_slow | at least 0 ns | 0.572 | | | 0.572 ns | flow |
| flow_slack_fast | at least 0 ns | 0.104 | | | 0.104 ns | flow |
| flow_violations | 0 | 0 | | | 0 | flow |

Mismatch, fixed seeds:

| Row | Limit | Samples | Spread | Margin at the worst | Bench |
|---|---|---|---|---|---|
| fc_mc | 20 to 35 Hz | 30 at each corner, 1.35 V | 21.29 to 31.37 | 8.6 % (slow) | ac |
| gain_00_mc | -1.5 to 1.5 dB | as fc_mc | -0.90 to +1.40 | 3.3 % (slow) | ac |
| step_01_mc | 5.5 to 6.5 dB | as fc_mc | 5.75 to 6.25 | 25 % (slow) | ac |
| step_10_mc | 11.5 to 12.5 dB | as fc_mc | 11.75 to 12.37 | 13 % (slow) | ac |
| step_11_mc | 17.5 to 18.5 dB | as fc_mc | 17.79 to 18.51 | open: 0.014 dB over in one | ac |
| op_fallbacks_mc | 0 runs | as fc_mc | 0 in all 90 | 0 | ac |
| fg_rectify_mc, 10 Hz | at most 10 mV | 30 at slow | 1.58 to 21.46 mV | open: 10 of 30 over | prwalk |
| pr_tohm_mc | 3 to 30 Tohm | 30 at slow | 35.8 to 79.4 | open, out of reach: all over | ota |
| ota_gm_mc | 2.2 to 3.8 nA/V | 30 at typical | 3.15 to 3.44 | 22 % | ota |

The fixed samples above are not the margin. Over the 200 samples of `make
mismatch200` at slow and 1.35 V, the mean less and plus 3.3 sigma reads
-1.28 to +1.65 dB for gain_00, 5.63 to 6.45 dB for step_01, 11.58 to
12.56 dB for step_10 and 17.51 to 18.70 dB for step_11, so gain_00,
step_10 and step_11 lack the margin that the budget asks for, although
only step_11 misses in a CI sample (datasheet, Records outside CI).

Every operating point of the 90 ac samples converges by ngspice's own DC
methods, since every deck switches the kit's body-resistor network off on
the pseudo-resistors' floating wells (datasheet, simulation settings).
THD at ff, 70 C and 1.35 V and gain_a there (199 against 300) stay open,
because the pair's source-gate voltage at that crossing does not cover the
pair, the output cascode and the band-pass swing. The walk bench drives
at 10 Hz, the band's lower edge, where the floating gate under OUT's
300 mV walks furthest: 10.28 mV at typical and up to 21.5 mV across the
slow samples, so both walk rows stay open until the front end is
redesigned. The stretch rows read
-54.8 dB for thd at typical (at most -50) and 196 to 200 uV for noise (at
most 150, missed).
The logic and flow rows run once, with no circuit corner: the logic
bench in Icarus, and the flow timed at the slow (ss, 100 C, 1.60 V) and
fast (ff, -40 C, 1.95 V) Liberty corners of sky130_fd_sc_hd with a 5 %
derate. The model rows compare the Verilog-A model, with its parameters
from block simulations at the corner, with the transistor filter at code
00. The drawn OTA passes its
own configuration, `signoff/issel_ota.toml`: zero DRC errors, an LVS
match, and ota_gm of 3.10, 3.28 and 3.54 nA/V at slow, typical and fast.

## Results of issel_fd

The figures below come from the same clean-clone `.ci/run` (`signoff run
signoff/issel_fd.toml`), which simulates every cell of issel_fd from its
schematic:
issel_otafd is not drawn yet (`layout_otafd` in `signoff/pending`).
Corners, margins and open rows are as in issel's table. Figures are
differential: 75 mV at the input is 37.5 mV on each pin in opposite phase,
and noise is referred to the differential input.

| Row | Limit | Typical | Slow | Fast | Margin at the worst | Bench |
|---|---|---|---|---|---|---|
| fc | 20 to 35 Hz | 26.45 | 22.37 | 31.88 | 16 % (slow) | ac |
| gain_00 | -1.5 to 1.5 dB | 0.43 | 0.42 | 0.44 | 35 % (fast) | ac |
| step_01 | 5.5 to 6.5 dB | 6.01 | 6.01 | 6.01 | 49 % (slow) | ac |
| step_10 | 11.5 to 12.5 dB | 12.02 | 12.03 | 12.02 | 47 % (slow) | ac |
| step_11 | 17.5 to 18.5 dB | 18.01 | 18.02 | 18.00 | 48 % (slow) | ac |
| thd, 75 mV at 30 Hz | at most -38 dB | -59.3 | -57.0 | -62.2 | 19.0 dB (slow) | thd |
| thd_low_supply, ff, 70 C, 1.35 V | at most -38 dB | | | -55.0 | 17.0 dB | thd |
| ota_gm | 2.2 to 3.8 nA/V | 3.22 | 3.06 | 3.47 | 21 % (fast) | ota |
| noise, 10 to 70 Hz | at most 300 uV | 232 | 232 | 236 | 64 uV (fast) | noise |
| power | at most 3.5 uW | 1.03 | | | 2.47 uW | power |
| function (26.5 Hz at code 01) | 4 to 8 dB | 6.42 | 6.37 | 6.37 | 40 % (typical) | tran |
| code_step_gain (00 to 11 while running) | 11.5 to 12.5 dB | 12.03 | 12.05 | 12.01 | 45 % (slow) | tran |
| stability (biquad, load, replica and five CM loops) | at least 60 deg | 79.8 | 80.5 | 79.5 | 19.5 deg (fast) | stab |
| startup | at most 1000 ms | 103.8 | 103.8 | 66.0 | 896 ms | startup |
| gain_a at 1.35 V | at least 300 | 438 | 562 | 190 | open: 110 under (fast) | ota |
| gain_a at 1.8 V | at least 300 | 494 | 596 | 306 | 2 % (fast) | ota |
| tail_vsd_mv at 1.35 V | at least 150 mV | 416 | 305 | 549 | 155 mV (slow) | ota |
| fg_offset_mv | at most 20 mV | 0.0008 | 0.0036 | 0.0001 | 20.0 mV | ota |
| out_reset_mv (OUTP - OUTN, zero by symmetry on the nominal netlist) | at most 30 mV | 0.00001 | 0.00001 | 0.00001 | 30.0 mV | reset |
| out_cm_reset_mv (code 11, 0.25 to 0.3 s after the ramp) | at most 30 mV | 2.14 | 1.53 | 4.31 | 25.7 mV (fast) | reset |
| out_cm_mv, 1.35 and 1.8 V, every code | at most 30 mV | 2.0, 2.3 | 1.5, 2.1 | 4.3, 4.5 | 25.5 mV (fast) | cm |
| steer_min, steer_max | 0.2 to 0.8 | 0.510 to 0.512 | 0.508 to 0.509 | 0.519 to 0.522 | 46 % (fast) | cm |
| op_fallbacks | 0 runs | 0 | 0 | 0 | 0 | ac |

Mismatch, fixed seeds, 30 samples at each corner at 1.35 V:

| Row | Limit | Spread | Mean less and plus 3.3 sigma, worst corner | Margin at the worst | Bench |
|---|---|---|---|---|---|
| fc_mc | 20 to 35 Hz | 21.43 to 31.18 | 21.08 to 23.29 (slow) | 9.5 % (slow) | ac |
| gain_00_mc | -1.5 to 1.5 dB | -0.77 to +1.12 | -1.22 to +1.89 (slow) | 13 % (slow) | ac |
| step_01_mc | 5.5 to 6.5 dB | 5.81 to 6.30 | 5.63 to 6.42 (slow) | 20 % (slow) | ac |
| step_10_mc | 11.5 to 12.5 dB | 11.82 to 12.29 | 11.58 to 12.51 (slow) | 21 % (slow) | ac |
| step_11_mc | 17.5 to 18.5 dB | 17.73 to 18.97 | 17.43 to 18.82 (slow) | open: 3 of 90 over | ac |
| steer_out_mc, code 11 | 0.1 to 0.9 | 0.250 to 0.745 | 0.193 to 0.889 (slow) | 19 % (slow) | ac |
| op_fallbacks_mc | 0 runs | 0 in all 90 | | 0 | ac |

As in issel, gain_00, step_10 and step_11 lack the margin of mean plus and
minus 3.3 sigma (1.89, 12.51 and 18.82 dB at slow), and step_11 misses in
three samples (18.97 dB at slow, 18.79 at
typical, 18.56 at fast): issel_gmswfd keeps issel_gmsw's 35 um2 units and
its single code-00 unit a side (R21). gain_a at ff, 70 C and 1.35 V reads
190 on the front end that issel_otafd shares with issel_ota (R19). Both
stay open in `signoff/pending`. OUT's common mode over the same 90 samples
reads -41 to +41 mV at code 11 at slow (sigma 18 mV), where the nominal
runs read 1.5 to 4.5 mV. The thd rows print HD2 as well: it cancels to the
simulator's floor on the nominal netlist, so it is recorded on mismatch
samples in `make hd2fd` (datasheet, Records outside CI). The planted fault
`tests/faults/outsink_en2_short.patch`, the OUT sinks' EN2 group left at
the EN1 group's six units, is caught by out_cm_mv (215 to 597 mV at code
11). The second, `tests/faults/cmfb_sense_swapped.patch`, the CMFB's sense
on the wrong side of its pair, latches every pair near a rail, but at slow
and 1.35 V the faulted circuit's operating point falls back to ngspice's
transient op, which the cm bench rejects, so it stands as a listed miss in
`signoff/pending`.

## Set-up

Two commands do everything on a fresh machine of this kind:

```
make tt      # main job: every bench at the typical corner, with its table
make check   # the tests as CI runs them: pytest, signoff run, open items
```

`make tt` runs the benches in parallel, one a core, and leaves each bench's table in `build/tt/BENCH/spec/` and its log in `build/tt/BENCH.log`.
`.ci/run` is the CI entry; it installs what is missing and runs `make check`.
Longer records that CI does not run are make targets, each recorded in the
datasheet: `overload`, `longtone`, `longthd`, `resetlong`, `headroom`,
`gmsw-dc`, `tran-timing`, `crossings`, `walklong` and `mismatch200`, for
issel_fd `hd2fd` and `cmfd`, and on the
Verilog-A model `model-thd` and `model-spectrum`. `model` compiles the
model, `logic-test` runs the logic's Icarus benches, `flow` runs the
OpenROAD flow of issel_ctrl, `layout` draws
issel_ota, `layout-png` its picture and `plots` the datasheet's curves.
RST_N must stay low for 50 ms after the supply has risen (see the
datasheet's start-up section).

## Tools

The project needs `signoff`, the sign-off command installed on the machine
(`signoff help`); it is not part of this repository. Its last line is the
verdict, and only SIGNOFF PASS is signed off. While rows stay open the
verdict is SIGNOFF OPEN. The other tools are ngspice, xschem, Yosys with
read_slang, Magic, Netgen, OpenVAF, Icarus Verilog, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, and the SKY130 PDK under
`$PDK_ROOT`. Python packages
(numpy, scipy, spicelib, pytest, matplotlib) are installed into
`build/venv` from `requirements.txt`.

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells issel_ota, issel_gmsw, issel_bias, and issel_fd's issel_otafd, issel_cmfb, issel_gmswfd, issel_biasfd |
| `layout/` | Magic script that draws issel_ota, and its picture |
| `spice/` | issel_biquad, issel_biquad_caps, issel_gain, issel_core, issel, and their fd forms issel_biquadfd, issel_biquad_capsfd, issel_gainfd, issel_corefd, issel_fd |
| `rtl/`, `synth/` | issel_ctrl and its mapping onto sky130_fd_sc_hd |
| `logic/` | Icarus testbench and reset test of issel_ctrl |
| `flow/` | OpenROAD flow script, configuration and constraints of issel_ctrl |
| `model/` | Verilog-A model of the filter and its records |
| `benches/` | ngspice decks of the signoff benches and the longer records, issel_fd's in `benches/fd/` |
| `measure/` | Python measurements run after each deck, and the model bench |
| `signoff/` | sign-off configuration, locked limits, open items |
| `runs/` | configuration of the records outside CI |
| `tests/` | pytest cases, planted faults |
| `doc/` | datasheet, review findings, failures, plots |

## Benchmark

`.ci/run` on a clean clone of this version, with an empty HOME and nothing
beside it, on a machine with 8 cores (one ngspice thread a run):

| Run | Wall | CPU |
|---|---|---|
| the whole `.ci/run` | 1,500 s | 10,364 s |
| `signoff run signoff/issel.toml` | | 5,319 s |
| `signoff run signoff/issel_ota.toml` | | 25 s |
| `signoff run signoff/issel_fd.toml` | | 4,846 s |

The CPU figures are the ones that `.ci/run` prints. The clean-clone run
before it, with the same figures and a wider fd ac sweep, took 10,243 s
(issel 5,257 s, issel_fd 4,799 s), and earlier runs of issel alone 5,833 to
6,081 s, which shows the spread between runs. On two cores the whole run
takes about 90 minutes. Each bench's share below was sampled in the run
above with `.ci/benchcpu OUTPUT COMMAND`, which books the CPU time of every
process to the run folder it works in; a process that ends between two
samples loses its last half second, so the figures are lower bounds.

| Bench of issel | Runs | CPU (s) | Bench of issel | Runs | CPU (s) |
|---|---|---|---|---|---|
| prwalk (60 s at 10 Hz) | 33 | 3,159 | startup | 3 | 216 |
| ac (four codes) | 93 | 844 | ota | 69 | 119 |
| tran | 3 | 269 | power (33 clock periods) | 1 | 94 |
| thd | 4 | 88 | reset | 3 | 76 |
| stab | 3 | 70 | model | 3 | 51 |
| flow | 1 | 41 | noise | 3 | 17 |
| fgdc | 3 | 3 | faults (model, gain_00) | | 83 |

| Bench of issel_fd | Runs | CPU (s) | Bench of issel_fd | Runs | CPU (s) |
|---|---|---|---|---|---|
| ac (four codes) | 93 | 2,537 | startup | 3 | 280 |
| tran (00 to 11 step) | 3 | 642 | thd | 4 | 216 |
| stab (with five CM loops) | 3 | 361 | power | 1 | 143 |
| reset | 3 | 108 | cm | 6 | 96 |
| noise | 3 | 39 | ota | 9 | 15 |
| faults (two, cm bench) | | 290 | | | |

Against the plan's CPU shares (architecture, Budgets), both versions
together stay within 12,000 s, but three shares are exceeded: issel's walk
bench (3,159 s against 1,100) and with it issel's whole (5,319 s against
5,300, 5,257 s in the run before), issel_fd's ac bench (2,537 s against
1,900) and issel_fd's small benches and faults (677 s against 450), so
issel_fd's whole reads 4,846 s against 4,600. issel_fd has no walk bench,
since both versions share the front end. Its ac runs take about 27 s each
against issel's 9 s: each node pair doubles the transconductors' devices
and adds the CMFBs, and 90 of its 372 operating points, in 32 of the 93
runs, end in true gmin stepping after dynamic gmin stepping fails. Narrowing its sweep to the band's points, 1 Hz to
1 kHz, left every figure unchanged and took 7 % off the bench.

The walk bench's 30 samples at slow are most of the time: a 60 s record
at 10 Hz takes about 100 s of CPU, because the slowest floating gate
needs that long to settle (datasheet, Floating-gate walk).
`make mismatch200` (200 ac samples at slow and 1.35 V) took 2,247 s of
CPU and 307 s of wall time on the same machine, run from the working tree
of the previous version, whose issel is this version's.

The tran bench holds the clock once the code has loaded. `make tran-timing`
ran it at the typical corner both ways on the schematic of an earlier
design:
46.9 s of CPU with the clock held and 3743 s with the 32.768 kHz clock
running for the whole 0.3 s record. The gain at 26.5 Hz read 6.15 dB and
6.30 dB.
