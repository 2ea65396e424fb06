# ISSEL

ISSEL is the atrial and ventricular sensing filter of an implantable
pacemaker, on SKY130 at transistor level. A fourth-order Gm-C band-pass
centred near 26.5 Hz passes the intracardiac electrogram, and a gain stage
after it gives 0, 6, 12 or 18 dB from the S1 and S2 pins. Every
transconductor is a PMOS current-division OTA whose pair sits on two
floating gates, each driven through a 1/9 MIM divider and held at its
input's DC level by a gate-biased pseudo-resistor. The filter draws 0.79 uW
from 1.5 V (power bench, typical corner).

```
             biquad 1 (gm1 doubled)     biquad 2                gain stage
IN --10k--> [gm1 gm1 gm2 gm3 gm4] -BP1-> [gm1 gm2 gm3 gm4] -BP2-> [gmsw(n) into two load OTAs] --> OUT (2 pF)
              C1 = 4.27, C2 = 79.4 pF       C1, C2                   gain n/2, n = 1, 2, 4, 8
                  ^                           ^                          ^
IREF --> [issel_bias: tails, cascode biases, pseudo-resistor gate biases VPR and VPR2]
S1 S2 CLK RST_N --> [issel_ctrl, sky130_fd_sc_hd cells] --> EN0 EN1 EN2 ----+
VCM (0.45 V) --10k--> every CB plate, C1 and C2 return, the OTAs' reference inputs
```

The datasheet is `doc/datasheet.rst`. The review findings and how each is
covered are in `doc/design_review.rst`, and the design failures met so far
in `doc/failures.rst`.

## Results

Every figure below is from the schematic (xschem leaf cells with junction
areas and estimated wire loads, SPICE above them), simulated at the typical
corner (tt, 1.5 V, 27 C) one bench at a time with
`signoff sim signoff/issel.toml BENCH --corner tt --samples 0`. The design
has driven-well pseudo-resistors with bootstrapped gates and a gain stage
with one cascode per unit group; a whole `signoff run` over the corners and
mismatch has not completed on it yet (see `signoff/pending`).

| Row | Limit | typical | Bench |
|---|---|---|---|
| fc | 20 to 35 Hz | 28.58 | ac |
| gain_00 | -1.5 to 1.5 dB | -0.05 | ac |
| step_01 | 5.5 to 6.5 dB | 6.01 | ac |
| step_10 | 11.5 to 12.5 dB | 12.02 | ac |
| step_11 | 17.5 to 18.5 dB | 18.01 | ac |
| thd, 75 mV at 30 Hz | at most -38 dB | -55.2 | thd |
| ota_gm | 2.2 to 3.8 nA/V | 3.23 | ota |
| noise, 10 to 70 Hz | at most 300 uV | 199 | noise |
| power | at most 3.5 uW | 0.83 | power |
| function (26.5 Hz gain at code 01) | 4 to 8 dB | 5.89 | tran |
| stability | at least 60 deg | 86.6 | stab |
| startup | at most 1000 ms | 66 | startup |
| gain_a | at least 300 | 460 | ota |
| tail_vsd_mv at 1.35 V | at least 150 mV | 416 | ota |
| fg_offset_mv | at most 20 mV | 0.37 | ota |
| fg_gmin_shift_mv | at most 1 mV | 0.23 | fgdc |
| pr_tohm | 3 to 30 Tohm | 21.8 | ota |
| fg_rectify_mv | at most 10 mV | 1.53 | prwalk |
| out_reset_mv | at most 30 mV | 8.4 | reset |

Other corners measured so far: pr_tohm 48 Tohm at slow and 2.58 Tohm at fast
(both outside the window), ota_gm 3.06 and 3.48 nA/V, gain_a 563 and 311.
In the interrupted whole run, the ac bench gave fc 23.9 Hz at slow and
34.2 Hz at fast (0.8 Hz from the limit) and step_11 18.02 and 18.01 dB.
The drawn OTA passes its own configuration, `signoff/issel_ota.toml`
(zero DRC errors, LVS match, ota_gm 3.10, 3.28 and 3.54 nA/V at slow,
typical and fast from the extracted layout).

## Set-up

Two commands do everything on a fresh machine of this kind:

```
make tt      # main job: every bench at the typical corner, with its table
make check   # the tests as CI runs them: pytest, signoff run, open items
```

`make tt` leaves each bench's table in `build/signoff/issel.sim.BENCH/spec/`.
`.ci/run` is the CI entry; it installs what is missing and runs `make check`.
Longer records that CI does not run are make targets: `overload`,
`longtone`, `longthd`, `resetlong`, `gmsw-dc`, `tran-timing` and `crossings`.

## Tools

The project needs `signoff`, the sign-off command installed on the machine
(`signoff help`); it is not part of this repository. Its last line is the
verdict, and only SIGNOFF PASS is signed off. While rows stay open the
verdict is SIGNOFF OPEN. The other tools are ngspice, xschem, Yosys with
read_slang, and the SKY130 PDK under `$PDK_ROOT`. Python packages
(numpy, scipy, spicelib, pytest, matplotlib) are installed into
`build/venv` from `requirements.txt`.

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells issel_ota, issel_gmsw, issel_bias |
| `layout/` | Magic script that draws issel_ota, and its picture |
| `spice/` | issel_biquad, issel_biquad_caps, issel_gain, issel_core, issel |
| `rtl/`, `synth/` | issel_ctrl and its mapping onto sky130_fd_sc_hd |
| `benches/` | ngspice decks of the signoff benches and the longer records |
| `measure/` | Python measurements run after each deck |
| `signoff/` | sign-off configuration, locked limits, open items |
| `runs/` | configuration of the records outside CI |
| `tests/` | pytest cases, planted faults |
| `doc/` | datasheet, review findings, failures, plots |

## Benchmark

Times on this machine (2 cores are allotted, 8 threads visible), one
ngspice thread per run.

| Run | Wall | CPU |
|---|---|---|
| `.ci/run` on a clean clone, empty HOME | 510 s | 3418 s user |

CPU time of each bench at the typical corner (`signoff sim ... --corner tt
--samples 0`, one run at a time):

| Bench | CPU (s) | Bench | CPU (s) |
|---|---|---|---|
| ac (four codes) | 23.9 | tran | 39.6 |
| thd | 43.8 | stab | 33.4 |
| noise | 8.6 | startup | 82.2 |
| ota | 3.3 | fgdc | 1.9 |
| power (clock running, 10 ms) | 141.0 | prdc | 70.0 |

The mismatch rows multiply the ac bench by 90 and the ota bench by 30,
which is most of the CI time.

The tran bench holds the clock once the code has loaded. `make tran-timing`
runs it at the typical corner both ways: 46.9 s of CPU with the clock held
and 3743 s with the 32.768 kHz clock running for the whole 0.3 s record. The
gain at 26.5 Hz reads 6.15 dB and 6.30 dB.
