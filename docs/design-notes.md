# umafold: design notes

Every design failure met while building the first whole circuit, with its cause and fix, and the
runs that the design review asks to be recorded here (R6's gain-bandwidth table, R8's headroom run,
R10's sigma breakdown). Every figure is from a schematic simulation (ngspice 45, the kit's PSP and
r3_cmc models, junction areas from the kit, wire loads as the kit's cparasitic) unless it says
otherwise, and names its deck and corner. No layout exists yet, so no figure is from an extracted
netlist, and the behavioural model is not built yet.

## Preprocessor (ladder, bias, preamps, folders, ring)

Runs: `signoff sim signoff/umafold.toml static --corner tt --at temp=25` (benches/static.sp, its post
script measure.transfer), unless named otherwise.

1. **Preamp input devices in triode at 1.08 V.** First cut: rppd loads carrying the whole 2 x 25 uA of
   each output at 8 kOhm. At tt, 1.08 V the output common mode sat at 0.53 V, the input devices had
   VDS 0.09 V against VDSAT 0.16 V, the preamps' gain fell to about 1 and the folds flattened: 1 of 63
   transitions found. Fix: a PMOS standing-current source on each preamp output (25 uA), so the load
   carries 25 uA and the output common mode is VDD - 0.2 V; 63 of 63 found at 1.08 and 1.32 V.
2. **Current mirrors did not copy their ratio.** Single devices of unequal width (bias diode 8u/2u,
   preamp tails 20u/2u, folder tails 16u/2u) gave tails of 39.6 uA for 25 and 31 uA for 20 at tt,
   1.2 V: the kit's NMOS carries more current per um as it gets wider. Found by the headroom run
   (benches/headroom.sp). Fix: every mirror built of equal fingers (ng), 4u/2u NMOS and 2u/0.5u PMOS.
3. **Open ends of the averaging line (R2 confirmed).** With the string open at both ends, T1 came out
   +1.98 LSB and T63 -1.98 LSB at tt, 1.08 V (string 8 kOhm a segment). Fix: two input-driven
   termination preamps on the reference pins themselves (T = -320 and +320 mV), joined to the end
   preamps by half a string pitch: T1 +1.25 LSB. A weaker string (32 kOhm a segment) gave +1.09 LSB
   without termination but averages less (R10). Still open: the remaining +0.9 LSB at the ends comes
   from the folds: a folder's crossing at k = 0 has no neighbour pair at k = -16 to balance the tail
   of its pair at k = 16, so F0 and F1 cross 1-2 LSB late near the bottom (and early near the top).
   With the mirror fix: t1_err_lsb = +0.88, t63_err_lsb = -0.88, inl_rms_mv = 1.88 (tt, 1.08 V).
4. **Ring resistance written wrong in its comment.** The ring's comment gave 2 kOhm a segment while
   w=0.5u l=15u is 7.9 kOhm. Fixed to l=7.4u (4.0 kOhm, 16 kOhm between folder nodes) and the comment
   corrected; the smaller ring resistance lowers the gain to the comparators (min_slope 1.7 V/V at tt,
   1.08 V) and is one of the figures still to trade (R7's gain of 5).
5. **A zero-volt source standing for a wire** between the preamp string and the coarse outputs in the
   first preproc.spice: replaced by naming the string nodes as the level's ports.

6. **The folds collapsed at 100 C.** With folder pairs of 6u/0.8u (gm/Id about 12), the static bench
   at 100 C read min_slope 0.5-0.67 V/V against 2.0-2.2 at 0 C, T1 3-4 LSB late, dnl_lsb 0.58 at tt,
   1.08 V and 0.82 at fast, 1.08 V (limit 0.5), and the ramp at fast (ff, 1.32 V, 100 C) hit only 54
   codes. Cause: a pair 16 LSB from its threshold was only 95 % switched at 100 C (its off device
   carried 1.1 of 24 uA, with a gm of 25 uS), so the alternating pairs of a folder cancelled one
   another and the fold's amplitude fell threefold (+-30 mV against +-90 mV at 0 C, F0 at tt, 1.08 V).
   The folder's PMOS sources were suspected first: giving them more VSD (20 uA and a 13 kOhm load)
   made 100 C worse (fast, 100 C: 14 missing codes), so that change was dropped. Fix: folder pairs
   of 16u/0.4u (W/L 40, weak inversion, gm/Id 24 at tt), which switch within a few LSB: dnl_lsb 0.17
   or less at all 12 combinations, min_slope 1.74 V/V or more. Cost: the folded node's bandwidth,
   124 to 113 MHz at slow, 100 C (bw bench). A variant with 12u/0.5u pairs and a 10 kOhm preamp load
   gave a higher slope but 1.51 LSB at T1 at fast, 1.08 V, 100 C, and was not taken.

Figures now (schematic, `signoff sim signoff/umafold.toml static` at tt, slow and fast; 1.08/1.32 V,
0/100 C): dnl_lsb 0.09-0.17, no missing code, inl_rms_mv 0.87-2.25, t1_err_lsb +0.45 to +1.07,
span_mv 479-489, min_slope 1.74-3.34 V/V. The gain to the comparators (about 2-3) is below the plan's
5, which is why the comparators' offsets weigh so much in tl_sigma (below).

## Comparator and clock buffer
Cells: cells/comparator.spice (StrongARM latch, NMOS input pair, clocked NMOS tail, four PMOS
reset switches, two inverters, NOR SR latch) and cells/clkbuf.spice (two separate chains of
two inverters, 5/12 then 20/48 um). Benches: benches/comparator.sp (one comparator, clocked
through clkbuf, inputs through 5 kOhm + 10 fF per leg) and benches/comp_offset.sp (16
comparators, one mismatch sample per run). Every figure below comes from a schematic
simulation (ngspice 45, PSP via OSDI, junction areas from the kit) by the deck named.

### Figures (schematic)

benches/comparator.sp, +-2 mV at CM 0.6 / 0.8 / 0.95 V:

| corner | comp_td_ns (worst of 6) | comp_energy_fj (worst CM; at CM 0.8) | kickback through 5 kOhm + 10 fF (CM 0.8): +/- single-ended, differential | CKC rise | clkbuf |
|---|---|---|---|---|---|
| tt, 1.2 V, 25 C | 0.53 | 135 (122) | +253 / -228 mV, 7.3 mV | 44 ps | 167 uW |
| slow: ss, 1.08 V, 0 C, wcs | 0.85 | 103 (91) | +152 / -178 mV, 4.4 mV | 60 ps | 138 uW |
| ss, 1.08 V, 100 C, wcs | 0.79 | 111 (99) | +149 / -188 mV, 4.3 mV | 63 ps | 138 uW |
| fast: ff, 1.32 V, 100 C, bcs | 0.40 | 185 (169) | +368 / -274 mV, 14.6 mV | 36 ps | 208 uW |

comp_errors = 0 at all of these and at the crossings run once (ff 1.08 V 100 C; ff 1.32 V 0 C;
ss 1.32 V 0 C; ss 1.08 V 0 C with bcs passives; tt 1.08 V 100 C; tt 1.32 V 0 C); the slowest
of those is ss 1.08 V 0 C bcs at 0.84 ns. Energy is the comparator's own supply, with Q
toggling every cycle (a worst case); the clock pin's charge is in clkbuf_uw.

Input capacitance (.ac at 1 GHz, CM 0.8 V, vd = 2 mV, one input): 11.2 fF with CLK low
(reset, the phase before the sample), 35.8 fF with CLK high after the decision (both input
devices in triode); ss 1.08 V 100 C: 10.8 / 32.8 fF. Clock pin: 3.5 fF (tt, CLK low), so CKC
carries 19 x 3.5 + 50 fF wire = about 117 fF; CKD 100 fF.

Offset, benches/comp_offset.sp at tt, 1.2 V, 25 C, mos_tt_mismatch, seeds 1-5 (80
comparators): sigma 5.2 mV (mean -0.06 mV, largest 12.75 mV; rms per seed 5.54, 3.87, 6.24,
5.69, 4.12 mV; 90 % interval of sigma about 4.6-6.1 mV). Nominal (mos_tt, no mismatch): all 16
read +0.25 mV (one ramp step of 0.25 mV; a systematic offset between +0.125 and +0.375 mV).
One run takes 4.5 min on one thread. Those figures are from its first form (200 cycles of 0.25 mV);
for 40 samples in CI the bench now runs 64 cycles of 0.75 mV over +-24 mV (resolution +-0.375 mV,
range 4.6 sigma), about 1.5 min a sample.

### Design failures, causes and fixes

1. Decision at slow too slow (first cut 0.87-0.92 ns, later 1.01 ns with Q rising). Cause:
   at ss, 0 C, 1.08 V the sg13_lv thresholds at L = 0.13u are 0.52 V (nmos) and 0.49 V (pmos):
   the halo makes Vth rise as L shrinks (0.36 V and 0.42 V at L = 0.5u), so OP and ON fall
   to a metastable point near 0.5 V where both latch devices are in weak inversion, and the
   regeneration constant is about 120 ps. Q rising then needs two gates of the NOR latch
   (QB falls, Q rises through two series pmos), 300 ps at slow against 140 ps for Q falling.
   Fix: the Q-rising path of the SR latch sized up (xb1 1u, xq3/xq4 2u), tail 1u -> 1.5u:
   1.01 -> 0.85 ns. Tried and worse: a wider latch pmos (fights the nmos latch: slower),
   longer L on the latch, inverters or SR latch (lower Vth but more capacitance: 1.0-1.4 ns).
2. Offset above the hand estimate. A first estimate from offset sensitivities (a series
   source on each latch gate, ramp bench) gave about 4.0 mV; the mismatch run gives 5.2 mV.
   Splitting the mismatch (mm_ok = 0 on the other devices, 100-cycle ramp, seeds 1 and 3):
   input pair alone 2.5 / 3.9 mV rms, all the rest alone 2.1 / 3.8 mV rms, so the latch and
   the devices after it weigh as much as the pair. Enlarging the latch nmos (2u x 0.3u to
   3u x 0.4u or 4u x 0.3u) did not move it; longer input pairs (8u x 0.4u, 6u x 0.5u) were
   worse (lower gm/I, less gain before the latch). Not fixed: see open items.
3. Offset bench read +0.125 mV on a comparator with no offset. Cause: one sampling edge sat
   exactly on vd = 0, where a symmetric latch resolves either way. Fix: the ramp is placed
   half a step off zero (edges at -24.875 mV + k x 0.25 mV).
4. Kickback is large in common mode: the input pair's channel charge (3 um2 each) is drawn
   from the input at every CLK rising and returned at falling, -180..-270 mV and +150..+370 mV
   through 5 kOhm with only 10 fF of wire. It settles with about 5 kOhm x 21 fF = 0.1 ns; the
   differential part is 4-15 mV and comes after the decision. Not fixed (see open items).

### Open

- Offset sigma 5.2 mV at tt against about 4 mV: the comparator term of the transition-level
  budget grows from 0.8 to about 1.0 mV at a slope of 5. Next steps: find the dominant device
  outside the pair (latch pmos 1u x 0.13u carries 2 nm of L mismatch, 1.5 % in beta; the reset
  and inverter devices), and more input area (Cin grows with it).
- Energy at tt is 122 fJ at CM 0.8 V but 135 fJ at CM 0.95 V (27 uW at 200 MHz, over the
  25 uW budget): the tail node charges to about VCM - Vth in every reset.
- Input capacitance is 11 fF in reset but 36 fF in evaluate; the bandwidth table should carry
  the time-varying load (or the evaluate value as the worst).
- CKC rise is 63 ps at ss 1.08 V 100 C, just over the 60 ps aim.
- The offset was run at tt only; not yet at slow, where tl_sigma is judged.
- Comparator noise (.noise estimate) not yet made.

## Encoder
What was built: rtl/encoder.sv (falling-edge capture, rising-edge re-register, one cycle of
logic into DOUT; latency 2), the reference tests/encoder/reference.py, the exhaustive Icarus
bench tests/encoder/encoder_tb.sv (RTL and the synthesised gate netlist), the transistor
netlist build (flow/build_encoder.sh, flow/verilog_to_spice.py) with its check
tests/encoder/netlist_check.sp, and the d_cosim wrapper rtl/encoder_cosim.sv with its check
tests/encoder/cosim_check.sp. All run by tests/test_encoder.py.

### Figures (where they come from)

| figure | value | source |
|---|---|---|
| cells | 161 (44 sg13g2_dfrbpq_1) | Yosys, typical Liberty 1.20 V 25 C, flow/build_encoder.sh |
| area | 3385.6 um2 (flip-flops 2155.5) | same, Liberty cell area, no fill, no placement |
| exhaustive bench | 4352 vectors, 0 failures, 0 unknown outputs | Icarus, RTL and gate netlist, encoder_tb.sv |
| transistor netlist | codes 0, 0, 37, 37, 26, 26 as expected, no level outside 10 % of a rail | netlist_check.sp, kit cells, tt, 1.2 V, 27 C (schematic, no wire loads) |
| encoder power | 0.36 mW | same run, mean VDD current 10-30 ns; data change twice, so it is the clock's share |
| clock load on CKD | 72 fF (25 flip-flop clock pins + 1 inverter, before wire) | typical Liberty pin capacitances |
| RST_N load | 224 fF (44 reset pins) | same |
| cosim DOUT delay | 60 ps after CKD rising (3 x 20 ps) | cosim_check.sp |

### Failures met, with cause and fix

1. **Nineteen clock inverters.** The library has rising-edge flip-flops only; dfflibmap put one
   inverter in front of each of the 19 falling-edge flip-flops (179 cells). Fix: opt_merge after
   dfflibmap and after abc, one inverter for all (161 cells).
2. **X on dout during the first reset (bench).** rst_n was declared with the value 0, so no
   falling edge reached the asynchronous resets and dout stayed X. Fix: rst_n starts X and falls
   at 1 ps, as a real reset does.
3. **Bench blind to the pipeline's structure.** Planted faults in scratch copies showed that
   removing the falling-edge stage, or leaving a stage out of the reset, passed: the inputs were
   held for the whole cycle (the same latency either way), the reset check held a word whose
   coarse part decoded to 0 anyway, and the reset was held across clock edges (a synchronous
   reset looked the same). Fix: inputs go X from 0.5 ns after CLK falling until the next vector,
   so only a falling-edge capture sees them; a reset pulse inside the CLK-low phase, with no edge
   in it; a held word (fine 0x003F, coarse 001, code 37) for which fine alone gives 5 and coarse
   alone 31. Now each of 13 planted faults fails the bench (plain circular wrap 1301 failures,
   each stage unreset or synchronously reset 1-5, capture on rising 8703, no clamp 136-140,
   sync threshold 1020, position count off by one 3844).
4. **A missing co-simulation image hangs ngspice.** With sim_args naming a file that does not
   exist, d_cosim warns "mismatched XSPICE/co-simulator input counts: 21/0" and the transient
   runs on without end. Fix: the image is built before any deck (flow/build_encoder.sh fails
   loudly), and the test runs ngspice with a time-out; a bench that uses d_cosim needs its own
   time-out or a build step before it.
5. **Slow transistor run.** About 1500 kit transistors for 30 ns took 112 s with the default
   solver and gear, reltol 1e-4; 46 s with `.option klu` and the default integration (same codes,
   power 0.358 against 0.366 mW). The check uses KLU and a 100 ps step (edges refine themselves).

### Observed, not a failure

- A single bubble within two bits of the transition moves the code by one (bits p-1 and p pull
  it down, p+1 and p+2 up): the 3-input majority keeps the side it sees. Farther bubbles are
  removed. The reference tests pin this.
- The kit's Verilog cell models give Icarus "sorry: ifnone with an edge-sensitive path"
  warnings; the gate-level bench runs with zero delays and is a check of function only.

### Open

- Timing: ORFS flow with slow/fast Liberty and 5 % derate (encoder_flow) not run; the stage-3
  logic is about 10 levels of gates for a full 5 ns cycle.
- Self-checking bench around the model (encoder_tb row) not built.
- The transistor check runs at tt only; the power bench will take the encoder at its corners.

## Measurement package
What was built: measure/transfer.py (static transfer from a wrdata DC sweep), measure/codes.py
(ramp codes, histogram DNL), measure/spectrum.py (coherent SNDR, ENOB), measure/table.py (strict
table reader and CLI error path). Tests: tests/test_measure.py, 57 cases, on inputs written by
tests/cases/make_cases.py into a temporary folder at test time (about 3 MB, so none is committed).
All 57 pass (`python3 -m pytest tests/test_measure.py`, Python 3.11, numpy 2.4).

### Failures met, cause and fix

- Header check swallowed its own error. `read_table` raised MeasureError inside a
  `try: float(...) except ValueError` block; MeasureError is a ValueError, so a header of numbers
  passed. Found by reading, before the first run. Fix: a separate `_is_number` test.
- The mid-edge guard did not trip at t0 = 5 ns. The generated DOUT table has a row exactly at each
  cycle end, so a sample there reads the old level cleanly; the case was wrong, not the guard.
  Fix: the case samples at 5.025 ns, halfway up a 50 ps edge.
- Mutation run (each a one-line change to a copy under /tmp, tests rerun): 32 mutants; three
  survived the first set of cases and each got a case:
  - a +-16 LSB search window instead of +-8 passed, since the direction check hid it. Fix: case
    `far7`, a signal crossing once, 10 LSB from its ideal transition.
  - averaging the histogram over all 64 codes instead of codes 1..62 passed, because the end codes
    held the average count. Fix: the wide-code ramp overranges (codes 0 and 63 hold 9 and 11).
  - accepting rows with too many columns passed. Fix: case `joined`, two rows on one line.
  One survivor is equivalent and stays: `np.std` of the fit residuals equals their rms, since a
  least-squares line with an intercept leaves residuals of zero mean.
- A table cut exactly at a line end still reads as a shorter table. It fails only if under 100
  rows (transfer) or through the figures it gives. A truncation anywhere else is caught, because
  every line must end in a newline.

### Conventions chosen (stated in the docstrings)

- A code next to a missing or wrong-direction transition has DNL = -1. So missing_codes and
  dnl_lsb can never read as a pass while a transition is missing. The average LSB then comes from
  the outermost transitions found.
- A missing T1 costs code 1 alone, since code 0 is an end code outside 1..62. A missing T63
  likewise costs code 62 alone.
- Figures that a missing transition leaves undefined (inl_rms_mv, and t1_err_lsb, t63_err_lsb,
  span_mv when an end is missing) print `nan`. tl_sigma() raises on a missing transition, so a
  sigma sample with one fails loudly.
- extra_crossings is an added figure: crossings at 0.5 < k < 63.5 claimed by no transition (a
  non-monotonic fold). It is not counted in missing_codes.
- A descending sweep is read reversed. A sweep that is not monotonic fails.
- codes CLI: a DOUT bit read between 20% and 80% of VDD at a sample time is an error (t0 on an
  edge), not a guess.

### Checked outside the tests

- A real ngspice wrdata table (16 behavioural sine folds, `dc v1 -0.32 0.32 1m`, ngspice on this
  machine, run in /tmp/measure/real) reads and gives dnl_lsb 5e-11, span_mv 496, missing_codes 0.

### Open

- measure/sigma.py (tests/test_sigma.py) was added afterwards for the sigma bench: it reads the
  static table and the comparator offsets and prints tl_sigma_mv with the two terms apart.

## Headroom at the 12 static combinations (review R8)
What was built: `benches/headroom.sp`, a plain deck. It runs operating points of the whole
preprocessor (`cells/preproc.spice`: ladder, bias, 12 preamps, 4 folders, ring) at
vd = -320, -288, 0, +288 and +320 mV, with the static bench's source network (1 kOhm + 200 fF a leg,
VRT/VRB through 50 Ohm) and 15 fF on each fine-signal node for the comparator inputs (no DC effect).
For each of the 191 MOS devices it takes VDS - VDSAT of the kit's inner PSP device (`vds - vdss`;
PSP gives a PMOS's values with NMOS signs, so abs() is used there) and prints, in mV,
`headroom_min_mv` (all devices, all five points) and the smallest per kind: `headroom_preamp_in_mv`,
`_preamp_tail_`, `_preamp_psrc_`, `_folder_pair_`, `_folder_tail_`, `_folder_psrc_`, `_bias_`. It
echoes the worst device of each point and of each kind by name. Each operating point is checked: the
pins must read the vd just set (a failed `op` leaves the previous plot in place) and the bias diode
must carry 2-40 uA; a failed check prints `headroom_min_mv = -1000`. That path was tried by skipping
one `op` in a scratch copy: it printed the error and -1000.

Run: schematic, at the 12 static combinations (tt, ss with res/cap wcs, ff with res/cap bcs; 1.08 and
1.32 V; 0 and 100 C), the deck with the corner's model libraries, `.temp` and `vdd` added. The slow
combination (ss, 1.08 V, 0 C) was also run through `signoff sim` (bench `headroom`, corner slow) and
gave the same figures to the last digit (-243.17 mV). One run takes about 4 s.

### Result: the target (every device in saturation with 50 mV to spare) is missed at all 12 combinations

The table below was taken on the first cut, before the mirror and ring fixes listed under "Faults
found"; after them (the same deck through `signoff sim signoff/umafold.toml headroom`, each corner,
at 1.08/1.32 V and 0/100 C) headroom_min_mv reads -168 to -246 mV, still missed at all 12: preamp
inputs -246 to +47 mV, preamp PMOS sources -165 to -221 mV, folder pairs -128 to +20 mV, folder PMOS
sources -26 to +5 mV (they now sit nearer triode, since the loads carry their planned 20 uA), tails
and bias 131 mV or more. The causes below are unchanged.

