# umafold

umafold is a 6-bit, 200 MS/s folding-interpolating ADC hard macro for IHP SG13G2 (sg13_lv devices,
1.08-1.32 V, 0-100 C). It reads one column group of an analog in-memory-compute tile: a differential
bitline signal of 512 mVpp full scale (8 mV LSB) at a 0.8 V common mode, each leg driven through
1 kOhm with 200 fF. Its concern is keeping every code, untrimmed, at the low end of a 1.2 V supply,
shown by Monte Carlo. The circuit is hand-written SPICE on the kit's devices and rppd resistors, the
encoder is synthesisable SystemVerilog on sg13g2_stdcell, and the preprocessor's six leaf cells are
drawn by one KLayout script.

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
 CLK --> CLKBUF --+--> 16 FINE comparators (PMOS input) + SR latch --> FINE[15:0]
                  +--> 3 COARSE comparators on delayed string taps k = 16, 32, 48 --> COARSE[2:0]
                  +--> ENCODER (rtl/encoder.sv): bubble correction with the twisted wrap, Johnson
                       to binary, coarse/fine synchronisation, 2 cycles of latency --> DOUT[5:0]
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

## 2. Files

cells/ holds one block a file (ladder, bias, preamp, string, folder, ring, comparator_fine,
comparator_coarse, clkbuf) and the levels that the benches include (preamp_array, preproc, analog,
adc). rtl/ holds the encoder, layout/ the drawing script, benches/ the ngspice decks and the command
benches (sigma, model, encoder_tb), model/ the real-number model with its block decks and fits,
measure/ the Python measurements, flow/ the encoder's synthesis and its ORFS flow and timing
(encoder_flow.sh, orfs/), signoff/ the sign-off configurations, the locked limits' copy and the
pending list, tests/ the tests and planted faults, and doc/ the datasheet (doc/datasheet.md) with
the script of its plots (doc/plots.py), the design notes, the review table
(doc/design_review.rst), the recorded attempts at missed rows and the cell pictures.

## 3. Results

Every figure below comes from the CI's `signoff run` of the configuration named, on a clean clone
(schematic leaves with the ladder and bias extracted in signoff/umafold.toml, every leaf extracted
in signoff/core.toml and in the analog configurations), or from the make target named. The model's
figures come from its bench in signoff/umafold.toml, whose block runs read that configuration's
netlist at the same corner.

| row | limit | figure | source | run |
|---|---|---|---|---|
| function_tt: ramp code errors at tt | 0 | 0 | schematic, encoder co-simulated | umafold, ramp at tt |
| ramp_codes, ramp_monotonic | 64 codes, 0 steps down | 64 / 0 at tt, slow and fast; hist_dnl_lsb 0.26, 0.26, 0.27 | schematic, encoder co-simulated | umafold, ramp |
| dnl, missing_codes at 1.08/1.32 V, 0/100 C | 0.5 LSB, 0 | 0.10-0.12 LSB, none missing | schematic | umafold, static at 3 corners x 4 points |
| the same on the extracted core | 0.5 LSB, 0 | 0.102 LSB at tt, none missing (0.114 at slow, 0.104 at fast in one run outside CI) | extracted | core, static |
| tl_sigma at slow, mean of 40 | 1.8 mV | 1.24 mV | schematic | umafold, sigma |
| bw_folded at slow, 1.08 V, 100 C | 400 MHz | 98.5 MHz (delay spread 31 ps) | schematic | umafold, bw |
| the same on the extracted core | 400 MHz | 81 MHz (delay spread 77.5 ps) | extracted | make extracted (outside CI) |
| power at tt, encoder included | 5 mW (stretch 3.5) | 4.51 mW | schematic, encoder as kit cells | umafold, power |
| nmc_yield at slow, 10,000 draws | 90 % | 100 % | model | umafold, model at slow |
| sndr, 10th percentile of 40 draws | 33 dB (stretch 35) | 32.61 / 32.03 / 31.77 dB at tt / slow / fast, missed | model | umafold, model |
| model_agreement at tt | 0.15 LSB | 0.0050 LSB (0.0084 at slow, 0.0171 at fast) | model against schematic | umafold, model |
| encoder_bench, encoder_reset | 0, 0 | 0 failed of 1050 checks (348 bubbles, 64 codes), 0 unknown bits | model (static, tt) with the RTL | umafold, encoder_tb |
| encoder_period, slacks, route | 5 ns, 0, 0 | 5 ns; setup +0.680 ns (slow), hold +0.229 ns (fast, rst_n removal); 0 violations | routed layout, OpenRCX, kit Liberty slow and fast, 5 % derate | umafold, encoder_flow |

The project's own rows, from the design review, are these.

