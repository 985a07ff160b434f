# bw_folded: recorded attempts

The specification's row asks for 400 MHz from the input pins to the slowest fine signal at slow (ss,
wcs passives), 1.08 V, 100 C. Every figure below is from the schematic, benches/bw.sp run as
`signoff sim signoff/umafold.toml bw --corner slow --at temp=100`, with the real comparators (in
reset) as the ring's load. The second gain chain as first sized read 117.9 MHz (f3db_folded_mhz
117.9, f3db_preamp_mhz 262.6, delay_spread_ps 36.5, gain 3.35 at the weakest phase).

## 1. Less capacitance on the string and on X

Change: preamp inputs 48u to 36u (L = 0.5u) and folder pairs 28u to 20u (L = 0.5u), all else as first
sized. Figure: f3db_mhz 129.1 (folded 129.1, preamp string 328.1), delay_spread_ps 36.0, gain to the
weakest phase 2.7. Not kept: the less weakly inverted devices soften the folds, so end_t1 read
+0.27 LSB at tt (limit 0.25) and inl_rms_mv 2.04 at tt, 1.08 V, 100 C (limit 0.6).

## 2. Current moved from the preamps to the folders

Change: preamp tails 80 to 60 uA with loads 2.4 to 3.2 kOhm (same drop, same gain), folder tails 30 to
40 uA, PMOS sources 100 to 130 uA, folded loads 14 to 11.2 kOhm. Figure: f3db_mhz 117.8 (folded 117.8,
preamp string 211.4), delay_spread_ps 33.1, gain to the weakest phase 3.67; 0.24 mA less from VDD.
Kept, for the gain and the power; with the folder pairs then widened to 36u for the fold ends and the
string's end segments shortened and the folder tails lengthened (design notes, "Preprocessor") the
design read f3db_mhz 108.6 (folded 108.6, ring 109.0, preamp string 182.3), delay_spread_ps 32.2, gain
3.94 at the weakest phase; the delayed coarse taps added later (design notes, "Preprocessor", item 13)
bring it to f3db_mhz 105.2 (folded 105.2, ring 105.6, string midpoint 169.6), delay_spread_ps 35.3.

## 3. Gain traded for bandwidth at the folded node

Change: from the kept design, folded loads 11.2 to 7 kOhm. Figure: f3db_mhz 119.7 (folded 119.7,
preamp string 181.4), delay_spread_ps 31.1, gain to the weakest phase 2.79. Not kept: 11 % more
bandwidth for 30 % less gain, because the folded node is only one of three comparable poles (string
midpoints about 180-260 MHz, cascode sources about 300 MHz, folded nodes with the sixteen comparator
inputs about 200 MHz).

## Verdict

The row stays missed. The best figure is 129 MHz (attempt 1, which breaks the static rows); the design
as kept reads 105.2 MHz. The chain's gain-bandwidth is set by about 0.4 mS of folder pair gm into about
100 fF a folded node (its own comparator, a quarter of the ring's twelve tap comparators, wire and
cascode drain) and by the preamp current into the string's gate load; 400 MHz with a gain of 5 needs
about five times the gain-bandwidth, which the 5 mW row does not leave (design notes, "Second gain
chain: sums").
