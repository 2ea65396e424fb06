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
              C1 = 4 pF, C2 = 74 pF        C1, C2                   gain n/2, n = 1, 2, 4, 8
                  ^                           ^                          ^
IREF --> [issel_bias: tails, cascode biases, pseudo-resistor gate bias, reset of the floating gates]
S1 S2 CLK RST_N --> [issel_ctrl, sky130_fd_sc_hd cells] --> EN0 EN1 EN2 ----+
VCM (0.45 V) --10k--> every CB plate, C1 and C2 return, the OTAs' reference inputs
```

The datasheet is `doc/datasheet.rst`. The review findings and how each is
covered are in `doc/design_review.rst`, and the design failures met so far
in `doc/failures.rst`.

## Results

Every figure below is from the schematic (xschem leaf cells with junction
areas and estimated wire loads, SPICE above them), simulated by
`signoff run signoff/issel.toml` on this machine. The bench that makes each
figure is named in the last column. Corners: slow is ss, 1.35 V, 0 C with
high R and C; typical is tt, 1.5 V, 27 C; fast is ff, 1.8 V, 70 C with low
R and C.

| Row | Limit | slow | typical | fast | Bench |
|---|---|---|---|---|---|
| fc | 20 to 35 Hz | 23.63 | 27.68 | 33.12 | ac |
| gain_00 | -1.5 to 1.5 dB | 0.11 | 0.19 | 0.38 | ac |
| step_01 | 5.5 to 6.5 dB | 5.98 | 5.96 | 5.92 | ac |
| step_10 | 11.5 to 12.5 dB | 11.95 | 11.90 | 11.79 | ac |
| step_11 | 17.5 to 18.5 dB | 17.89 | 17.81 | 17.63 | ac |
| thd, 75 mV at 30 Hz | at most -38 dB | -53.9 | -51.1 | -44.8 | thd |
| ota_gm | 2.2 to 3.8 nA/V | 2.94 | 3.07 | 3.25 | ota |
| noise, 10 to 70 Hz | at most 300 uV | 223 | 225 | 231 | noise |
| power | at most 3.5 uW | | 0.79 | | power |
| function (26.5 Hz gain at code 01) | 4 to 8 dB | 6.07 | 6.15 | 5.99 | tran |
| stability | at least 60 deg | 86.8 | 86.8 | 86.7 | stab |
| startup | at most 1000 ms | 66 | 66 | 66 | startup |
| gain_a | at least 300 | 914 | 762 | 509 | ota |
| tail_vsd_mv at 1.35 V | at least 150 mV | 252 | 371 | 515 | ota |
| fg_offset_mv | at most 20 mV | 0.43 | 0.13 | 0.01 | ota |
| fg_gmin_shift_mv | at most 1 mV | 0.64 | 0.17 | 0.18 | fgdc |
| pr_tohm | 3 to 30 Tohm | 29.1 | 14.4 | 3.38 | ota |
| fg_rectify_mv | at most 10 mV | 29.3 | 27.1 | 13.6 | prdc |

The mismatch rows run 30 fixed-seed samples at each corner at 1.35 V. fc
lies between 22.4 and 32.6 Hz, step_01 between 5.74 and 6.27 dB and step_10
between 11.56 and 12.30 dB in all 90 samples. gain_00 reaches -2.08 dB in 2
samples and step_11 leaves its window in 5 (17.40 to 18.76 dB). The 30
samples of ota_gm at typical lie between 2.95 and 3.32 nA/V.

Rows not met, and parts not built yet (the Verilog-A model, the logic bench
and flow, the OTA layout and three of the planted faults), are listed with
their figures in `signoff/pending`, which CI prints.

## Set-up

Two commands do everything on a fresh machine of this kind:

```
make tt      # main job: every bench at the typical corner, with its table
make check   # the tests as CI runs them: pytest, signoff run, open items
```

`make tt` leaves each bench's table in `build/signoff/issel.sim.BENCH/spec/`.
`.ci/run` is the CI entry; it installs what is missing and runs `make check`.
Longer records that CI does not run are make targets: `overload`,
`longtone`, `tran-timing` and `crossings`.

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
| `spice/` | issel_biquad, issel_gain, issel_core, issel |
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
