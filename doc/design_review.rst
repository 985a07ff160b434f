.. ------------------------------------------------------------------------------------------
.. design_review.rst: faults found in the plan, and their tests
.. ------------------------------------------------------------------------------------------

umafold design review
=====================

The plan was reviewed four times by reading, each time by reviewers who had only the
specification and the plan: the first plan (R1-R11), a second reading of it (S1, S2), the
second gain chain (V1-V5), and that chain's stack and gain-bandwidth sums before sizing
(V6-V10, hand sums and a behavioural ring and converter model, no transistor run). K1 was
found in the first circuit's waveforms. W1-W5 come from a reading of the landed design against
its SNDR row, with model and bandwidth runs on copies of it. The third plan (its own page, "umafold:
third plan, SNDR at the worst corner") was then reviewed before sizing by one reviewer who had
only the specification, the plans and the kit's device tables, by hand (X1-X7). U1 is a power-up
sequence of the extracted macro that no bench starts from. P1 is the power of the drawn macro,
which no bench read before, and P2 the documents that still gave the schematic's figure. The
fourth plan (its own page, "umafold: fourth plan, power of the drawn macro") was reviewed before
its changes were made by one reviewer who had only the specification and that plan, with Liberty
look-ups and small simulations of the reviewer's own (Y1-Y4). Each row below gives the failing
case, its severity, the fix or the reason for none, and the test or run that covers it.
Severity is high where a binding row fails, medium where a budget or a project row fails, and low
where only a margin shrinks. Figures and states stand in the README's results table and in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - R1
     - vd = +1..+7 mV: a plain circular bubble majority across the ring's closure flips b0, so
       codes 14, 16, 30, 32, 46, 48 and 62 go missing
     - high
     - majority with the twisted wrap (NOT b15 below b0, NOT b0 above b15), parity = NOT b0
     - tests/test_encoder.py over all 32 fine states, every coarse word and every single bubble;
       ramp at tt (row function_tt); encoder_tb around the model, with the plain wrap planted as
       a fault (tests/faults/encoder_plain_wrap.patch, 180 failures)
   * - R2
     - static sweep at tt: the open ends of the averaging line move T1 and T63 about 1 LSB
     - high
     - both string ends terminated by input-driven preamps on the reference pins
     - static bench t1_err_lsb, t63_err_lsb (rows end_t1, end_t63 at tt)
   * - R3
     - 100 uA of ladder current through two 50 Ohm sources loses 3 % of span
     - medium
     - full scale defined at the pins, ladder current 25 uA, benches set the sources so the pins
       read 0.96 and 0.64 V
     - static bench span_mv; the model's SNDR at -0.5 dBFS of the measured span
   * - R4
     - a run with no mismatch already holds 0.6-1.8 mV rms of interpolation INL
     - medium
     - systematic INL budgeted at 0.6 mV rms, random at 1.65 mV
     - static bench inl_rms_mv at every corner (row inl_systematic); sigma bench systematic term
   * - R5
     - slow Liberty, 5 ns, 5 % derate: logic in half a cycle leaves 2.38 ns for about 3.2 ns
     - high
     - capture on CLK falling, re-register on CLK rising, one full cycle of logic into DOUT
     - encoder structure in rtl/encoder.sv; encoder_flow setup slack
   * - R6
     - pair drains and comparator inputs on the folded node give 80-120 MHz at slow, 100 C
     - high
     - drains kept off the folded node (folded PMOS cascode), every node sized from a
       gain-bandwidth table
     - gain-bandwidth table in the design notes; bw bench per node kind (row bw_folded)
   * - R7
     - a folded common mode of 0.65 V below the comparator's window caps the gain at 3.9
     - medium
     - PMOS sources carry the standing current; comparators proven over the common mode the
       ring really gives; slope stated per phase
     - comparator bench over its common-mode range (rows comp_decision, comp_function); static
       min_slope
   * - R8
     - ff, 1.32 V, 100 C: a VDD-referred bias grows every drop, preamp tails at 0.04-0.17 V
     - high
     - bias from VRT through rppd into a diode NMOS, no loop and so no start-up row
     - headroom bench at the 12 static points (row headroom)
   * - R9
     - 1.32 V, 0 C: the fold narrows 2.8 times from slow-hot and DNL reaches 0.51-0.56 LSB
     - high
     - fold width held at 2.5 LSB or more at the sharpest point; the second gain chain drops the
       degeneration and shows the width at all 12 points
     - static bench dnl and fold width at the 12 points (row dnl)
   * - R10
     - averaging gains about 2, not 2.8, so the preamp term reads 1.7-2.2 mV
     - medium
     - preamps interpolated by 2 at a pitch of 8 LSB, more preamps linear at once
     - sigma bench breakdown (preamps, folder pairs, tails and sources, comparators, systematic)
   * - R11
     - about 160 CPU-minutes is about 80 minutes on a 2-core machine
     - medium
     - 1 mV sweeps with interpolated crossings, comparator offsets by bisection, ramp saving only
       its outputs
     - .ci/run prints its wall time, cores and CPU-minutes; recorded in the README
   * - S1
     - gain 4 on 95 fF of folder gates needs 2.4 mS at 1 GHz against 0.96 mS at 40 uA
     - high
     - the second gain chain (folded cascode, undegenerated preamps near weak inversion)
     - gain-bandwidth table in the design notes; bw bench
   * - S2
     - a near-full-scale sine at fs/8 drives current through the reference gates into the ladder
     - medium
     - the first cut's share was 0.46 mV rms at tt, below the level that needs a fix, and the
       delay spread between fine signals was equalised; the second chain moved each quad's
       reference by 2.83 mV rms (4.56 mV peak) at its threshold (W4), so PMOS gate capacitors
       (25.9 pF) now sit on the ladder's odd taps at 25 uA: 0.56 mV rms (1.07 mV peak) at tt, and
       the model's ripple coefficients at about a fifth of the bare ladder's at every corner
     - feedthrough bench; bw bench delay_spread_ps; the model's ripple block run and a delay per
       fine signal; make model-compare (design notes, "Real-number model")
   * - V1
     - an NMOS cascode gate referred to VSS serves 1.08 V or 1.32 V, never both
     - high
     - folded PMOS cascode whose gate comes from a PMOS diode in the bias, so it follows VDD
     - headroom bench at the 12 static points, vd = +-256 and +-320 mV
   * - V2
     - ff, 100 C, 1.08 V: the NMOS stack is 44-76 mV too tall near full scale
     - high
     - the folded node hangs on rppd loads to VSS under the PMOS cascode
     - stack sum in the design notes; headroom and static benches at that crossing
   * - V3
     - poles of 400, 760 and 1000 MHz give about 270 MHz with wcs passives
     - high
     - tl_sigma and power ranked first, bw_folded takes the best figure left; the product of the
       poles written out
     - bw bench at slow, 100 C; pole product in the design notes; attempts in doc/attempts/
   * - V4
     - four saturated pairs steer whole tails at each crossing, so tail mismatch adds 1.3 mV
     - high
     - tails and PMOS sources at VDSAT near 0.2 V or degenerated, sigma(dI/I) at most 0.25 %
     - sigma bench with the folder tails and PMOS sources apart in the breakdown
   * - V5
     - a 3.5 mV StrongARM in triode after the decision draws 56 fF and kicks the folded node
     - high
     - input pair returned to cutoff after the decision by a self-timed tail cut-off; 18 fF
       while tracking
     - comparator bench input capacitance in both phases; ramp at fast
   * - K1
     - fast, k = 7.45: the comparators' input pairs kick their own differential input by
       50-100 mV within 200 ps, comparator 8 decides 1 and code 7 is lost
     - high
     - a comparator whose input does not kick the node it reads
     - comparator bench kick and threshold shift through the ring's impedance; ramp at every
       corner with hist_dnl_lsb
   * - V6
     - slow, 100 C: the fold moves all 32 ring nodes together, so each folder output charges
       114 fF (72 fF of it comparator inputs) and the ring alone reaches about 140 MHz at a
       gain of 2.37, not 295 MHz followed by 690 MHz taps
     - medium
     - the ring budgeted as one node; comparator input capacitance is the lever that costs no
       power
     - bw bench f3db_folded_mhz and f3db_ring_mhz at slow, 100 C; doc/attempts/bw_folded.md
   * - V7
     - slow, 100 C: 40 model draws give an SNDR 10th percentile of 33.1 dB with equalised
       delays and 31.9-32.3 dB with the measured 108 MHz, against 33 dB
     - high
     - a post-fold bandwidth near 250 MHz held as a target, reached through capacitance; the
       model row decides it
     - the model's sndr row at every corner and both temperature ends, from the block runs' own
       bandwidth and delays: the third chain doubled the pole after the folders (193 MHz at slow,
       100 C) and meets the row on the schematic leaves; three attempts judged at slow, 100 C in
       doc/attempts/sndr.md; the extracted core reads less (make extracted-model)
   * - V8
     - slow, 100 C: the ring alone spreads the fine delays by 187 ps against 60 ps, and the
       series resistors that equalise it lengthen the recovery from the comparators' kick
     - low
     - equalising rppd sized from the group delays at slow, 100 C; the kick bench run with them
       in place
     - bw bench delay_spread_ps; comparator bench kick and threshold shift through the ring's
       impedance
   * - V9
     - slow, 100 C, a -0.5 dBFS sine at k = 32: the fine path lags the coarse by 1.5-1.7 ns,
       7.1-8.0 LSB of the 8 LSB that bit synchronisation tolerates, leaving 0.1-0.9 LSB for
       the coarse offset
     - medium
     - a matched RC at the three coarse inputs, 32 kOhm of rppd into 32 fF of MIM (68 kOhm and
       8 fF at first, whose node held the coarse comparator's kick at 2.7 mV), and a budget for
       the coarse offset
     - the model with the coarse path's delay from the block run (1.47 ns after the string at
       tt), its errors counted in the sndr row; ramp at every corner
   * - V10
     - slow, 0 C: F1 and F3 take preamp output nodes, which average the preamp offset less
       (1.15-1.31 mV against 1.0 mV), so phase 0 of those folders sums to 1.72-1.83 mV
     - medium
     - tl_sigma read per folder and phase; more averaging or preamp area where it fails
     - sigma bench breakdown; the per-transition residuals of the sigma samples
   * - W1
     - slow, 1.08 V, 100 C, where the folds are slowest: the model reads 31.03 dB at the 10th
       percentile (median 32.50), below the 31.77 dB at fast that was called the worst corner;
       the SNDR attempts had been judged at fast
     - high
     - the sndr and sndr_stretch rows hold at both ends of the temperature range; the attempts
       are judged at the worst point found by simulation
     - the model bench at every corner at 0 and 100 C (rows sndr, sndr_stretch)
   * - W2
     - no wire between the ring taps and the fine comparators, nor between the coarse taps and
       the coarse comparators, while the comparator benches assume 10 fF a leg: with it, bw at
       slow, 100 C reads 80.0 MHz (not 98.5) and the delay spread 50 ps (not 31)
     - high
     - 10 fF of estimated wire on every comparator input in the analog level, estimated wires at
       the preprocessor level (odd ladder taps, bias lines, delayed string taps), and the
       equalising resistors sized again with them
     - bw bench f3db_mhz and delay_spread_ps at slow, 100 C; the model's block runs; ramp
   * - W3
     - the model's poles and delays come from schematic leaves, while the extracted core reads
       81.1 MHz and a 77.5 ps spread against 98.5 MHz and 31 ps: the printed SNDR is that of a
       faster circuit than the one drawn
     - high
     - the model's bandwidth, delay and ripple block runs on the extracted core's netlist as a
       recorded target, and the equalising resistors checked on the extracted core
     - make extracted-model (SNDR at slow, 100 C, extracted) and make extracted (delay spread),
       recorded in the design notes
   * - W4
     - the preamps' reference gates move each quad's reference by 2.86 mV rms at its threshold,
       most where the tap sees about 3.2 kOhm; the model's spectrum at fast shows the third
       harmonic at -36 dBc
     - medium
     - a capacitor from each ladder tap to VSS at 25 uA, drawn in the ladder cell
     - the ripple block run's coefficients at every corner; the ladder cell's tap_error row; the
       model's SNDR
   * - W5
     - model at fast, one change at a time: the post-fold pole twice as fast 33.08 dB, no ripple
       32.59, mismatch x 0.8 32.41, the pre-fold pole, delay spread and coarse delay nothing;
       noise moves the 10th percentile by 0.08-0.25 dB, not the 0.01 dB that was written
     - high
     - the third plan: a faster post-fold pole paid by the fine comparators' input capacitance
       and the preamps' current, and the quiet ladder; the noise figure corrected in the
       documents
     - bw bench per node; the model's tau_fold and SNDR at the worst point
   * - X1
     - the third plan's one-change table was read at fast without the wires; at slow, 100 C with
       the wires the design reads 29.31 dB, so its two changes do not reach 33 dB there
     - high
     - the one-change table repeated at slow, 100 C with the wires to set the targets; a miss is
       judged at that point with three attempts
     - the model at slow, 100 C; doc/attempts/sndr.md
   * - X2
     - comparators at 7 fF and folders at 1.8 mA raise the post-fold pole about 1.6 times, not 2;
       twice needs about 6.1 mW
     - high
     - every resistance after the folder pairs scales down with their current; the best figure
       inside 5 mW is recorded with its sums
     - the model's tau_fold; bw bench per node at slow, 100 C; power bench at tt
   * - X3
     - at constant current density the cascode source pole does not rise
     - low
     - claim withdrawn; the cascode's density priced in the stack sum
     - bw bench per node; the stack sum in the design notes
   * - X4
     - the power sums disagree and slow-sized currents run 12 % higher at tt
     - medium
     - currents given at tt; the power bench decides
     - power bench at tt (row power)
   * - X5
     - a capacitor sized to each tap alone needs 7.7-38 pF a tap, about 27 pF in all on the
       network; gate leakage must stay under about 50-120 nA; the ladder settles in about 0.4 us
     - medium
     - capacitors sized on the network by the ripple run, gate current read at fast, 100 C,
       benches started from their operating point
     - the ripple block run at every corner; the ladder cell's tap_error at tt, slow and fast
   * - X6
     - 7 fF of comparator input gives at least 5.3 mV of offset, above the second plan's 3.5 mV
     - low
     - the budget becomes 5.5 mV; the 3.5 mV plan budget is given up
     - comparator offsets in the sigma bench (comp_term_rms_mv); tl_sigma
   * - X7
     - preamp inputs shrunk with their current raise tl_sigma to about 1.84 mV
     - medium
     - the preamp inputs keep their area
     - sigma bench (row tl_sigma)
   * - U1
     - power-up with conversions at once: VBP and VBF charge for over 370 ns, codes wrong
     - low
     - no circuit change; the datasheet states it, power-up time unspecified
     - none; every bench starts from its operating point
   * - P1
     - the extracted macro at tt draws 5.51 mW against 5; the routed encoder 0.99 mW, budget 0.4
     - high
     - encoder with 25 flip-flops, clocked from CLK; second clock chain removed
     - power_macro on the extracted macro (umafold_adc)
   * - P2
     - README and datasheet gave power as met at 4.87 mW, the schematic's figure; the drawn macro
       reads 5.09 mW
     - medium
     - both give 5.09 mW, missed, from the extracted macro
     - power_macro; pending row
   * - Y1
     - the code registered alone: a late decision reaches the code's upper and lower bits in
       different cycles, so one sample reads up to 32 codes off
     - high
     - the comparator word is registered on CLK rising, then decoded; a late bit is a bubble
     - encoder_tb around the model; the exhaustive encoder test
   * - Y2
     - the 1.2 ns input delay at slow, 0 C, with the comparators driving the block's nets
     - medium
     - the word is captured a cycle later, so setup keeps about 3 ns
     - encoder_flow setup slack at slow
   * - Y3
     - the saving was read on the encoder alone; the comparators charge its input nets
     - high
     - the change is read on the whole extracted macro; still over 5 mW
     - power_macro; pending row with three attempts
   * - Y4
     - the first capture after reset takes latches that have not decided if the clock starts
       at the release
     - medium
     - the datasheet asks for the clock to run before RST_N rises; the benches do so
     - encoder_tb and the exhaustive test, three edges in reset
