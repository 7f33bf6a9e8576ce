Design review
=============

The plan was reviewed before design work by reviewers who had the requirements
and the plan only. A second review of the plan added three cases. Each finding
below names its failing case, the fix or the reason for none, the test or run
that covers it, and its result in the last run (typical corner unless stated).
Figures come from the schematic; nothing is drawn yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 14 12

   * - ID
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
     - Result now
   * - DR-1
     - serious
     - Ladder resistors switched from a node to ground add their value to each
       node; the passband gain falls to 0.193 (-14.3 dB).
     - Every ladder resistor is a floating capacitor switched across its two
       nodes in phase 1 and shorted in phase 2. Its plate parasitics then carry
       no charge to ground at DC. All node parasitics enter the equations.
     - synthesis 2 kHz gain; response (main_pass)
     - synthesis -6.069 dB (designed -6.069 dB); whole circuit at tt
       -6.304 dB, 0.235 dB off (main_pass met, CI run of 2a4f253, with the
       record's DC drift taken out)
   * - DR-2
     - serious
     - A backward second difference beside an instantaneous arm resistor puts
       the arm zeros at radius 0.92 and 0.84.
     - The arm resistor charges against the buffer output, which holds the
       FDNR's previous sample, and empties into the hold node in phase 2. The
       plan's two-capacitor FDNR admits no such arm here, so the FDNR has four
       capacitors (doc/notes/fdnr-two-capacitor-arm.md).
     - synthesis arm zeros; review rows fdnr2_zero, fdnr4_zero
     - synthesis radius 1.00000 for both; transistor fit with the
       product's clock chain (CI run of 2a4f253): 1.00012 and 1.00001 at tt,
       1.00031 and 1.00044 at ss_cold, 0.99985 and 0.99962 at ff_hot
   * - DR-3
     - serious
     - A hold capacitor sampling the FDNR node is a shunt loss; 25 fF costs
       0.13 dB at 18 kHz.
     - The hold and the stores are inside the FDNR's own recursion, exact when
       they match. Their effective values come from a transistor fit, with the
       product's clock chain and bias, and the synthesis predistorts for them
       (doc/notes/fdnr-precision.md).
     - bench fdnr_fit (review rows fdnr*_loss_*), loss term below 0.2%
     - CI run of 2a4f253, at 0.5, 1.0 and 1.68 times the edge: tt 0.209%,
       0.104%, 0.062% (FDNR2) and 0.015%, 0.007%, 0.004% (FDNR4); ss_cold
       0.490%, 0.245%, 0.146% and 0.593%, 0.297%, 0.177%; ff_hot 0.235%,
       0.117%, 0.070% and 0.596%, 0.298%, 0.178%. Met at 1.68 times the edge
       everywhere; the other rows are open
   * - DR-4
     - serious
     - Cs held vin - vcm at precharge release and excited the 1.06 ms bleed
       mode.
     - pre opens the input switch and ties the Cs input node to vcm, so Cs and
       CL start empty. Stimuli start at release with a cosine phase.
     - bench review_release (make review): release at the input's peak with
       the common mode 50 mV high
     - not measured: the run at tt was stopped by its 60-minute limit
       before the end (whole-circuit runtime, doc/notes/whole-circuit-runtime.md)
   * - DR-5
     - serious
     - Level shifters start in any state while vddd is absent; the sequencer
       finishes before vdd arrives.
     - beafil_pwrgood forces bias off, phases off and precharge on while vdd is
       below its power-on threshold or vddd is below about 0.8 V, and resets
       beafil_seq through rstn with a synchronised release.
     - review rows pg_* on supply_order_blocks at three corners; benches
       review_supply_a and review_supply_b (make review)
     - whole circuit at tt: 0.81 uA with vddd at 0 and precharge asserted;
       ready 282 clocks after vdd reached 90%, never high before (a run of
       the former power-good cell). Block bench: power-good and one level
       shifter draw 0.61, 0.47 and 0.83 uA with vddd at 0 at tt, ss_cold and
       ff_hot (supply_order_blocks, signoff sim of af694cf)
   * - DR-6
     - serious
     - The stopband measured from 1.6 times the design edge fails the ideal
       design.
     - The stopband is measured from 32.0 kHz everywhere.
     - tests/synth_test.tcl: 51.75 dB at 32.0 kHz on the ideal 19.8 kHz design
     - passes
   * - DR-7
     - serious
     - The noise budget counted each switched capacitor once.
     - Each switched capacitor contributes 2kT/C per period, each source is
       listed, and the FDNR terms are carried to vout by the charge equations.
     - tests/noise_test.tcl; bench noise (dr)
     - kT/C test passes; the buffer-sample test reaches 1.23 times Cd/2Ct and
       is a listed miss; dr is about 45 dB, open
       (doc/notes/fdnr-hold-noise.md)
   * - DR-8
     - minor
     - A buffer gain of 60 dB costs 0.115 dB at 18 kHz.
     - The buffers are designed for at least 70 dB at every corner.
     - loops (gain_fdnr2_db, gain_fdnr4_db, gain_out_db)
     - 86.3 dB or more for the FDNR buffers and 87.3 dB or more for the output
       buffer at tt, ss_cold and ff_hot
   * - DR-9
     - minor
     - A NAND generator with a static clock holds one phase high.
     - beafil_clkgen has a run input that holds both phases low.
     - bench clkgen_stop, review rows clk_stop_* at three corners
     - met at tt, ss_cold and ff_hot: p1 and p2 at 0 V, p1b and p2b at vdd,
       clock stopped high and low
   * - DR-10
     - minor
     - Cd and Cx exceed the largest single cap_cmim.
     - Every capacitor is built from 20 um unit capacitors and one trim.
     - DRC of the drawn FDNR
     - not drawn yet

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Case
     - Resolution
     - Covered by
   * - The sequencer gets no reset when vddd arrives after vdd or dips to
       0.7 V, so it may start in the running state.
     - beafil_pwrgood drives rstn low while vdd is below its threshold or vddd
       below about 0.8 V; beafil_seq releases its reset through a two-flop
       synchroniser, so the whole sequence restarts.
     - tests/seq/seq_tb.sv (vdd-first power-up, a power-good drop with the
       flops forced running); review row pg_rstn_dip
   * - ADC sampling not tied to clk lets the 482 kHz image alias into the
       passband.
     - The ADC samples vout at clk/N at a fixed phase late in phase 2; the
       ports table says so, and the response and thd benches sample vout into
       a switched 5 pF load at that instant.
     - benches response and thd
   * - The binding rows are judged on the schematic only, so a stray on the
       drawn FDNR could pass unseen.
     - Not built yet: once beafil_fdnr2 is drawn, its extracted netlist goes
       into the response, thd, agree and loops benches at every corner, and
       the blocks that stay schematic are labelled. Listed in signoff/pending.
     - not built yet

Review of the FDNR revision
---------------------------

The four-capacitor FDNR of the first build was replaced in the plan by two
charge islands with a precharged buffer input. A reviewer who had no part in
the revision worked it with an ideal-switch charge simulator. Its cases, and
where each stands, are below. The arm is now modelled switch by switch in the
synthesis's own charge equations (synth/sc_phase.tcl, synth/fdnr_arm.tcl,
synth/fdnr_ladder.tcl, `make fdnr`), with the tests of tests/fdnr_arm_test.tcl.
Nothing of the revision is on transistors in the product yet.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 14 12

   * - ID
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
     - Result now
   * - DR-11
     - serious
     - The gap step g1a had no clock and no room; what the buffer leaves
       unsettled there is stored on Cv and becomes a constant term of about
       e Cb.
     - beafil_clkgen makes g1a, g1b and g2b, held low by run, with g1a timed
       from a bias current; g1a at least 6 buffer time constants at ss_cold.
     - fdnr_arm_test settle_const_near_e_cb; the clock-chain bench
     - charge equations: 0.115 fF for e = 0.5 % and 0.057 fF for
       e = 0.25 % (6 time constants) with 24 fF on the buffer input, against
       0.1 fF. beafil_clkgeni (clkgeni_run): g1a 0.360 us at ss_cold, 6.21
       time constants of the former buffer's 58 ns but 5.62 of the 64 ns of
       beafil_ampi since 0789899 (missed, listed); every step held low with run low
       (clkgeni_stop) at the three corners; the 45/55 clock is not met
       (doc/notes/clock-gap-steps.md)
   * - DR-12
     - serious
     - C2 in phase 1 and CR in phase 2 return part of the buffer output to its
       input, so the loop gain is (1 - k) A and a loop broken at the inverting
       input reads the wrong margin.
     - The loop is broken at u with the islands attached; the buffer has at
       least 5 MHz at ss_cold into about 20 pF.
     - amp_loop: loops broken at u by double injection, both phases, both arms
     - beafil_ampi: phase margin 60.6 degrees or more, gain-bandwidth
       5.62 MHz at ss_cold with the phase-2 load (|A| f at 100 kHz; the loaded
       unity crossing is 4.50 MHz), phase-1 residue 22 ppm at 0.7 us at
       ss_cold (signoff sim of 6ce747f, three corners). Not yet on the
       product
   * - DR-13
     - serious
     - The islands start anywhere, and with a buffer offset their steady state
       is I at -2 vos, so a reset to vcm leaves 22 mV at ready.
     - The plan asked for an offset null of the buffer. The null in g1a is
       rejected in the charge equations (doc/notes/fdnr-offset-state.md); the
       offset state reached in precharge was proposed instead and the third
       round below breaks it for equal offsets and for 1/f noise.
     - fdnr_arm_test release_pre32_within_1mv, release_pre4_misses
     - charge equations, +5/-5 mV and 20 fF: 0.03 mV at ready after 32
       precharge periods, 3.8 mV after 4; +5/+5 mV at 24 fF: 1.14 mV
       (third round F-1). Open
   * - DR-14
     - serious
     - The buffer output is sampled at each phase end, and a plain Miller
       buffer with 3 pF gives 94 and 71 uV at vout.
     - Cc of about 8 pF or more; each buffer's sampled noise and its slow part
       listed in the noise bench.
     - noise bench
     - beafil_ampi has Cc = 8 pF, yet its sampled output noise is 40 to
       54 uV in phase 2 and 49 to 67 uV in phase 1 (amp_loop .noise, signoff
       sim of 6ce747f); open. The noise bench is not rebuilt
   * - DR-15
     - minor
     - VJ peaks at 1.278 times the input amplitude on arm 2.
     - The buffer range is 1.24 to 2.56 V at 3.0 V and -40 C.
     - amp_loop range rows
     - beafil_ampi follows from 0.40 to 2.99 V at ss_cold and 3.0 V (signoff
       sim of 6ce747f); the range at speed was not checked
   * - DR-16
     - minor
     - D = Cd Cj / C2 depends on three capacitors.
     - Cd, Cj and C2 are interleaved arrays of one unit.
     - LVS and the extracted fit
     - not drawn

