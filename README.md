# umafold

umafold is a 6-bit, 200 MS/s folding-interpolating ADC hard macro for IHP SG13G2 (sg13_lv devices,
1.08-1.32 V, 0-100 C). It reads one column group of an analog in-memory-compute tile: a differential
bitline signal of 512 mVpp full scale (8 mV LSB) at a 0.8 V common mode, each leg driven through
1 kOhm with 200 fF. Its concern is keeping every code, untrimmed, at the low end of a 1.2 V supply,
shown by Monte Carlo. The circuit is hand-written SPICE on the kit's devices and rppd resistors, the
encoder is synthesisable SystemVerilog on sg13g2_stdcell, placed and routed by OpenROAD, and the
whole macro (427.5 x 663.0 um) is drawn by two KLayout scripts: the leaf cells from the kit's PCells,
and the top level, which places them and joins them on a fixed plan of tracks.

## 1. Design

Twelve undegenerated quad preamps near weak inversion compare the input with the ladder's taps at a
pitch of 8 LSB. The ladder's odd taps carry PMOS gate capacitors, so that the preamps' reference
gates, which draw the input's slope, move the references by about a fifth of what a bare ladder lets
them. A resistor string joins their outputs, averages their offsets and interpolates by 2,
and two input-driven quads on the reference pins terminate its ends. Four folders of five NMOS pairs
each fold the string's taps by 4. Their drains are summed at the sources of PMOS cascodes, fed by
PMOS current sources from VDD, and the cascode drains are the folded nodes, loaded by rppd to VSS.
Each folder's fifth pair serves the ends of the range, so the four pairs of the specification are
the inner ones. An rppd ring interpolates the four folded signals by 4 into 16 fine signals, with
series resistors that give every fine signal the same delay from the pins. The current and the
resistances are split for the pole after the folders, which filters the folded waveform and sets
the SNDR: the folders take 60 uA a pair and every resistance after them is low, while the preamps,
whose pole only delays the input, run at 40 uA a pair. Sixteen PMOS-input fine comparators with
7 fF of input read the ring, and three NMOS-input coarse comparators read the string through RC delays
that match the fine path. Both are latched comparators with cross-coupled neutralising devices and a
self-timed reset that returns the input pair to cutoff once the decision is held.

A real-number SystemVerilog model (model/umafold_model.sv, Icarus) joins the blocks by the same
plan: the ladder's taps, the preamp's and a folder pair's measured transfers, the string's and the
ring's transfer matrices, the input network, the string's and the folds' poles, a delay for each
fine signal and for the coarse path, the ladder's ripple, comparator offsets and a .noise estimate
of noise. Every parameter comes from block runs at the model's corner (model/params.sh), and its
mismatch draws are each device's Pelgrom offset from the kit's coefficients and the netlist's sizes.
It carries the records too long for transistors: the yield of 10,000 draws and the SNDR of 40.

```
 VINP,VINN --+--> PREAMP ARRAY: 12 quads (k = -8 .. 72), rppd loads
             |      STRING: x2 interpolation and averaging, terminated ends, delayed taps
 VRT,VRB --> LADDER (20 x rppd, 25 uA, tap capacitors) -^  | string tap k -> folder j = (k/4) mod 4
                           FOLDERS F0..F3: 5 NMOS pairs -> X -> PMOS cascode -> rppd to VSS
                                                   v
                           RING (rppd, x4, closes on -F0), equal-delay taps: 16 fine signals
 CLK -+-> CLKBUF --+--> 16 FINE comparators (PMOS input) + SR latch --> FINE[15:0]
      |            +--> 3 COARSE comparators on delayed string taps k = 16, 32, 48 --> COARSE[2:0]
      +-> ENCODER (rtl/encoder.sv): the 19 outputs captured on CLK rising, bubble correction with
          the twisted wrap, Johnson to binary, coarse/fine synchronisation, 2 cycles --> DOUT[5:0]
 BIAS: rppd from VRT into a diode NMOS; folder sources and cascode gates from PMOS diodes (follow VDD)
```

The ports of umafold_adc (cells/adc.spice) are these.

| port | kind | value |
|---|---|---|
| VDD, VSS | supply | 1.08-1.32 V, one supply for analog, clock and encoder |
| VINP, VINN | analog in | 0.8 V common mode, +-128 mV each leg |
| VRT, VRB | reference | 0.96 V and 0.64 V at the pins; VRT also feeds the bias |
| CLK | clock in | 200 MHz, VDD swing |
| RST_N | logic in | active-low reset of the encoder |
| DOUT[5:0] | logic out | registered code, 2 cycles after the sampling edge |