| row | limit | figure | source | run |
|---|---|---|---|---|
| end_t1, end_t63 at tt | +-0.25 LSB | -0.22, +0.22 LSB | schematic | umafold, static |
| inl_systematic | 0.6 mV | 0.37-0.64 mV, missed at fast, 1.08 V, 100 C | schematic | umafold, static |
| headroom | +50 mV | -28 to +58 mV, missed at 10 of 12 points | schematic | umafold, headroom |
| comp_decision, comp_function | 1 ns, 0 | 0.87 / 0.56 / 0.47 ns at slow / tt / fast, no wrong decision | schematic | umafold, comparator |
| comp_input_cap, comp_kick | 18 fF, 2 mV | 13.6 fF, 1.64 mV (the coarse input, through its tap's 32 kOhm and 32 fF) | schematic | umafold, comparator |
| each drawn leaf's own row | per cell | met at tt, slow and fast, DRC clean, LVS match | extracted | signoff/{cell}.toml |

The figures that the plan asks besides the rows: gain from vd to the weakest ring phase 6.3 at
slow, 0 C and 3.95 at slow, 100 C (plan 5); fold width 4.8-5.1 LSB at every point; fine comparator
offset 3.83 mV rms at slow (plan 3.5; three attempts in doc/attempts/comparator_offset.md); the 19
comparators take 0.64 mW at tt with every Q toggling (plan 0.5); the sigma breakdown (systematic
0.50, preamps 0.90, folder pairs 0.42, tails and sources 0.34, the rest 0.20, comparators 0.59 mV)
and the gain-bandwidth sums are in the design notes. The encoder has 161 cells and 3386 um2 (Yosys, typical Liberty) and passes 4352
vectors against an independent reference. The drawn leaves measure 259 (ladder), 5562 (string), 2113
(ring), 1592 (bias), 1213 (preamp) and 6980 um2 (folder), signoff's CELL.area_um2; with 12 preamps
and 4 folders they add to about 0.052 mm2 before the wiring between them, which is not drawn. The crossings (slow and cold, fast and hot at low supply, passives
against transistors) are recorded in the design notes: every block keeps working there, and the
misses are the headroom and INL rows already open.

The rows still missed are in signoff/pending, with their best figures: bw_folded and sndr, whose
three recorded attempts each are in doc/attempts/bw_folded.md and doc/attempts/sndr.md, headroom
and inl_systematic. On the feedthrough bench's sine the model's dynamic thresholds agree with the
transistors', threshold by threshold, within 0.78 mV rms, against 2.5 mV rms of the transistors'
own reversing error (`make model-compare` at tt, design notes "Real-number model"). The ramp's CI
time and the extracted leaves in signoff/umafold.toml have their recorded attempts in
doc/attempts/ramp_time.md and doc/attempts/extracted_models.md.

## 4. Set-up and use

Two commands do all the set-up on a fresh machine of this kind (ngspice 45, Yosys, Icarus, KLayout,
Magic, Netgen, the IHP kit under PDK_ROOT with PYTHON_EXE for its PCells, and signoff on PATH).

    make ramp     # the main job: builds the encoder views and the layouts, then the whole circuit
                  # converts a 256-cycle ramp at 200 MS/s at typical and prints codes_hit
    make test     # the tests: pytest over the measurement package, the mismatch groups and the
                  # encoder against its reference

`make signoff` runs `signoff run` on every configuration in signoff/ and prints signoff/pending.
`make gds` draws the leaf cells into build/gds, `make layout-png` remakes the cell pictures in
doc/img, and `make crossings` runs each block's shortest bench at the specification's crossings
(outside CI; its results are in the design notes). `make datasheet` remakes the cell pictures and
the datasheet's plots (doc/img/ds_*.png) from the last `signoff run` in build/, and `make
model-compare` runs the model against the transistors on the feedthrough sine (outside CI). .ci/run installs what it uses, then runs
`make test` and `make signoff`, and prints its wall time, core count and CPU-minutes.

## 5. Sign-off

The project needs `signoff` (see `signoff help`), the sign-off tool that judges what the project
builds against its locked limits (signoff/umafold.limits.toml, an equal copy of the lock). Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the
pending list, signoff/pending, which CI prints: it holds the rows not met, with their best figures,
and the parts of the specification not built yet.

The configurations are these.

| configuration | kind | what it judges |
|---|---|---|
| signoff/umafold.toml | models | every locked row and the project's own rows: the preprocessor with its ladder and bias extracted and the other leaves as schematics, the comparators, the whole circuit, the real-number model, the encoder's bench and flow; planted faults: a quad on its neighbour's reference taps (caught by the model's agreement) and the plain wrap (caught by the encoder's bench) |
| signoff/core.toml | models | dnl and missing codes of the preprocessor with all six leaves extracted, at typical |
| signoff/{ladder,string,ring,bias,preamp,folder}.toml | analog | each drawn leaf: DRC, LVS, extraction and one row on the cell alone |

## 6. CI time

One .ci/run on a clean clone of 0dd617a with an empty HOME took 3204 s on 8 cores and 157.3
CPU-minutes, and exited 0: every configuration SIGNOFF PASS but umafold, SIGNOFF OPEN with every
failure on the pending list. That is over the project's budget of 150 CPU-minutes (signoff/pending,
ci_time; three attempts in doc/attempts/ci_time.md). `make signoff` runs four benches at once
(SIGNOFF_JOBS); with eight the same work took 167.4 CPU-minutes (2448 s). On a 2-core machine the
run would take about 80 minutes. The three ramps take 70 CPU-minutes, the 40 sigma samples 37, the
model bench 12 for its three corners, power 11; the extracted core's bandwidth (20 CPU-minutes)
runs outside CI as `make extracted`.
