# umafold: review table

One row for each finding of the design review of the plan (R1-R11) and for each case of the second
review of the plan that held (S1, S2): where it is shown, where its figure stands, and its state.
Figures are from schematic simulations (no layout is drawn yet; the behavioural model is not built
yet) and name their run; "open" rows are in signoff/pending with their reasons.

| id | finding | where shown | figure now (run) | state |
|---|---|---|---|---|
| R1 | bubble correction across the ring's closure (twisted wrap) | tests/test_encoder.py: the RTL and its gate netlist against an independent Python reference over all 32 clean fine states x 8 coarse words and every single bubble (4352 vectors); ramp at tt | 0 failures of 4352; a plain circular wrap planted in a copy gives 1301 failures (design notes, Encoder); ramp at tt: 64 codes, 0 errors | built; shown by the test; ramp in CI (function_tt) |
| R2 | open ends of the averaging line | static bench: t1_err_lsb, t63_err_lsb (rows end_t1, end_t63 at tt) | +0.45 to +1.07 LSB over the 12 combinations, T63 the mirror image (limit +-0.25); +1.98 at tt, 1.08 V before the termination preamps (`signoff sim ... static`) | termination built; open: the folds' own end error remains |
| R3 | reference span lost in the source impedance | static bench span_mv; the ladder current in every bench | ladder 12.8 kOhm, 25 uA; the benches set the sources so the pins read 0.96/0.64 V; span_mv 479-489 against 496 (the shortfall is R2's end bending, not the sources) | fix built; span printed; the model's SNDR is not built |
| R4 | tl_sigma counts systematic INL | static bench inl_rms_mv at every corner (row inl_systematic, max 0.6 mV) | 0.87-1.05 mV at 0 and 25 C, 1.74-2.25 mV at 100 C (`signoff sim ... static` at tt, slow, fast) | open |
| R5 | the encoder in half a clock cycle | rtl/encoder.sv structure (capture on CLK falling, re-register on rising, one full cycle of logic to DOUT); the bench catches a rising-edge capture planted in a copy (8703 failures) | encoder_flow setup slack not run | structure built and tested; slack open (flow not built) |
| R6 | folded-node bandwidth against gain | the gain-bandwidth table (design notes); bw bench prints each node kind | bw_folded 113 MHz at slow, 1.08 V, 100 C (limit 400); preamp node 181 MHz | open |
| R7 | gain to the comparators against their common-mode window | comparator bench at CM 0.6 V, 0.8 V and VDD - 0.15 V (rows comp_decision, comp_function); static min_slope | decision 0.52 / 0.85 / 0.39 ns at tt / slow / fast, no wrong decision; min_slope 2.7-3.3 V/V at 0 and 25 C, 1.74-1.93 at 100 C (plan: 5) | comparator met; gain open |
| R8 | bias that scales with VDD; tails under the lowest gates | bias from VRT through rppd into a diode NMOS (cells/bias.spice); headroom bench at the 12 static combinations (row headroom) | tails 131 mV or more, bias 73 mV or more (R8's own case met); headroom_min_mv -168 to -246 mV (preamp inputs and PMOS sources, folder pairs driven past threshold) | bias built; headroom open |
| R9 | fold sharpness moving with supply and temperature | static bench dnl at the 12 combinations; min_slope printed | dnl_lsb 0.09-0.17 at all 12 (0.82 at fast, 1.08 V, 100 C before the folder pairs were made sharper: design notes, Preprocessor 6); fold slope 1.74-3.34 V/V | met statically; R9's fold width at ff, 1.32 V, 0 C not printed apart |
| R10 | averaging gains about 2, not 2.8 | sigma bench with the preprocessor and comparator terms apart (tl_sigma_pre_mv, comp_term_rms_mv) | tl_sigma 2.62 mV mean of 40 at slow: preprocessor 1.80 (0.98 of it systematic), comparators 1.87 mV (design notes) | open |
| R11 | CI time on a small machine | the CI's wall time, recorded in the README with the core count | 2348 s on 8 cores (196 CPU-minutes: about 100 minutes on 2 cores) | recorded; near the limit on 2 cores, open |
| S1 | the preamp current gives about half the gm that its offset and pole budgets need | the gain-bandwidth table (design notes); bw bench | holds: preamp node about 200 MHz at slow, 100 C, with Gm 0.30 mS against the 2.1 mS that gain 3 at 1 GHz on 110 fF needs | open (with R6) |
| S2 | input feedthrough into the ladder distorts the thresholds | benches/feedthrough.sp with measure.feedthrough (design notes) | holds at about a fifth of the estimate: the ladder's share 0.46 mV rms, 0.09 LSB peak at tt; the skew of delay between fine signals (1.8 mV rms at tt, 3.7 at slow) is the larger dynamic error | ladder left as is (below 0.5 LSB peak); the skew open, for the model |