All figures in mV, VDS - VDSAT, schematic simulation, `benches/headroom.sp`. "Linear-region block"
means the preamp at its own threshold (xp0 at vd = -288, xp4/xp5 at vd = 0, xp9 at +288) and the folder
pair at its own threshold (F3 k = -4, F0 k = 32, F1 k = 68): the devices that carry the signal there.
"Folder pair (signal)" leaves out F2's fifth pair, whose gates are tied to VSS and VDD.

| combination | worst device (vd, mV) | VDS-VDSAT | worst in a linear-region block (vd) | VDS-VDSAT | F2 fixed pair xf2.xm4b | preamp in | preamp tail | preamp PMOS | folder pair (signal) | folder tail | folder PMOS | bias |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.08 V, 0 C | xpe1.xm4 (-320) | -258 | xp0.xm4 (-288) | -13 | -160 | -258 | 128 | -77 | -87 | 152 | 99 | 188 |
| tt, 1.08 V, 100 C | xpe1.xm4 (-320) | -280 | xp0.xm4 (-288) | -70 | -191 | -280 | 115 | -98 | -92 | 158 | 67 | 103 |
| tt, 1.32 V, 0 C | xpe1.xm4 (-320) | -197 | xp0.xm6 (-288) | 149 | -177 | -197 | 135 | -153 | -166 | 377 | 113 | 188 |
| tt, 1.32 V, 100 C | xf2.xm4b (-320) | -211 | xp4.xm9 (0) | 102 | -211 | -208 | 123 | -176 | -176 | 380 | 61 | 103 |
| ss, 1.08 V, 0 C | xpe1.xm4 (-320) | -243 | xp0.xm4 (-288) | 32 | -121 | -243 | 102 | -94 | -71 | 134 | 100 | 222 |
| ss, 1.08 V, 100 C | xpe1.xm4 (-320) | -264 | xp0.xm4 (-288) | -29 | -160 | -264 | 92 | -114 | -80 | 141 | 61 | 137 |
| ss, 1.32 V, 0 C | xpe1.xm4 (-320) | -177 | xp0.xm6 (-288) | 123 | -136 | -177 | 109 | -159 | -137 | 358 | 118 | 222 |
| ss, 1.32 V, 100 C | xpe1.xm4 (-320) | -188 | xp4.xm9 (0) | 101 | -172 | -188 | 100 | -183 | -149 | 363 | 64 | 137 |
| ff, 1.08 V, 0 C | xpe1.xm4 (-320) | -271 | xp0.xm4 (-288) | -53 | -192 | -271 | 152 | -59 | -93 | 171 | 104 | 156 |
| ff, 1.08 V, 100 C | xpe1.xm4 (-320) | -293 | xp0.xm4 (-288) | -104 | -216 | -293 | 135 | -83 | -100 | 175 | 73 | 73 |
| ff, 1.32 V, 0 C | xf2.xm4b (-288) | -213 | xp4.xm9 (0) | 157 | -213 | -212 | 159 | -147 | -192 | 395 | 106 | 156 |
| ff, 1.32 V, 100 C | xf2.xm4b (-320) | -244 | xp4.xm9 (0) | 102 | -244 | -224 | 143 | -169 | -198 | 396 | 58 | 73 |