Codes are wrong after power-up until the bias lines have charged the mirrors' gates; the power-up
time is not specified, and every figure here is read from the operating point.

## 2. Files

cells/ holds one block a file (ladder, bias, preamp, string, folder, ring, comparator_fine,
comparator_coarse, clkbuf), the levels that the benches include (preamp_array, preproc, analog,
adc) and the levels' estimated wire loads (wires.spice, with the empty wires_drawn.spice that the
drawn levels' LVS reads). rtl/ holds the encoder, layout/ the drawing scripts (core.py for the
leaves, top.py for the preprocessor level and the macro with its LEF), benches/ the ngspice decks and the command
benches (sigma, model, encoder_tb), model/ the real-number model with its block decks and fits,
measure/ the Python measurements, flow/ the encoder's synthesis, its place and route (encoder_route.sh,
run by `make build`, orfs/) and its timing (encoder_flow.sh), signoff/ the sign-off configurations, the locked limits' copy and the
pending list, tests/ the tests and planted faults, and doc/ the datasheet (doc/datasheet.md) with
the script of its plots (doc/plots.py), the design notes, the review table
(doc/design_review.rst), the recorded attempts at missed rows and the cell pictures.

## 3. Results

Every figure below comes from the CI's `signoff run` of the configuration named, on a clean clone of
b470d47, or from the make target named. "Schematic" means signoff/umafold.toml's netlist: the
ladder and bias from their extracted layouts, the other leaves as schematics, with estimated wire
loads between the blocks (10 fF on every comparator input). "Extracted" means every drawn leaf
from its extracted layout, as in signoff/core.toml and the targets outside CI. The model's figures
come from its block runs on the schematic netlist at the same point. Each row names its worst point.

| row | limit | figure at the worst point | other points | source | run |
|---|---|---|---|---|---|
| dnl, missing_codes | 0.5 LSB, 0 | 0.126 LSB at fast, 1.08 V, 100 C, none missing | 0.107-0.118 LSB at the other 11 points | schematic | umafold, static at 3 corners x 4 points |
| the same on the extracted core | 0.5 LSB, 0 | 0.126 LSB at fast, 1.08 V, 100 C, none missing | 0.106-0.118 LSB; 0.103 LSB at tt in CI | extracted | make extracted-static; core, static at tt |
| ramp_codes, ramp_monotonic, function_tt | 64 codes, 0 steps, 0 | 64, 0 and 0 at every corner | histogram DNL 0.26, 0.26, 0.27 LSB at tt, slow, fast | schematic, encoder co-simulated | umafold, ramp |
| tl_sigma at slow, 0 C, mean of 40 | 1.8 mV | 1.35 mV | - | schematic | umafold, sigma |
| nmc_yield at slow, 0 C, 10,000 draws | 90 % | 100 % | - | model | umafold, model |
| sndr, 10th percentile of 40 draws | 33 dB (stretch 35) | 32.99 dB at slow, 100 C, missed | 33.52 (tt, 100 C), 33.88 (fast, 100 C), 34.03 (slow, 0 C), 34.51 (tt, 0 C), 34.89 dB (fast, 0 C) | model | umafold, model |
| the same on the extracted core | 33 dB | 31.94 dB at slow, 100 C, missed | not run elsewhere | model on extracted block runs | make extracted-model |
| bw_folded, out of reach in the lock | 400 MHz | 77.7 MHz at slow, 100 C (delay spread 23.5 ps) | 66.8 MHz and 54.0 ps extracted | schematic; extracted | umafold, bw; make extracted |
| power at tt, encoder included | 5 mW (stretch 3.5) | 5.09 mW at tt, missed | 4.64 mW on the schematic netlist, encoder as kit cells (umafold, power) | extracted macro, encoder as kit transistors | umafold_adc, macro_power |
| model_agreement at tt | 0.15 LSB | 0.0064 LSB | - | model against schematic | umafold, model |
| encoder_bench, encoder_reset | 0, 0 | 0 failed of 1050 checks, 0 unknown bits | - | model (static, tt) with the RTL | umafold, encoder_tb |
| encoder_period, slacks, route | 5 ns, 0, 0 | 5 ns; setup +0.530 (slow) ns, hold +0.194 (fast) ns; 0 violations | - | routed layout, OpenRCX, kit Liberty slow and fast, 5 % derate | umafold, encoder_flow |

