Design review findings
======================

Before design the plan was read against the specification for faults that
a worked case could show, a second reading added two cases, and a review
of the first cut with its runs added R11 to R18, and a review of the drawn
and modelled design added R19 to R25, a review of the body-network and CI
landing added R26 to R30, and runs of the walk bench at the band's lower
edge added R31 and R32. Each
finding is kept here with the case that fails, its severity, what was done
about it and the test or run that covers it. Runs are named by their
signoff bench and corner, and each says whether it comes from the
schematic or from the capacitance-only extraction of the drawn issel_ota
(extracted), which every sign-off bench now simulates.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 30 35

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - The capacitive divider cuts Gm but not the output conductance, so an
       uncascoded OTA reaches A of about 20 and the gain rows miss by up to
       2.4 dB.
     - blocking
     - Cascoded output units and NMOS mirror. With the pair's wells at VDD,
       A is 465, 567 and 315 at typical, slow and fast (ota bench,
       extracted), and 201 at ff, 70 C and 1.35 V (make crossings,
       extracted), where the gain rows still hold.
     - Row gain_a of the ota bench at every corner; the ac bench at every
       code.
   * - R2
     - OTA input capacitance left out of C1 moves fc 9 % low at typical.
     - serious
     - C1 and C2 are drawn less the input loads and wiring. The extracted
       OTA's input is 0.54 pF, above the 0.36 pF that C1 was sized for, so
       the node totals are 4.86 and 80.6 pF at typical (model bench) and
       Q is 0.246 against 0.232; with Gm at 3.28 nA/V fc is 26.40 Hz at
       typical, 22.32 Hz at slow and 31.93 Hz at fast (ac bench,
       extracted).
     - cin_pf of the ota bench; fc of the ac bench; the model bench
       takes cin of each kind of transconductor as its gate load, and
       row model_fc compares the model's fc with the transistors'.
   * - R3
     - Mismatch of 2.5 % per OTA fails the gain rows in most 90-sample sets.
     - blocking
     - Pair units of 35 um2 (1.75/20), the plan's matching budget, with
       the mirror and tail built from matched unit devices. issel_gmsw's
       CA is trimmed so that code 00 sits near 0 dB at typical. The
       90-sample figures are in the README.
     - Row ota_gm_mc, 30 samples of gm_nav at typical; the mismatch rows of
       the ac bench at 1.35 V.
   * - R4
     - Too many units load the floating gate and pull alpha under 0.085.
     - serious
     - Six units per side of 35 um2 each; alpha is 0.094 at every corner
       (ota bench, extracted).
     - alpha of the ota bench.
   * - R5
     - White noise exceeds the budget at the corners.
     - serious
     - The noise bench read 573 uV at typical on the first cut, so the
       distributed-gain fallback was taken and the NMOS mirrors grew to
       16/20. Noise is now 196, 195 and 200 uV at typical, slow and fast
       (noise bench, extracted); the split is printed by block and kind.
     - noise bench at every corner.
   * - R6
     - A zero-bias pseudo-resistor leaves the floating gate to junction
       leakage, and a gmin of 1e-12 or 1e-15 hides it.
     - serious
     - Gate-biased lvt pseudo-resistors from a replica loop in issel_bias.
       The floating gate sits within 0.42 mV of its input at every corner
       and its zero is at 0.013 Hz at typical (extracted). Between gmin
       settings it moves 0.50 mV at typical but 1.11 mV at slow, over the
       1 mV of the row, because the slow corner's 48.6 Tohm weighs every
       junction's gmin; the row is listed in signoff/pending.
     - fgdc bench (row fg_gmin_shift_mv); fg_offset_mv and fg_zero_hz of
       the ota bench.
   * - R7
     - VCM of 0.6 V leaves the PMOS tail under 100 mV at 1.35 V.
     - serious
     - VCM is 0.45 V and the pair is lvt. The tail keeps 305 mV at the slow
       corner at 1.35 V (ota bench, extracted).
     - Row tail_vsd_mv at 1.35 V at every corner.
   * - R8
     - Codes 10 and 11 cannot take a 100 mV input, and recovery from
       overload is slow.
     - serious
     - Input range per code is stated in the datasheet from the headroom
       record at 1.35 V, and is lower than the port table at codes 10 and
       11. With the driven-well pseudo-resistors the gain is within 1 dB
       66 ms after 1 s of 100 mV at code 11 (schematic); the first cut had
       not recovered 1.5 s after the step.
     - make overload and make headroom (runs/long.toml), recorded in the
       datasheet.
   * - R9
     - A clock running through whole transients costs hours of CPU time.
     - serious
     - The clock toggles only while the code loads after RST_N in tran and
       startup. The tran run at typical takes 46.9 s of CPU this way and
       3743 s with the clock running throughout.
     - make tran-timing, recorded in the README.
   * - R10
     - Independent synchronisers pass an intermediate code between 01 and
       10.
     - minor
     - EN loads only after the synchronised pins agree on two successive
       edges (rtl/issel_ctrl.sv). A skew that spans two or more rising
       edges holds the intermediate code on the pins for two samples, so
       it is loaded as a code of its own, as the rule intends.
     - Row logic_bench: logic/issel_ctrl_tb.sv sweeps the second pin's
       edge from 2 us before to 2 us after a clock edge, down to 1 ps from
       it, in both pin orders for every two-bit change, and asserts that
       EN holds only the old or the new code while the skew spans one edge.
       0 failures in 30,456 checks; with
       tests/faults/en_without_agreement.patch it reports 8404.
   * - S1
     - A fixed-gate pseudo-resistor rectifies a 75 mV tone and walks the
       floating gate off its input over R C, so a THD run that starts from
       the operating point reads too well.
     - serious
     - Confirmed, and fixed as R11 to R14 describe.
     - Row fg_rectify_mv of the prwalk bench; make longthd.
   * - R11
     - Under the thd tone the fixed-gate pseudo-resistor walks the floating
       gate of biquad 1's input OTA 23.8 mV above its input in 30 s at
       typical, still rising, while the pair's dc curve predicted 27 mV
       below.
     - blocking
     - Each pair's well (MP, MN) is coupled to its input and VCM at
       (1 + alpha)/2 of the input swing, and its gate rides on the well
       through a 300 fF bootstrap capacitor, with its dc from VPR through a
       pair whose gates sit on VPR2 = VPR + (VPR - VCM) from a second replica
       in issel_bias. Reset switches hold each floating gate and each
       well on its input while RST_N is low. The walk is 3.3, 3.6 and
       7.2 mV at typical, slow and fast (prwalk, extracted).
     - Row fg_rectify_mv of the prwalk bench (20 s free-running transient of
       each kind of input) at every corner, and fg_rectify_mc on 30 samples
       at slow; make longthd for the whole filter before and after.
   * - R12
     - A follower from the bare midpoint cannot track, so the pair stays
       fixed-gate.
     - blocking
     - The midpoint is coupled to the input by capacitors, and the gate is
       coupled to the midpoint, not driven by a follower.
     - prwalk, which lets the midpoint and gate run with their own dynamics.
   * - R13
     - The largest pseudo-resistor voltage comes from OUT at code 10 (300 mV
       peak), not from the band-pass nodes.
     - serious
     - prwalk drives one OTA per kind of input: 100 mV at IN, 181 mV at a
       band-pass node and 300 mV at OUT.
     - prwalk figures fg_walk_in_mv, fg_walk_bp_mv and fg_walk_out_mv.
   * - R14
     - With a passive midpoint, device mismatch sets the walk.
     - serious
     - With gate and well on the midpoint the current is odd in the voltage
       for any mismatch. The 30 samples at slow walk 2.73 to 4.62 mV
       (prwalk, extracted), after the bias followers lost the drain
       resistance whose node stopped three samples' records.
     - Row fg_rectify_mc, 30 samples at slow.
   * - R15
     - step_11 cannot pass mismatch with 0.13 dB of margin; the gain stage
       reaches 7.74 of 8 units.
     - blocking
     - The units' drain voltages changed with the code. Each group of
       issel_gmsw now has its own cascode and nfet steering: step_11 reads
       18.01, 18.02 and 18.00 dB at typical, slow and fast (ac bench,
       extracted).
     - make gmsw-dc at each corner; rows step_11 and step_11_mc.
   * - R16
     - A follower per pair spreads R out of its window across mismatch.
     - minor
     - No follower is used; R is read on every sample.
     - Row pr_tohm_mc, 30 samples at slow. Open: the nominal slow corner
       reads 48.6 Tohm (extracted), and the samples 35.7 to 79.2 Tohm.
   * - R17
     - The stab bench keeps its own copy of the biquad's capacitors.
     - minor
     - C1, C2 and their wiring are the subcircuit issel_biquad_caps, which
       the biquad and the stab bench both instantiate.
     - stab bench (pm_deg 86.8 deg at typical on the schematic before and
       after the move; 86.5 deg with the extracted OTA).
   * - R18
     - After reset VPR overshoots to 1.17 V at fast and the step reaches
       every floating gate; OUT sits 112 mV below VCM 0.2 s after power-up
       at code 11 (make resetlong, fast, before the change).
     - blocking
     - VPR is no longer pulled low for reset. While RST_N is low, switches
       hold the pseudo-resistor gates on VPR and the floating gates and
       the pseudo-resistor wells on their inputs, and RST_N stays low for
       50 ms after the supply ramp, by which VPR has settled at every
       corner. With the extracted OTA, before the well switches, the fast
       corner read 69.1 mV; with them and a 50 ms reset the reset bench
       reads 2.6, 2.3 and 3.3 mV at typical, slow and fast (extracted).
     - Row out_reset_mv of the reset bench at every corner (at most 30 mV,
       0.25 to 0.3 s after the supply ramp); make resetlong for 30 s.
   * - S2
     - The default gmin of 1e-12 shunts every pseudo-resistor with about
       2 Tohm, and no row holds R.
     - serious
     - Every bench runs at gmin 1e-18 through the sign-off configuration.
       R is 21.3 Tohm at typical, 48.6 Tohm at slow and 2.22 Tohm at fast
       (ota bench, extracted), outside 3 to 30 Tohm at both extremes: the
       reset switches' junctions at the floating gate and across the pair
       set a floor under 3 Tohm at 70 C, and the row stays open.
     - Row pr_tohm of the ota bench at every corner.
   * - R19
     - At ff, 70 C and 1.35 V the lvt pair's common source sits only 0.35 V
       above its floating gate, so BP1's 150 mV peak leaves the output
       cascode 50 mV: THD reads -30.9 dB and A 201 (make crossings,
       extracted).
     - blocking
     - Not fixed. A schematic with each pair unit made of three lvt 0.6/20
       devices in series (same area, source-gate voltage about 0.12 V
       higher) read -38.1 to -38.5 dB at that crossing, short of the
       -41 dB aimed at, and is not drawn. thd_low_supply and gain_a at
       1.35 V stand in signoff/pending with -30.9 dB and 199 (extracted);
       the attempts are in the failure notes.
     - Locked row thd_low_supply (fast, 1.35 V); row gain_a at 1.35 and
       1.8 V at every corner; make crossings and make headroom.
   * - R20
     - Every operating point started singular at a mirror-cascode node and
       reached its point only by true gmin stepping; four of 30 ac samples
       at slow ended on the transient op.
     - blocking
     - The kit's 50 ohm body network made each floating pseudo-resistor
       well a cluster that the LU factorisation loses. Every deck switches
       it off on each PMOS whose body is not the supply
       (benches/floating_wells.inc, datasheet section on simulation
       settings). All 30 slow samples then converge by dynamic gmin
       stepping, samples 6, 15, 24 and 28 included, and fg_offset_mv falls
       from 0.42 to 0.0017 mV at typical (ota bench, extracted).
     - Rows op_fallbacks and op_fallbacks_mc (ac bench, every corner and
       sample, at most 0); all 30 slow samples of the ac bench converged by dynamic gmin stepping (signoff sim, slow, 30 samples, extracted).
   * - R21
     - step_11 sits near 18.18 dB at slow with a sigma of 0.18 dB per
       sample, so 200 samples pass together with about 46 %.
     - serious
     - Not fixed in the product. Over 30 slow samples step_11 has a mean
       of 18.06 dB and a sigma of 0.14 dB, so mean plus 3.3 sigma reaches
       18.53 dB and one sample reads 18.51 dB. Gain-stage units of
       70 um2 were drawn up in schematic together with the OTA of R19 and
       go in with it; step_11_mc stands in signoff/pending.
     - step rows of the ac bench in 90 samples; make mismatch200 prints
       each row's mean, sigma and mean plus and minus 3.3 sigma
       (measure/steps.py).
   * - R22
     - issel alone took 12,633 s of CPU, too much for two versions on a
       two-core machine within CI's 120 minutes.
     - blocking
     - Benches made cheaper by method: idle power over 33 clock periods
       after the code loads (10 ms before), thd at 100 us steps, the
       start-up deck's steps capped at 400 us, KLU in the stab bench (the
       fast corner's operating points 291 s of CPU against 1593 s), and
       the body-network setting of R20, operating points that go
       straight to gmin stepping (noopiter, which took the ota bench from
       33 to 8 s of CPU at typical), and the ac bench reading each
       sweep's own operating point instead of solving it twice (844 s of
       CPU for its 93 runs in the clean-clone run, 1,813 s with two solves
       a code in a working-tree run). The walk bench runs at 10 Hz
       with 50 points a period (R32) for 60 s instead of 30 Hz for 20 s.
       Trial-level holds of the floating gate alone did not settle,
       because the well and the pair's gate settle over seconds and both
       move the level. The clean-clone .ci/run of both versions took
       10,364 s of CPU in all (1,500 s of wall on 8 cores): 5,319 s for
       signoff/issel.toml, 3,159 s of it the walk bench's 33 runs, 4,846 s
       for signoff/issel_fd.toml, 2,537 s of it the ac bench's 93 runs,
       and 25 s for signoff/issel_ota.toml (README, Benchmark). That is
       within 12,000 s but over the plan's shares of 1,100 s for the walk
       and 5,300 s for issel (5,257 s in the run before).
     - .ci/run prints the CPU time of each configuration and of the whole
       run; the README keeps each bench's CPU seconds.
   * - R23
     - The fully differential OUT pair carries 3, 4, 6 or 10 unit currents
       with the code, which a fixed sink cannot take.
     - blocking
     - issel_gmswfd's OUT sinks are switched units in groups of 1, 1, 2 and
       4 gain units on the EN bits, steered at their cascode drains and
       biased from the stage's own dump units (VBL), so the CMFB steers
       only the mismatch. Each CMFB unit steers half of its sink: a
       quarter left the code-11 sinks of one sample in 30 beyond the range
       (see the failure notes). OUT's common mode reads 1.5 to 4.5 mV off
       VCM at every code, corner and supply, with the steered share 0.508
       to 0.522 (cm bench, schematic); at code 11 the share reads 0.250 to
       0.745 over 90 mismatch samples (ac bench, schematic); the 00 to 11
       step while running holds 12.01 to 12.05 dB over code 01 (tran
       bench, schematic).
     - Rows out_cm_mv, steer_min and steer_max of the cm bench at every
       corner at 1.35 and 1.8 V; steer_out_mc on the 90 ac samples;
       code_step_gain of the tran bench; the planted fault
       outsink_en2_short, caught by out_cm_mv (cmfb_sense_swapped is a
       listed miss in signoff/pending).
   * - R24
     - Floating capacitors of half the node total undo R2 in the fully
       differential version (fc 23.3 Hz at typical).
     - serious
     - Each floating capacitor is half of issel's drawn C1 and C2, that is
       half the node total less the node's own loads: C1 two MIM units of
       19.61 um and C2 22 units of 30 um, the halves in opposite plate
       order (spice/issel_biquad_capsfd.spice). fc reads 26.45, 22.37 and
       31.88 Hz at typical, slow and fast (ac bench, schematic), against
       issel's 26.40, 22.32 and 31.93 Hz (extracted).
     - fc of the ac bench at every corner; fc_mc over 90 samples (21.43 to
       31.18 Hz, schematic).
   * - R25
     - HD2 of the nominal differential netlist cancels whatever the
       matching.
     - minor
     - HD2 is read on ten fixed-seed mismatch samples at ff, 70 C and
       1.35 V beside issel's: -50.9 to -70.6 dB against issel's -29.5 to
       -32.4 dB, 20.1 to 38.8 dB under it in every sample (make hd2fd,
       issel_fd schematic, issel extracted). THD there reads -49.4 to
       -54.5 dB, short of the plan's aim of -55 dB in every sample, though
       inside the -38 dB limit.
     - make hd2fd (runs/fdrecords.toml); hd2_db printed by the thd bench
       of both versions.
   * - R26
     - The gain chain's spread leaves gain_00 no margin: over 30 samples a
       sigma of about 0.5 dB, so mean plus 3.3 sigma passes 1.5 dB at slow.
     - serious
     - Not fixed. The spread lies in the filter's Gm ratios, and the pair
       units that would narrow it come with the front end's redesign
       (R27). Over the 200 samples of make mismatch200 at slow and 1.35 V,
       gain_00 reads -1.28 to +1.65 dB at mean less and plus 3.3 sigma, so
       the row passes on its fixed samples without the margin that the
       budget asks for; the README and datasheet say so.
     - gain_00_mc in 90 ac samples; make mismatch200 prints each row's
       mean, sigma and mean plus and minus 3.3 sigma (measure/steps.py).
   * - R27
     - About 1.5 % of Gm spread per OTA does not close gain_00, and the
       tails alone cannot reach it.
     - serious
     - Not fixed: pair units of 80 to 100 um2 with CA and CB scaled and C1
       and C2 drawn again belong to the front end's redesign (R19), which
       is not in the product. issel_fd uses the same units.
     - ota_gm_mc over 30 samples at typical (3.15 to 3.44 nA/V in the
       clean-clone run of issel); make mismatch200.
   * - R28
     - The port table's inputs make OUT and BP swing more than 1.35 V
       carries.
     - serious
     - The datasheet's Input range gives the range per code that keeps THD
       at -38 dB or lower at slow and fast at 1.35 V: 100, 56 and 23 mV at
       codes 01, 10 and 11 at slow, and 37, 28 and 14 mV at fast, where
       the transconductors themselves distort (R19). The review's inputs
       (75, 75, 37 and 18 mV) hold at slow but not at fast, so this stays
       open with R19. issel_fd halves each node's swing; its input range
       at 1.35 V is not recorded.
     - make headroom (runs/long.toml, schematic) at ss, 0 C and ff, 70 C,
       both at 1.35 V.
   * - R29
     - Even a free walk bench leaves both versions over 12,000 s of CPU.
     - blocking
     - Both versions' benches timed on their netlists before joining CI,
       each bench's CPU kept in the README. The walk bench runs at 10 Hz
       with 50 points a period (R32), and the fd version has no walk bench,
       since both versions share the front end; the fd ac bench sweeps
       only the band's points (1 Hz to 1 kHz, the same figures). Both
       versions take 10,364 s within 12,000, but issel_fd's ac bench
       reads 2,537 s against its share of 1,900 and its small benches and
       faults 677 s against 450, so issel_fd's whole is 4,846 s against
       4,600: still open. In 32 of its 93 ac runs dynamic gmin stepping
       fails at some code and true gmin stepping takes most of the run;
       source stepping alone and other gmin factors were tried on copies
       and either fell back to the transient op or left most runs as they
       were.
     - .ci/run prints each configuration's CPU; the README's bench tables
       of both versions.
   * - R30
     - 100 mV left across the output cascode at BP1's peak is where THD
       crosses -38 dB.
     - minor
     - Not fixed: it asks for 120 mV at the peak, which needs the front
       end's redesign of R19.
     - thd_low_supply (ff, 70 C, 1.35 V), open in signoff/pending.
   * - R31
     - At the fast corner the pseudo-resistor conducts about 50 times its
       small-signal value at the peaks, so a walk bench with a lower tone
       and fewer points a period may not stand in for 30 Hz.
     - minor
     - The bench keeps 50 points a period: at 10 Hz, 50 and 250 points
       agreed within 0.16 mV in the review's 20 s runs, while 25 move the
       settled walk by up to 0.46 mV (60 s records at the three corners,
       extracted). The lower
       tone is the worse case and not a stand-in (R32).
     - prwalk at every corner; make walklong.
   * - R32
     - The walk grows toward the band's lower edge, which the 30 Hz bench
       did not drive.
     - serious
     - The walk bench drives at 10 Hz. Settled, the OUT drive's floating
       gate walks 10.28, 4.11 and 9.48 mV at typical, slow and fast after
       60 s (10.33, 4.16 and 9.58 mV after 120 s, make walklong), and
       1.6 to 21.5 mV over the 30 slow samples, ten of them over 10 mV.
       Not fixed: the front end needs redesign, and fg_rectify_mv and
       fg_rectify_mc stand open in signoff/pending.
     - Rows fg_rectify_mv at every corner and fg_rectify_mc over 30 slow
       samples, at 10 Hz (prwalk, extracted).
