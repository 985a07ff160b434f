# umafold: design notes

Every design failure met while building the first whole circuit and the second gain chain, with
its cause and fix, and the runs that the design review asks to be recorded here (the stack and
gain-bandwidth sums, the headroom run, the sigma breakdown, the kickback run, the crossings). Every figure is from a schematic simulation (ngspice 45, the kit's PSP and
r3_cmc models, junction areas from the kit, wire loads as the kit's cparasitic) unless it says
otherwise, and names its deck and corner. Figures from extracted layouts are in the section Layout,
and those of the real-number model in the section Real-number model.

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

Figures of the first circuit (schematic, `signoff sim signoff/umafold.toml static` at tt, slow and fast; 1.08/1.32 V,
0/100 C): dnl_lsb 0.09-0.17, no missing code, inl_rms_mv 0.87-2.25, t1_err_lsb +0.45 to +1.07,
span_mv 479-489, min_slope 1.74-3.34 V/V. The gain to the comparators (about 2-3) is below the plan's
5, which is why the comparators' offsets weigh so much in tl_sigma (below).

### Second gain chain

The second plan's chain replaced the degenerated preamps, the folders' loads to VDD and the ring as
first built. Items 7-13 are its design failures; items 1-6 above are the first circuit's.

7. **The folds collapsed again at 100 C with undegenerated preamps.** First cut: preamp inputs
   24u/0.5u, folder pairs 14u/1u (moderate inversion), string segments equal to the preamp load.
   Static at tt, 1.08 V, 100 C: t1_err_lsb +2.9, inl_rms_mv 6.9, min_slope 0.93. The string profile
   was linear over about +-250 mV of vd, so a folder pair 16 LSB from its threshold was still not
   spent, and the first fold of each end bent. Fix: folder pairs in weak inversion (28u/0.5u, then
   36u/0.5u), preamp inputs 48u/0.5u and the string at 1.7 x the preamp load: t1_err_lsb +0.47,
   inl_rms_mv 0.98 at the same point. Tried and dropped: folder pairs 14u/1u for more VGS (headroom),
   which brought the collapse back (t1_err_lsb +1.98).
8. **PMOS sources and cascodes out of saturation at fast, 100 C, 1.08 V** (headroom -71 mV). The folded
   node carried 80 uA into 9 kOhm at the fold peaks, and sources of 48 um at 2.5 uA/um had a VDSAT of
   0.27 V. Fix: the sources at 1.25 uA/um (VDSAT 0.21 V), cascodes 4u/0.25u fingers, and 3.25 tails of
   PMOS current, so the cascode swings over 0.25-1.25 tails instead of 1-2. The light side keeps at
   least a third of its standing current.
9. **Fine signals 182 ps apart.** F1 and F3 read preamp outputs and F0 and F2 string midpoints, which
   lag by about 100 ps; the ring's middle taps lag the folded nodes by about 100 ps more. Fix: the
   string's delayed taps (half a segment into F1 and F3) and rppd of 9 and 3 kOhm into the comparators
   of phases 0 and 1, 3: delay_spread_ps 31-35 at slow, 100 C.
10. **End errors that move with temperature.** With a full segment to the terminating quads, T1 was
   +0.21 LSB at tt, 25 C but +0.6 LSB at 100 C (inl_rms_mv 1.2-1.4 at 100 C). A shorter end segment
   pulls the end preamps harder: 0.95 kOhm gives T1 -0.22 LSB at tt and -0.29 to +0.16 LSB at the
   12 points, inl_rms_mv 0.36-0.52 except 0.64 at fast, 100 C, 1.08 V (limit 0.6), where the folder
   pairs near the ends sit at their saturation edge (item 11). More preamp gain (a 3.5 kOhm load) gave
   0.66 there and cost 23 mV of preamp headroom, less gain gave 0.82, and neither was kept; folder
   tails of 4u/4u (for V4's current matching) brought it from 0.68 to 0.64.
11. **The cascode gate moves X the wrong way across corners.** VBC = VDD - VSG - Iref x R, and Iref
   grows about 25 % from slow, 0 C to fast, 100 C, so X falls where the folder pairs need it higher
   and rises where the PMOS sources need it lower. 23 kOhm balances the two; the stack sum (section
   "Second gain chain: sums") shows that no setting gives both 50 mV at fast, 100 C.
12. **The sigma bench could not build its deck.** benches/sigma.sh lists cells/string.spice, but the
   bench's `cell` list did not yet hold the new leaf `string`, so ngspice stopped on an unknown
   subcircuit (all samples failed). The preprocessor's share was run by hand (below); the list has
   since been given "string".
13. **Coarse and fine disagreed on a moving input** (review V9). The coarse comparators read the string
   (group delay 0.94 ns at slow, 100 C) and the fine ones the ring (2.28 ns), 1.4 ns apart, about 8 LSB
   at the sine's peak slope, the whole bit-synchronisation tolerance. Fix: a delayed copy of each coarse
   tap in the string (68 kOhm of rppd, 8 fF of MIM): 2.35 ns. A first version with 20 kOhm and 55 fF
   loaded the string midpoints at 100 MHz and cost 13 MHz of f3db_mhz; this one costs 3 MHz.
14. **The coarse comparator's kick through its tap's delay** (the comparator bench first drove the
   coarse comparator through the string's 4.5 kOhm alone). Drawn as built, with the tap's 68 kOhm
   and 8 fF, the bench read 2.35 / 2.42 / 2.70 mV of differential kick at slow / tt / fast against
   the 2 mV row. Cause: the high-impedance node holds the kick. Fix: 32 kOhm and 32 fF, the same
   delay (delay_coarse_ps 2240 against delay_fine_ps 2329 at slow, 100 C), 1.48 / 1.54 / 1.64 mV.
   Not kept: 33 kOhm and 24 fF (1.68 mV at fast, the coarse path 237 ps early) and 40 kOhm and
   24 fF (1.85 mV at fast). The larger MIM loads the string midpoints: f3db_mhz 103.1 to 98.5.

Figures of the second gain chain (schematic, `signoff sim signoff/umafold.toml static --corner C`,
all 12 points). Each row gives the corner, then the four points in the order 1.08 V 0 C, 1.32 V 0 C,
1.08 V 100 C, 1.32 V 100 C.

| corner | dnl_lsb | missing | inl_rms_mv | t1_err_lsb | min_slope V/V | fold_width_lsb | fine_cm_v |
|---|---|---|---|---|---|---|---|
| tt | 0.111, 0.111, 0.113, 0.104 | 0 | 0.48, 0.50, 0.52, 0.37 | -0.25, -0.26, +0.08, 0.00 | 6.8, 7.9, 4.2, 5.0 | 4.81, 4.77, 5.11, 5.12 | 0.32-0.36 |
| slow | 0.114, 0.115, 0.112, 0.104 | 0 | 0.50, 0.52, 0.49, 0.37 | -0.28, -0.29, +0.04, -0.03 | 6.2, 7.3, 3.9, 4.8 | 4.77, 4.73, 5.11, 5.11 | 0.29-0.33 |
| fast | 0.109, 0.108, 0.118, 0.104 | 0 | 0.48, 0.49, 0.64, 0.36 | -0.22, -0.22, +0.16, +0.03 | 7.4, 8.5, 4.4, 5.2 | 4.83, 4.79, 5.10, 5.11 | 0.36-0.39 |

At tt (1.2 V, 25 C): dnl_lsb 0.102, inl_rms_mv 0.44, t1_err_lsb -0.22 (t63 +0.22), span_mv 499.5,
fold_width_lsb 4.95. The fold width at ff, 1.32 V, 0 C is 4.79 LSB (at least 2.5 asked).

Preprocessor mismatch alone (no comparators), slow, 1.08 V, 0 C: 12 fixed-seed samples (seeds 1-12)
of the static deck with the kit's mismatch libraries (mos_ss_mismatch, res_wcs_mismatch), transitions
fitted as the sigma bench does. Rms deviation: 1.28, 0.73, 1.81, 0.81, 0.60, 1.49, 0.90, 1.39, 0.61,
1.23, 0.88, 0.79 mV, mean 1.04 mV. With a comparator of 3.5 mV over the weakest gain there (6.29,
benches/gbw.sp) each run gains 0.56 mV in quadrature, and tl_sigma is estimated at 1.2 mV (1.4 mV with
the first circuit's 5.7 mV comparator).

The sigma bench itself (`signoff sim signoff/umafold.toml sigma --corner slow --samples 8 -j 2`, ladder
and bias from their extracted layouts, the fine comparators of their own block) read tl_sigma_mv 0.89,
1.04, 0.97, 1.54, 1.27, 1.33 and 0.89 for samples 1-7, mean 1.13 mV against the 1.8 mV limit, with
comp_term_rms_mv 0.62-0.80 and tl_sigma_pre_mv 0.54-1.25. Sample 8 failed: the comparator offset search
found comparator 12 outside its range (a matter of that bench and block). In a 2-sample run the
breakdown read preamps 0.75-0.81 mV, folder pairs 0.40-0.44 mV, folder tails, sources and cascodes
0.14-0.22 mV, the rest 0.18-0.20 mV, systematic 0.50 mV. The 40-sample run was not made.

The specification's crossings of passives against transistors, run outside the sign-off corners (the
static and headroom decks with the kit's mos, res and cap libraries chosen by hand, schematic):

| crossing | dnl_lsb | missing | inl_rms_mv | t1_err_lsb | headroom_min_mv |
|---|---|---|---|---|---|
| ss, bcs passives, 1.08 V, 0 C | 0.106 | 0 | 0.46 | -0.21 | 14 (PMOS source) |
| ss, bcs passives, 1.08 V, 100 C | 0.119 | 0 | 0.73 | +0.24 | -13 (PMOS source) |
| ff, wcs passives, 1.08 V, 100 C | 0.118 | 0 | 0.51 | +0.02 | -43 (preamp input) |
| ff, wcs passives, 1.32 V, 0 C | 0.118 | 0 | 0.53 | -0.30 | not run |

They hold dnl and missing codes; inl_rms_mv 0.73 at ss with bcs passives, 100 C, and the headroom
misses at both hot crossings, are kept as listed cases (not rows).

### Third gain chain (the cells as they now stand)

The third plan raised the pole after the folders, which sets the model's SNDR at slow, 100 C, by
taking capacitance off the fine comparators' inputs and moving current from the preamps to the
folders. Every resistance after the folder pairs fell with the folders' current, and every
resistance of the preamps and the string rose as their current fell, so the drops, the gains and
the averaging stay as they were. The changes are these.

| block | second chain | third chain | why |
|---|---|---|---|
| fine comparator pair, dummies | 9u, 4.5u (L = 0.25u) | 4.5u, 2.25u | input 13.6 to 7.0 fF a leg |
| preamp tails | 60 uA (6 unit fingers) | 40 uA (4) | current given to the folders |
| preamp loads, string half pitch, end segment, delayed taps | 3.2, 5.5, 0.95, 2.7 kOhm | 4.8, 8.2, 1.4, 4.7 kOhm | same drop, gain and averaging at two thirds of the current; the delayed taps a little longer (item 17) |
| folder tails, degeneration | 40 uA (4 fingers), 3 kOhm | 60 uA (6), 2 kOhm | the current that sets the post-fold pole |
| folder PMOS sources | 130 uA (26 fingers) | 200 uA (40) | 2.5 tails plus the cascode's 50 uA, same VDSAT |
| folder cascodes | 24u/0.25u | 36u/0.25u | X pole at the cascode's higher current (item 16) |
| folded loads | 11.2 kOhm | 7.6 kOhm | the gain to the weakest phase kept near 3.9 (item 19) |
| ring segments, equalising resistors | 4.0, 9 and 3 kOhm | 2.7, 6 and 2 kOhm | the ring in the loads' ratio, delays re-balanced |
| coarse taps | 32 kOhm, 32 fF | 26 kOhm, 32 fF | coarse delay back near the fine mean (item 17) |

The result, at slow, 1.08 V, 100 C with 10 fF of wire on every comparator input unless the row
says otherwise (schematic, `signoff sim signoff/umafold.toml bw --corner slow --at temp=100`, the
model bench there, the sigma bench at slow over 40 samples and the power bench at tt; the pole row
was read before the string's last change, item 17):

| figure | second chain | third chain |
|---|---|---|
| post-fold pole, the model's tau_fold | 1.62 ns (98 MHz) | 0.83 ns (193 MHz) |
| pole from the string midpoint B9 to the folded node F0, to ring tap S2 | 116, 115 MHz | 192, 195 MHz |
| pre-fold pole, the model's tau_pre (string tap B9, bw's f3db_preamp_mhz) | 1.03 ns (152.5 MHz) | 1.74 ns (90.3 MHz) |
| f3db_mhz (the specification's bw_folded, out of reach) | 79.6 | 77.7 |
| delay_spread_ps, delay_fine_ps, delay_coarse_ps | 46.3, 2644, 2365 | 13.5, 2522, 2609 |
| gain from vd to the weakest ring phase S2 (section "Gain-bandwidth table") | 3.92 | 3.88 |
| model sndr_db, 10th percentile of 40 (median) | 29.31 (30.75) | 32.22 (33.42) |
| the same with the quiet ladder and the model's corrected quad term (section "Real-number model", failure 9) | not run | 33.09 (33.99) |
| power at tt (power bench) | 4.51 mW | 4.63 mW |
| tl_sigma at slow, 0 C, mean of 40 samples | 1.24 mV | 1.33 mV |
| fine comparator offset at slow, 0 C, mean of the 40 samples' rms | 3.83 mV | 4.47 mV |

The pole ahead of the folders fell to 90 MHz, so the bandwidth from the pins is about what it
was. That pole only delays the input before the fold, and the model's SNDR does not move with it
(doc/attempts/sndr.md); the pole after the folders filters the folded waveform and sets the SNDR.

15. **The model's block deck lost a figure at tt and at fast, 0 C.** `signoff sim signoff/umafold.toml
   model --corner tt` stopped with "blocks.log: no figure 'wr 0 0'". Each operating point of
   model/blocks.sp with the new folder needs dynamic gmin stepping (44 notes at fast, 0 C against 6
   with the second chain's cells; the new folder with 26 source fingers gives none), and ngspice's notes
   on stderr land inside the echoed line `wr 0 0 = 0.502983`, since the run's log takes both
   streams. The figures are right: a copy whose benches/deck.sh sends stderr to a file of its own
   reads model_agreement 0.0064 LSB at tt and the SNDR below, and the planted fault
   tests/faults/preamp_ref_taps.patch moves it to 1.91 LSB there; in the tree the same run stops
   before its figure, so that fault is not caught either. Fix: the command benches' decks write
   ngspice's stderr to a file of their own (benches/deck.sh); the cells, whose operating points
   converge, are unchanged.
16. **A short cascode moved X across the corners.** Cascodes of 36u/0.13u raised the pole from B9
   to the folded node from 190 MHz (36u/0.25u) to 195 MHz at slow, 100 C, with X 6 mV lower there,
   but at ff, 100 C X fell about 40 mV: the folder pairs' margins read -26 and -44 mV (1.08 and
   1.32 V) against 9 and -4 mV at 0.25u, and the cascodes' own -21 mV. Cause (probable): the 0.13u
   PMOS threshold moves more with the corner, so VBC + VSG spreads X further between the corners.
   Fix: L = 0.25u, 36u wide.
17. **Less coarse-tap resistance spread the fine delays.** With the string at 1.5 times its
   resistance the coarse path ran 266 ps behind the fine mean at 32 kOhm. 18.5 kOhm brought it to
   14 ps early but its MIMs then loaded the string midpoints that F0 reads (B5, B9, B13), so the
   fine signals of F0 lagged and delay_spread_ps read 59.4; at 21 kOhm the coarse path sat 3 ps
   from the fine mean with 47.9 ps of spread, but the extracted core read 87 ps of spread and the
   coarse path 215 ps early (`signoff sim benches/extracted.toml bw --corner slow --at temp=100`).
   Fix: 26 kOhm, and the delayed taps into F1 and F3 at 4.7 kOhm (l = 18u) in place of 4.0 kOhm,
   so that those folders' inputs lag as F0's loaded midpoints do: delay_spread_ps 13.5, the coarse
   path 87 ps late on the schematic.
18. **INL at ff, 100 C, 1.08 V rose from 0.64 to 0.81 mV.** The preamp inputs keep their 48u/0.5u at
   20 uA, so their VGS falls by about 18 mV and their sources rise; the top and bottom quads' inputs
   are 40 mV into triode one pitch off their thresholds (headroom run, -25 mV before), and T1 moves
   from +0.16 to +0.22 LSB. Three attempts are in doc/attempts/inl_systematic.md and
   doc/attempts/headroom.md; the row stays open.
19. **Scaling the folded loads with the current lost gain.** At 60 uA on the same 36u/0.5u the folder
   pairs sit less deep in weak inversion, so their gm rises less than their current. Loads of
   11.2/1.5 = 7.5 kOhm (l = 14.2u) gave 3.83 to the weakest phase against 3.92 (cascodes 36u).
   Fix: 7.6 kOhm (l = 14.5u), 3.88.
20. **The model's comparator search behind the old phase resistor.** model/comparator.py puts
   every slot of its search behind rsrc plus 3 kOhm, the second chain's resistor at phases 1 and
   3; benches/comp_offset.sp now gives those phases 2 kOhm and rsrc 5.7 kOhm, so the model's
   sensitivities are read behind 8.7 kOhm where phases 1 and 3 see 7.7 kOhm. Fix: the search
   takes phase 1's resistor from the bench itself.

Figures of the third gain chain (schematic, `signoff sim signoff/umafold.toml static --corner C --at
vdd=1.08,1.32 --at temp=0,100`), in the same order as the table above.

| corner | dnl_lsb | missing | inl_rms_mv | t1_err_lsb | min_slope V/V | fold_width_lsb | fine_cm_v |
|---|---|---|---|---|---|---|---|
| tt | 0.111, 0.112, 0.118, 0.107 | 0 | 0.49, 0.52, 0.58, 0.38 | -0.26, -0.27, +0.10, +0.01 | 6.8, 7.9, 4.0, 5.0 | 4.87, 4.83, 5.12, 5.12 | 0.36-0.41 |
| slow | 0.115, 0.115, 0.115, 0.107 | 0 | 0.51, 0.53, 0.52, 0.38 | -0.29, -0.30, +0.05, -0.03 | 6.2, 7.3, 3.9, 4.7 | 4.83, 4.79, 5.12, 5.13 | 0.33-0.38 |
| fast | 0.110, 0.109, 0.126, 0.108 | 0 | 0.49, 0.51, 0.81, 0.38 | -0.23, -0.24, +0.22, +0.04 | 7.4, 8.5, 4.2, 5.2 | 4.90, 4.85, 5.10, 5.12 | 0.40-0.44 |

At tt (1.2 V, 25 C): dnl_lsb 0.103, inl_rms_mv 0.45, t1_err_lsb -0.23 (t63 +0.23), span_mv 499.7,
fold_width_lsb 5.00, fine_cm_v 0.376. The fine common mode rose by about 0.05 V with the cascodes'
larger share of the source current, so the comparator bench now reaches 0.47 V.

The whole circuit converts the ramp at fast (`signoff sim signoff/umafold.toml ramp --corner fast`,
schematic, encoder co-simulated): codes_hit 64, code_decreases 0, code_errors 0, hist_dnl_lsb 0.27.
At tt, before the string's last change (item 17), it read 64, 0, 0 and 0.26. The ramp was not run
at slow with these cells. The preprocessor with all six leaves extracted (`signoff sim
signoff/core.toml static --corner tt`) reads dnl_lsb 0.103, no missing code, inl_rms_mv 0.45 and
t1_err_lsb -0.23, as the schematic leaves do.

## Comparator and clock buffer
Cells: cells/comparator_fine.spice (16 fine comparators: PMOS-input double-tail latch, for the
folded nodes' common mode), cells/comparator_coarse.spice (3 coarse comparators: NMOS-input
StrongARM, for the string's common mode) and cells/clkbuf.spice (two chains of two inverters,
unchanged). Both comparators return their front end to its reset state as soon as the output latch
holds the decision (a self-timed reset, plan section 5 item 5), and both carry cross-coupled
dummy devices from each input to the opposite integrating node (neutralisation after Figueiredo
and Vital, "Kickback noise reduction techniques for CMOS latched comparators"). Benches:
benches/comparator.sp (one fine comparator through 16 kOhm and one coarse through 4.5 kOhm, 10 fF
per leg, clocked through clkbuf; decision, function, energy, kick, input capacitance), benches/comp_offset.sp
(offsets of 16 fine comparators by bisection) and benches/kickback.sp (the threshold shift that
the comparator's own kick causes through the ring impedance). Every figure is from a schematic
simulation (ngspice 45, PSP via OSDI) and names its deck and corner.

### The first circuit's kickback (review K1), confirmed

Run before the comparators were changed: a scratch deck (not kept) with the analog core of the
first circuit (preprocessor, the first StrongARM comparator, clock buffer, as committed), fast
(ff, 1.32 V, 100 C, bcs), vd from k = 6.6 to 9.4 at 0.4 mV/ns (the ramp bench's slope), 14 clock
edges, reltol 1e-4, gear. The table gives each fine signal 20 ps before the CKC edge ("pre"),
its largest differential kick within 200 ps of the edge, and the decisions of FINE6..FINE9 (k is
the input at the pins).

| k | S7 pre | S7 kick | S8 pre | S8 kick | FINE6-9 |
|---|---|---|---|---|---|
| 6.91 | -10.0 mV | +30.1 mV | -24.2 mV | +75.7 mV | 1000 |
| 7.15 | -6.2 | +32.8 | -20.3 | +73.9 | 1000 |
| 7.40 | -2.5 | +35.9 | -16.4 | +72.1 | 1110 |
| 7.65 | +1.2 | +38.5 | -12.5 | +70.3 | 1110 |
| 8.40 | +12.1 | +43.5 | -0.8 | +64.8 | 1110 |
| 8.65 | +15.6 | +42.8 | +3.0 | +63.1 | 1110 |

At k = 7.40 S8 held -16.4 mV before the edge and +52 mV 100 ps after it, and FINE8 decided 1
together with FINE7: T8 fell about 1 LSB early (S8 crosses zero near k = 8.45) and code 7 was
never hit. The kick is 65-79 mV on S8 and always positive, whatever the signal: it is the first
comparator's Miller charge, and the common mode of S7 fell by 500-524 mV at every edge. The review's
case is confirmed.

After the change, the same deck with the final comparators and the preprocessor then in the work
tree (folded cascode, fine common mode 0.38 V at this corner): every decision agrees with the sign
of its input 20 ps before the edge (S7 at k = 7.63: +6.7 mV, FINE7 = 1; S8 at k = 8.13: -9.1 mV,
FINE8 = 0; S8 at k = 8.38: +0.8 mV, FINE8 = 1), so codes 7 and 8 are both hit. The differential
movement within 200 ps is now proportional to the signal and of opposite sign (about -0.3 times
the input: -0.81 mV at +0.8 mV, +19.6 mV at -66 mV): it shrinks the signal but does not move its
zero, so no transition moves. It comes with the common-mode kick (+295 mV on S8 within 200 ps at
this corner), which shifts the folded nodes' operating point; see open items.

In the two runs above, S8 from 0.2 ns before the CKC edge near k = 7.4 to 1 ns after it moves
by +72 mV with a wrong decision under the first comparator, and by +11 mV towards zero with a
right one under the new. The preprocessors differ between the two runs (the first circuit's, and
the folded cascode now in the tree), so S8 before the edge differs too. Those scratch decks are
not kept, so no picture of them is committed.


### Design

Fine comparator (double-tail, PMOS input). A first cut as a PMOS-input StrongARM decided in
1.4-1.9 ns at slow (design failure 5). The double-tail latch separates integration from
regeneration: the input pair (4.5u x 0.25u each, 1.125 um2) charges DIP and DIN from VSS through a
narrow tail (2u), which limits the current at low common mode, so that DIP and DIN rise at about
the same rate from CM 0.25 to 0.45 V and the pair keeps a higher gm/Id there. PMOS release
devices (2u x 0.13u) hold OP and ON high until DIP or DIN passes VDD - |Vtp|, and a latch (nmos
2u x 0.5u) with its own NMOS tail (1u), enabled through three inverters about 0.1 ns after the
input stage, then
resolves OP and ON. The input pair's drains never see the latch swing, so the differential kick
is only the integrating nodes' Miller charge, which the dummies (2.25u x 0.25u, source and drain on
the opposite node) return to both inputs alike. The release devices and the latch tail are
balanced so that the latch neither regenerates on its own offset before the input stage has
built its gain (design failure 6) nor waits with OP and ON sagged together (design failure 13).
An output latch driven in one stage from OP and ON (Q pulled up by ON and down by R = NOT OP, QB
the mirror image, a weak keeper between them) replaced the NOR SR latch and its two series pmos.

Coarse comparator (StrongARM, NMOS input). The first circuit's core, with the input pair reduced
to 4u x 0.25u (the coarse decision only picks the fold), latch nmos 1.5u x 0.3u, tail 1u,
neutralising dummies (2u), EN = NOT TG in place of CLK, and the same output latch as the fine
comparator.

Self-timed reset (both). TG = NAND(CLK, DB) clocks the front end. DB is precharged while CLK is
low and pulled down by (S and Q) or (R and QB), that is only once the output latch holds the new
decision; TG then rises and returns the front end to its reset state, with the input pair in cutoff,
for the rest of the CLK-high phase. A keeper (TG and CLK in series) holds DB low until CLK falls.
Q and QB stay valid through the reset phase (the keeper holds them while all four output drivers
are off), so the encoder still captures on CLK falling.

### Figures (schematic)

The figures in this section were read before the cells were resized for their drawn wiring. The
cells' current sizes and figures are given under Layout, Comparators.

The cells as they then stood (third gain chain: the pair at 4.5u and the dummies at 2.25u, so that
the sixteen inputs load the folded nodes less) read, by `signoff sim signoff/umafold.toml comparator
--corner C` with the preprocessor's new source impedances (fine 11 kOhm, coarse 6.7 kOhm and the
coarse tap's 26 kOhm and 32 fF) and fine common modes 0.25 / 0.35 / 0.47 V, the figures below.

| figure | slow | tt | fast |
|---|---|---|---|
| decision, fine / coarse | 0.966 / 0.856 ns | 0.626 / 0.474 ns | 0.507 / 0.342 ns |
| wrong decisions | 0 | 0 | 0 |
| input capacitance, fine: tracking / after the decision | 6.95 / 6.78 fF | 7.00 / 6.99 fF | 7.04 / 7.04 fF |
| input capacitance, coarse (tracking) | 6.77 fF | 6.86 fF | 6.90 fF |
| differential kick, fine / coarse | 0.40 / 1.32 mV | 1.01 / 1.40 mV | 0.99 / 1.52 mV |
| common-mode kick, fine | 88 mV | 272 mV | 367 mV |
| energy a cycle, fine / coarse (Q toggling) | 126 / 89 fJ | 177 / 118 fJ | 261 / 162 fJ |

The fine offset at slow, 0 C (the sigma bench's comparator search over its 40 samples, 16
comparators each at its sample's fine_cm_v, through the ring's impedance and each phase's delay
resistor; `signoff sim signoff/umafold.toml sigma --corner slow --samples 40`) reads 2.69 to 6.56
mV rms, 4.47 mV mean, against the third plan's 5.5 mV (3.83 mV with the 9u pair). The kick's
threshold shift through the new source impedances (`signoff sim signoff/umafold.toml kickback
--corner slow --samples 2`, rsrc 5.7 kOhm plus 6, 2 or 0.2 kOhm a phase, common mode 0.35 V) reads
2.86 and 3.85 mV rms, largest 6.4 and 7.4 mV, with thresholds through 10 Ohm of 2.38 and 6.04 mV
rms (2.99 and 3.52 mV rms of shift with the 9u pair through the old impedances).

The table below was read before the offset attempts (doc/attempts/comparator_offset.md), which
widened the input pair to 9u and the latch nmos to 2u. The cells as they now stand read, by the
same command, 0.85 / 0.56 / 0.47 ns of fine decision at slow / tt / fast, 13.5-13.6 fF of fine
input, 0.95 / 1.47 / 1.17 mV of fine kick and 133 fJ a cycle at slow, with no wrong decision; the
coarse comparator is unchanged.

benches/comparator.sp through `signoff sim signoff/umafold.toml comparator --corner C` (slow: ss,
1.08 V, 0 C, wcs; tt: 1.2 V, 25 C; fast: ff, 1.32 V, 100 C, bcs); +-2 mV; fine at common modes
0.25 / 0.35 / 0.45 V through 16 kOhm + 10 fF per leg (phase 0, the highest source impedance the
preprocessor gives: the ring tap and its 9 kOhm delay resistor, 15.7 kOhm at slow); coarse at
VDD - 0.3 / - 0.2 / - 0.12 V through 4.5 kOhm + 10 fF (the string, 4.3 kOhm at slow). The bench
now adds the coarse tap's own rppd and MIM (design failure 14 of the preprocessor), so its coarse
kick reads 1.48 / 1.54 / 1.64 mV at slow / tt / fast, against the table's figures through 4.5 kOhm.

| figure | slow | slow, 100 C | tt | fast |
|---|---|---|---|---|
| decision, fine (worst of 6) | 0.88 ns | 0.89 ns | 0.51 ns | 0.39 ns |
| decision, coarse | 0.84 ns | 0.82 ns | 0.48 ns | 0.35 ns |
| wrong decisions | 0 | 0 | 0 | 0 |
| energy a cycle, fine / coarse (Q toggling every cycle) | 115 / 93 fJ | 115 / 98 fJ | 145 / 124 fJ | 206 / 168 fJ |
| input capacitance, fine: tracking / after the decision | 9.3 / 9.1 fF | 9.2 / 8.9 fF | 9.3 / 9.3 fF | 9.4 / 9.4 fF |
| input capacitance, coarse: tracking / after the decision | 6.8 / 6.6 fF | 6.7 / 6.7 fF | 6.9 / 6.7 fF | 6.9 / 6.8 fF |
| differential kick within 1 ns of CKC, fine / coarse | 1.07 / 0.43 mV | 1.19 / 0.39 mV | 1.73 / 0.98 mV | 1.13 / 1.13 mV |
| common-mode kick, fine / coarse | 124 / 132 mV | 142 / 133 mV | 262 / 214 mV | 350 / 286 mV |
| CKC rise, delay from the pin | 57 ps, 114 ps | 61 ps, 115 ps | 40 ps, 77 ps | 32 ps, 59 ps |
| clock buffer | 137 uW | 136 uW | 166 uW | 207 uW |

The slow, tt and fast columns are also what `signoff sim` printed for the four comparator rows.
The slow, 100 C column is the same deck with the slow corner's models at .temp 100, run by hand.
With Q steady (the same deck with +2 mV held, by hand, tt) the energy is 134 fJ (fine) and 114 fJ
(coarse), so the 19 comparators take 2.49 pJ a cycle, 0.498 mW at 200 MHz, and 0.537 mW with
every Q toggling every cycle. The first cut of these cells read 1.21 ns (fine, slow), 211 / 163
fJ (tt, toggling), 12.5 / 10.1 fF and 2.38 mV (tt) and 2.61 mV (fast) of differential kick.

The review's other crossings, the same deck by hand: ff, 1.08 V, 100 C, bcs decided in 0.57 /
0.51 ns (fine / coarse) and kicked 0.91 / 0.95 mV; ss, 1.32 V, 0 C, wcs in 0.51 / 0.46 ns with
1.47 / 0.99 mV; tt at 1.08 V in 0.66 / 0.63 ns with 1.65 / 0.46 mV. None decided wrongly, and
every input capacitance lay between 6.7 and 9.6 fF.

Through 6 kOhm (the impedance first assumed) the first cut decided in 1.11 ns at slow (0.97-1.02
ns at CM 0.25-0.35 V) and kicked 0.61 mV (slow), 0.83 mV (tt) and 2.83 mV (fast). The first
circuit's comparator kicked 4.4 (slow) to 14.6 mV (fast) through 5 kOhm, and its input
capacitance stepped from 11 to 36 fF after the decision.

Offsets, benches/comp_offset.sp at slow with mos_ss_mismatch (a deck made by hand as the sigma
command makes it), 16 comparators a seed, seeds 1-5 (80 comparators):

| common mode, source per leg | seed 1 | 2 | 3 | 4 | 5 | pooled |
|---|---|---|---|---|---|---|
| 0.28 V (the slow fine_cm_v when run; 0.29 V since), 8.5 kOhm + each phase's delay resistor | 4.96 | 4.57 | 5.35 | 6.15 | 5.33 | 5.30 mV |
| 0.4 V, 6 kOhm | 3.77 | 3.49 | 4.28 | 4.69 | 4.02 | 4.07 mV |
| second round, 0.28 V, 8.5 kOhm + each phase's delay resistor | 4.84 | 3.65 | 5.27 | 5.25 | 4.70 | 4.78 mV |

The first two rows are the first cut, the third the cells as they now stand. The 0.28 V rows are
the ones the sigma command will see. A split of seed 1 on the second round before its pair went
from 8u to 6u (4.49 mV in all; mm_ok = 0 on the rest): the latch alone 3.74 mV (its nmos 3.40 mV,
its pmos 0.23 mV), the pair and the dummies alone 2.04 mV. With the pair at 8u (and the output
stage before its last trim) the five seeds read 4.49, 3.71, 4.89, 5.04 and 4.34 mV (4.52 mV
pooled), 0.26 mV less than at 6u for 8 fJ more a cycle at tt; the power budget came first. Latch
nmos of 1.5u and 2u x 0.5u read 4.30 and 4.19 mV on seed 1 for 7 and 21 fJ more; release devices
of 3u, 4.15 mV for 19 fJ more and 2.40 mV of kick at tt. The other way, release devices of 1.5u
with a latch tail of 0.75u saved 5.7 fJ at tt (0.519 mW for the 19 with Q toggling) but read 5.51,
4.37 and 6.00 mV on seeds 1-3, 14 % more, and were not kept.

For the first cut, before the latch enable was delayed, the second row read 3.91 mV pooled (3.49,
3.34, 4.73, 3.06, 4.61; the draws differ, since the new inverters take their own). A split of seed
3 at 0.4 V, 6 kOhm, before that change (mm_ok = 0 on the rest): input pair alone 2.76 mV, all but
the pair 2.85 mV, the release devices alone 1.03 mV, the latch (both pairs and its tail) alone
3.66 mV. Nominal (tt, no mismatch): all 16 read +0.0625 mV, one final step of the search. One
sample took 41 s at slow on one thread (about 4.5 s a transient, 8 transients, and the model
load); with the second round's cells it took 50-66 s on this machine with another run beside it,
as did the first cut's then (62 s for seed 1), so no change is claimed.

Coarse comparator offset: the offset deck by hand with 16 coarse comparators, slow with
mos_ss_mismatch, common mode 0.91 V (the string at slow), 4.3 kOhm per leg: 4.34 and 3.96 mV rms
(seeds 1 and 2) for the first cut, 5.45 and 4.66 mV for the second round's smaller pair.

Kick-induced threshold shift, `signoff sim signoff/umafold.toml kickback --corner slow --samples 2`
(benches/kickback.sp: thresholds of 16 comparators through rsrc = 8.5 kOhm plus each phase's
delay resistor, less their thresholds through 10 Ohm, in the same draw; common mode 0.35 V):
1.43 and 1.82 mV rms, largest 3.5 and 4.6 mV; thresholds through 10 Ohm 4.34 and 4.65 mV rms
(the first cut). At 0.28 V (seed 1, by hand) one comparator's threshold through 10 Ohm lay
outside +-16 mV, so the search now spans +-32 mV. Nominal devices give no shift (the circuit is
symmetric): the shift is mismatch acting on the kick. The second round before its pair went to
6u read 3.66 and 3.69 mV rms of shift, largest 6.4 and 7.5 mV, with thresholds through 10 Ohm
of 1.36 and 2.45 mV rms. The cells as they now stand read 2.99 and 3.52 mV rms, largest 6.5 and
7.6 mV, and 2.35 and 3.42 mV rms through 10 Ohm (the same command, samples 1 and 2). The latch's
own offset fell, and the shift that mismatch makes of the kick through the source impedance is
now as large as it. The offset bench and the sigma command measure through
the real impedances, so tl_sigma carries it.

### Design failures, causes and fixes

1. First circuit: decision at slow too slow (0.87-1.01 ns). Cause: at ss, 0 C, 1.08 V the
   sg13_lv thresholds rise as L shrinks (0.52 V nmos at 0.13u), so the latch sat near 0.5 V in
   weak inversion, and Q rising needed two NOR gates. Fix: the Q-rising path sized up, tail 1.5u
   (0.85 ns). The coarse comparator keeps that SR latch.
2. First circuit: offset 5.2 mV at tt, 5.7 mV at slow, with the latch weighing as much as the
   pair. Replaced by the fine comparator below (failures 5-7).
3. First circuit's offset bench read +0.125 mV with no mismatch: a sampling edge sat on vd = 0.
   The ramp bench is gone; the bisection's first test at vd = 0 resolves either way and only
   moves the result by one final step (0.0625 mV).
4. First circuit: kickback (review K1), confirmed above: 65-79 mV differential within 200 ps
   on S8 at fast, code 7 lost. Cause: the NMOS pair's drains fall with the latch and pull their
   gates through Cgd, and its channel charge (3 um2 a side) is drawn at every edge through the
   ring's 6-8 kOhm. Fix: neutralising dummies, a double-tail fine comparator whose input drains
   are apart from the latch, and the self-timed reset.
5. PMOS-input StrongARM too slow: 1.4 ns at CM 0.4 V and 1.9 ns at 0.5 V, no decision at 0.6 V
   (slow). Cause: the pair's drains charge to VDD and the pair enters triode before OP and ON
   reach the nmos threshold (0.5 V at L = 0.13u), so the latch regenerates from about 30 mV with
   both latch pairs barely on; a wider latch pmos and L = 0.3u nmos did not help. Fix: the
   double-tail latch (0.72-0.85 ns at CM 0.4-0.6 V in its first sizing).
6. Double-tail offset beyond 16 mV. The first sizing (release 1u, latch tail 2u, latch nmos
   1u x 0.3u) left most of 16 comparators outside the +-16 mV search at slow. Cause: the latch
   tail pulls OP and ON down against the release devices at once, and the latch regenerates on
   its own offset before DIP and DIN have risen (OP and ON sag by 0.3 V while DIP is below
   0.36 V). Fix: release devices 4u, latch tail 0.5u, latch nmos 1u x 0.5u, latch pmos 0.5u:
   3.06 mV (seed 4, against about 7.5 mV, one comparator outside the range, with release 2u and
   tail 1u). Tried and worse: latch nmos 1u x 1u, 2u x 1u or 2u x 0.5u (1.6-2.7 ns or wrong
   decisions at slow); release 8u (3.3 mV on seed 3 but a wrong decision at slow; with latch
   nmos 2u x 1u, 2.9 mV but 1.6 ns); a latch tail gated by DIP and DIN (wrong decisions); a
   tail boost from S and R (no faster).
7. Offset bench read Q too early. Q was read 1.0 ns after the edge, when a mismatched
   comparator at slow had only just set its SR latch (0.05 V on one at -20 mV), and the SR
   latch sits near VDD/2 after the operating point. Fix: Q is read 1.9 ns after the edge, CLK
   still high. It did not explain failure 6 (the offsets moved by under 0.4 mV).
8. Input capacitance after the decision read -173 and +504 fF. Cause: the twin comparators of
   the charge measurement decided at different times (2 and 7 mV), so their self-timed resets
   fell inside the window. Fix: both twins at 30 mV, the second step 1.8 ns after the edge.
9. Kick windows missed the coarse comparator: it starts 0.2 ns after the pin edge (NAND, then
   EN), after a window of 250 ps from the pin. Fix: the window runs from CKC to 1 ns later.
10. The source impedance first assumed was low. The benches drove the fine comparator through
   6 kOhm; the preprocessor's delay resistors make it 15.7 kOhm at phase 0 and 11.5 kOhm at
   phases 1 and 3 (slow), and its fine common mode is 0.28-0.37 V, not 0.4-0.6 V. Through those
   impedances the kick, which follows the signal, takes part of the overdrive: the decision at
   slow went from 1.11 to 1.21 ns and the offset from 4.07 to 5.30 mV (with the lower common
   mode). Fix in the benches: comparator.sp drives the fine comparator through 16 kOhm and the
   coarse one through 4.5 kOhm at the common modes the preprocessor gives, and comp_offset.sp
   gives each comparator rsrc plus its phase's delay resistor. The circuit's answer is open.

11. Second round: a larger fine pair (12u, dummies 6u) was slower at slow (1.25 ns) and took
   18.4 fF of input. Cause: its drains and dummies load DIP and DIN as much as it adds current at
   CM 0.45 V, where the pair sets the rate. Fix: none; the pair went the other way (6u).
12. Release devices of 4u x 0.25u made the fine comparator slow at CM 0.45 V (1.21 ns). Cause:
   their gates are half of DIP and DIN's load, so the input stage took 0.8 ns to bring them to
   0.5 V. Fix: 2u (1.01 ns at CM 0.45 V with the rest unchanged, and 30 fJ less at slow), then
   L = 0.13u for less load on DIP and DIN and about 1 mV less offset.
13. With the release devices at 2u, CM 0.25 V became the slow case (1.10 ns). Cause: the full
   tail gave the pair 0.8 V of VSG, DIP and DIN passed the release level in 0.35 ns, and the weak
   latch (tail 0.5u) then sat with OP and ON sagged together near VDD/2 for 0.5 ns. Fix: latch
   tail 1u and a current-limiting input tail of 2u (0.96 ns, and the pair at a higher gm/Id).
14. An output latch with unequal drivers decided wrongly. Q's pull-up (1.5u, gate ON) against
   QB's (1u, gate OP) loaded ON more, and a +2 mV input decided 0 at slow. Fix: equal drivers on
   OP and ON (now 0.75u).
15. Neutralising dummies turned round (gate on the opposite drain, source and drain on the input:
   no channel in either phase) saved 2 fJ and raised the kick at tt from 1.74 to 2.68 mV.
   Cause (probable): the pair's own gate-drain charge grows once it leaves saturation, and only
   a dummy whose channel forms at the same time follows it. Fix: dummies kept as they were.
16. A later latch enable (the middle inverter at L = 0.5u) cost 7 fJ instead of saving the
   crowbar current. Cause (probable): its slow edge draws through-current in the next inverter.
   Fix: kept at L = 0.3u.
17. The half-width pair decides later. At 4.5u the fine decision at slow, CM 0.25 V went from 0.85
   to 0.97 ns (limit 1 ns), and at tt from 0.56 to 0.63 ns. Cause (probable): on the same 2u tail
   the smaller pair gives less transconductance, so DIP and DIN part more slowly before the
   release. Fix: none; the row holds with 3 % to spare at slow.

### Open

- Energy: the 19 comparators take 0.537 mW at tt and 200 MHz with every Q toggling every cycle
  (16 x 145 + 3 x 124 fJ), 0.498 mW with Q steady (16 x 134 + 3 x 114 fJ), against the 0.5 mW
  budget: met with Q steady, 0.037 mW over with Q toggling every cycle. A split of the fine
  comparator's supply at tt, at an earlier step of this round (8u pair, release devices at
  L = 0.25u, 163 fJ in all): input stage 50-63 fJ (DIP and DIN reach VDD before
  the self-timed reset), release devices and latch 37-52 fJ, output logic 31-35 fJ, clock and
  enable 28 fJ. Not run: the power bench with these cells.
- Offset at slow: 3.83 mV, the mean of the 40 sigma samples' rms, against 3.5 mV, after three
  recorded attempts (doc/attempts/comparator_offset.md). The input pair alone gives about 2.6 mV;
  a pair large enough for 3.5 mV would put about 17 fF on each input and take more off bw_folded.
  Not tried: cancelling the common-mode kick (probably it cuts the pair's VSG during integration
  through the source impedance) or a latch enable timed by a replica of the integration.
- Energy after the offset attempts: 133 fJ a cycle at slow against 115 fJ (fine, Q toggling); the
  power bench in CI carries it.
- Common-mode kick: 124 mV (slow) to 350 mV (fast) through 16 kOhm, about what the first cut gave.
- The offset search takes 50-66 s a sample at slow on this machine (41 s when first timed); the
  30 s aim was not worked on.
- Not run: the offset at tt and fast with mismatch; the coarse offset beyond two seeds;
  kickback.sp at 0.28 V; the ramp, the power bench and the sigma command with these
  comparators; a .noise estimate of comparator noise.

## Encoder
What was built: rtl/encoder.sv (rising-edge capture of the comparator word, one cycle of logic
into DOUT; latency 2; until the fourth plan a falling-edge capture and a rising-edge re-register), the reference tests/encoder/reference.py, the exhaustive Icarus
bench tests/encoder/encoder_tb.sv (RTL and the synthesised gate netlist), the transistor
netlist build (flow/build_encoder.sh, flow/verilog_to_spice.py) with its check
tests/encoder/netlist_check.sp, and the d_cosim wrapper rtl/encoder_cosim.sv with its check
tests/encoder/cosim_check.sp. All run by tests/test_encoder.py.

### Figures (where they come from)

| figure | value | source |
|---|---|---|
| cells | 141 (25 sg13g2_dfrbpq_1) | Yosys, typical Liberty 1.20 V 25 C, flow/build_encoder.sh |
| area | 2449.4 um2 (flip-flops 1224.7) | same, Liberty cell area, no fill, no placement |
| exhaustive bench | 4352 vectors, 0 failures, 0 unknown outputs | Icarus, RTL and gate netlist, encoder_tb.sv |
| transistor netlist | codes 0, 0, 37, 37, 26, 26 as expected, no level outside 10 % of a rail | netlist_check.sp, kit cells, tt, 1.2 V, 27 C (schematic, no wire loads) |
| encoder power | 0.249 mW (0.358 with 44 flip-flops) | same run, mean VDD current 10-30 ns; data change twice, so it is the clock's share |
| clock load | 69 fF (25 flip-flop clock pins, before wire) | typical Liberty pin capacitances |
| RST_N load | 127 fF (25 reset pins) | same |
| cosim DOUT delay | 60 ps after CLK rising (3 x 20 ps) | cosim_check.sp |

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

### The encoder's flow and its bench around the model

- encoder_flow (flow/encoder_flow.sh, `signoff sim signoff/umafold.toml encoder_flow --corner
  tt`): OpenSTA on the block that `make build` routed (section "The placed block"), on
  6_final.odb with its OpenRCX parasitics, one Liberty at a time (slow 1.08 V 125 C, fast
  1.32 V -40 C), 5 % derate: setup slack +0.429 ns (slow, register to the dout register), hold
  slack +0.197 ns (fast, rst_n removal), 0 route violations, about 1.5 CPU-seconds. It fails when
  the block is missing or older than its sources (`make -q`), so CI routes the encoder once, in
  `make build`. While the bench ran the flow itself, at 40 % utilisation on a free die, it read
  +0.680 and +0.229 ns and took 3.5 CPU-minutes.
- Routing took 416 CPU-seconds with the platform's own tracks; tracks on the cells' grid (0.48
  um in x, 0.42 um in y on Metal1 to Metal5) and a layer adjustment of 0.3 bring the whole flow
  to about 150.
- The worst hold figure is rst_n removal at fast, and it rests on the SDC's assumed release of
  rst_n 0.2 ns after CLK rising (an outside register); the SDC says so.
- encoder_tb (benches/encoder_tb.sv, `signoff sim signoff/umafold.toml encoder_tb --corner tt`):
  the static model at tt (the blocks' DC runs: every fine bit is the sign of its fold signal at
  the sampled input) drives rtl/encoder.sv over a 529-sample ramp and a 512-sample sine, with a
  single bubble on every third sample; 1050 checks against the model's own code two cycles
  later, 0 failures, 348 bubbles, every code hit, 0 unknown output bits after the power-up and
  mid-run resets. The planted plain wrap (tests/faults/encoder_plain_wrap.patch) gives 180
  failures.

### The placed block

`make build` places and routes the encoder as a block of fixed size that sits under the
comparator row (flow/encoder_route.sh: the kit's stock ORFS flow with flow/orfs/config.mk, about
3.5 CPU-minutes on two cores, the only ORFS run of CI). It writes build/gds/encoder.gds (the
flow's own merge of the routed DEF with the kit's standard-cell GDS, top cell umafold_encoder),
build/encoder/encoder_routed.v, written again from 6_final.odb because the flow's 6_final.v
leaves out the physical cells, and build/encoder/encoder_routed.spice (flow/verilog_to_spice.py
--routed over the kit's cell subcircuits, with the ports of the synthesised netlist). The table
gives the block as built.

| Figure | Value |
|---|---|
| die | 350.4 x 30.24 um (10,596 um2); core x = 4.8 to 345.6, y = 3.78 to 26.46 um, 6 rows |
| cells | 243 with transistors (25 flip-flops, 5 clock-tree buffers of buf_4, 19 hold delay cells, 10 repair buffers) and 1245 fill cells; 3320 um2 of cells, 43 % of the core |
| supplies | TopMetal1 straps 2.2 um wide, y = 3.15 to 27.09 um, left edges at x = 17.3, 92.9, 168.5, 244.1, 319.7 (VSS) and 55.1, 130.7, 206.3, 281.9 (VDD), over the rows' Metal1 rails |
| timing | setup +0.530 ns (slow), hold +0.194 ns (fast), 0 route violations (encoder_flow) |
| LVS, DRC | checked inside the macro (umafold_adc: LVS against cells/adc.spice with encoder_routed.spice, the kit's DRC deck); the block alone was checked by hand in its 44-flip-flop form only |
| transistors at tt | in its 44-flip-flop form, tests/encoder/netlist_check.sp on encoder_routed.spice read 566 uW against 358 uW for the synthesised netlist (no wires in either); in this form the block cut out of the extracted macro reads about 0.65 mW with the macro's own comparator outputs (a scratch bench, doc/attempts/power_macro.md) |
| clock pin load | one sg13g2_buf_4 input, 3.7 fF (typical Liberty), and the wire to it, on the macro's CLK pin |

The pins are Metal4, 0.3 um wide and 0.8 um long, on the die's edge, at the x given (their
centres).

| Pin | Edge | x (um) |
|---|---|---|
| clk | north (y = 30.24) | 1.92 |
| fine[k], k = 0 to 15 | north | 11.04 + 18.24 k (11.04 to 284.64) |
| coarse[k], k = 0 to 2 | north | 302.88, 321.12, 339.36 |
| rst_n | south (y = 0) | 147.84 |
| dout[k], k = 0 to 5 | south | 156.96 + 9.12 k (156.96 to 202.56) |

The analog benches keep the synthesised netlist, build/encoder/encoder.spice, so the schematic
power row leaves out the routed block's clock tree, buffers and wires. The drawn macro's own power
row (umafold_adc, power_macro) reads them on the extracted macro; it showed the estimate made here
in the 44-flip-flop form (about 0.2 mW more, a row near 4.8 mW) to be 0.6 mW short (section
"Rising-edge capture and the drawn macro's power").

Failures met while building the block, with cause and fix:

1. **A clock tree of buf_16.** Left to itself the tree builder took sg13g2_buf_16 for all 13
   buffers of 44 flip-flops, and with buf_8 (on five rows) the netlist check read 631 uW. Fix:
   CTS_BUF_LIST of buf_2 and buf_4 (566 uW), the hold slack still +0.197 ns.
2. **Seven rows became six without an error.** A core from y = 3.36 um was snapped to 3.78 um
   (IFP-0028, a warning), because rows start on multiples of the 3.78 um site height from the die's
   origin. Fix: the core's edges on that grid.
3. **The pin file could not see its own values.** ORFS sources IO_CONSTRAINTS inside a procedure,
   so the file's top-level variables were local to it and its procedures failed ("can't read
   ::die_top"). Fix: the values passed as arguments.
4. **The converter refused the routed netlist.** The tree builder's load inverters (clkload0 to 3)
   are written with their output left out, and the converter took only an empty output as
   unconnected. Fix: an output left out is unconnected too; an input left out still stops it.
5. **Five rows cost twice the CPU.** At 73 % the detailed router spent 2.6 CPU-minutes on its last
   14 violations in one run (another run of nearly the same netlist cleared them in four
   iterations). Six rows route in three iterations, and the flow takes about 3.5 CPU-minutes.

### Rising-edge capture and the drawn macro's power (fourth plan)

The power row read on the extracted macro (umafold_adc, macro_power) gave 5.51 mW at tt against
5 mW, where the schematic bench with the synthesised, unplaced encoder gave 4.87 mW. The cause was
the encoder: 0.99 mW in the extracted macro against its 0.4 mW budget, split by giving each block's
devices their own branch from VDD in a copy of the extracted netlist. Its 44 flip-flops cost about
0.32 mW in clock energy alone, the clock tree (13 sg13g2_buf_4, 4 load cells, 19 cloned clock
inverters) and the port and repair buffers added about 0.2 mW, and its wires 0.40 mW. The clock
buffer's encoder chain, a copy of the comparator chain, drove one buffer input and 43 fF. The
fourth plan (its own page) and its review (design review, Y1-Y4) set the fix, and
doc/attempts/power_macro.md records the three attempts with their figures.

- The encoder captures the 19 comparator outputs on CLK rising, a full cycle after they were
  launched, and decodes them into DOUT on the next edge: 25 flip-flops, the same latency and the
  same DOUT timing. The first form of the plan registered the code alone (12 flip-flops, 5.02 mW
  on the macro), and the review showed that a late decision then reaches the code's bits in
  different cycles.
- The encoder's clock tree is fed from the CLK pin, and the clock buffer keeps its comparator
  chain alone (23.6 x 11.1 um, 262 um2; CKC edge 57.8 ps at slow, 100 C, signoff/clkbuf.toml).
- The flow maps for area, buffers no port, adds no clock load cells and places for wire length at
  85 % density: 243 logic cells (25 flip-flops, 19 hold delay cells on the comparator inputs), 43 %
  of the core, setup slack +0.530 ns (slow), hold slack +0.194 ns (fast), 0 route violations
  (encoder_flow).
- The exhaustive bench now drives X from 0.3 ns after CLK rising and each vector from 1.2 ns, as
  the comparators give it, so only a rising-edge capture a cycle later sees it, and the reset
  pulse is followed by one cycle of 0 and then the held word. Five mutants in scratch copies fail
  it: a falling-edge capture (1903 failures), stage 1 without reset (3), dout without reset (4),
  stage 1 with a synchronous reset (1) and one more stage (1905). The bench around the model
  records each word at the rising edge that captures it and reads 0 failures of 1050 checks.

Failures met on the way, with cause and fix:

1. **A block that routed on Metal5 was shorted to the clock row's rails.** The clock buffer's
   Metal5 rails ran from edge to edge across the encoder at the buffer's rail heights. The old
   block used no Metal5 there by chance; a block placed with other settings did, and the
   macro's LVS failed. Fix: the clock row's rails stop 1 um short of the encoder.
2. **Hold delay cells on every input.** The comparators' outputs move 0.24 ns after their clock
   at fast (the coarse comparator for 2 mV, 60 ps more from the CLK pin), while the encoder's
   clock tree has three levels. One minimum input delay serves both corners, so the flow pads the
   19 inputs for the slow Liberty, where the tree reads 0.49 ns. They cost an estimated 0.05 mW and
   stay.
3. **A flatter clock tree drew more.** Clustering all 25 sinks under buf_8 or buf_16 read 0.68 and
   0.78 mW for the encoder alone against 0.65 to 0.68 mW with the tree of buf_4.

### Open

- The transistor check runs at tt only; the power bench takes the encoder at tt, as synthesised
  (see "The placed block").
- The drawn macro reads 5.09 mW at tt (pending, power_macro; signoff sim of 75d41bc): the
  encoder about 0.65 mW, the comparators 0.74 mW and the preprocessor 3.59 mW are each over their
  budgets.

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
### Third gain chain

The same bench and command on the cells as they now stand, smallest margin in mV and the device
kind that sets it:

| corner | 1.08 V, 0 C | 1.32 V, 0 C | 1.08 V, 100 C | 1.32 V, 100 C |
|---|---|---|---|---|
| tt | 30 (PMOS source) | 53 (PMOS source) | 4 (PMOS source) | 25 (PMOS source) |
| slow | 23 (PMOS source) | 45 (PMOS source) | -2 (PMOS source) | 18 (PMOS source) |
| fast | 35 (PMOS source) | 59 (PMOS source) | -40 (preamp input) | -4 (folder pair) |

The row is missed, with 50 mV at 2 of the 12 points as before. The preamp inputs lost 15 mV at
fast, 100 C, 1.08 V, since at two thirds of the current on the same area their VGS is lower; the
folder's window between the pairs (fast, 100 C) and the PMOS sources (slow, 100 C) is as narrow as
before. The analysis and three attempts are in doc/attempts/headroom.md.

### Second gain chain

benches/headroom.sp now lists the second chain's devices: per quad the four inputs and two tails, per
folder the ten pair devices, five tails, four PMOS sources and two cascodes. The bias cell is simulated
from its extracted layout (its devices are renamed there), so the bench checks it by VBN instead. The margin is VDS - VDSAT of the PSP device (`vds - vdss`, abs()
for a PMOS). Tails, PMOS sources, cascodes and bias mirrors count at every point; a device of an input
pair counts where its pair is active, that is vd within one preamp pitch (64 mV) of the pair's
threshold (quads at T_k, folder pairs at the threshold of the string tap they read; F2's fixed pair
never). Points: vd = -320, -288, -256, 0, +256, +288, +320 mV. The limit stays 50 mV.

Run: schematic, `signoff sim signoff/umafold.toml headroom --corner C --at temp=T --at vdd=V`, each of
the 12 points. Smallest margin in mV, and the device kind that sets it:

| corner | 1.08 V, 0 C | 1.32 V, 0 C | 1.08 V, 100 C | 1.32 V, 100 C |
|---|---|---|---|---|
| tt | 35 (PMOS source) | 58 (PMOS source) | 10 (PMOS source; pairs 24, inputs 25) | 12 (folder pair) |
| slow | 28 (PMOS source) | 50 (PMOS source) | 3 (PMOS source) | 24 (PMOS source) |
| fast | 41 (PMOS source) | 41 (folder pair) | -25 (preamp input; pairs -15) | -28 (folder pair) |

Tails hold 154-232 mV (preamp) and 130-380 mV (folder). The row is missed: 50 mV is reached at 2 of the
12 points, and the worst is -28 mV (folder pairs at fast, 100 C, 1.32 V) and -25 mV (the top and bottom
quads' inputs one pitch off their thresholds at fast, 100 C, 1.08 V). These figures are with the ladder
and bias from their extracted layouts and the rest from the schematic. The cause is the
stack (section "Second gain chain: sums"): PSP gives weak-inversion devices a VDSAT of 0.16-0.21 V, and
the preamp inputs, the folder pairs and the PMOS sources cannot all keep 50 mV at fast, 100 C with
a preamp drop that still gives the folds their sharpness; the cascode gate, which follows Iref, moves
X the wrong way across the corners by about 50 mV. What would recover it, not done: a cascode-gate
reference whose drop does not grow with Iref, and lower-VDSAT PMOS sources (more width at X, so less
bandwidth).

### First circuit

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
### Third gain chain

A scratch copy of benches/gbw.sp on the analog level (the real comparators in reset and 10 fF of
wire on each of their inputs, as benches/bw.sp loads the ring) read each node at its own crossing,
schematic, `signoff sim` at each corner. The preamp output, the string midpoint and the coarse
input are taken from vd at the pins; the cascode source X of F0, the folded node F0 and the ring
taps from the string midpoint B9, which F0's pair at k = 32 reads, so that the table gives the
pole after the folders alone. Gain (V/V) and -3 dB point (MHz):

| node | slow, 1.08 V, 100 C | slow, 1.08 V, 0 C | tt, 1.2 V, 25 C | fast, 1.32 V, 100 C |
|---|---|---|---|---|
| preamp output A10, from vd | 1.69, 122 | 2.10, 125 | 2.11, 129 | 1.89, 131 |
| string midpoint B9, from vd | 1.67, 90 | 2.06, 93 | 2.07, 99 | 1.87, 102 |
| coarse input C32, from vd | 1.67, 65 | 2.05, 67 | 2.07, 74 | 1.87, 81 |
| cascode source X of F0, from B9 | 0.59, 350 | 0.75, 432 | 0.77, 466 | 0.66, 378 |
| folded node F0, from B9 | 2.49, 192 | 3.36, 218 | 3.56, 242 | 2.98, 233 |
| ring tap S1, from B9 | 2.36, 192 | 3.15, 216 | 3.36, 241 | 2.82, 233 |
| ring tap S2, from B9 | 2.32, 195 | 3.09, 217 | 3.30, 242 | 2.78, 234 |
| gain from vd to S2 (B9 x S2) | 3.88 | 6.36 | 6.85 | 5.19 |

The second chain, read the same way at slow, 100 C: preamp 1.59 and 200 MHz, B9 1.58 and 153 MHz,
C32 61 MHz, X 0.69 and 290 MHz, F0 2.67 and 116 MHz, S1 2.53 and 114 MHz, S2 2.48 and 115 MHz, so
3.92 from vd to S2. The pole after the folders rose 1.66 times at slow, 100 C; the model's
tau_fold, which it fits from the fine signals' mean bandwidth and the string's pole, fell 2.1
times (1.62 to 0.77 ns; 0.83 ns after the string's last change, section "Preprocessor", item 17).
The table was read before that change (coarse taps 21 kOhm, delayed taps 4.0 kOhm). The gain to
the weakest phase is 1 % below the second chain's at slow, 100 C and 1 % above it at slow, 0 C.

### Second gain chain

benches/gbw.sp at each node's own crossing, H from the pins, 18 fF of cparasitic for each comparator
input, schematic. Gain from vd (V/V) and -3 dB point (MHz); the folder's cascode source X is read as
v(XP - XN).

| node | slow, 1.08 V, 100 C | slow, 1.08 V, 0 C | tt, 1.2 V, 25 C | fast, 1.32 V, 100 C |
|---|---|---|---|---|
| preamp output A10 | 1.60, 206 | 1.99, 209 | 1.99, 215 | 1.77, 219 |
| string midpoint B9 | 1.59, 170 | 1.96, 175 | 1.97, 180 | 1.76, 181 |
| coarse input C32 (B9 delayed, 18 fF stand-in) | 1.59, 53 | 1.96, 54 | 1.97, 62 | 1.76, 72 |
| cascode source X of F0 | 1.09, 130 | 1.69, 142 | 1.74, 148 | 1.35, 140 |
| folded node F0, phase 0 | 4.25, 94 | 6.93, 99 | 7.41, 110 | 5.64, 112 |
| ring tap S1, phase 1 | 4.02, 93 | 6.45, 98 | 6.95, 109 | 5.33, 111 |
| ring tap S2, phase 2 | 3.95, 94 | 6.29, 99 | 6.81, 109 | 5.23, 112 |

Phase 3 mirrors phase 1. The gain of 5 at the weakest phase holds at slow, 0 C, tt and fast, 100 C,
and is missed at slow, 100 C (3.95), where the weak-inversion gm/Id of preamps and folder pairs falls
as 1/T. The bw bench with the real comparators reads 105.2 MHz at slow, 100 C, delay_spread_ps 35.3, with the
coarse taps delayed (Preprocessor, item 13); three attempts are recorded with the row's own figures. The pole sums are in section "Second gain chain: sums".

### First circuit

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

## Third gain chain: sums

The sums of the cells as they now stand. Node voltages are from operating points of
cells/preproc.spice with the benches' source network (a scratch deck beside benches/headroom.sp,
`signoff sim` at the named point, schematic leaves with the ladder and bias extracted), margins
(VDS - VDSAT of the PSP device) from benches/headroom.sp at the same points, gains and poles from
the gain-bandwidth table above. Slow is ss with wcs passives, fast ff with bcs passives.

### 1. Stack from VSS to VDD

The chain and its hand inequalities are those of the second chain (section "Second gain chain:
sums"); what moved is the preamps' VGS (20 uA a device on the same 48u/0.5u, about 18 mV lower)
and the folder's X (the cascodes carry 50 uA at balance, 36u wide). Node voltages in V, margins in
mV, at vd = -320, 0 and +320 mV.

Fast, 100 C, 1.08 V (3.59 mA from VDD):

| node or margin | vd = -320 mV | 0 | +320 |
|---|---|---|---|
| preamp outputs, k = 60 (P, N) | 0.610, 1.068 | 0.678, 1.000 | 0.916, 0.764 |
| string midpoint B9 (P) | 0.654 | 0.839 | 1.025 |
| F0 tail of the pair at k = 32 | 0.688 | 0.582 | 0.688 |
| X of F0 (P, N) | 0.771, 0.834 | 0.807, 0.807 | 0.834, 0.771 |
| cascode gate VBC | 0.381 | 0.381 | 0.381 |
| folded node F0 (P, N) | 0.295, 0.576 | 0.440, 0.440 | 0.576, 0.295 |
| folded node F1 (P, N) | 0.255, 0.615 | 0.374, 0.506 | 0.476, 0.397 |
| ring tap S2 (P, N) | 0.275, 0.596 | 0.407, 0.473 | 0.526, 0.346 |
| smallest margin over the five points: preamp inputs, pairs, sources, cascodes, tails | -40, 9, 8, 31, 112 | | |

Slow, 0 C, 1.08 V (2.37 mA from VDD):

| node or margin | vd = -320 mV | 0 | +320 |
|---|---|---|---|
| preamp outputs, k = 60 (P, N) | 0.688, 1.080 | 0.721, 1.058 | 0.985, 0.799 |
| string midpoint B9 (P) | 0.703 | 0.892 | 1.074 |
| F0 tail of the pair at k = 32 | 0.637 | 0.508 | 0.637 |
| X of F0 (P, N) | 0.822, 0.888 | 0.862, 0.862 | 0.888, 0.822 |
| cascode gate VBC | 0.324 | 0.324 | 0.324 |
| folded node F0 (P, N) | 0.178, 0.474 | 0.328, 0.328 | 0.474, 0.178 |
| folded node F1 (P, N) | 0.161, 0.490 | 0.230, 0.427 | 0.389, 0.263 |
| ring tap S2 (P, N) | 0.169, 0.482 | 0.279, 0.378 | 0.432, 0.220 |
| smallest margin over the five points: preamp inputs, pairs, sources, cascodes, tails | 173, 170, 23, 259, 167 | | |

Against the second chain, X sits 6 mV higher at fast, 100 C and 4 mV higher at slow, 0 C, and
the folded nodes 35-46 mV higher at balance (the cascodes' 50 uA into 7.6 kOhm against 30 uA into
11.2 kOhm); the heavy side reaches 0.58-0.62 V at fast, 100 C, where the cascodes keep 31 mV. The
headroom row's figures at all 12 points and its attempts are in doc/attempts/headroom.md.

### 2. Gain, pole, offset and current of every node

Gain and pole at slow, 100 C (gain-bandwidth table), offset at slow, 0 C (the sigma bench's
breakdown, means of its first four samples; section "Transition-level sigma"), currents by design
at the bias cell's 10 uA.

| group | current | gain (slow, 100 C) | pole (slow, 100 C) | offset share at slow, 0 C |
|---|---|---|---|---|
| preamp quads (12), 48u/0.5u inputs | 40 uA a pair, 0.96 mA in all | 1.69 at A10, 1.67 at B9 | 122 MHz at A10, 90 MHz at B9 (4.8 kOhm loads, 8.2 kOhm string) | 0.87 mV (preamps) |
| folder pairs (20), 36u/0.5u | 30 uA a device | 0.59 from B9 to X (current into the cascode's 1/gm) | X 350 MHz | 0.42 mV |
| folder tails (20) and PMOS sources (8) | 60 and 200 uA | - | - | 0.29 mV |
| cascodes (8), 36u/0.25u | 50 uA at the crossing, 20-80 uA at the fold peaks | 1 (current) | X, above | negligible |
| folded nodes, 7.6 kOhm, and ring (2.7 kOhm segments) | - | 2.49 from B9 to F0, 2.32-2.36 to S1 and S2 | 192-195 MHz | with the ladder, string and bias: 0.24 mV |
| fine comparators (16) | another block | - | 7 fF and 10 fF of wire a leg | comparator term 0.68 mV (offset 4.47 mV over the gain) |
| systematic INL | - | - | - | 0.51 mV |

By design the folders draw 1.60 mA from VDD (1.04 mA before) and the preamps 0.96 mA (1.44 mA);
the analog level reads 2.59 mA at slow, 100 C (2.51 mA before). At tt the power bench reads 4.63 mW (4.51 mW before); the analog level draws
3.08 mA from VDD at tt with the comparators in reset. tl_sigma over the sigma bench's 40 samples
at slow is 1.33 mV (1.24 mV before; 1.35 mV over the first 8), and the comparators' term 0.68 mV
against 0.59 mV with the 9u pair.

The pole after the folders: each folded node carries its own comparator behind 6 kOhm and a
quarter of the ring's twelve tap comparators, 68 fF of comparator input and wire against 94 fF
before, besides its own wire and the cascode's drain, through two thirds of the resistance. Taken
as two real poles with X (350 MHz, 290 MHz before), the folded node alone comes to about 229 MHz
against 127 MHz, and the pair reads 192 MHz from B9, against 116 MHz.

## Second gain chain: sums

These sums were written before the sizes were settled and are kept current with the cells (the figures
below are for the cells as they now stand). Hand figures use the device tables ("sg13_lv devices for
sizing") and the schematic operating point (PSP `gm`, `cgg`, `cgsol`, `cgdol`, `cjd`, `css`, `cjs`) at
the named corner. Checks are schematic runs of cells/preproc.spice with the benches' source network:
operating-point decks built from benches/headroom.sp, and benches/gbw.sp with 18 fF of cparasitic for
each comparator input. Slow is ss with wcs passives, fast is ff with bcs passives. A margin is VDS -
VDSAT of the PSP device, as benches/headroom.sp takes it.

### 1. Stack from VSS to VDD

From the pins: the preamp quad (NMOS pairs, tails to VSS, rppd loads to VDD) drives the string, the
string taps drive the folder pairs (NMOS, degenerated tails to VSS), the pair drains meet at X, the
source of the PMOS cascode that a PMOS source feeds from VDD, and the cascode drain is the folded node
with its rppd load to VSS. The ring and the comparators sit at the folded node's common mode.

The hand stack at fast, 100 C, 1.08 V, for the top quad (k = 68) and an active folder pair follows.
VGS figures hold the body effect read from the operating point.

| step | value | how |
|---|---|---|
| highest preamp gate | 0.96 V | VRT on the terminating quad, 0.944 V on k = 68 |
| preamp VGS (30-40 uA, 48u/0.5u) | 0.29-0.30 V | 0.18 V from the device tables plus about 0.11 V of body effect |
| preamp source | 0.66-0.67 V | |
| preamp VDSAT + 50 mV | 0.21 V | PSP vdss 0.155-0.165 V in weak inversion |
| lowest drain that the top quad allows | 0.88 V | the heavier output may drop 0.20 V |
| preamp drop at balance, 69 uA x 2.9 kOhm (bcs) | 0.20 V | the heavier output, one pitch off, drops 1.35 x that |
| string common mode at the active fold | 0.84 V | |
| folder pair VGS (20 uA, 36u/0.5u) | 0.24 V | weak inversion |
| folder tail node, active pair | 0.60 V | its higher gate 0.84 V |
| pair VDSAT + 50 mV | 0.22 V | PSP vdss 0.17 V |
| X needed | at least 0.82 V | |
| PMOS source VDSAT + 50 mV | 0.26 V | PSP vdss 0.21 V at 1.25 uA/um, L = 1u |
| X allowed | at most 0.82 V | |
| cascode VDSAT + 50 mV | 0.20 V | |
| folded node allowed | at most 0.62 V | the heavy side reads 0.55 V |

Written as two inequalities: the string common mode must sit at least (PMOS vdss + pair vdss + 100 mV -
pair VGS) = 0.34 V under VDD for the folder, and the preamp's heavier output at most (VDD - highest gate
+ preamp VGS - preamp vdss - 50 mV) = 0.20 V under VDD for the preamp. Both hold only with a preamp
drop near 0.15 V at fast, 100 C, which leaves the folds too soft when hot (design notes, Preprocessor,
item 7): 50 mV on every device at this crossing is out of reach for this chain by about 0.1 V in all.
The sizes split the shortfall between the preamp inputs, the folder pairs and the PMOS sources.

Simulated stack (operating points, schematic). Node voltages in V; margins are the smallest of each
device kind at that point, in mV (pairs and preamp inputs counted where active, within one preamp
pitch of their threshold).

Fast, 100 C, 1.08 V:

| node or margin | vd = -320 mV | -256 | 0 | +256 | +320 |
|---|---|---|---|---|---|
| preamp tail, k = 68 (SA, SB) | 0.567, 0.570 | 0.570, 0.566 | 0.609, 0.513 | 0.668, 0.441 | 0.682, 0.427 |
| preamp outputs, k = 68 (P, N) | 0.598, 1.073 | 0.602, 1.069 | 0.655, 1.018 | 0.808, 0.867 | 0.860, 0.815 |
| string at k = 32 (P, N) | 0.650, 1.023 | 0.666, 1.006 | 0.837, 0.837 | 1.006, 0.666 | 1.023, 0.650 |
| F0 tails, k = 0 / 32 / 64 | 0.611 / 0.702 / 0.721 | 0.599 / 0.704 / 0.741 | 0.703 / 0.598 / 0.703 | 0.741 / 0.704 / 0.599 | 0.721 / 0.702 / 0.611 |
| X of F0 (P, N) | 0.761, 0.830 | 0.801, 0.801 | 0.801, 0.801 | 0.801, 0.801 | 0.830, 0.761 |
| cascode gate VBC | 0.382 | 0.382 | 0.382 | 0.382 | 0.382 |
| folded node F0 (P, N) | 0.248, 0.532 | 0.390, 0.393 | 0.394, 0.394 | 0.393, 0.390 | 0.532, 0.248 |
| folded node F1 (P, N) | 0.210, 0.569 | 0.305, 0.477 | 0.325, 0.462 | 0.311, 0.472 | 0.432, 0.348 |
| ring tap S2 (P, N) | 0.229, 0.551 | 0.348, 0.435 | 0.359, 0.428 | 0.352, 0.431 | 0.482, 0.298 |
| F1 cascode currents (P, N), uA | 15.8, 62.0 | 27.6, 50.6 | 29.7, 49.0 | 28.7, 49.6 | 49.3, 28.9 |
| margin: preamp inputs (active) | -18 | -27 | 100 | -27 | -18 |
| margin: preamp tails | 221 | 236 | 312 | 236 | 221 |
| margin: folder pairs (active) | -5 | -9 | 5 | -9 | -5 |
| margin: folder tails | 130 | 127 | 127 | 127 | 130 |
| margin: PMOS sources | 12 | 19 | 26 | 19 | 12 |
| margin: cascodes | 75 | 121 | 147 | 121 | 75 |

Slow, 0 C, 1.08 V:

| node or margin | vd = -320 mV | -256 | 0 | +256 | +320 |
|---|---|---|---|---|---|
| preamp tail, k = 68 (SA, SB) | 0.517, 0.531 | 0.517, 0.504 | 0.519, 0.398 | 0.546, 0.313 | 0.560, 0.299 |
| preamp outputs, k = 68 (P, N) | 0.681, 1.080 | 0.684, 1.080 | 0.703, 1.071 | 0.854, 0.927 | 0.918, 0.863 |
| string at k = 32 (P, N) | 0.700, 1.073 | 0.713, 1.062 | 0.890, 0.890 | 1.062, 0.713 | 1.073, 0.700 |
| F0 tails, k = 0 / 32 / 64 | 0.545 / 0.651 / 0.657 | 0.520 / 0.645 / 0.660 | 0.645 / 0.520 / 0.645 | 0.660 / 0.645 / 0.520 | 0.657 / 0.651 / 0.545 |
| X of F0 (P, N) | 0.814, 0.885 | 0.860, 0.855 | 0.858, 0.858 | 0.855, 0.860 | 0.885, 0.814 |
| cascode gate VBC | 0.324 | 0.324 | 0.324 | 0.324 | 0.324 |
| folded node F0 (P, N) | 0.144, 0.437 | 0.300, 0.283 | 0.293, 0.293 | 0.283, 0.300 | 0.437, 0.144 |
| folded node F1 (P, N) | 0.129, 0.452 | 0.193, 0.389 | 0.195, 0.391 | 0.184, 0.399 | 0.354, 0.227 |
| ring tap S2 (P, N) | 0.137, 0.444 | 0.247, 0.336 | 0.244, 0.342 | 0.233, 0.350 | 0.396, 0.186 |
| F1 cascode currents (P, N), uA | 7.1, 41.3 | 12.4, 36.1 | 12.6, 36.3 | 11.5, 37.2 | 35.2, 13.4 |
| margin: preamp inputs (active) | 196 | 184 | 316 | 184 | 196 |
| margin: preamp tails | 154 | 169 | 259 | 169 | 154 |
| margin: folder pairs (active) | 157 | 155 | 159 | 155 | 157 |
| margin: folder tails | 194 | 188 | 188 | 188 | 194 |
| margin: PMOS sources | 26 | 27 | 28 | 27 | 26 |
| margin: cascodes | 296 | 315 | 320 | 315 | 296 |

At slow, 0 C X sits high (the PMOS sources have the least margin), and at fast, 100 C low (the folder
pairs and the top quads have the least). The cascode gate is VDD minus a PMOS diode minus Iref x 23
kOhm, and Iref = (VRT - VGS)/58 kOhm grows about 25 % from slow, 0 C to fast, 100 C, so X moves the
wrong way across the corners by about 50 mV. The light cascode keeps 7.1 of 24 uA (29 %) at the fold
peaks at slow, 0 C and 15.8 of 39 uA at fast, 100 C, above the fifth that the plan asks for; the
comparators see 0.13-0.45 V at slow, 0 C and 0.21-0.57 V at fast, 100 C.

### 2. Gain, pole, offset and current of every node

Per device group at slow (ss, wcs passives, 1.08 V): gain and pole at 100 C, offset at 0 C. Offsets are
input-referred sigma in mV of vd for a phase-0 fine signal (one folder); an interpolated phase takes two
folders with weights (4 - m)/4 and m/4, which lowers the folder terms by up to 0.71. Currents are
from the operating point at slow, 100 C (tt runs about 13 % higher, 20 % in the folder tails).

| group | current | gain (100 C) | pole, alone (100 C) | offset share (0 C) |
|---|---|---|---|---|
| preamp quads (12), 48u/0.5u inputs | 60 uA a pair, 1.44 mA in all | gm 0.64 mS x 3.5 kOhm (wcs) = 2.2, 1.6 at the string (gbw 1.60) | 3.5 kOhm on about 135 fF (2 x (9 + 1.6 x 20) fF of drains, 47 fF of folder gate, 6 fF of wire and rppd): 335 MHz; 202 MHz measured with the string | 0.81 mV a device, 1.63 mV a quad, loads (12 um2) 0.40 mV: 1.68 mV a quad; about 0.69 mV after the string (from the mismatch runs, averaging gain 2.4) |
| string (6 kOhm wcs a half pitch) | none at balance | 1.59 at the midpoints (gbw) | midpoint: about 4.3 kOhm on 55 fF, 670 MHz alone; 175 MHz measured | in the preamp row |
| folder pairs (20), 36u/0.5u | 20 uA a device | gm 0.40 mS | - | 0.93 mV a device, 1.32 mV a pair at the string, 0.67 mV in vd (string gain 1.96 at 0 C) |
| folder tails (20), 4 x 4u/4u over 3 kOhm | 40 uA | - | - | sigma(dI/I) 0.23 % (MOS 0.20, rppd 0.11); 2 sigma_I / gm = 0.34 mV at the string, 0.17 mV in vd |
| PMOS sources (8), 26 x 4u/1u in two instances | 128 uA | - | - | sigma(dI/I) 0.28 % (Vth 0.24, L 0.14); sqrt(2) sigma_I / gm = 0.93 mV at the string, 0.47 mV in vd |
| cascodes (8), 6 x 4u/0.25u | 26 uA at the crossing | 1 (current) | X: gm 0.39 mS on about 212 fF (5 x 22.6 of pair drains, 2 x 39 of source drains, 20.5 of cascode source): 294 MHz | negligible |
| folded nodes, 11.2 kOhm (12.3 kOhm wcs) | 26 uA | gm 0.40 mS x about 10.6 kOhm with the ring = 4.3 (gbw 4.27) | about 95 fF (its comparator behind 9 kOhm, a quarter of the twelve tap comparators, 11 fF wire, cascode drain and rppd) on about 8.5 kOhm: 200 MHz | load mismatch 0.46 % (10.7 um2) x 0.28 V = 1.8 mV at the node, 0.26 mV in vd |
| ring taps (4 kOhm segments) | none at balance | 0.93-0.95 of the folded node (gbw) | about 9.4 kOhm Thevenin on 21 fF: 800 MHz | segments, about 0.1 mV |
| fine comparators (16) | another block | - | 18 fF each, in the taps | 3.5 mV / 6.3 (gain at 0 C, weakest phase) = 0.55 mV |
| systematic INL | - | - | - | 0.50 mV rms (static, slow, 0 C, 1.08 V) |

Sum of the shares at slow, 0 C, phase 0: sqrt(0.50^2 + 0.69^2 + 0.67^2 + 0.17^2 + 0.47^2 + 0.26^2 +
0.55^2) = 1.35 mV. The interpolated phases average the folder terms; the hand mismatch runs of the
preprocessor alone (12 seeds, section "Preprocessor") read a mean of 1.04 mV with the systematic part,
so tl_sigma is estimated at 1.2 mV with a 3.5 mV comparator, against the limit of 1.8 mV. Tails and
sources together give 0.50 mV at phase 0, the plan's share; the tails reach sigma(dI/I) 0.23 % and the
sources 0.28 %, above the 0.25 % asked, because the stack leaves them no room for a lower VDSAT or rppd.

Gain from vd to the comparators, per phase (benches/gbw.sp): slow, 0 C 6.93, 6.45, 6.29 (phases 0, 1, 2;
3 as 1); tt 7.41, 6.95, 6.81; fast, 1.32 V, 100 C 5.64, 5.33, 5.23; slow, 100 C 4.25, 4.02, 3.95. The
row's 5 at the weakest phase is missed only hot at slow, where the weak-inversion gm/Id falls as 1/T.

Product of the poles for the weakest fine signal (phase 2, slow, 100 C): string midpoint 170 MHz
(measured with the preamps), cascode source 294 MHz, folded node 200 MHz, ring tap 800 MHz. For real
poles the -3 dB point is about 1/sqrt(sum of 1/f^2) = 1/sqrt(34.6 + 11.6 + 25.0 + 1.6) x 10^3 MHz =
117 MHz; benches/gbw.sp reads 94 MHz with 18 fF stand-ins and benches/bw.sp 105.2 MHz with the real
comparators. The 16 comparator inputs dominate the folded nodes: about 100 fF a folder against
0.40 mS of pair gm is a gain-bandwidth near 640 MHz, so a gain of 4 leaves about 160 MHz there. 400 MHz
at a gain of 5 needs about five times the chain's gain-bandwidth.

Power (operating point, tt, 1.2 V): 2.90 mA from VDD (preamps 1.63 mA, folders 1.22 mA, bias
0.05 mA) and the ladder's 25 uA, 3.5 mW for the preprocessor; with the plan's 1.1 mW for comparators,
clock and encoder about 4.6 mW. The power bench (`signoff sim signoff/umafold.toml power --corner tt`,
whole circuit, schematic with the ladder and bias extracted) reads 4.74 mW, and the ramp bench at tt
hits all 64 codes with no decrease and no code error. Input capacitance per leg: twelve 48u/0.5u gates (cgg 65 fF plus about
20 fF of overlap each, a part of it bootstrapped by the tail) and 30 fF of bus, about 0.9-1.0 pF from the
operating point (estimate), inside the plan's 2 pF; with the 1 kOhm source the input pole is near 160 MHz
and lies outside the bandwidth row, which is read at the pins.


### 3. Review of these sums: findings and answers

The review of these sums (hand arithmetic and small models, no circuit simulation) gave findings V6-V10.
This table answers each.

| finding | severity | answer | where shown |
|---|---|---|---|
| V6: the ring is one slow node; each folder charges about 114 fF, 63 % of it comparator input | medium | Agreed and confirmed: benches/gbw.sp at slow, 100 C with comparator stand-ins of 0, 9 and 18 fF reads 141, 118 and 97 MHz at phase 2 (the whole chain; the review's ring-only model gave 386, 207, 140). The comparator input is the lever that costs no power; the fine comparators belong to another block, and the 18 fF budget stands. The section-2 table now counts a quarter of the tap comparators on each folded node. | gbw runs named here; bw bench |
| V7: SNDR at slow, 100 C wants about 250 MHz after the folds | high | Not met and not mendable within 5 mW in this chain (V6's gain-bandwidth; the power bench reads 4.85 mW at tt). Recorded as a risk to the model's SNDR row: the model must take its bandwidth and delays from the block runs at slow, 100 C and will show whether 33 dB holds. Not tried: a PTAT part in the bias (it needs current that the power row does not leave). | model row (not built) |
| V8: the ring spreads the fine delays by 187 ps | low | Done: 9 kOhm at the phase-0 comparator inputs and 3 kOhm at phases 1 and 3, plus the string's delayed taps for F1 and F3 (which read preamp nodes): delay_spread_ps 32-35 at slow, 100 C. The comparator benches take these source resistances (phase 0 sees about 16 kOhm; section "Comparator and clock buffer"). | bw bench; kick bench (other block) |
| V9: coarse-fine skew of about 1.4 ns eats the bit-synchronisation margin | medium | Done: 68 kOhm of rppd and 8 fF of MIM at each coarse tap in the string: delay_coarse_ps 2350 against delay_fine_ps 2284 at slow, 100 C (939 before), at a cost of 3 MHz of f3db_mhz (108.2 to 105.2). A 20 kOhm / 55 fF version loaded the string and cost 13 MHz, so the small capacitor and large resistor were taken. The coarse offset budget is the coarse comparators' (not budgeted here). | bw bench (delay_fine_ps, delay_coarse_ps) |
| V10: F1 and F3 read preamp nodes and get less averaging | low | Checked with the 12 hand mismatch samples at slow, 0 C: random sigma at phase 0 is 0.77 (F0), 1.06 (F1), 1.00 (F2) and 1.01 mV (F3), and 0.92-0.98 mV by phase; 12 samples carry about 20 % sampling error, so F1 and F3 are not shown worse than F2. The string is 5.5 kOhm a half pitch (11 kOhm between preamp nodes), the review's less favourable case. | hand mismatch runs; the sigma bench split by folder (not run) |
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
| bare, 25 uA, on the cells as they now stand | 2.98 | 4.56 | whole bench 2.51 / 4.06 against 1.08 / 2.43 stiff | 68 | - |
| PMOS gate capacitors on T3, T5, T13, T15, T17, T19 (25.9 pF at tt, the ladder as now drawn) | 0.64 | 1.07 | whole bench 1.17 / 2.62 against 1.08 / 2.43 stiff | 7 | 4000 um2 of gate; cell 259 to 7755 um2 |

None is worth its area or current for a 0.05 LSB gain: the ladder stays as it is. If the ladder
were to be improved later, the differential MIM caps between mirrored taps give the most per um2
(the threshold is REFP - REFN). Note: cap_cmim 10u x 10u is about 150 fF (1.5 fF/um2 plus 40
aF/um of edge, capacitors_mod.lib), not 1.5 pF.

The last two rows come from the feedthrough bench at tt on the cells as they now stand, with the
ladder and bias extracted (`signoff sim signoff/umafold.toml feedthrough --corner tt`, the bare
ladder through a scratch copy of that configuration naming the previous cell). There the ladder's
ripple is several times the first cut's, so the tap capacitors of the third plan were drawn. The
ladder's share is given as the whole bench's reversing figures beside those of the same bench with
an ideal 1 nF on every tap (a diagnostic, not a design), and the delay as the common delay's excess
over that run. The sizes and figures are in the section "Quiet reference ladder".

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

Runs: `signoff run signoff/umafold.toml` and `signoff sim signoff/umafold.toml ramp --corner C`
(benches/ramp.sp: the analog core as transistors with ladder and bias extracted, the encoder's
RTL co-simulated in Icarus through d_cosim, DOUT read by measure.codes).

With the second gain chain and the new comparators the ramp hits all 64 codes with no decrease and
no code error at tt and at fast, hist_dnl_lsb 0.26 and 0.27 (schematic, reltol 3e-3 run of the
whole `signoff run`); the figures at slow are in the README's results table.

1. **The ramp took over 40 minutes.** With the sign-off options (reltol 1e-4, gear) 1320 ns would
   take about 45 minutes. Fix, first circuit: KLU and reltol 1e-3 in the transient decks, about 20
   minutes a corner.
2. **XSPICE devices cut trtol to 1.** ngspice prints "Reducing trtol to 1 for xspice 'A' devices"
   whenever a code model is present, so the d_cosim encoder's bridges forced the whole analog
   circuit onto a tighter time-step control: 4832 time points for 150 ns at tt against 2966 with
   `set xtrtol=7` (first circuit, 189 s against 152 s, the same codes). Fix: `set xtrtol=7` before
   `tran`, and a 500 ps largest step, since the edges refine their own steps.
3. **reltol 3e-3 stopped at slow.** With reltol 3e-3 the first circuit's ramp at tt kept every code
   in 11 minutes, but the second circuit's ramp at slow stopped after 75 ns on a time step too
   small, the matrix singular at ring tap S6N (behind its 0.2 kOhm equalising resistor). reltol
   1e-3 and a 500 ps step passed that point (scratch copy of the run deck, 120 ns). Fix: reltol
   1e-3. Each corner now takes about 22-28 minutes on one thread, the largest share of CI.
4. **Codes missing at fast (K1).** The first circuit hit 62 codes at fast (7 and 56 missing), its
   comparators kicking their own differential input by 50-100 mV within 200 ps; section "Comparator
   and clock buffer" shows the run that confirmed it. Fix: neutralised comparators with a
   self-timed reset. The ramp at fast now hits 64 codes.

## Transition-level sigma (review R10)

Runs: `signoff run signoff/umafold.toml`, sigma at slow (ss, wcs passives, 1.08 V, 0 C), 40
fixed-seed samples (benches/sigma.sh: the static sweep with ladder and bias extracted and
benches/comp_offset.sp at the common mode that sample's preprocessor gives, then measure.sigma).

tl_sigma_mv reads 1.31 mV mean over 40 samples (0.82-2.03; limit 1.8), met. The preprocessor alone
reads 1.07 mV mean (tl_sigma_pre_mv) and the comparators' shifts 0.72 mV (comp_term_rms_mv), from
4.74 mV rms of fine comparator offset (pooled over the 40 offset runs, plan 3.5 mV) over a gain
near 6.5 at 0 C. The fine comparators sit at 0.28 V mean common mode (fine_cm_v, 0.25-0.32 V).
With the fine comparator of the third offset attempt (doc/attempts/comparator_offset.md), the CI
run of 2e1021e read tl_sigma 1.24 mV, tl_sigma_pre_mv 1.07 mV, comp_term_rms_mv 0.59 mV and 3.83
mV mean of the offset runs' rms; its breakdown over samples 1-10: systematic 0.50, preamps 0.90,
folder pairs 0.42, tails and sources 0.34, the rest 0.20 mV. The third gain chain with the quiet
ladder (CI run of 42ab686) reads tl_sigma 1.29 mV mean over 40 samples, tl_sigma_pre_mv 1.10 mV,
comp_term_rms_mv 0.68 mV and 4.44 mV mean of the offset runs' rms (the smaller fine pair), the fine
comparators at 0.33 V mean common mode; its breakdown over samples 1-4: systematic 0.51, preamps
0.87, folder pairs 0.42, tails and sources 0.29, the rest 0.31 mV.

The breakdown reruns the static sweep of each sample on the schematic leaves with mismatch kept on
one group of devices alone (benches/mismatch_groups.py sets mm_ok=0 on the rest), and reads each
group's share as the rms of its transitions less the nominal transitions, a best-fit line removed.
Means over the 40 samples of that run (this run gave every sample a breakdown; CI now gives the
first four, to save five sweeps a sample):

| group | share, mV rms | plan |
|---|---|---|
| systematic INL (nominal transfer) | 0.50 | 0.6 |
| preamps | 0.80 | 1.1 |
| folder pairs | 0.43 | 0.6 |
| folder tails, degeneration and PMOS sources | 0.32 | 0.5 |
| cascodes, folder loads, ladder, string, ring and bias | 0.23 | - |
| comparators (comp_term_rms_mv) | 0.72 | 0.7 |

The shares add in quadrature to 1.34 mV against the 1.31 mV mean. The groups draw their own random
numbers (a masked device still draws, but the extracted ladder and bias of the whole sample draw in
another order), so the shares are statistics of the group, not parts of one sample.

1. **The offset run was too slow for 40 samples.** Its first form (200 cycles of 0.25 mV) took 515 s
   a sample. A 64-cycle ramp of 0.75 mV took 1.5-2 minutes. Fix: a bisection of every comparator at
   once, one clock edge a step.
2. **A comparator outside the search range failed a sample.** With a +-16 mV range, sample 8 of a
   first 8-sample run failed (comparator 12), since 16 mV is 3.4 sigma of a 4.7 mV offset and 40
   samples hold 640 comparators. Fix: +-31.5 mV in six decisions of 16 mV down to 0.5 mV.
3. **The breakdown doubled the bench's time.** Five more sweeps cost about 38 s a sample against
   9 s for the sweep and 50-66 s for the offset search. Fix: the breakdown on the first ten samples,
   then on the first four once the model's bench, the encoder's bench and flow and their faults
   needed about 20 CPU-minutes of the CI's 150 (the breakdown's means over four samples are
   noisier than over ten).

## Real-number model (model/)

What was built: model/umafold_model.sv (the analog front as real numbers, Icarus), model/model_run.sv
(its records: transitions, yield, spectrum, trace), the block decks model/blocks.sp, model/ac.sp,
model/ripple.sp and the comparator search (model/comparator.py on benches/comp_offset.sp), the fits
model/fit.py, the driver model/params.sh, and the bench benches/model.sh with its figures in
measure/model.py. The model joins the blocks as the plan does: ladder taps, preamp transfer P(u),
string matrix, folder-pair transfer G(u), ring matrix, comparator offsets and noise; the input
network, the string's pole, the post-fold pole, a delay for each fine signal and for the coarse
path, and the ladder's ripple (each quad's reference moves by kappa_q times the input's slope).
Mismatch: every device of the preamps, folders, ladder and fine comparators draws its own Pelgrom
offset from the kit's coefficients (sg13g2_moslv_mismatch.lib, resistors_mod_mismatch.lib) and the
netlist's sizes, and the block's own equation takes it to its term (comments in the model).
Fine comparator devices are referred to the input by their sensitivity from the offset search
(pair 1.0, latch PMOS xp 0.35, latch NMOS xl3/xl4 0.45, the rest under the search's 0.5 mV step).
The string's and the ring's resistors and the folder cascodes draw no mismatch (the transistor
sigma breakdown puts them with the ladder and bias in a 0.20 mV group). The current-factor term of
a quad's input devices is referred by their own Id/gm, which model/fit.py takes from the quad's
block figures (each device carries a quarter of pre_isup, and the gain is gm pre_rout / 2): 0.047 V
at slow, 100 C (failure 9 below).

Noise: the same 40 draws at slow, 100 C (second gain chain with its wires, the model alone rerun on
that run's parameters) read 29.37 dB with no noise, 29.31 dB with the .noise estimate and 29.13 dB
with three times it, so the estimate moves the 10th percentile by 0.05 dB and three times it by
0.24 dB. The figure of 0.01 dB first written here came from runs at fast without the wires.

### Figures (model bench, CI run of 42ab686)

The model bench runs at every corner at 0 and 100 C (the sndr rows), at slow, 1.08 V, 0 C for the
yield and at tt, 25 C for the agreement. The third gain chain with the quiet ladder reads:

| figure | tt | slow | fast |
|---|---|---|---|
| tl_agree_rms_lsb (model against the static bench, tt, 25 C) | 0.0064 | - | - |
| sndr_db at 0 C (10th percentile of 40 draws; median, lowest) | 34.57 (35.12, 33.73) | 34.09 (34.89, 33.33) | 34.93 (35.38, 33.99) |
| sndr_db at 100 C | 33.60 (34.42, 32.65) | 33.09 (33.99, 31.87) | 33.87 (34.77, 33.04) |
| nmc_yield_pct (10,000 draws, slow, 1.08 V, 0 C) | - | 100 | - |

The second gain chain read 32.61, 32.03 and 31.77 dB at tt, slow and fast, 0-100 C by corner, with
no wire on the comparator inputs, and 29.31 dB at slow, 100 C with it. The attempts and the analysis
are in doc/attempts/sndr.md. `make extracted-model` (the same bench on the extracted core's block
runs, slow, 100 C, outside CI, 11 CPU-minutes) reads 31.94 dB (median 33.07, lowest 30.99), with
tau_fold 1.06 ns against 0.81 ns on the schematic leaves: the drawn wiring of the string, folders
and ring slows the pole after the folds, and the row is missed on the extracted core. The yield of
10,000 draws with no missing code is 100 % at slow: a missing code needs two neighbouring levels to
cross, about 1 LSB, against a level sigma of about 0.16 LSB.

### Comparison with the transistors on the feedthrough sine (`make model-compare`, tt)

The feedthrough bench's transient (the preprocessor's transistors, -0.5 dBFS sine at 127/1024 x
200 MHz, one period after half a period) against the nominal model on the same sine (model_run.sv
trace mode on a 25 ps grid with the tt parameters of the model bench), both read by
measure.feedthrough against the transistors' static thresholds, transition by transition:

| figure | transistors | model |
|---|---|---|
| crossings matched to a static threshold (pairs, unmatched, missed) | 57, 0, 4 | 57, 0, 4 |
| common delay from the pins, ft_delay_ps | 2164 | 2125 |
| reversing part after the delay, ft_thresh_rms_mv / peak | 2.53 / 4.13 | 2.48 / 3.46 |
| common part, ft_common_rms_mv / peak | 0.61 / 1.14 | 0.34 / 1.02 |
| input network: gain, delay (ps) | 0.977, 1281 | 0.980, 1283 |

Threshold by threshold, the reversing parts differ by 0.78 mV rms (1.48 mV at most) and the common
parts by 0.57 mV rms over the 57 thresholds, against 2.5 mV rms of reversing error. Before the
ladder's ripple was in the model, its reversing part read 1.02 mV rms (failure 7 below).

### Failures met, with cause and fix

1. **Icarus crashed reading the parameter file.** `$fscanf` into a string variable ends vvp with a
   segmentation fault. Fix: read the name into a bit vector and convert it.
2. **Parameters read as zero.** An automatic task's output argument bound to an array element with
   a variable index was never written back in Icarus (taps read 0). Fix: a function that returns
   the value, assigned by the caller.
3. **A false delay spread.** The fine signals' group delays, first read at four operating points
   1.5 LSB off their crossings, spread by 167 ps (the bw bench reads 31 ps at slow). Fix: each fine
   signal at its own crossing, sixteen operating points in ascending order of k, so that each
   starts one LSB from the last (90 s to 31 s at tt).
4. **Delays in the wrong unit.** The per-signal and coarse delays (seconds) were divided by the
   sub-step in picoseconds, so both read as no delay. Found when the trace was compared with the
   transistors. Fix: the sub-step in seconds; the coarse path then lags the string by 1.47 ns at tt.
5. **One lumped pole overstated the folds' distortion.** The fine signals' whole bandwidth put after
   the folders filters the folded waveform, whose frequency reaches 150 MHz on this sine. Fix: the
   string's pole (its tap at k = 32, 167 MHz at tt) ahead of the folders and the rest after them.
6. **The preamp's tanh fit failed at fast.** Fitted within +-0.2 V, the preamp's width came out
   0.34 V at fast and the tanh rose 17 % above the transistors at 0.64 V, which the terminating and
   far quads see: the model's ends sat 0.25 LSB inside the transistors' (tl_agree 0.125 LSB).
   Fix: the preamp's and the folder pair's measured transfers over the inputs they see (+-0.64 V,
   +-0.5 V) as tables; the tanh fit within +-0.2 V is kept for the mismatch and noise terms only
   (tl_agree 0.005-0.017 LSB).
7. **The ladder's ripple was missing.** The comparison above first read 1.02 mV rms of reversing
   error in the model against 2.53 mV in the transistors; the transistors' references moved by
   2.86 mV rms (4.61 mV peak) at their threshold passages, against 0.51 mV in the first cut's run
   (section "Input feedthrough into the ladder"). Fix: the ripple block run (model/ripple.sp) and
   the references' move in the model; the SNDR fell by 1.1 dB at tt.
8. **The two nominal slots of the comparator search disagreed.** With a comparator made
   asymmetric, the slots behind different phases' delay resistors (9 and 3 kOhm) read -3.5 and
   -6.5 mV. Fix: every slot of the model's search behind the same resistance (the ring tap and
   3 kOhm).
9. **A quad's current-factor mismatch was drawn about three times too large.** The model referred
   it by half the quad's fitted tanh width (0.144 V at slow, 100 C), which is the right Id/gm for a
   pair in its own input's units, but each pair of a quad sees half the input, so the width is
   four Id/gm, and the devices sit in moderate inversion, which widens it further. The model's
   quad offset came out 2.27 mV (second gain chain) and 2.12 mV (third) at slow, 100 C, against
   1.82 and 1.75 mV from the transistors (`make quad-mismatch`: benches/cell_preamp.sp over 300
   fixed-seed mismatch samples, schematic, benches/quad_mismatch.toml; 1.76 and 1.72 mV at 0 C).
   Fix: Id/gm from the quad's supply current, output resistance and gain (0.051 and 0.047 V),
   tested against known answers; the model's quad offset reads 1.91 and 1.80 mV. At slow, 100 C
   the third chain's sndr_db rose from 32.73 to 33.07 dB with it.

### Examined: one comparator input device at half its width

Run by hand on a copy (`signoff sim` of the model bench at slow, with an earlier model that had no
ripple): xm1 at 4.5u against xm2 at 9u gives the fine comparators a systematic offset of -6.5 mV
(nominal +0.5 mV) and the pair a 2.07 mV sigma; the model's yield at slow stays 100 %. A slip of
this size is not one that the yield row catches, so the planted circuit fault of the model
(tests/faults/preamp_ref_taps.patch) is a wiring slip in the preamp array's netlist, which the
agreement row catches. A first choice, folder F1's middle taps crossed in the preprocessor's
netlist, left the transistors' transfer with levels missing, so the model bench stopped with an
error rather than a figure; signoff counts a crash as no catch, and it was replaced.

## Crossings

Run: `make crossings` (benches/crossings.sh, outside CI), each block's shortest bench once at every
crossing that the specification's ranges allow: static (preprocessor), headroom (preprocessor) and
comparator (both comparators and the clock buffer), through benches/crossings.toml, which adds
these corners to the locked ones. Schematic leaves, ladder and bias extracted. The ladder, string,
ring, bias, preamp and folder are each judged on their own extracted layout at tt, slow and fast by
their own configurations (section Layout) and were not run here.

| crossing | dnl, LSB | missing | INL, mV | T1, LSB | fold width, LSB | fine CM, V | headroom, mV | decision, ns | kick, mV | Cin, fF |
|---|---|---|---|---|---|---|---|---|---|---|
| ss, 1.08 V, 0 C, wcs | 0.114 | 0 | 0.50 | -0.28 | 4.78 | 0.284 | 27.8 | 0.88 | 1.07 | 9.3 |
| ss, 1.08 V, 100 C, wcs | 0.112 | 0 | 0.50 | +0.04 | 5.11 | 0.325 | 3.2 | 0.89 | 1.19 | 9.2 |
| ff, 1.08 V, 0 C, bcs | 0.109 | 0 | 0.47 | -0.22 | 4.84 | 0.343 | 41.4 | 0.53 | 1.99 | 9.6 |
| ff, 1.08 V, 100 C, bcs | 0.118 | 0 | 0.64 | +0.16 | 5.10 | 0.381 | -25.1 | 0.57 | 0.95 | 9.6 |
| ff, 1.32 V, 100 C, bcs | 0.104 | 0 | 0.37 | +0.04 | 5.11 | 0.378 | -27.7 | 0.39 | 1.13 | 9.4 |
| ss, 1.08 V, 0 C, bcs | 0.106 | 0 | 0.46 | -0.21 | 4.88 | 0.272 | 16.6 | 0.86 | 1.20 | 9.3 |
| ff, 1.32 V, 100 C, wcs | 0.101 | 0 | 0.33 | -0.11 | 5.10 | 0.400 | -33.0 | 0.40 | 1.07 | 9.4 |

Every block keeps working at every crossing: no missing code, dnl at most 0.12 LSB, no wrong
comparator decision, decision within 0.89 ns. The misses are rows already open at the locked
corners. Headroom falls short of 50 mV at all seven (worst -33 mV at ff, 1.32 V, 100 C with wcs
passives, where the folded cascode stack is short, section "Headroom"). INL reads 0.64 mV at ff,
1.08 V, 100 C (limit 0.6). T1 and T63 read -0.28 and +0.28 LSB at ss, 0 C, where the project's end
rows (set at tt alone) would ask 0.25.

## Layout

The six leaf cells of the preprocessor (ladder, string, ring, bias, preamp, folder) are drawn by
one KLayout script, layout/core.py, from the kit's PCells (rppd, nmos, pmos, cmim, ptap1, ntap1,
via_stack). `make gds` writes build/gds/{cell}.gds and `make layout-png` the pictures in doc/img.
The script holds its own device table for each cell, so a size changed in a schematic must be
changed there too, and each cell's own sign-off configuration (signoff/{cell}.toml, kind analog)
then fails LVS until it is. Wires between the leaves stay estimated loads in the levels above.

Every cell is wired by one rule: source, drain and resistor-head stubs run vertically in Metal1,
horizontal tracks in Metal2, with one via where a stub meets its own track, so a stub crosses
other tracks without touching them. Track heights are set by hand in each cell. Gates leave
upward and sources and drains downward. A gate on the net of a neighbouring stripe (a diode or a
dummy) is strapped to it in Metal1. Dummies are devices with every terminal on the rail, which
LVS drops. Ports are labelled on Metal1 in the top cell.

### Cells

The table below gives each cell's contents and matching, and its area as signoff reports it
(CELL.area_um2, from the extracted layout).

| Cell | Contents | Matching | Area (um2) |
|---|---|---|---|
| ladder | 20 rppd segments 1u x 2.2u; 20 PMOS gate fingers 10u x 20u as tap capacitors on T3, T5, T13, T15, T17 and T19 | one row of unit segments, a dummy at each end, taps strapped head to head in Metal1; above it the capacitors, four fingers a row in one n-well on VSS with a well tap under each row, each tap's fingers on a Metal2 track that reaches a Metal3 column of its own at the left (the capacitors need no matching) | 7755 |
| string | 2 x 18 segments 1u x 31.35u, 4 terminations, 20 delay taps, 6 coarse taps 0.5u x 50u, 6 MIM 4.6u x 4.6u | P and N segments alternate in one row, so each P node sits beside its N node; a dummy at each end. Under the row, each coarse tap folded into five series segments of 10u, all 30 in one row at the string's pitch between two dummies, P and N of a tap side by side, its MIM (top plate to the K port, bottom plate to VSS) under it | 6893 |
| ring | 2 x 16 segments 0.5u x 4.93u, 32 output taps | as the string; the loop closes on two Metal2 tracks under the row (the twist) | 1594 |
| bias | 3 rppd, 4 NMOS, 3 PMOS | resistors as equal series segments; the PMOS diode and its copy crossed A B B A in one diffusion; NMOS mirror devices at one pitch between dummies | 1592 |
| preamp | 4 input devices, 2 tails, 2 loads | each pair and the tail pair crossed finger by finger (A B B A A B B A ...), a dummy finger at each end | 1492 |
| folder | 10 input devices, 5 tails, 5 degeneration resistors, PMOS sources, cascodes, 2 loads | each pair and the PMOS sources crossed finger by finger, dummies at the ends of each group | 9385 |

### Sign-off of each cell

Each configuration holds one row on its cell alone, simulated on the netlist that Magic extracts
with wire resistance (parasitics "rc") at tt, slow and fast, with no mismatch. The resistor cells'
rows are exact divisions, so they read microvolts. The preamp and folder rows are the systematic
offset of the drawn circuit, which only its wiring can make. The table gives the last `signoff run`
of each configuration on the final schematics, and every one ended SIGNOFF PASS.

| Cell | Row | Worst of tt, slow, fast | DRC | LVS | Run |
|---|---|---|---|---|---|
| ladder | tap_error, at most 0.1 mV | 0.0093 mV (fast) | clean | match | 24 s, with the planted fault |
| string | midpoints, at most 0.1 mV | 0.018 mV | clean | match | 18 s |
| ring | interpolation, at most 0.1 mV | 0.020 mV | clean | match | 13 s |
| bias | reference_current, 8 to 13.5 uA | 8.94 uA (slow) to 12.59 uA (fast) | clean | match | 18 s |
| preamp | threshold, within 0.3 mV | 0.0009 mV | clean | match | 20 s |
| folder | threshold, within 0.3 mV | 0.033 mV | clean | match | 23 s, with the planted fault |

### Extracted leaves in the whole-circuit benches

The models configuration simulates a drawn leaf from its extracted layout once its [[cell]] entry
names the GDS. The ladder and the bias have such entries. The other four stay schematics there,
because they made the whole-circuit benches far slower, as the table below shows (`signoff sim` at
tt; static at 1.2 V and 0, 25 and 100 C, three runs; feedthrough, one run). Each group of runs used
the schematics of its moment, so only the figures within a group compare.

| Leaves extracted | static | feedthrough |
|---|---|---|
| none | 10.8 s | 117 s |
| ladder, bias | 13.9 s | 141 s |
| ring, string | 26.0 s | not run |
| ladder, bias, ring, string | 80.7 s | 606 s |
| ladder (later group) | 15.0 s | not run |
| ladder, bias, preamp, folder (later group) | 182 s | not run |
| all six, as finally drawn (one corner, tt) | 346 s | not run |

Two causes were seen in the extracted netlists. Magic leaves the body of every rppd as a net of its
own that only capacitors reach, tied to ground through 1e15 Ohm (144 such nets in the ladder,
string, ring and bias as they were drawn then; 94 in the string alone with its coarse taps), and
ngspice's DC and transient solutions take several times longer with them. The preamp and folder are
extracted finger by finger (54 devices in a preamp against 6 instances in its schematic, and the
array holds 12 preamps). With all four resistor cells extracted, the static figures moved by under
0.001 LSB and 0.005 mV, and the feedthrough bench's ft_thresh_rms_mv rose from 3.06 to 3.55 mV, the
wiring capacitance of the ring and string.

A substrate tap does not remove those nets. Every cell already has a ptap1 strip on VSS beside its
resistor rows, and the extracted rppd's third terminal lands on VSS; the floating net is the poly
body itself, coupled to VSS and its neighbours by capacitors alone. The ladder drawn with ptap1
strips on all four sides of its row (a trial, not kept) extracted with the same 22 such nets, only
its capacitance to VSS a few percent higher, so the tap was not drawn. The static run of
signoff/core.toml at tt with all six leaves as finally drawn took 346 s, against the 5.5 minutes
noted in signoff/core.toml before the coarse taps, with another ngspice run sharing the machine.

So the locked rows are read in signoff/umafold.toml with the ladder and bias extracted and the
other leaves as schematics, and signoff/core.toml simulates the preprocessor with all six leaves
extracted: dnl and missing codes at tt in CI. Its bandwidth at slow, 100 C takes about 30
CPU-minutes, so it is `make extracted` outside CI: f3db_mhz 90.4 (folded 90.4, ring 90.8, string
145.0) and delay_spread_ps 66.6 at slow, 100 C, against 112.5 MHz and 29 ps on the schematic
leaves (20 CPU-minutes). The drawn wiring costs a fifth of the bandwidth and doubles the delay
spread past the plan's 60 ps; the equalising resistors were sized on the schematic. With the fine
comparator's wider pair and the coarse taps' 32 kOhm and 32 fF, `make extracted` read f3db_mhz 81.1
(folded 81.1, ring 81.7, string 134.3) and delay_spread_ps 77.5 (delay_fine_ps 2773.5,
delay_coarse_ps 2439.5), against 98.5 MHz and 31 ps on the schematic leaves. The third gain chain
with the quiet ladder (`make extracted`: benches/extracted.toml, bw at slow, 100 C, with 10 fF of
wire on every comparator input) reads f3db_mhz 66.8 (folded 66.8, ring 67.6, string 79.8) and
delay_spread_ps 54.0, within the plan's 60 ps (row delay_spread_extracted of that configuration),
the coarse path 127 ps ahead of the fine mean (delay_fine_ps 2922.6, delay_coarse_ps 2795.5),
against 77.7 MHz, 13.5 ps and 87 ps behind on the schematic leaves. Before the string's last change
(coarse taps 21 kOhm, delayed taps 4.0 kOhm, the second chain's ladder) it read 67.7 MHz, 87.4 ps of
spread and the coarse path 215 ps ahead.

`make extracted-static` (benches/extracted.toml, the static bench at the 12 points of the dnl row,
every drawn leaf extracted, 5.8 CPU-minutes a point) reads, in the order 1.08 V 0 C, 1.32 V 0 C,
1.08 V 100 C, 1.32 V 100 C:

| corner | dnl_lsb | missing | inl_rms_mv | t1_err_lsb |
|---|---|---|---|---|
| tt | 0.111, 0.112, 0.118, 0.107 | 0 | 0.49, 0.52, 0.58, 0.38 | -0.26, -0.27, +0.10, +0.01 |
| slow | 0.115, 0.115, 0.115, 0.106 | 0 | 0.51, 0.53, 0.52, 0.37 | -0.29, -0.30, +0.05, -0.03 |
| fast | 0.110, 0.109, 0.126, 0.107 | 0 | 0.49, 0.51, 0.80, 0.38 | -0.23, -0.24, +0.21, +0.04 |

The locked dnl and missing_codes rows hold on the extracted core at all 12 points (largest DNL
0.126 LSB at fast, 1.08 V, 100 C), and its INL matches the schematic leaves' within 0.01 mV at
the point where inl_systematic is missed. Its static run at tt, slow
and fast once (the whole `signoff run signoff/core.toml` of this tree, before CI was cut to tt)
read dnl_lsb 0.102, 0.114 and 0.104 with no missing code and inl_rms_mv 0.43, 0.50 and 0.37,
against 0.102, 0.114 and 0.104 LSB and 0.43, 0.50 and 0.37 mV with the same leaves as schematics
(signoff/umafold.toml, the same corners): the drawn wiring moves the static transfer by less than
0.001 LSB. Each run took 6-7 minutes on a loaded machine.

The extracted bias gives 1.4 % less reference current than its schematic (10.53 against
10.68 uA at tt), because its folded resistors carry five more pairs of contact heads, and VDD - VBC
2.4 mV more. With the bias extracted, the static bench's fine_cm_v moves from 0.335 to 0.324 V at
tt, 1.2 V. A bias drawn with two segments a resistor (3100 um2 against 1592) gave 0.4 % less
current and still moved fine_cm_v by 8 mV, so the compact one was kept.

### Planted faults

tests/faults/ladder_bridge.patch straps one ladder segment (T10 to T11) across in Metal1, the
strap that the script gives only to the end dummies. It is a [[fault]] of the ladder's
configuration (build `make -f layout/layout.mk gds`, fails lvs), and the run reports it caught.

tests/faults/folder_tail_fingers.patch writes the folder's third tail mirror (xt2) in
cells/folder.spice with five unit fingers (w=20u ng=5) where the layout draws six. It is a
[[fault]] of the folder's configuration (no build, fails lvs), and the run reports it caught: LVS
names xt2 as W=20 L=4 in the schematic and W=24 L=4 in the layout.

tests/faults/preamp_ref_taps.patch gives quad 3 (k = 20) in cells/preamp_array.spice the
reference taps of its neighbour above (T9 and T11 for T7 and T13). It is a [[fault]] of the
umafold configuration that moves a figure of the model (fails spec:model_agreement): the blocks'
own runs do not read the preamp array's level, so the model keeps the plan's references and its
levels part from the transistors' (`signoff sim` of the model bench at tt on a patched copy:
tl_agree_rms_lsb 1.89 against the 0.15 limit).

tests/faults/encoder_plain_wrap.patch closes the bubble correction's ring plainly, without the
twist (R1). It is a [[fault]] of the umafold configuration (fails spec:encoder_bench): the bench
around the model reports 180 failures (the faults check of `signoff run signoff/umafold.toml --only faults`, on its patched copy).

### Failures met, cause and fix

1. **pSD notches in the bias PMOS row.** Separate PMOS PCells 0.3 um apart each carry their own
   pSD, leaving gaps under the 0.31 um of pSD.b (three errors). Fix: one pSD rectangle over the row.
2. **Ladder taps off by 0.44 mV with wire resistance.** Each tap was strapped through two vias and
   a Metal2 track, about 20 Ohm in series with every 640 Ohm segment, so the end segments, which
   have one strap fewer, moved the taps by up to 0.44 mV at fast (limit 0.1 mV). Fix: taps strapped
   head to head in Metal1 and labelled at the strap's middle: 0.009 mV.
3. **Preamp offset of 0.8 mV from its supply wire.** The two loads were joined by a Metal2 track
   with the VDD label at one end, so one load saw 5 Ohm of wire and the other 24 Ohm: -0.76 mV at
   tt and -1.03 mV at fast, input-referred (extracted with wire resistance). Fix: one Metal1 bar
   across both load heads, labelled at its middle: under 0.001 mV.
4. **The script's tables lagged the schematics.** The string (segments of 10.3 then 20.9 um,
   terminations of 14, 5, 3 and 3.4 um, then 20 delay taps), the bias (cascode resistor of 69, 61.3,
   51.7 and 43.9 um, PMOS diodes, a 4u/4u degenerated diode), the ring (24 outputs, then 32 taps of
   three sizes) and the preamp and folder sizes changed while they were drawn. Each time LVS named
   the device and both sizes, and the table was brought level. Note that the models configuration
   does not run LVS: a stale GDS named there is simulated without a word, and only the cell's own
   configuration catches it.
5. **Coarse taps drawn over the delay taps.** The string's coarse-tap row was first placed at the
   row's own origin instead of under the string, on top of the delay taps: 64 SalBlock errors
   (Sal.d, Sal.e) and ports shorted in LVS. Fix: the row placed under the string's tracks.
6. **Via stacks to the MIM under the minimum metal area.** A one-cut via_stack from Metal1 to
   Metal5 or TopMetal1 leaves Metal2 to Metal4 pads of 0.06 um2 (M2.d, M3.d, M4.d, 36 errors).
   Fix: a 0.6 um square on each of those layers at every stack.

### Clock buffer

The clock buffer (cells/clkbuf.spice) is one chain, CLK to CKC, drawn by clkbuf() in the same
script as a chain cell placed left for right, its first stage at the right, where CLK comes down
from the top edge. Until the fourth plan the cell held a second, equal chain for the encoder
(CKD), placed as the mirror image of the first about the middle; the encoder's clock tree is now
fed from the CLK pin (section "Encoder"). The NMOS sit over the VSS rail with their sources tied
straight into it, and the PMOS are drawn upside down under the VDD rail, so that every gate meets
its partner on one Metal2 track between the rows (CLK for the first stage, the chain's inner node
for the second). Each stage's drains leave to a Metal2 track on the rail side, and the two tracks
are joined by Metal1 risers, at both ends of the second stage, so that its output current crosses
half a row at most. CKC leaves the NMOS drain track for the bottom edge. Each port ends in a
Metal3 landing pad, and Metal3 and above hold nothing else.

The cell is 23.6 um wide and 11.1 um tall (262 um2, CELL.area_um2). Its ports are these, in the
cell's own coordinates.

| Port | Layer | Place (um) |
|---|---|---|
| VSS | Metal1 rail, whole width | y = 0 to 0.8 |
| VDD | Metal1 rail, whole width | y = 9.8 to 11.1 |
| CLK | Metal3 pad 0.6 x 0.6, top edge | centre (22.6, 10.8) |
| CKC | Metal3 pad 0.6 x 0.6, bottom edge | centre (8.77, 0.3) |

signoff/clkbuf.toml holds one row, ckc_edge: the slower of CKC's 10-90 % rise and fall, at most
60 ps, at tt, slow, fast and slow at 100 C (its own corner slow_hot, the slowest edge). The bench
(benches/cell_clkbuf.sp) drives CLK from 50 Ohm with 50 ps edges, loads CKC with the clock gates
of 16 fine and 3 coarse comparators as transistors, with their sources and drains on the rails,
and the 40 fF of wire that cells/analog.spice gives, and loads CLK with 15 fF for the encoder's
clock branch. `signoff run -j 2 signoff/clkbuf.toml` (DRC clean, LVS match, SIGNOFF PASS) read
these figures on the extracted cell, in ps; with the second chain the edge read 58.1 ps at slow,
100 C.

| Figure | tt | slow | fast | slow, 100 C |
|---|---|---|---|---|
| CKC edge (the row) | 39.6 | 54.1 | 33.4 | 57.8 |
| CLK to CKC | 76.2 | 112.2 | 59.4 | 112.4 |

Three drawings failed on the way.

1. **CLK beside the inner nodes.** The first drawing put both chains side by side with their
   first stages at the left, and ran CLK from the left edge on one Metal2 track across the whole
   cell, so that both chains saw it alike. That track ran 0.5 um from each chain's inner-node
   track, which swings the other way, and the delay to CKC at slow, 100 C was 119.6 ps with a
   61.8 ps edge. Fix: the chains mirrored, first stages at the middle and CLK brought down between
   them, one gate track for both stages: 117.1 ps and 61.4 ps, and the cell 1 um lower.
2. **Wider risers.** Risers of 0.4 um in place of 0.2 um read 61.49 ps against 61.42 ps, because
   the resistance that slows the edge lies in the device terminals (about 24 Ohm at each drain
   stripe and 25 Ohm at each gate in Magic's extraction), not in the risers. Kept at 0.2 um.
3. **The schematic's sizes on the drawn cell.** With the second stage at 20u/48u and the first at
   5u/12u, sized on the schematic (50.6 ps at slow, 54.5 ps at slow, 100 C), the extracted edge at
   slow, 100 C was 61.4 ps: about 16 fF of drain stripes, stubs and tracks on each output and the
   terminals' resistance add 7 to 8 ps. A second stage of 24u/56u alone read 63.4 ps, since the
   first stage's edge slowed under the larger gates. Fix: the second stage 24u/56u and the first
   6u/16u, 58.1 ps.

### Comparators

The fine and coarse comparators are drawn by the same script (comparator_fine() and
comparator_coarse() in layout/core.py) on one boundary plan, so that the top level can abut the
16 fine and 3 coarse cells side by side in one row and reach every port from above. Both cells are
20.0 um wide and 33.145 um high (662.9 um2), the fine comparator's stack setting the height and
the coarse one padded to it. Metal3 and above are left free over the cell except the four port
pads, for the top level's routing. The ports of both cells are given below (origin at the lower
left corner).

| Port | Layer | Place (um) |
|---|---|---|
| VDD | Metal1 rail, 1 um wide, along the top edge over a well tie | y 32.145 to 33.145, whole width |
| VSS | Metal1 rail, 1 um wide, along the bottom edge over a substrate tie | y 0 to 1.0, whole width |
| CLK | Metal2 track, 0.3 um wide, shared by abutted cells | y 1.35, whole width |
| INP | Metal3 pad, 0.6 um square | (9.0, 31.195) |
| INN | Metal3 pad, 0.6 um square | (11.0, 30.595) |
| Q | Metal3 pad, 0.6 um square | (17.0, 2.25) |
| QB | Metal3 pad, 0.6 um square | (18.0, 2.25) |

The leaf cells' wiring rule is kept (Metal1 stubs, Metal2 tracks), but a comparator has too many
nets for one band of tracks, so each cell is a stack of device rows between bands of tracks, from
the top: the input pair, then PMOS standing over NMOS with their gates joined in poly across the
band between them (the release devices, latch and output inverters of the fine cell; the reset,
latch and output devices of the coarse one), the keepers and done detector, and the clock logic
with the enable chain (fine) or the EN inverter (coarse) around a band of their own. OP and ON
stay in the one band between the latch halves. The script checks that no stub meets a stub of
another net and that no poly meets poly of another net before it draws.

The matching drawn is as follows. The input pair and the neutralising devices share one
diffusion of 12 fingers (1.125 um in the fine cell, 1 um in the coarse one), crossed about the
middle as xm1 xk2 xm1 xm2 xk1 xm2 | xm2 xk1 xm2 xm1 xk2 xm1, with a dummy finger at each end.
Each input's track runs over all 12 gates, the two integrating nodes (DIP and DIN, or DP and DN)
are mirrored about the middle with equal tracks, and VDD shields lie over and under the inputs and
between TAIL and the integrating nodes. The latch halves, the release or reset devices and the
output inverters are mirrored about the middle, with dummies beside the latch NMOS. The tail is
split in two halves at the ends, so that TAIL couples equally into both integrating nodes. The
drawing departs from the schematics' finger counts so that the devices can cross: xm1 and xm2
have four fingers where the fine schematic gives three and the coarse one two, the coarse xk1 and
xk2 two where its schematic gives one (the fine ones two where it gives three), and xmt is two
halves. LVS matches them, since the widths are unchanged.

Each comparator has its own configuration of kind analog (signoff/comparator_fine.toml,
signoff/comparator_coarse.toml) with one row, the decision time from the clock edge to Q for
+2 mV and -2 mV, no more than 1.0 ns as in the macro's comp_decision row. The benches
(benches/cell_comparator_fine.sp and benches/cell_comparator_coarse.sp) drive the cell as
benches/comparator.sp does: 11 kOhm and 10 fF a leg at common modes 0.25, 0.35 and 0.47 V (fine),
6.7 kOhm, the coarse tap's 26 kOhm and MIM and 10 fF a leg at VDD - 0.3, - 0.2 and - 0.12 V
(coarse), a 70 ps clock edge and 8 fF and 3 fF on Q and QB. Each configuration also plants one
neutralising device on its own side of the pair in the schematic, which LVS catches.

As first drawn (commit 151f58f) both cells missed the row at slow, 1.397 ns (fine) and 1.423 ns
(coarse), against 0.962 and 0.851 ns on their schematics. With every wire capacitor removed from
the extracted netlists they read 0.858 and 0.769 ns, so the whole loss was the wiring's 74 fF
(fine) and 83 fF (coarse), spread over TG, the enable chain or EN, OP and ON, the integrating
nodes and the outputs. The timing nets' Metal2 tracks are now 0.2 um wide, and the timing path
of each cell is resized for its drawn wiring. The attempts are recorded in their own page
(Drawn comparators' decision time: recorded attempts). The input pair, the neutralising devices
and the latch nmos are unchanged. The changed sizes are given below.

| Cell | Devices | First drawing | Now |
|---|---|---|---|
| comparator_fine | TG pull-down (xtgn1-4) | one stack of 1u | two stacks of 1u |
| comparator_fine | enable chain (xe1, xe2, xen) | 0.3u, xe2 L 0.3u, xenp 0.6u | 0.6u, L 0.13u |
| comparator_fine | buffer pmos (xi1p, xi2p) | 0.5u | 1.5u |
| comparator_fine | output pmos (xq1, xb1) | 0.75u | 1.25u |
| comparator_fine | latch pmos (xl1, xl2) | 0.5u | 1.5u |
| comparator_coarse | TG pull-down (xtgn1-4) | one stack of 0.5u | two stacks of 1u |
| comparator_coarse | tail (xmt) | 1u | 4u |
| comparator_coarse | buffer pmos (xi1p, xi2p) | 0.5u | 1u |
| comparator_coarse | output pmos (xq1, xb1) | 0.75u | 1.5u (two fingers) |
| comparator_coarse | latch pmos (xm5, xm6) | 1u | 1.18u |

The table below gives the decision time of the schematic (`signoff sim CONFIG BENCH --corner C
--schematic`) and of the extracted cell with wire resistance (the `signoff run` of each
configuration on commit 6df6fae, SIGNOFF PASS: DRC clean, LVS match, the planted fault caught,
the row met). No decision was wrong at any corner.

| Cell | Wiring | Schematic tt, slow, fast (ns) | Extracted tt, slow, fast (ns) | Row (at most 1.0 ns) |
|---|---|---|---|---|
| comparator_fine | 73.0 fF | 0.520, 0.794, 0.432 | 0.582, 0.961, 0.465 | met |
| comparator_coarse | 82.7 fF | 0.359, 0.645, 0.303 | 0.523, 0.960, 0.438 | met |

At ss, 1.08 V, 100 C, which is not a corner of the row, the extracted cells read 0.997 ns (fine)
and 1.057 ns (coarse) (`signoff sim CONFIG BENCH --corner slow --at temp=100`).

The schematic comparator bench of signoff/umafold.toml (`signoff sim signoff/umafold.toml
comparator --corner C`) reads the figures below with the resized cells, every row met.

| Figure | Row | slow | tt | fast |
|---|---|---|---|---|
| comp_decision, fine / coarse | at most 1 ns | 0.796 / 0.647 ns | 0.517 / 0.358 ns | 0.432 / 0.302 ns |
| comp_function | 0 | 0 | 0 | 0 |
| comp_input_cap, fine tracking / decided, coarse tracking / decided | at most 18 fF | 6.95 / 7.11, 6.89 / 7.00 fF | 7.00 / 7.00, 6.99 / 6.84 fF | 7.04 / 7.04, 7.03 / 6.92 fF |
| comp_kick, fine / coarse | at most 2 mV | 0.42 / 1.40 mV | 1.08 / 1.49 mV | 0.78 / 1.58 mV |
| common-mode kick, fine / coarse | none | 88 / 158 mV | 271 / 212 mV | 374 / 273 mV |
| energy a cycle, fine / coarse (Q toggling) | none | 145 / 117 fJ | 198 / 163 fJ | 303 / 255 fJ |

The resizing costs energy: at tt the fine cell takes 198 fJ a cycle (was 177) and the coarse cell
163 fJ (was 118), so the 19 comparators take 0.73 mW at 200 MHz with every Q toggling (was 0.64).

The static bench of signoff/core.toml ran at tt with both comparators' layout keys (`signoff sim
signoff/core.toml static --corner tt`, 422 s of CPU): dnl_lsb 0.103, no missing code. That bench
holds no comparator, so the figures are the preprocessor's. In signoff/umafold.toml the comparator
bench at tt took 28.0 s of CPU with the comparators as schematics and 36.2 s (39.4 s on a second
run) with both extracted, 29 % or more, so umafold.toml keeps them as schematics. That extracted
run, on the cells as first drawn, read comp_td_ns 0.894 ns (coarse; fine 0.740), comp_input_cap 11.8 fF against 7.0 fF and
comp_kick 1.56 mV against 1.40 mV, all within their rows at tt.

### Comparators: failures met, cause and fix

1. **A first drawing 59 um high.** Bands of tracks reached from rows above and below let stubs of
   different nets cross, and each fix added a level. Fix: PMOS standing over NMOS with their
   sources and drains facing the band between them and their gates joined in poly across it, a
   contact on that poly where the gate net has a level in the band, and a check of every stub
   against the stubs of other nets before drawing. The height fell to 33.145 um.
2. **Narrow fingers extracted wider.** The PCell widens a finger under 0.3 um to 0.3 um at its
   contacts, and the script's heads overlapped that dogbone, so 0.15 um keepers extracted as
   0.215 and 0.235 um devices. Fix: fingers under 0.3 um drawn at a wider pitch with the gate head
   clear of the widened active; the other cells' GDS is unchanged by it.
3. **Shorts between neighbouring risers and stubs.** Risers 0.32 um apart shorted their Metal1,
   and a CLK stub met a VDD stub at the same x. Fix: risers 0.5 um apart and the clash check of
   failure 1.
4. **Wrong decisions from unequal coupling.** The first extractions decided wrongly at 2 mV: LT
   and TG coupled more into OP than into ON, TAIL more into DIP than into DIN (about 10 mV of
   threshold a fF of difference), and INP lay beside the rail while INN did not. Fix: levels
   reordered so that each matched net has the same neighbours, VDD shields, the matched tracks given
   equal length (reach) and equal stubs (balance), the tail split in two halves, and the fine
   cell's tail drains taken straight up.
5. **The latch enabled after release.** With about 2 fF of wiring on each of E1, E2 and EN, the
   fine cell's latch was enabled after the release devices had let OP and ON fall, and it decided
   wrongly at CM 0.25 V. Fix: the enable chain in its own rows around a band of two levels (about
   0.8 fF each), and OP and ON kept in one band (7.8 to 4.6 fF).
6. **DRC on small shapes.** Same-net stubs 0.025 um apart left Metal1 notches, dangling gate heads
   and short local stripes fell under the Metal1 area rule, vias landed off the grid, the Q and QB
   pads overlapped, and the contacts of two keepers a little out of line merged into a bar. Fix:
   fill between same-net stubs, Metal1 patches on open heads and stripes, vias snapped to the grid,
   the pads and keepers moved.
7. **The coarse cell's LVS.** Substrate-tie pins went to the top band, whose VSS has no track, and
   one group of VSS stubs was left unconnected. Fix: a tie's pin goes to whichever neighbouring band
   carries its net, and a VSS riser joins the isolated group.
8. **The decision missed at slow on the extracted cells.** 1.397 ns (fine) and 1.423 ns (coarse)
   against 1.0 ns, from 74 and 83 fF of drawn wiring that the schematics' sizes did not carry.
   Fix: slim Metal2 tracks on the timing nets and the timing path resized (the table above).
9. **Wrong decisions at fast from the output drivers.** Output pmos of 2u (fine) or 1.5u with a
   faster front end (coarse) swing Q or QB as OP or ON falls, and that swing couples back into
   OP or ON through the driver's gate, so the latch favoured its previous decision and a +2 mV
   input after a -2 mV one decided wrongly. Fix: the fine cell's output pmos 1.25u and its latch
   pmos 1.5u, the coarse cell's latch pmos 1.18u, so that the high side holds.
10. **A well tie out of the boundary.** The coarse cell's row 1 tie, moved beside the wider output
   pmos, took the cell to 20.13 um. Fix: that tie 0.6 um wide, since the stack now takes a tie's
   width.

### Comparators: open

- The decision row has 4 % of margin at slow on both extracted cells. At ss, 1.08 V, 100 C, not a
  corner of the row, the coarse cell reads 1.057 ns and the fine one 0.997 ns.
- The comparators stay schematics in signoff/umafold.toml, so its comparator rows (decision,
  input capacitance, kick) and the ramp, power and sigma benches do not see the drawn wiring.
- Not run on the drawn cells: offset with mismatch, kickback, energy.
- The fine cell's offset after the resizing was read on two samples only (`signoff sim
  signoff/umafold.toml sigma --corner slow --samples 2`, schematic). The 16 comparators' rms offset
  went from 5.43 and 4.12 mV (the cell before the resizing, same samples) to 4.49 and 5.81 mV, and
  tl_sigma from 1.33 and 1.52 mV to 1.53 and 1.60 mV (row at most 1.8 mV, mean of 40). The
  earlier latch enable may give the latch more of the offset, but the offset was not split by
  device. The 40-sample figure is not read yet.

### Top level

layout/top.py places the drawn leaves, read from build/gds, and wires them on a fixed plan. The
preprocessor level (`make build` writes build/gds/preproc.gds) reads as the block diagram does,
from the top: the bias and the ladder, with VINP, VINN, VRT and VRB entering from the top edge
beside the ladder; channel ch0; two rows of six preamps; channel ch2; the string; channel ch3;
the folders F0, F1, F2 and F3 one under the other; channel ch7; the ring, whose 32 outputs and
the six coarse taps leave from the bottom edge. The level measures 427.5 x 513 um (219,320 um2
as signoff reports it, against 73,000 um2 of leaves).

Row A holds the quads at k = -8 to 28 left to right and row B those at k = 72 to 36, so the two
quads on one pair of ladder taps (REFP of one is REFN of the other) share a column and take
their taps from one pair of adjacent tracks. Row B's stubs land 1 um right of row A's on the same
tracks of the quad, and pass row A clear of its own.

Every wire follows one rule, the leaves' own one layer up: stubs run vertically in Metal3 and
tracks horizontally in Metal4, one track for each net in a channel, with a via only where a stub
meets its own track. A stub lands on a leaf's Metal2 track with a Via2, or on a Metal1 head or
strap through a Via1 and a Metal2 pad; the script refuses a landing that the leaf's metal does
not enclose. The order of the tracks in each channel is a table in the script (TRACKS). A net
whose stub rises past another net's falling stub at the same x must lie above it, and matched
pairs lie side by side (VINP and VINN, each quad's two taps, each P and N). Bias lines run in
one stub through all four folders, with a via on each folder's track. The script checks its own
shapes, and the leaves' Metal3, for two nets closer than 0.24 um before it writes the GDS.

Supplies run as Metal5 rails over every tap strip of the leaves and the preamps' load bars, each
fed by via stacks from the strip, and join TopMetal1 straps, VSS outside VDD, at both edges. A
rail goes to both edges where its row allows, and to the near one where the other supply shares
the row (bias and folders). The leaves carry their own substrate and well ties.

The schematic levels hold estimated wire loads, and signoff's LVS refuses them as ideal
elements (it was tried on one preamp with one cparasitic: "the schematic holds ideal elements,
which can't be drawn"). Each level therefore instantiates one subcircuit of its loads, defined in
cells/wires.spice, which every bench includes beside the level. The drawn level's LVS reads
cells/wires_drawn.spice instead, whose subcircuits are empty: the extraction carries the real
wires. The 140 loads moved with their nets and values unchanged, and the static bench at tt
read the same figures before and after.

benches/preproc_drawn.toml (kind analog, `make preproc-drawn`, outside CI, since the macro's
configuration checks the same layout) signs off the drawn level: DRC clean, LVS 380 devices
and 44 ports matched, and one row on the level extracted with its wiring capacitance, the input
where fine signal 0 crosses zero against T32 at vd = 0 (within 0.5 mV; 1.4e-5 mV at fast, the
worst of the three corners). That row shows the level's connections at DC only. With wire
resistance extracted too, the flat level's DC solve did not finish in 9 minutes, so the
configuration extracts capacitance alone. Its bench puts a 1 TOhm shunt on every node, because
the extracted rppd bodies float (above): the DC sweep at tt took 15 s with it and 65 s without.

`make wire-loads LEVEL=preproc` compares each estimated load with the wiring between the blocks
that extraction finds: every capacitor on the net in the level's extraction, less the capacitance
that each leaf's own extraction holds on its ports. The table below gives the ranges over each
group of nets for the layout as committed.

| nets | estimate (fF) | wiring between the blocks, extracted (fF) |
|---|---|---|
| VINP, VINN | 30 | 67, 64 |
| preamp outputs A0-A18 even, string inputs | 3 | 9-28 |
| string odd nodes (folder inputs) | 3 | 12-25 |
| delayed taps D0-D18 (folder inputs) | 3 | 17-31 |
| folded nodes FD0-FD3 | 10 | 6.4-16.4 (FD3 nearest the ring, FD0 farthest) |
| ladder taps T1-T19 | 9-37 | 12-26 |

The estimates of the string's nodes (3 fF) were written before any layout and fall short by
three to ten times: the string is 85 um wide and its 38 outputs reach folders spread over
400 um, and the preamps' 24 outputs come from two rows 384 um wide. The folded nodes differ by
2.5 times between F0 and F3, because F0's outputs pass the three folders below it. These loads
act on the preamp and folder poles, which the bandwidth and SNDR rows read.

The macro umafold_adc (`make build` writes build/gds/umafold_adc.gds and its LEF,
build/lef/umafold_adc.lef) adds, under the preprocessor: channel ch8, which takes the ring's 32
outputs and the six coarse taps to the comparators' inputs; the row of 19 comparators, abutted,
the 16 fine ones left to right on S0 to S15 and the 3 coarse ones on the coarse taps; channel
ch9, at a 0.8 um pitch, from the comparators' Q pads to the encoder's north pins; and at the
bottom the routed encoder block with the clock buffer beside it, upside down, so that CLK comes
from the bottom edge and CKC runs straight up to the comparators' shared clock track. The
encoder's Metal4 pins are carried out of the block and continue as Metal3 stubs, and its
TopMetal1 straps join two TopMetal2 rails that reach the macro's edge straps. The macro is
427.5 x 663 um (283,450 um2 as signoff reports it).

The ports lie on the boundary as the table gives (the LEF's coordinates, origin at the lower left
corner).

| Port | Layer | Edge | x (um) |
|---|---|---|---|
| VRB, VRT | Metal3, 0.3 um | top | 145.0, 146.0 |
| VINP, VINN | Metal3, 0.3 um | top | 254.0, 255.0 |
| CLK | Metal3, 0.3 um | bottom | 24.6 |
| RST_N | Metal3, 0.3 um | bottom | 196.84 |
| DOUT0 to DOUT5 | Metal3, 0.3 um | bottom | 205.96 + 9.12 k |
| VSS | TopMetal1, 3 um | full height | 1.5 and 426.0 |
| VDD | TopMetal1, 3 um | full height | 6.5 and 421.0 |

The macro's LVS reads cells/adc.spice with the routed encoder's netlist,
build/encoder/encoder_routed.spice, which holds the same subcircuit as the synthesised one with
its clock tree, buffers and fillers. cells/adc.spice therefore includes neither, and the power
bench includes the synthesised netlist itself. The comparators' substrate-tap actives stop
0.03 um short of their sides, so abutted cells left 0.06 um between them (Act.b, 18 errors): the
top joins them into one strip. The LEF holds the outline, each pin on its own metal at the
boundary, and every layer obstructed elsewhere; OpenROAD reads it with no warning, and signoff's
lef check passes.

signoff/umafold_adc.toml signs the macro off: DRC clean, LVS match, the LEF, and one row on the
macro extracted with its wiring capacitance, held_codes: the codes of two held inputs, k = 15.5
and 16.5, either side of the first coarse threshold, where the fine code wraps and the coarse
code must step with it. The second is sampled 7.5 ns after its step of one LSB. The extracted
macro read 15 and 16 at tt, slow and fast (no wrong code). One corner took 4.6 CPU-minutes at
slow on a quiet machine, extraction included, and the whole `signoff run` of the configuration
(DRC, LVS, extraction, the row at three corners and the planted fault) 20.3 CPU-minutes on a
loaded one; the schematic at tt took 3.2. Steps of 16 LSB, two cycles apart, read 30 and 46 for 31 and 47 on the schematic at tt,
1.5 LSB short of settling, and five inputs held three cycles each took 16.4 CPU-minutes at tt
(extracted), so the row holds two. Its planted fault, tests/faults/top_fine_swap.patch, gives the
fine comparators on S6 and S7 each other's encoder input, and the macro's LVS reports devices
wired differently.

The wiring between the blocks below the preprocessor reads, against its estimates, as follows
(`make wire-loads`).

| nets | estimate (fF) | wiring between the blocks, extracted (fF) |
|---|---|---|
| fine comparator inputs S0-S15 | 10 | 6.4-22.9 |
| coarse comparator inputs C16, C32, C48 | 10 | 37.0-40.3 |
| CKC | 40 | 7.3 |
| FINE, COARSE to the encoder | 5 | 3.2-16.7 |

The coarse inputs run from the string's coarse taps through the four folders and across to the
row's end, and their 27 fF more than the estimate, through the 26 kOhm coarse tap, delays the
coarse path by about 0.7 ns. The static codes do not see it, and the ramp on the extracted macro
(`make macro-ramp`) was not run.

Failures met, cause and fix:

1. **cparasitic refused by LVS.** The estimated loads are ideal capacitors to signoff's LVS.
   Fix: one subcircuit of loads a level, empty for the drawn level's LVS (above).
2. **TopVia1 enclosure (TV1.d, 50 errors).** Straps 2 um wide left 0.34 um of TopMetal1 around
   the two TopVia1 of each rail, under the 0.42 um rule. Fix: straps 3 um wide.
3. **A notch and overlapping vias in a channel (M3.b, V3.a, M4.d).** Where one net's rising and
   falling stubs land 0.13 to 0.5 um apart (D6P arriving over the column it leaves by), the two
   stubs left a notch, the two Via3 overlapped and the track was too short. Fix: stubs of one
   net closer than a via pitch share one via and are joined in Metal3, and a track is at least
   0.6 um long.
4. **A cycle in ch3's order.** With the string at x = 138.5 um, D8's arriving stub fell on D10's
   column into F1 and D10's on D8's into F3, so neither could lie above the other. Fix: the
   string placed 1 um to the right.
5. **A landing on a MIM's VSS pad.** B13P landed 0.1 um from the Metal3 pad of the coarse tap's
   MIM stack, which the script's check reported. Fix: the odd node's stubs moved 0.5 um.
6. **P and N side by side.** At a 0.8 um track pitch each pair's halves coupled 13-28 fF over
   their runs, twice that as a differential load, against 3 fF estimated. Fix: tracks at 1.6 um,
   coarse columns at 2.4 um, and the folder input stubs ordered so that no pair's halves are
   neighbours: 2.6-4 fF.
7. **A supply stack on CKD.** When the clock buffer grew to 45.2 um, its CKD pad moved under one
   of the stacks that feed its rails, which the script's check reported. Fix: the stacks moved
   clear of the three ports.
8. **Comparators abutted too close (Act.b, 18 errors).** Each cell's substrate tap stops 0.03 um
   short of its sides. Fix: the top joins the taps across every abutment.
9. **Held inputs not settled.** Steps of 16 LSB sampled two cycles later read one code low (30
   and 46 for 31 and 47, schematic, tt): the preprocessor's group delay of about 3 ns leaves
   1.5 LSB to settle. Fix: steps of one LSB, across a coarse threshold.
10. **Fine and coarse wells 0.46 um apart (NW.b).** With the comparators resized for their
   wiring, a well of the last fine cell and one of the first coarse cell end at the shared side
   0.46 um apart in height. Fix: the top joins them with a piece of NWell.

## Quiet reference ladder (third plan, item 2)

The preamps' reference gates draw charge from the ladder taps as the input slews, so each quad's
reference REFP - REFN moves by kappa_q times dvd/dt. The bare ladder gives the mid taps about
3.2 kOhm and nothing to hold them, and its largest kappa_q read 1.4-1.9e-10 s over the corners.
The ladder keeps its 25 uA and its 20 equal segments (R3), and six of its odd taps now carry a
capacitor to VSS: PMOS gates on the tap over an n-well tied to VSS (source, drain and well on
VSS), 25.9 pF in all at tt. The capacitor sizes and their reasons are in cells/ladder.spice.

| tap | quad served | tap resistance (tt) | fingers 10u x 20u | capacitance at tt, slow, fast (pF) |
|---|---|---|---|---|
| T3 | 1 (REFP) | 1.6 kOhm | 4 | 3.63, 3.43, 4.26 |
| T5 | 2 (REFP) | 2.4 kOhm | 5 | 4.89, 4.60, 5.76 |
| T13 | 3 (REFN) | 2.9 kOhm | 1 | 1.37, 1.29, 1.56 |
| T15 | 2 (REFN) | 2.4 kOhm | 3 | 4.47, 4.22, 5.00 |
| T17 | 1 (REFN) | 1.6 kOhm | 4 | 6.43, 6.09, 7.07 |
| T19 | 0 (REFN) | 0.6 kOhm | 3 | 5.15, 4.91, 5.59 |

A PMOS gate at the taps' 0.66-0.94 V is in depletion over its n-well, so its capacitance rises
with the tap's voltage, from 4.3 to 8.6 fF/um2 at tt, and a finger on an upper tap holds up to
twice the charge of one on a lower tap. This is why the upper taps get fewer fingers for more
capacitance, and why T1 stays bare while T19 holds quad 0.

### What was run

- kappa_q: a scratch configuration under build/ with one bench, a copy of model/ripple.sp, whose
  post script computes kappa_q as model/fit.py does (Im of REFP - REFN against vd at the pins at
  25 MHz, over omega), run by `signoff sim CONFIG ripple --corner C [--at temp=100]`. The other
  leaves are as in signoff/umafold.toml (bias extracted, the rest schematic), with the ladder either
  extracted from build/gds/ladder.gds or as its schematic. About 17 s a run.
- Capacitance and gate current of one finger: a scratch deck with one PMOS and one NMOS finger,
  its gate on a source at each tap's voltage, .op for the gate current and .ac at 25 MHz, at tt,
  slow, fast and slow at 100 C.
- The sizing: from a bare run and a run with a known capacitor on every tap, each tap's load and
  injected current were solved for at each quad's operating point, as a linear network of the 20
  segments (R from the ladder bench's ladder_kohm at the corner) and those loads. The fitted network
  predicted the largest kappa_q of three other distributions within 0.2 % of their runs (tt), so finger
  counts were chosen on it, adding one finger at a time where it most lowered the worst kappa_q
  over tt, slow, fast and slow at 100 C, until every corner reached 0.2 of its bare figure. Every
  figure below is from a run, except the two trials marked as predicted in the sizes tried.
- The cell: `signoff run signoff/ladder.toml` (DRC, LVS, extraction with wire resistance, tap_error
  at tt, slow and fast, the planted fault), and `signoff sim signoff/ladder.toml ladder --corner C
  --schematic` for the schematic's tap_error.
- The model: `signoff sim signoff/umafold.toml model --corner slow --at temp=100 --out
  build/signoff/m_slow100`, and the same bench before the change on a scratch copy of
  signoff/umafold.toml whose ladder entry names the previous commit's schematic and GDS.
- The feedthrough bench at tt (`signoff sim signoff/umafold.toml feedthrough --corner tt`), before
  and after the same way, and once with an ideal 1 nF on every tap of the bare ladder (a
  diagnostic, not a design).

### Figures

The largest |kappa_q| at each corner, from the ripple block run, is given below; the quad where
it falls is in brackets. The bare ladder read the same as schematic and extracted within 0.1 %.

| corner | bare ladder, extracted (s) | with capacitors, schematic (s) | with capacitors, extracted (s) | extracted against bare |
|---|---|---|---|---|
| tt | 1.741e-10 (2) | 3.07e-11 | 3.02e-11 (3) | 0.173 |
| slow | 1.918e-10 (2) | 3.76e-11 | 3.70e-11 (3) | 0.193 |
| fast | 1.373e-10 (1) | 2.62e-11 | 2.60e-11 (0) | 0.189 |
| slow, 100 C | 1.417e-10 (1) | 2.44e-11 | 2.42e-11 (0) | 0.171 |

At slow, 100 C every quad's kappa_q (extracted, 1e-11 s, quads 0 to 4; quads 9 to 5 mirror them)
reads as follows. The model bench's own block run at that corner gave the same figures in its
model_params.txt (ripple_kappa_0 2.42e-11, before 7.39e-11; largest before 1.417e-10 at quad 1).

| quad | 0 | 1 | 2 | 3 | 4 |
|---|---|---|---|---|---|
| bare | 7.39 | 14.17 | 13.28 | 6.73 | 0.86 |
| with capacitors | 2.42 | 1.66 | 1.37 | 1.66 | 0.26 |

The capacitors turn the taps' response from a derivative into a first-order low pass, so the part
of REFP - REFN in phase with vd grows (largest 0.0049 to 0.0111 of vd at 25 MHz, tt) while the
magnitude falls by about 2.3 (quad 2: 0.0278 to 0.0119). The model carries only the quadrature
part, which moves a threshold by kappa_q times the slope. The feedthrough bench below reads the
whole ripple in the transistors' transient.

The ladder cell's own figures follow. Gate current and capacitance are sums over the fingers from
the finger bench (schematic).

| figure | tt | slow | fast | slow, 100 C |
|---|---|---|---|---|
| tap_error, schematic, bare (mV) | 0.00004 | 0.00004 | 0.00004 | - |
| tap_error, schematic, with capacitors (mV) | 0.00024 | 0.00008 | 0.0019 | - |
| tap_error, extracted with wire resistance (mV, limit 0.1) | 0.0083 | 0.0076 | 0.0093 | - |
| tap capacitance in all (pF) | 25.9 | 24.5 | 29.2 | 28.0 |
| gate current in all (nA) | 0.17 | 0.04 | 1.69 | 0.09 |

`signoff run signoff/ladder.toml` ended SIGNOFF PASS: DRC clean, LVS match, the planted fault
caught, ladder.area_um2 7755.0 (259 bare) and ladder.wiring_fF 553.7.

The model's SNDR at slow, 100 C (40 draws, `signoff sim` of the model bench) is given below.

| figure | bare ladder | with capacitors |
|---|---|---|
| sndr_db, 10th percentile | 29.31 | 30.37 |
| median, lowest | 30.75, 28.04 | 31.90, 28.51 |
| tl_agree_rms_lsb | 0.0194 | 0.0194 |
| nmc_yield_pct | 100 | 100 |
| largest ripple_kappa_q (s) | 1.417e-10 | 2.42e-11 |
| tau_fold (s) | 1.619e-09 | 1.610e-09 |

The row stays missed (33 dB). The quiet ladder gives 1.06 dB of the 3.7 dB that the row lacks at
this corner, against the 0.8 dB that the plan's one-change table gave at fast.

The feedthrough bench at tt (transistors, ladder and bias extracted) reads as follows.

| figure | bare ladder | with capacitors | ideal 1 nF on every tap (diagnostic) |
|---|---|---|---|
| ladder_ripple_mv (tap) | 2.98 (T15) | 0.64 (T15) | 0.005 (T17) |
| ref_shift_peak_mv / rms | 4.56 / 2.83 | 1.07 / 0.56 | 0.008 / 0.004 |
| ft_thresh_rms_mv / peak | 2.51 / 4.06 | 1.17 / 2.62 | 1.08 / 2.43 |
| ft_common_rms_mv | 0.65 | 0.62 | 0.31 |
| ft_delay_ps | 2174 | 2113 | 2106 |
| pairs matched, missed | 57, 4 | 57, 4 | 59, 0 |

The reference's whole move at the threshold passages falls fourfold to fivefold, in line with
kappa. What is left of the reversing threshold error is the folders' and ring's own delay spread
(the section "Input feedthrough into the ladder").

The extracted ladder adds 20 PSP devices to the whole-circuit benches. Run in pairs on the same
machine load, the static bench at tt took 54.3 s of CPU against 51.9 s with the bare ladder and
moved no figure by more than 1e-5, and the feedthrough bench took 131 s against 128 s.

### Sizes tried

Each trial below was judged on the largest kappa_q against the bare ladder's at the same corner.

| trial | capacitance | largest kappa_q against bare | outcome |
|---|---|---|---|
| ideal capacitors, equal on all 19 taps (schematic, scratch) | 20 pF | 0.42 at tt | too little where the ripple is |
| ideal, in proportion to 1/R of each tap | 20 pF | 0.47 at tt | the same |
| ideal, in proportion to R of each tap | 20 pF | 0.47 at tt | the same |
| ideal, in proportion to the square root of R | 20 pF | 0.44 at tt | the same |
| 12 PMOS fingers 4u x 4u on every tap | 23 pF at tt | 0.32-0.38, predicted by the fitted network | spread too thin |
| 234 PMOS fingers 4u x 4u on the odd taps | 25 pF at tt | 0.18-0.20, predicted by the fitted network | not drawn: too many devices |
| 40 NMOS fingers 10u x 10u on the six taps (schematic) | 49 pF at tt | 0.13 at tt | tap_error 1.60 mV at fast (failure 1) |
| 40 PMOS fingers 10u x 10u on the six taps | 26 pF at tt | 0.171-0.192 extracted | drawn, 7884 um2, SNDR 30.37 dB; replaced by the next |
| 20 PMOS fingers 10u x 20u (kept) | 25.9 pF at tt | 0.171-0.193 extracted | 7755 um2, SNDR 30.37 dB |

### Failures met, cause and fix

1. **The plan's NMOS gates leaked the ladder out of its row.** With the taps' capacitors as
   sg13_lv_nmos in inversion (40 fingers of 10u x 10u, 4000 um2), the ladder bench read tap_error
   0.27 mV at tt, 0.06 mV at slow and 1.60 mV at fast (schematic, limit 0.1 mV): the fingers drew
   216 nA at tt and 1.42 uA at fast through the 2.2 nm oxide, and the ladder's 25 uA cannot hold
   its taps against that. Half the area would give the same capacitance and still bow the taps by
   about 0.8 mV at fast (an estimate by proportion, not run). Fix: PMOS gates in depletion over an
   n-well on VSS, which leak at most 0.14 nA a finger at ff, 100 C (1.69 nA in all) and hold
   4.3-8.6 fF/um2 against the NMOS's 12. The tap_error row then reads 0.0019 mV at fast on the
   schematic.
2. **Capacitors sized by each tap's resistance missed by half.** Distributed by rule (equal, 1/R,
   R or its square root), 20 pF took the largest kappa_q only to 0.42-0.47 of the bare ladder's.
   Cause: the ripple that counts is REFP - REFN of quads 1 and 2 (taps T3, T5 and their mirrors),
   not each tap's own impedance, and the ends are near the 50 Ohm pins already. Fix: the counts
   chosen on the fitted network, which put nearly all the capacitance on six taps.
3. **The planted fault stopped applying.** After the ladder's drawing function grew, `signoff run
   signoff/ladder.toml` ended with faults ERROR (the patch's hunk failed). Fix: the patch made
   again against the new function; it straps the same segment (T10 to T11) and is caught by LVS.
4. **A false cost in CPU time.** The first drawing (40 fingers) seemed to make the feedthrough
   bench 30 % slower (118 s against 91 s of CPU), but those runs had different loads beside them:
   run as a pair, the bare and the drawn ladder took 128 and 131 s. The fingers were made 20u long
   anyway, which halves the extracted devices at the same capacitance, since the n-well's path to
   its tap runs across the 10 um width whatever the length.

### Not run, and open

- The n-well's series resistance is in neither the schematic nor the extraction (Magic's rules give
  no n-well sheet resistance). By hand, a sheet of 3 kOhm/sq across the 10 um width with the well
  tap on one side gives each finger a time constant of about 0.9 ns, a resistance of at most 0.14
  of the capacitor's reactance at 25 MHz.
- The model was run with the new ladder at slow, 100 C alone, and the feedthrough bench at tt
  alone. The other corners of the model, sigma, ramp, power, bw, the extracted core
  (signoff/core.toml), the crossings and `make model-compare` were not run with the new ladder.
- Changes to the preamps (the third plan's item 3) move the injected charge; the ripple block run
  at every corner must be read again after them, against the quarter that R3's ladder is held to.