The project's own rows, from the design review, are these.

| row | limit | figure at the worst point | other points | source | run |
|---|---|---|---|---|---|
| end_t1, end_t63 at tt | +-0.25 LSB | -0.23, +0.23 LSB | - | schematic | umafold, static |
| inl_systematic | 0.6 mV | 0.81 mV at fast, 1.08 V, 100 C, missed | 0.38-0.58 mV at the other 11 points | schematic | umafold, static |
| headroom | +50 mV | -41.8 mV at fast, 1.08 V, 100 C, missed | met at 2 of 12 points | schematic | umafold, headroom |
| comp_decision, comp_function | 1 ns, 0 | 0.795 ns at slow | 0.517 ns at tt, 0.432 ns at fast; no wrong decision | schematic | umafold, comparator |
| comp_input_cap, comp_kick | 18 fF, 2 mV | 7.04 fF at fast, 1.58 mV at fast | 6.95-7.00 fF, 1.40-1.49 mV | schematic | umafold, comparator |
| each drawn leaf's own row | per cell | met at tt, slow and fast, DRC clean, LVS match | - | extracted | signoff/{cell}.toml |
| comparators' decision, cell alone | 1 ns | coarse 1.057 ns at slow, 100 C, missed | coarse 0.960 (slow), fine 0.997 (slow, 100 C), 0.961 (slow) | extracted | comparator_fine, comparator_coarse |
| clock buffer's CKC edge | 60 ps | 57.8 ps at slow, 100 C | 54.1 (slow), 39.6 (tt), 33.4 ps (fast) | extracted | clkbuf |
| held_codes, the macro | 0 wrong | 0 at tt, slow and fast (k = 15.5 and 16.5) | - | extracted macro, encoder as kit cells | umafold_adc |

The model's SNDR misses its row by 0.01 dB on the schematic leaves since the comparators were
resized for their drawn wiring (33.09 dB before), and by more on the extracted core, whose drawn
wiring slows the pole after the folders (tau_fold 1.06 ns against 0.81 ns at slow, 100 C); that
figure is on the pending list. The noise estimate weighs little on the SNDR: on the second gain
chain at slow, 100 C the same 40 draws read 0.05 dB lower with it than without it, and 0.24 dB lower
with three times it (design notes, "Real-number model").

The figures that the plans ask besides the rows: gain from vd to the weakest ring phase 3.88 at
slow, 100 C (plan 5); fold width 4.8-5.1 LSB at every point; fine comparator offset 4.44 mV rms at
slow (third plan 5.5 mV); the 19 comparators take 0.73 mW at tt with every Q toggling (third plan
0.55 mW). One quad's offset over 300 mismatch samples reads 1.75 mV at slow, 100 C on the
transistors and 1.80 mV in the model's draw (`make quad-mismatch`). The encoder has 141 cells and
2449 um2 (Yosys, typical Liberty) and passes 4352 vectors against an independent reference. The
macro is drawn whole, 427.5 x 663.0 um (0.283 mm2), with its cells taking about a third of it
(datasheet, section 6); its extracted wiring between the blocks is above the estimated loads that
the rows above are read on (`make wire-loads`, pending macro_layout). The
crossings (slow and cold, fast and hot at low supply, passives against transistors) were run on the
second gain chain and are recorded in the design notes; they were not run again on the third.

The rows still missed are in signoff/pending, with their best figures: power_macro (5.09 mW on the
extracted macro against 5, three attempts in doc/attempts/power_macro.md), bw_folded (out of reach
in the lock, three attempts in doc/attempts/bw_folded.md), headroom and inl_systematic (three
attempts each in doc/attempts/), and the model's SNDR on the extracted core. The design's history, the third
plan and its review are in doc/plan_sndr.md, doc/design_review.rst and the design notes.

## 4. Set-up and use

Two commands do all the set-up on a fresh machine of this kind (ngspice 45, Yosys, Icarus, KLayout,
Magic, Netgen, the IHP kit under PDK_ROOT with PYTHON_EXE for its PCells, and signoff on PATH).

    make ramp     # the main job: builds the encoder views and the layouts, then the whole circuit
                  # converts a 256-cycle ramp at 200 MS/s at typical and prints codes_hit
    make test     # the tests: pytest over the measurement package, the mismatch groups and the
                  # encoder against its reference