Review of the first build
-------------------------

The first build was reviewed against the plan and the runs of the first
transistor-level filter. Its findings and where each stands:

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - ID
     - Failing case
     - Covered by
     - Result now
   * - R-1
     - A buffer offset becomes a DC current into b and c (13.9 nA per mV);
       mismatch samples rail.
     - fdnr_arm_test offset_dc_current; ladder-node DC row (not built)
     - two-island arm, charge equations: 1.6e-12 pA for 5 mV with no stray;
       3.85 pA with 20 fF on the buffer input (listed miss); the product
       still has the four-capacitor FDNR
   * - R-2
     - Hold-node kT/C accumulates, DR 44.6 dB.
     - noise, dr
     - the two-island arm differences its samples; the noise bench is not
       rebuilt, dr open
   * - R-3
     - Input-pair Cgb and switch charge sit inside the recursion; THD
       -49.6 dBc, loss 0.6 % at the corners.
     - fdnr_fit rows at every corner; thd
     - charge equations: constant term 4.0e-5 fF and loss 9.2e-4 at half the
       edge for 24 fF on the buffer input; 20 fF on C2's top plate costs
       1.2e-2 (listed miss stray_t_loss). On transistors the former
       120 by 1.5 um pair put about 227 fF on the buffer input (arm 2 loss
       1.975 % at tt, signoff sim of 859673e), and smaller pairs showed the
       follower's DC gain above 1 (its driver away from the mirror's gate
       voltage), which the arm reads at about 8 times. With a 30 by 0.5 um
       pair and a 48 by 1 um driver (fdnri_block, signoff sim of 0789899)
       every loss and radius row is met but arm 2's loss at half the edge at
       ss_cold. The fit then read a constant term of +1.25 to +1.86 fF,
       which an arm of ideal parts also showed: the fit read its charge
       meter inside p1. Read after p1 falls (fdnri_block, signoff sim of
       fea1d7a; known-answer test tests/fdnri_fit_test.tcl) arm 2 reads
       +0.12 to +0.44 fF and 0.089 to 0.217 % at half the edge, arm 4
       +0.095 to +0.344 fF; with an ideal follower the constant term is
       within 0.05 fF, so it is the buffer's, partly its G1a settling
       (arm 2 +0.14 fF and 0.096 % at ss_cold with G1a 400 ns). With the
       block bench timed by beafil_clkgeni at each corner, S4 as one small
       gate left 1.1e-3 of the step at the end of p1 at ss_cold (DR-12 asks
       2e-4), because C2 empties into J through it; as two gates in
       parallel (fdnri_block, signoff sim of e162fe0) every loss and radius
       row holds at every corner (arm 2 loss at half the edge 0.041 to
       0.146 %) and the constant term reads +0.07 to +0.17 fF (missed,
       listed). amp_loop's phase-1 step has no switches, so its 76 ppm at
       ss_cold did not show this. The product still has the four-capacitor FDNR
   * - R-4
     - Amplifier random offset 2 mV from a 20/0.5 um mirror.
     - mismatch samples; loops offset print
     - beafil_ampi (mirror 64/4 um, pair 120/1.5 um): 0.82 mV sigma over 10
       fixed-seed samples at tt, 1.1 to 1.6 mV systematic (amp_loop, signoff
       sim of 6ce747f); not on the product. The systematic part has the cause
       of R-3's gain above 1 (first-stage output 2.61 V against the mirror's
       2.37 V at tt); with a 48 by 1 um driver at the mirror's gate voltage
       it is 0.08 to 0.11 mV. The 30 by 0.5 um pair that brings the buffer
       input inside the plan raises the random offset to 1.89 mV sigma over
       10 samples at tt (amp_loop, signoff sim of 0789899; missed, listed),
       so it needs the offset null
   * - R-5
     - The loops bench breaks the loop at x with a 47 pF load and an ideal
       5 uA bias.
     - loop bench at u with the islands attached
     - amp_loop breaks the two-island buffer's loop at u with the islands
       attached and the bias cell; the product's loops bench is unchanged
   * - R-6
     - Compensation reasons are wrong (11 MHz, zero near 43 MHz).
     - loops at every corner
     - beafil_ampi and beafil_ampout carry reasons from their own runs;
       doc/notes/buffer-amplifier.md
   * - R-7
     - Trim squares sized without their perimeter; CR1 and CR3 not from one
       unit.
     - synth_test case
     - the two-island arrays (xschem/gen_fdnri.tcl) solve the trim in um with
       its edge; the product's table is not regenerated yet
   * - R-8
     - The noise bench omits the kT/C of K and the active store and reads the
       buffer with a 2.4 pF load.
     - noise_post tests; dr
     - open
   * - R-9
     - The sequencer cannot power down with the clock stopped.
     - seq_tb stopped-clock case
     - en low clears the sequence at once with the clock stopped high or low,
       and its rise is released through the synchroniser; tests/seq/seq_tb.sv
       passes, and reports 39 failures against the former RTL
   * - R-10
     - CI cannot close the corners: 50 minutes a run at tt, ss_cold not
       finished, ff_hot stops.
     - check.tcl time, every corner measured
     - check.tcl takes its cores from the machine; the runs are unchanged
   * - R-11
     - Stopband measured at 32 kHz only.
     - stopband tones, rows of our own
     - the response record carries 40 and 100 kHz tones of 0.125 Vpp beside
       the three 0.25 Vpp tones, 1.0 Vpp in all, and the rows stop_40k and
       stop_100k hold them at 50 dB (52.17 and 51.44 dB at tt, signoff sim
       of 4d2c37e); not measured where the run stops
   * - R-12
     - The output buffer's second stage is weaker than the FDNR buffer's.
     - pm_out, thd
     - beafil_ampouti has a 68 uA output stage against the new FDNR buffer's
       63 uA, with 76 to 80 degrees (signoff sim of 6ce747f); in the top level
       its input capacitance at node D cost 0.15 dB of passband gain, so the
       product keeps the former buffer until the refit
       (doc/notes/output-buffer-input-capacitance.md)
   * - R-13
     - Phase lines without wire load, 0.05 ns edges and 104 mV overshoot; FDNR
       bias ripple 10.9 mV.
     - clock-chain bench, whole-circuit runs
     - beafil_clkgeni into 2 pF and 300 um of Metal2 a phase line: edges 2.1
       to 3.7 ns and 7.9 mV of overshoot at most (clkgeni_run); the
       product's lines and the bias decoupling are unchanged
   * - R-14
     - The response stimulus starts at a fixed 57 us whatever the release.
     - response at every corner
     - the tones start where pre_nh rises in the run, held on a bench node
       that the record carries; response_post.tcl fails a record in which it
       still moves or that starts less than 430 us after it (57.005 us at tt,
       signoff sim of 4d2c37e); not measured where the run stops
   * - R-15
     - Irregular leaf cells typed out by a schematic writer, labels without
       wires.
     - the cells as schematics; xschem/gen/ removed
     - beafil_ls, beafil_bias, beafil_pwrgood, beafil_ampi, beafil_ampouti,
       beafil_clkgeni and the two-island cells are schematics with wires;
       xschem/gen/ still types out the product's beafil_amp, beafil_ampout,
       beafil_clkgen and beafil_phsel until the swap
   * - R-16
     - Slow NMOS with bcs resistors: power-good never releases at 3.0 V.
     - pwrgood_release (pg_release, pg_force_held); bench/pwrgood_grid.toml
     - divider of rhigh alone; release 1.81 to 2.79 V over every crossing
       (doc/notes/power-good-release-corners.md)
   * - R-17
     - Results read gain_18k at ff_hot as unmeasured, and pm_fdnr2/4 without
       their bench load.
     - README results table; pending list
     - gain_18k missed at ff_hot; pm_fdnr2/4 named as taken with both stores
       as load