(The deck prints the per-kind columns with F2's fixed pair inside `headroom_folder_pair_mv`; the
"linear-region" and "signal" columns come from a scratch copy of the same deck that echoes every
device's margin.)

What holds: every tail (preamp 92 mV or more, folder 134 mV or more), so R8's own case, tails under the
lowest gate (0.64 V), is met; the bias (73 mV or more); the folder PMOS sources (58 mV or more, at fast-hot).

What fails, and why:
1. Preamp input devices, -177 to -293 mV. A preamp driven past its threshold pulls its low output to
   about 0.45 V at tt, 1.2 V (the whole quad's current, 2 x 2 tails, through 8 kOhm, less 25-30 uA from
   the PMOS source), while the gates of its conducting devices sit as high as 0.96 V (VINP at +320 mV,
   or REFN on the top taps and the termination preamp's VRT). VGD is then above VT. Worst are the
   termination preamps (gates on the pins VRT/VRB) and the end preamps k = -4 and 68.
   Worse still: at 1.08 V and 100 C (tt and ff) the end preamp k = -4 is in triode at its own
   threshold (xp0.xm4 -70 mV at tt, -104 mV at ff), because its output common mode is 0.36-0.38 V below
   VDD, not the 0.2 V the cell's comment plans (see the mirror fault below).
2. Preamp PMOS sources, -59 to -183 mV. When a preamp is driven hard one output's devices carry no
   current, so the 25-30 uA of the PMOS source has nowhere to go but up through the load: the node rises
   to VDD and the PMOS leaves saturation. With a standing-current source above a node whose pull-down
   current can reach zero this cannot be avoided; only a steering range that never empties a side, or no
   standing source, would keep it.
3. Folder pairs, -71 to -198 mV (signal pairs), and F2's fixed pair xf2.xm4b (gate at VDD), -121 to
   -244 mV. A folder's gates are preamp-string nodes that rise to VDD - 0.05 V on the high side, while its
   drains sit 0.1-0.3 V under VDD: VGD is above VT. The fixed pair is always in triode by construction;
   its tail (T4 of F2, margin above 300 mV) sets its current, so that costs nothing but the check.

So the failures are structural: resistor-loaded NMOS stages whose inputs sit at the level of their own
outputs, driven far past their thresholds. What would fix the strict criterion, for the cells' owners
(not tried here): a level shift between the preamp string and the folders (or PMOS-input folders);
clamping the preamp swing (a smaller load, or a limited steering range with the gain kept by a lower
degeneration); lowering the top gate levels is not open (the ladder and input range are fixed by the
specification). Whether R8 should judge only the devices carrying signal at each point (the
"linear-region" column; it still fails at 1.08 V, hot) is a question for the review table.

### Faults found in the preprocessor cells by this run (evidence in scratch runs), since fixed

- Current mirrors built from single-finger devices of unequal width do not copy the ratio. bias.spice
  sets 10 uA "per 8u/2u"; the preamp tails are 20u/2u and the folder tails 16u/2u. In sg13_lv_nmos at
  L = 2u and VGS = 0.32 V (moderate inversion), the current per micron rises with the width: at one VGS
  and VDS = 0.4 V, 1u gives 0.97 uA, 8u 11.6 uA, 16u 28.9 uA, 20u 38.8 uA (tt, 25 C). The preamp tails
  carry 39.6 uA (ratio 3.4, planned 2.5) and the folder tails 31 uA (planned 20) at tt, 1.2 V; the
  reference itself is 11.2 uA (planned 10). The same test with equal fingers (diode 8u ng=2, tails 20u
  ng=5 and 16u ng=4, all 4u fingers) gives 2.50 and 2.00 to 0.5 %. The PMOS side is milder (10u/0.5u
  copies 2.31x a 4u/0.5u diode, 12u 2.75x, 12u ng=3 2.86x, at VSD 0.3 V against the diode's 0.54 V).
  Effect: 1.4x the planned preamp and folder current (power), a preamp output common mode 0.36-0.38 V
  under VDD instead of 0.2 V, and the preamp inputs in triode at their threshold at 1.08 V, hot.
  Fixed: every mirror is built of equal fingers (ng); the preamp output common mode is VDD - 0.2 V.
- ring.spice says "Segment 2 kOhm (w=0.5u l=15u): 8 kOhm between folder nodes"; w=0.5u l=15u is 30
  squares, 7.6 kOhm at tt (r3_cmc r_ac 7615 Ohm; 8.5 kOhm at wcs), so 30 kOhm lie between folder nodes,
  3x the folder load. Fixed: l=7.4u, 4.0 kOhm a segment, with the comment corrected.
- preamp.spice says the output common mode is VDD - 0.2 V; it reads 0.78-0.85 V at tt, 1.2 V
  (A10 at vd = +32 mV: 0.818 V), a consequence of the mirror fault.

### Failures met while building the bench (cause and fix)

- A string test in ngspice's `if` (`if $kind eq preamp`) does not compare strings; every branch failed
  with "no such variable". Fix: parallel list variables indexed by a counter (`$vds[$ii]`).
- A `.meas` inside the control loop prints its own `name = value` line, which the sign-off tool reads as
  a figure (`f3`). Fix (in benches/gbw.sp): the -3 dB point is found by a loop over the magnitude
  vector, interpolated in log f, with no `.meas`; it agrees with `.meas` to 0.1 MHz.
- Device paths: the deck reads `@n.xdut.<path>.nsg13_lv_nmos[...]`, the schematic's names. Once the
  preprocessor is drawn and extracted, the devices are renumbered and the deck must be run on the
  schematic (`--schematic`), or its device lists rewritten from the extracted netlist.

## Gain-bandwidth table (review R6)
This table was taken on the first cut, before the mirror fix (tails at 1.4x their plan) and with the
ring at 7.6 kOhm a segment. After the fixes the bw bench (`signoff sim signoff/umafold.toml bw`, the
real comparators in reset as the ring's load) reads 124 MHz at slow, 1.08 V, 100 C (the row's 400 MHz
missed by 3.2x) and 133 MHz at tt, 100 C; the node analysis below still says why.

Sources of every figure:
- Measured poles and gains: `benches/gbw.sp`, schematic, an `.ac` run at each node's own zero crossing,
  H = v(node P - N) / v(VINP - VINN) at the pins (the 1 kOhm / 200 fF source network is in place and its
  pole is outside H). Comparator inputs stood in by 15 fF of the kit's `cparasitic` on each of the 16
  fine and 3 coarse inputs. Run at tt (1.2 V, 25 C) and slow (ss, 1.08 V, 100 C, res/cap wcs), both
  by hand with the corner's libraries and through `signoff sim` (same figures).
- Cross-check with the real comparator cell (`cells/comparator.spice` as it stood during this work,
  clock low, in reset) in place of the 15 fF stand-ins: a scratch copy of the same deck.
- Capacitances, gm and gds: the operating point of the same deck (PSP `cgg`, `cgsol`, `cgdol`, `cdd`,
  `cjd`, `gm`, `gds` of each device; `cgg` is intrinsic only, so a gate counts `cgg + cgsol + cgdol`,
  which matched an `.ac` gate-current check on a 16u/1u device to 0.1 fF; a drain counts
  `cdd + cgdol + cjd`). rppd: `r_ac` from the r3_cmc operating point; its body capacitance is
  90 aF/um2 x area + 25 aF/um x perimeter per end (0.75 fF per end for w=0.5u l=15u; checked by `.ac`).
  Wire loads are the cells' `cparasitic` values times the corner factor (1.0 tt, 1.1 wcs).
- Hand poles are 1/(2 pi R C) of the node alone; gains are Gm R.

### Measured (benches/gbw.sp)

| node kind (node, crossing) | tt gain from vd | tt f-3dB | slow gain | slow f-3dB | slow, real comparators |
|---|---|---|---|---|---|
| preamp output (A10, k = 36) | 2.24 | 219 MHz | 1.85 | 202 MHz | 206 MHz |
| string midpoint = coarse input (A9, k = 32) | 2.23 | 204 MHz | 1.84 | 189 MHz | 194 MHz |
| folded node (S0, k = 32) | 3.30 | 123 MHz | 1.39 | 102 MHz | 110 MHz |
| ring tap, phase 1 (S1, k = 33) | 3.14 | 120 MHz | 1.32 | 99 MHz | 107 MHz |
| ring tap, phase 2 (S2, k = 34) | 3.08 | 118 MHz | 1.30 | 98 MHz | 105 MHz |

The specification's row (400 MHz or more to a folded node at slow, 1.08 V, 100 C) is missed by 4x
(102 MHz; 110 MHz with the real comparators); the plan's node targets (preamp 1 GHz, folded 500 MHz)
by 5x; and the plan's gain to the comparators (at least 5 at the weakest phase) reads 1.30 at slow.

### Node by node (operating point of benches/gbw.sp; tt first, slow in brackets)

Currents read at these points: preamp input device 39.6 (34.0) uA, preamp PMOS source 29.6 (25.3) uA,
folder pair device at k = 32 14.7 (12.3) uA, folder PMOS source 35.4 (30.2) uA; the plan had 25, 25,
10 and 30 (see the mirror fault in the headroom section).

**Preamp output A10P** (preamp k = 36 at vd = +32 mV). Driver: the quad, gm 0.539 (0.390) mS a device,
RS 1320 (1473) Ohm, Gm = gm / (1 + gm RS / 2) = 0.398 (0.303) mS. Resistance: RL 7.6 (8.5) kOhm || ro
20 (22) kOhm (gds of the two drains and the PMOS) = 5.5 (6.1) kOhm; the string carries no current for
a linear profile. Gain Gm R = 2.20 (1.86); measured 2.24 (1.85).

| capacitance on A10P | tt | slow |
|---|---|---|
| drain xp5.xm2 (cdd + cgdol + cjd) | 14.7 fF | 15.4 fF |
| drain xp5.xm4 | 14.7 fF | 15.2 fF |
| drain of the PMOS source xp5.xm9 | 8.3 fF | 8.6 fF |
| gate of folder pair F1.xm2a (cgg + cgsol + cgdol) | 33.4 fF | 31.3 fF |
| rppd: load end + 2 string ends | 2.3 fF | 2.3 fF |
| wire (cparasitic 3f) | 3.0 fF | 3.3 fF |
| total on the node | 76.4 fF | 76.1 fF |
| pole of the node alone | 377 MHz | 341 MHz |

**String midpoint A9P** (k = 32, vd = 0), fed through two 8 kOhm segments, 3.8 (4.3) kOhm:

| capacitance on A9P | tt | slow |
|---|---|---|
| gate of folder pair F0.xm2a | 33.4 fF | 31.3 fF |
| coarse comparator input (stand-in) | 15.0 fF | 16.5 fF |
| wire (cparasitic 3f) | 3.0 fF | 3.3 fF |
| 2 string ends | 1.5 fF | 1.5 fF |
| total | 52.9 fF | 52.6 fF |
| string RC pole | 790 MHz | 711 MHz |

Each preamp charges its own output and, in a linear profile, one midpoint: 129 fF (about 112 fF
where the midpoint has no coarse comparator), so the preamp pole is 1/(2 pi 5.5k x 129f) = 223 MHz
at tt and 201 MHz at slow, against 219 and 202 MHz measured (204/189 MHz at A9).

**Folded node S0P** (F0, k = 32, vd = 0). Driver: pair F0.xm2, gm 0.213 (0.153) mS a device. Resistance:
RL 9.6 (10.8) kOhm || ro 18.5 (24) kOhm (five drains and the PMOS) = 6.3 (7.4) kOhm; the ring adds
2 x 30 kOhm (four 7.6 kOhm segments each way) to the neighbouring folders, 4.5 (5.2) kOhm if those
were held. Gain from A9: 1.35 (1.13) with the ring open, 0.95 (0.79) with it held; measured
3.30/2.23 = 1.48 (1.39/1.84 = 0.75).

| capacitance on S0P | tt | slow |
|---|---|---|
| five pair drains (xm0b xm1a xm2b xm3a xm4b) | 28.0 fF | 28.4 fF |
| drain of the PMOS source xpp | 9.9 fF | 10.3 fF |
| rppd: load end + 2 ring ends | 2.5 fF | 2.5 fF |
| wire (cparasitic 10f) | 10.0 fF | 11.0 fF |
| comparator input (stand-in; the cell reads about 11 fF in reset) | 15.0 fF | 16.5 fF |
| total | 65.4 fF | 68.7 fF |
| pole of the node alone (RL || ro .. with the ring held) | 384 .. 544 MHz | 311 .. 447 MHz |

**Ring taps S1, S2**: 15 fF comparator + 2 ring ends = 16.5 (18.0) fF behind 0.75 x 7.6 kOhm (S1) or
7.6 kOhm (S2): 1.7 and 1.3 GHz at tt (1.4 and 1.0 GHz at slow) on their own. They cost 2-4 % of the
folded node's bandwidth (S2 118 against S0 123 MHz at tt), but the twelve taps of a ring side (about
200 fF) hang on the folded nodes through the 30 kOhm ring and slow the folded node itself.

### What limits the folded-node bandwidth, and what would raise it

The folded node sits behind two resistor-loaded stages in cascade and the ring. The first, the preamp
and its string, is the slower: 200 MHz at slow, because each preamp drives about 112-129 fF with
Gm = 0.30 mS (a gain-bandwidth of 375-430 MHz at a gain of only 1.85). More than half of that
capacitance is folder-pair gates (31 fF on the output and 31 fF on the midpoint), a quarter the
preamp's own 16u/1u drains. The folded node alone reaches about 310 MHz at slow (GBW 354 MHz at a
gain of 1.13); its capacitance is 41 % pair drains, 24 % comparator, 16 % wire, 15 % PMOS drain. Two
such poles would give about 155 MHz; the ring's distributed load brings the measured figure to
102 MHz. To reach 400 MHz every pole must rise about 4x at the same gains. At a fixed capacitance
and gm/I that is 4x the tail current of the preamps and folders: from about 2.1 mA (12 x 4 x 34 uA
and 20 x 25 uA at slow-hot) to about 8.5 mA, some 10 mW, twice the 5 mW limit, so current alone cannot
close the row. What remains is
capacitance, and each piece has a cost elsewhere. Folder pairs 4x smaller in area (6u/0.8u to
3u/0.4u) would take the preamp node from about 112 to about 65 fF (1.7x) and the folded node's drains
from 28 to about 14 fF, for no current, but double the folder pairs' offset against their 0.5 mV share
of tl_sigma (at today's preamp gain of 1.9, about 1.9 mV of vd a device). Drawing the preamp inputs as
two fingers halves their junction capacitance (about 5 fF a node). Cascodes under the folded node
would remove most of its 28 fF of drains, but the headroom run shows that there is no room for them
today. None of these was tried here. Any sizing that could close it has to start from this table:
the plan's "gain 3 at 1 GHz" on a preamp node of about 110 fF needs Gm = 3 x 2 pi x 1 GHz x 110 fF =
2.1 mS, which is 7x the 0.30 mS the quad gives now.

## Input feedthrough into the ladder (second review of the plan, case 2)
### The case
Input slew couples through the reference devices' gate capacitance into the ladder taps; REFP and
REFN move opposite ways, the thresholds shift with the sign of the slope (distortion, not delay),
estimated at about 3 mV per active preamp near full scale at fs/8, with no ladder dynamics in the model.

### What was run
- Bench `benches/feedthrough.sp` (schematic, preprocessor alone: `cells/preproc.spice` with the
  ladder, bias, preamps, folders and ring; 15 fF of `cparasitic` on each fine and coarse node for
  the comparator inputs; 1 kOhm + 200 fF per input leg; VRT/VRB through 50 Ohm). A .dc sweep of vd
  (0.5 mV steps, cubic crossings) gives the static thresholds; a transient with a -0.5 dBFS sine
  (241.7 mV peak of vd) at 127/1024 x 200 MHz = 24.8 MHz, one period measured after half a period.
- Post script `measure/feedthrough.py` (tests: `tests/test_feedthrough.py`, 14 pass). For every
  fine-signal crossing, e = vd_pins(t_c) - static threshold. A common delay tau and gain g are
  fitted (e' = g vd_pins(t_c - tau) - L); the rest is split per threshold into the part that
  reverses between rising and falling input (ft_thresh_*) and the common part (ft_common_*).
- Run by hand (ngspice 1 thread, kit libraries in a header, `reltol=1e-4 method=gear` as in
  signoff/umafold.toml), on the first cut of the cells (before the mirror and ring fixes). The bench
  is now in the configuration (`signoff sim signoff/umafold.toml feedthrough`); no row uses it.
- Ladder share: the same bench on scratch copies of the cells under /tmp with the ladder made
  stiff (an ideal 1 nF on every tap: a diagnostic only, not a design), and with the fixes below.
- Numerical check: a 2.5 ps grid with reltol=1e-5 moves every threshold figure by under 1 uV; the
  0.5 mV sweep with cubic crossings agrees with a 0.1 mV sweep within 1 uV (tt).

### Figures (schematic)

tt, 1.2 V, 27 C (res/cap typ):

| figure | as designed | ladder stiff (diagnostic) |
|---|---|---|
| ladder_ripple_mv (largest tap ripple, tap) | 2.14 (T7) | 0.004 |
| ladder ripple fundamental against vd at the pins | leads by 119 deg | - |
| ref_shift_peak_mv / rms (REFP - REFN ripple when vd passes each preamp's threshold) | 0.80 / 0.51 | 0.001 |
| ft_delay_ps (pins to fine crossings, common) | 1651 | 1639 |
| ft_thresh_rms_mv / peak_mv (reversing part after the common delay) | 1.93 / 5.84 | 1.83 / 5.45 |
| ft_thresh_peak_lsb | 0.73 | 0.68 |
| ft_common_rms_mv / peak | 0.22 / 0.50 | 0.21 / 0.48 |
| in_gain, in_delay_ps (source network, pins against source) | 0.983, 1064 | same |

The ladder's own share (as designed minus stiff, the same thresholds): a reversing threshold error of
0.46 mV rms, 0.71 mV peak (0.09 LSB), of which 11 ps is a uniform delay and the level-dependent rest
is 0.31 mV rms, 0.43 mV peak (0.05 LSB). It is zero at mid-scale and largest near k = 9 and 55, as
the case says, but about five times smaller than its estimate of 3 mV per active preamp.

ss, 1.08 V, 100 C (res/cap wcs), same bench: ladder ripple 3.49 mV (T15), ref_shift_peak 0.62 mV;
ft_delay 2002 ps; ft_thresh 3.63 mV rms, 8.73 mV peak (1.09 LSB); ft_common 1.55 mV rms. With the
ladder stiff: ft_thresh 3.66 / 8.66 mV. The ladder's share there: 0.13 mV rms, 0.26 mV peak.

### Verdict on the case
The ladder feedthrough is real but below the threshold set for acting on it (0.5 LSB peak or 1 mV rms
of the reversing part): 0.09 LSB peak and 0.46 mV rms at tt, less at slow. A ladder model in the
behavioural model is not needed for it; a uniform 11 ps of delay covers half of it.

A larger effect that the case did not name shows up: the fine signals do not share one delay. Fitted
per signal at tt (ps, against the common delay): folded nodes F1/F3 (s = 4, 12) -121, F2 (s = 8) -56,
F0 (s = 0) -3, ring taps s = 1, 2, 14, 15 +63 (at slow: -136 and +116). F1 and F3 take preamp
outputs directly, F0 and F2 take string midpoints, and the ring taps sit behind the ring's RC. This
skew gives 1.8 mV rms, 5.4 mV peak of reversing threshold error at tt and 3.7 mV rms, 8.7 mV peak at
slow, 100 C, even with a stiff ladder; after a per-signal delay is removed, 0.96 mV rms (tt) and
2.8 mV rms (slow) remain, which vary with level. A transition error of rms sigma adds about sigma^2
to the noise power; the 33 dB row allows 3.8 mV rms of total error for this sine, so 3.6 mV rms at
slow is most of that budget (not yet run through the model). This is a bandwidth fault of the folders
and ring (the bw row is already 4x short, the gain-bandwidth section below), and the model must carry a delay per
fine signal, not one folder bandwidth.

### Fixes tried (scratch copies of ladder.spice; tt)

| ladder | ripple mV | ref shift peak mV | ladder share, reversing rest after delay, rms / peak mV | extra delay ps | cost |
|---|---|---|---|---|---|
| as designed, 25 uA | 2.14 | 0.80 | 0.31 / 0.43 | 11.5 | - |
| cap_cmim 10u x 10u (152 fF) on each tap to VSS | 1.23 | 0.73 | 0.29 / 0.40 | 10.6 | 19 x 100 um2 = 1900 um2 |
| cap_cmim 20u x 20u (603 fF) on each tap to VSS | 0.62 | 0.40 | 0.14 / 0.20 | 5.4 | 7600 um2 |
| cap_cmim 10u x 10u between mirrored taps Tn and T(20-n) | 2.10 | 0.62 | 0.23 / 0.31 | 8.4 | 9 x 100 um2 = 900 um2 |
| segments w=2u (half R, about 50 uA) | 1.19 | 0.42 | 0.16 / 0.23 | 6.5 | +25 uA from VRT/VRB (+8 uW); doubles R3's 25 uA limit |
| segments w=4u (quarter R, about 100 uA) | 0.64 | 0.22 | 0.13 / 0.27 | 4.8 | +75 uA (+24 uW); breaks R3's 25 uA limit |

None is worth its area or current for a 0.05 LSB gain: the ladder stays as it is. If the ladder
were to be improved later, the differential MIM caps between mirrored taps give the most per um2
(the threshold is REFP - REFN). Note: cap_cmim 10u x 10u is about 150 fF (1.5 fF/um2 plus 40
aF/um of edge, capacitors_mod.lib), not 1.5 pF.

### Failures met, cause and fix
- First analysis: only 6 of 61 thresholds matched. Cause: the fine signals lag the pins by 1.65 ns
  (about 60 mV of vd at mid-scale), so matching within 4 LSB of the undelayed input failed, and the
  raw reversing part (21 mV rms) was all delay. Fix: fit a common delay and gain first (from the
  crossings below 70 % of the amplitude, where the slope's sign is clear), then match against the
  delayed input and split what is left.
- A delay's reversing part alone is not tau x slope near the peaks: it leaves L (1 - cos w tau) as a
  common part (5 mV at 220 mV for 1.6 ns). Fix: the delay is fitted in time, not as tau x slope.
- The delay fit takes up some of a planted per-threshold hysteresis (1.85-1.94 mV of 2 mV on 4 of
  59 thresholds): the tests allow 0.25 mV, still tight against a factor of 2.

### Open
- The per-signal delay skew above, at every corner (folder and ring owners; the model).
- Not run: the other corners and supply/temperature combinations, mismatch, the real comparators
  in place of 15 fF, an extracted netlist.
- The figures above are from the first cut; not re-run after the mirror and ring fixes.

## Whole circuit: the ramp (function, ramp_codes, ramp_monotonic)

Runs: `signoff sim signoff/umafold.toml ramp --corner C` (benches/ramp.sp, the analog core as
transistors, the encoder's RTL co-simulated in Icarus through d_cosim, DOUT read by measure.codes).

1. **The ramp took over 40 minutes.** With the sign-off options (reltol 1e-4, gear) a 100 ns piece took
   209 s with KLU and 232 s without, so 1320 ns would take about 45 minutes; the d_cosim encoder
   roughly doubles the analog core's own time (62 s for 50 ns without it, with resistors on DOUT; a
   run with DOUT left floating failed its operating point). Fix: the transient decks (ramp, power) set
   `.option klu reltol=1e-3` after the sign-off options (60 s for 50 ns); their figures are codes and
   an average current. The DC benches keep 1e-4. The ramp now takes about 20 minutes a corner.
2. **Codes missing at fast, 100 C, though the static transfer has none.** At ff, 1.32 V, 100 C the
   ramp hit 62 codes (7 and 56 missing, no step down), while the static bench at the same point
   reads dnl_lsb 0.13 and no missing code; before the folder pairs were sharpened (Preprocessor 6) it
   hit 54. Both missing codes border a crossing of F2 (s = 8, at k = 8 and 56). Suspected cause, not
   yet shown: the comparators' kickback (common mode up to +370 mV and 14.6 mV differential at fast,
   comparator bench) lands on the folded nodes, whose time constant (about 1.4 ns at 113 MHz) leaves
   part of it at the next sampling edge, at the corner where the gain to the comparators is lowest
   (1.9 V/V). Open: listed under ramp_codes.

## Transition-level sigma (review R10)

Runs: `signoff sim signoff/umafold.toml sigma --corner slow` (benches/sigma.sh: the static sweep and
benches/comp_offset.sp under one mismatch sample each; measure.sigma). At slow (ss, 1.08 V, 0 C), 40 fixed-seed samples, after
the folder pairs were sharpened: tl_sigma_mv 2.62 mean (1.69-3.86; limit 1.8). Breakdown, each the
mean over the 40 samples: the preprocessor alone (tl_sigma_pre_mv, which holds the 0.98 mV of
systematic INL of the nominal transfer at this point) 1.80 mV; the comparators' shifts
(comp_term_rms_mv) 1.87 mV, from 5.7 mV rms of comparator offset at its input (off_rms_mv of the
40 offset runs) over a slope of about 3 V/V. Before the folder pairs were sharpened: 3.63 mV mean
of 40 (the first whole `signoff run`). The plan's split (preamps 1.2, folders 0.5, comparators 0.8, ladder
and ring 0.3 mV) is missed mostly by the comparator term: the gain to the comparators is 3, not 5,
and the comparator's offset is 5.7 mV, not 4.

1. **The offset run was too slow for 40 samples.** Its first form (200 cycles of 0.25 mV) took 515 s
   a sample against 8 s for the static sweep. Fix: 64 cycles of 0.75 mV (resolution +-0.375 mV at the
   comparator input, range +-24 mV, 4.6 sigma), about 1.5-2 minutes a sample.
