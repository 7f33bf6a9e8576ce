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
     - power-good and one level shifter with vddd at 0 (supply_order_blocks):
       2.8 pA at tt, 0.05 pA at ss_cold and 0.34 nA at ff_hot, because the
       divider is switched off while vddd is low; every other pg_* row met at
       the three corners. The whole-circuit runs at tt (0.81 uA with vddd at 0,
       ready 282 clocks after vdd reached 90%, never high before) were made
       before that switch and have not been repeated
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