Third round: the offset state reached in precharge
--------------------------------------------------

The change of doc/notes/fdnr-offset-state.md (no offset null, I at -2 vos,
32 precharge periods with J tied to vcm in g2b) was reviewed by a reviewer who
had no part in it, from the requirements and the change, by working cases in
the charge equations and one .noise run of today's buffer.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix, or reason for none
     - Result now
   * - F-1
     - serious
     - Equal offsets: +5/+5 mV leaves 1.14 mV at ready with 24 fF on the
       buffer input and 1.77 mV with 30 fF; 7.5 and 10 mV give 1.71 and
       2.27 mV at 24 fF. The DC shift settles only after release, with the
       1.06 ms bleed mode.
     - An offset null in the buffer, or a longer ready delay (about 560
       clocks), or a bound on the stray; none chosen yet.
     - open
   * - F-2
     - minor
     - C2 is not reset while run is low; at +-1.9 V it leaves 1.09 and
       1.03 mV at ready.
     - Tie C2's plates to vcm while run is low.
     - open
   * - F-3
     - serious
     - Without the null the buffer's 1/f noise stays: today's buffer has
       21 uV rms at its input from 20 Hz to 20 kHz, which reaches vout as
       161 uV from both arms, 59.3 dB of dynamic range against 64 dB.
     - An offset and 1/f null of the buffer that neither carries the g1a
       residue into the signal nor samples kT/C into it each period, and an
       input pair sized for 1/f.
     - open
   * - F-4
     - minor
     - The notes gave the DC current as Cb vos per period; it grows as Cb
       squared (0.98, 3.85 and 8.5 pA at 10, 20 and 30 fF for 5 mV).
     - Wording corrected in the note and the listed miss.
     - done
   * - F-5
     - minor
     - 28 more precharge periods move the whole-circuit records 56 us closer
       to release, or lengthen every run by 5.6 %.
     - Decided with the sequencer change, which comes with the new FDNR.
     - open