`make signoff` runs `signoff run` on every configuration in signoff/, the main one on every core but
two, the drawn macro on two beside it (one on four cores or fewer) and the cell configurations one
after another on the last, and prints each log and signoff/pending. `make build` also places and
routes the encoder (the one ORFS run, whose block the macro holds and the bench encoder_flow times).
`make gds` draws the leaf cells and the levels into build/gds, `make layout-png` and `make top-png`
remake the pictures in doc/img, and `make datasheet` remakes them and the datasheet's plots
(doc/img/ds_*.png) from the last `signoff run` in build/. .ci/run installs what it uses, then runs
`make test` and `make signoff`, and prints its wall time, core count and CPU-minutes.

The runs below are outside CI, and their results are recorded in the design notes.

| target | what it runs |
|---|---|
| make extracted | bandwidth and delay spread of the extracted core at slow, 1.08 V, 100 C (benches/extracted.toml) |
| make extracted-model | the model on the extracted core's block runs at slow, 1.08 V, 100 C |
| make extracted-static | the extracted core's static transfer at the 12 points of the dnl row |
| make quad-mismatch | one preamp quad's offset over 300 mismatch samples at slow, 0 and 100 C |
| make crossings | each block's shortest bench at the specification's crossings |
| make model-compare | the model against the transistors on the feedthrough sine at tt |
| make preproc-drawn | the drawn preprocessor level alone: DRC, LVS and its mid-scale threshold |
| make wire-loads | the extracted wiring between the macro's blocks against the levels' estimated loads |
| make macro-ramp | the 256-cycle ramp at typical on the extracted macro (not run yet: several CPU-hours) |

## 5. Sign-off

The project needs `signoff` (see `signoff help`), the sign-off tool that judges what the project
builds against its locked limits (signoff/umafold.limits.toml, an equal copy of the lock). Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the
pending list, signoff/pending, which CI prints: it holds the rows not met, with their best figures,
and the parts of the specification not built yet.

The configurations are these.

| configuration | kind | what it judges |
|---|---|---|
| signoff/umafold.toml | models | every locked row and the project's own rows: the preprocessor with its ladder and bias extracted and the other leaves as schematics with estimated wire loads, the comparators, the whole circuit, the real-number model at every corner and both temperature ends, the encoder's bench and flow; planted faults: a quad on its neighbour's reference taps (caught by the model's agreement) and the plain wrap (caught by the encoder's bench) |
| signoff/core.toml | models | dnl and missing codes of the preprocessor with its six leaves, the comparators and the clock buffer extracted, at typical |
| signoff/{ladder,string,ring,bias,preamp,folder}.toml | analog | each drawn leaf: DRC, LVS, extraction and one row on the cell alone |
| signoff/{comparator_fine,comparator_coarse,clkbuf}.toml | analog | the comparators' decision time and the clock buffer's CKC edge on the extracted cell, also at slow, 100 C; DRC, LVS, extraction; a planted fault in each comparator (an uncrossed neutralising device, caught by LVS) |
| signoff/umafold_adc.toml | analog | the whole macro: DRC, LVS against cells/adc.spice with the routed encoder, its LEF, and the held codes either side of the first coarse threshold on the extracted macro at tt, slow and fast, and its power at tt (power_macro); planted fault: two comparator outputs swapped on their way to the encoder (caught by LVS) |

## 6. CI time

One .ci/run on a clean clone of b470d47 with an empty HOME took 953 s on 8 cores and 90.6
CPU-minutes, and exited 0: every configuration SIGNOFF PASS but umafold, umafold_adc and
comparator_coarse, SIGNOFF OPEN with every failure on the pending list. That is inside the budget of
40 minutes of wall time on 8 cores and 180 CPU-minutes. The run of d6e719b took 2285 s and 202.8
CPU-minutes on a machine where the same 40 sigma samples, whose simulated circuits have not changed
since, took 52 CPU-minutes against 19, so the budget holds on this run's machine and not on that one
(pending ci_time, doc/attempts/ci_time.md). `make signoff` runs umafold.toml on every core but two,
longest benches first, the drawn macro's configuration on two beside it and the cell configurations
one after another on the last. The three ramps (about 38 CPU-minutes), the 40 sigma samples (19),
the macro's configuration (15) and the model's runs (12) take most of the time; the extracted core's
bandwidth, its model and its static transfer at 12 points run outside CI (section 4).