Cases worked without a fault: opposite offsets up to +-10 mV and 30 fF (at
most 0.065 mV at ready), capacitor errors of +-0.5 %, 28 to 40 precharge
periods, an incomplete tie of J, the common mode 50 mV off vcm with the tone at
the input's peak (0.24 mV), the island swing (I moves at most 0.31 V per volt
of input), the rejection of the g1a null (loss about 19 e h, kT/C 11.6 dB over
the transfer capacitors on arm 2), and the sequencer's counts.

Crossing corners
----------------

Each block's shortest bench was run once outside CI at the crossings that the
specified ranges allow, with the same limits as the review and specification
rows and two rows of our own on ls_pwrgood_op (`make crossings`,
bench/crossings.toml). The corners are ss MOS at -40 C and ff MOS at 85 C,
both at 3.0 V with typical passives (ss_cold_3v0, ff_hot_3v0); at 27 C and
3.3 V the slow MOS with bcs resistors and capacitors (ss_bcs_rc) and the fast
MOS with wcs ones (ff_wcs_rc); and the slow MOS with bcs passives at 3.0 V at
-40, 27 and 85 C (ss_bcs_cold_3v0, ss_bcs_3v0, ss_bcs_hot_3v0), where the
power-good divider's tap sat lowest against its detector's threshold. vddd
is 1.08 V at 3.0 V and 1.2 V at 3.3 V, vcm 1.9 V. The whole-circuit runs, the
FDNR fits and the mismatch and typical-only rows are left out. Power-good's
release bench also runs over every crossing of tt, ss and ff MOS with
typical, bcs and wcs passives at -40, 27 and 85 C and vddd of 1.08 and
1.32 V (bench/pwrgood_grid.toml): force falls at 1.81 to 2.79 V and rises
again at 1.67 to 2.61 V, and it is released with vdd held at 3.0 V in every
case (signoff run of af694cf, SIGNOFF PASS).

The run is the command of `make crossings` on the configuration and benches
of af694cf, with five cores instead of two. Figures come from the schematic.
A cell shows the worst value of the block's rows at that corner.

.. list-table::
   :header-rows: 1
   :widths: 12 12 18 8 8 8 8 8 8 8 10 6

   * - Block
     - Bench
     - Figure
     - ss_cold_3v0
     - ff_hot_3v0
     - ss_bcs_rc
     - ff_wcs_rc
     - ss_bcs_cold_3v0
     - ss_bcs_3v0
     - ss_bcs_hot_3v0
     - Limit
     - Result
   * - beafil_amp, beafil_ampout
     - loops
     - phase margin, FDNR2 / FDNR4 / output (deg)
     - 68.1 / 70.1 / 84.3
     - 57.1 / 59.0 / 83.1
     - 59.1 / 60.9 / 82.7
     - 55.6 / 57.8 / 84.6
     - 66.4 / 68.3 / 83.4
     - 64.8 / 66.6 / 82.7
     - 63.3 / 65.0 / 82.2
     - at least 55
     - met
   * - beafil_ampi, beafil_ampouti
     - amp_loop
     - least phase margin of the five loops (deg)
     - 60.9
     - 58.4
     - 57.0
     - 61.7
     - 59.0
     - 56.8
     - 55.6
     - at least 55
     - met
   * - beafil_ampi
     - amp_loop
     - gain-bandwidth (MHz), DC gain (dB)
     - 6.38, 77.1
     - 6.01, 76.1
     - 7.64, 76.8
     - 5.21, 77.2
     - 7.88, 76.8
     - 7.52, 76.3
     - 7.29, 75.7
     - 5 MHz, 74 dB
     - met
   * - beafil_ampi
     - amp_loop
     - phase 1 residue (ppm)
     - 56
     - 84
     - 66
     - 54
     - 58
     - 68
     - 72
     - at most 200
     - met
   * - beafil_ampi, beafil_ampouti
     - amp_loop
     - follower range, FDNR / output buffer (V)
     - 0.73-2.90 / 0.24-2.98
     - 0.57-2.84 / 0.03-2.97
     - 0.73-3.15 / 0.18-3.28
     - 0.56-3.19 / 0.07-3.28
     - 0.74-2.89 / 0.24-2.98
     - 0.74-2.85 / 0.16-2.97
     - 0.74-2.82 / 0.13-2.96
     - 1.24-2.56 / 1.65-2.15
     - met
   * - beafil_bias
     - bias_start
     - start-up (us)
     - 1.14
     - 1.31
     - 1.14
     - 1.12
     - 1.10
     - 1.23
     - 1.34
     - at most 20
     - met
   * - beafil_clkgen
     - clkgen_stop
     - phases with run low, clock stopped high and low
     - 0 V / vdd
     - 0 V / vdd
     - 0 V / vdd
     - 0 V / vdd
     - 0 V / vdd
     - 0 V / vdd
     - 0 V / vdd
     - 0.1 V, 2.9 V
     - met
   * - beafil_clkgen
     - clkgen_run
     - non-overlap (ns), shorter phase (us), slowest edge (ns)
     - 24.2, 0.971, 3.71
     - 31.8, 0.964, 3.51
     - 25.1, 0.970, 3.96
     - 25.3, 0.971, 2.85
     - 22.2, 0.973, 3.69
     - 28.6, 0.966, 4.20
     - 34.3, 0.960, 4.69
     - 10-50, 0.9, 5
     - met
   * - beafil_phsel
     - phsel_run
     - alternation, non-overlap (ns), slowest edge (ns)
     - 1, 25.6, 1.92
     - 1, 33.0, 1.64
     - 1, 26.7, 2.01
     - 1, 26.2, 1.37
     - 1, 23.6, 1.92
     - 1, 30.3, 2.14
     - 1, 36.2, 2.34
     - 1, 5, 5
     - met
   * - beafil_ls, beafil_pwrgood
     - supply_order_blocks
     - supply current with vddd at 0 (uA); force, rstn and shifter levels
     - 0.52
     - 0.54
     - 0.69
     - 0.57
     - 0.60
     - 0.59
     - 0.61
     - 1 uA; 0.1 V, 2.9 V
     - met
   * - beafil_ls, beafil_pwrgood
     - ls_pwrgood_op
     - force (V), rstn (V) with both supplies up
     - 0.00, 1.08
     - 0.00, 1.08
     - 0.00, 1.20
     - 0.00, 1.20
     - 0.00, 1.08
     - 0.00, 1.08
     - 0.00, 1.08
     - 0.1 V, 0.97 V
     - met
   * - beafil_ls, beafil_pwrgood
     - pwrgood_release
     - vdd at which force falls and rises again (V); force and rstn held at the corner's supply
     - 2.79, 2.61
     - 1.81, 1.67
     - 2.54, 2.37
     - 2.13, 1.98
     - 2.79, 2.61
     - 2.54, 2.37
     - 2.24, 2.08
     - 2.9 V, 1.6 V; 0.1 V, 0.97 V
     - met
   * - beafil_clkgeni
     - clkgeni_stop
     - steps and complements with run low
     - 0 V / vdd
     - 0 V / vdd
     - 0 V / vdd
     - 0 V / vdd
     - 0 V / vdd
     - 0 V / vdd
     - 0 V / vdd
     - 0.1 V, 2.9 V
     - met
   * - beafil_clkgeni
     - clkgeni_run
     - shorter phase (us), g1b/g2b (ns), non-overlap (ns), edges (ns)
     - 0.771, 40, 14.1-14.8, 2.29-3.67
     - 0.821, 31, 11.5-11.9, 2.39-3.08
     - 0.830, 29, 10.3-10.9, 2.48-3.85
     - 0.732, 48, 17.7-18.2, 1.98-2.54
     - 0.819, 31, 11.0-11.5, 2.29-3.67
     - 0.841, 27, 9.3-9.9, 2.61-4.09
     - 0.859, 24, 8.1-8.6, 2.95-4.46
     - 0.7, 25-75, 10-50, 0.5-5
     - missed
   * - beafil_clkgeni
     - clkgeni_run
     - G1a in buffer time constants of 64 ns (clki_g1a_tau)
     - 4.46 (0.285 us)
     - -
     - -
     - -
     - -
     - -
     - -
     - at least 6, slow cold only
     - missed

Every row ran at every corner. beafil_clkgeni misses three of its rows:
clki_g1a_tau at ss_cold_3v0 (4.46 time constants of the present buffer's
64 ns, listed as review:spec:clki_g1a_tau and crossings_clkgeni_g1a and
explained in doc/notes/crossings-g1a-tracking.md), and at
the slow-MOS bcs corners at 3.0 V its G1b and G2b fall to 23.6 ns at 85 C
against 25 ns and its least non-overlap to 9.3 ns at 27 C and 8.1 ns at 85 C
against 10 ns, because its steps are timed from the bias current into
capacitors that shrink at the bcs corner (listed as crossings_clkgeni_bcs).
beafil_clkgeni is not in the product, so no product cell was changed. The
product's FDNR buffers keep only 0.6 degrees of margin at ff_wcs_rc
(pm_fdnr2 55.6), measured with the loops bench's extra store, as for the
pending pm_fdnr2 row at ff_hot; that is not a miss.
