# umafold datasheet

6-bit, 200 MS/s folding-interpolating ADC hard macro for IHP SG13G2, sg13_lv devices, 1.08-1.32 V,
0-100 C.

## 1. Description

umafold converts one column group of an analog in-memory-compute tile. The input is a differential
bitline signal of 512 mVpp full scale (LSB 8 mV) at a 0.8 V common mode. The design keeps every
code without trimming at the low end of a 1.2 V supply, and shows it by Monte Carlo. The
transition-level sigma of 40 mismatch samples at slow is measured on the transistors (1.24 mV
against 1.8), and the real-number model, whose parameters come from block runs at the same corner,
keeps every code in all of 10,000 draws at slow.

Ten quad preamps near weak inversion compare the input with the ladder taps at a pitch of 8 LSB.
Two more quads, driven by the input against the reference pins, terminate the ends. A resistor
string joins the preamp outputs, averages their offsets and interpolates by 2. Four folders of
five NMOS pairs each fold the string taps by 4, and their drains are summed at the sources of PMOS
cascodes whose drains, loaded by rppd to VSS, are the folded nodes. An rppd ring interpolates the
four folded signals by 4 into 16 fine signals, with series resistors that give every fine signal
the same delay from the pins. Sixteen PMOS-input fine comparators read the ring, and three
NMOS-input coarse comparators read the string through RC delays matched to the fine path. The
encoder corrects bubbles, converts the fine Johnson code to binary, synchronises the coarse bits
with the fine MSB and registers the output two cycles after the sampling edge.

```
 VINP,VINN --+--> PREAMP ARRAY: 12 quads (k = -8 .. 72), rppd loads
             |      STRING: x2 interpolation and averaging, terminated ends, delayed taps
 VRT,VRB --> LADDER (20 x rppd, 25 uA) --^         | string tap k -> folder j = (k/4) mod 4
                           FOLDERS F0..F3: 5 NMOS pairs -> X -> PMOS cascode -> rppd to VSS
                                                   v
                           RING (rppd, x4, closes on -F0), equal-delay taps: 16 fine signals
 CLK --> CLKBUF --+--> 16 FINE comparators (PMOS input) + SR latch --> FINE[15:0]
                  +--> 3 COARSE comparators on delayed string taps k = 16, 32, 48 --> COARSE[2:0]
                  +--> ENCODER (rtl/encoder.sv): bubble correction with the twisted wrap, Johnson
                       to binary, coarse/fine synchronisation, 2 cycles of latency --> DOUT[5:0]
 BIAS: rppd from VRT into a diode NMOS; folder sources and cascode gates from PMOS diodes (follow VDD)
```

The position k = (vd + 256 mV) / 8 mV, with vd = VINP - VINN. Code n holds k in [n, n + 1), so
the transitions T1 to T63 lie at k = 1 to 63.

## 2. Ports

The ports of the top cell umafold_adc (cells/adc.spice) are these.

| pin | kind | value |
|---|---|---|
| VDD, VSS | supply | 1.08-1.32 V, one supply for analog, clock and encoder |
| VINP, VINN | analog in | 0.8 V common mode, +-128 mV each leg |
| VRT, VRB | reference | 0.96 V and 0.64 V at the pins; VRT also feeds the bias |
| CLK | clock in | 200 MHz, VDD swing, sampling on the rising edge |
| RST_N | logic in | active-low asynchronous reset of the encoder, DOUT reads 0 after it |
| DOUT[5:0] | logic out | registered code, 2 cycles after the sampling edge |

## 3. Operating conditions

The macro is specified and simulated under the conditions below.

| condition | value |
|---|---|
| supply VDD | 1.08 to 1.32 V, 1.2 V typical |
| temperature | 0 to 100 C |
| differential input vd | -256 to +256 mV full scale (512 mVpp), LSB 8 mV |
| input common mode | 0.8 V, each leg +-128 mV |
| source network | 1 kOhm in series and 200 fF to VSS on each leg |
| input capacitance | about 0.9-1.0 pF per leg, an estimate from the operating point (schematic), so the input pole lies near 160 MHz |
| reference voltages | VRT 0.96 V and VRB 0.64 V at the pins, each driven through 50 Ohm |
| full scale against the references | 1.6 x (V(VRT) - V(VRB)) at the pins |
| reference currents | 35.7 uA from VRT (ladder and bias) and 25.1 uA returned through VRB, at tt (schematic, umafold, power at tt) |
| clock | 200 MHz, 50 % duty cycle, VDD swing, 50 ps edges from a 50 Ohm source |

The sign-off corners are these. The static, INL and headroom rows are also read at 1.08 and 1.32 V
and at 0 and 100 C on each corner's process and passives (12 points), and the bandwidth row at
slow, 100 C.

| corner | process | VDD | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.2 V | 25 C | typical |
| slow | ss | 1.08 V | 0 C | wcs |
| fast | ff | 1.32 V | 100 C | bcs |

The crossings that the ranges allow besides these (slow and cold, fast and hot at low supply,
passives against transistors) were run outside CI and are recorded in the design notes, section
Crossings. Every block works at each of them. The misses there are the headroom and INL rows that
are already open in section 4.

## 4. Results

The table holds every row of the specification's locked limits, then the project's own rows, with
the figures of the last clean CI run (`signoff run` of each configuration). The source "schematic"
is the umafold configuration's netlist, in which every leaf is a schematic with estimated wire
loads except the ladder and the bias, which are simulated from their extracted layouts. The source
"extracted" means every drawn leaf that the run uses is simulated from its extracted layout. A run
is named by its configuration and bench. The source "model" is the real-number model, whose
parameters come from block runs on the umafold configuration's netlist at the same corner.

| row | unit | limit | figure | status | source | run |
|---|---|---|---|---|---|---|
| dnl | LSB | at most 0.5 | 0.118 (fast, 1.08 V, 100 C), 0.104-0.118 over the 12 points | met | schematic | umafold, static at 3 corners x 4 points |
| missing_codes | codes | 0 | 0 at each of the 12 points | met | schematic | umafold, static at 3 corners x 4 points |
| ramp_codes | codes | at least 64 | 64 at tt, slow and fast | met | schematic, encoder RTL co-simulated | umafold, ramp at tt, slow and fast |
| ramp_monotonic | steps | 0 | 0 at tt, slow and fast (histogram DNL 0.26, 0.26, 0.27 LSB) | met | schematic, encoder RTL co-simulated | umafold, ramp at tt, slow and fast |
| tl_sigma | mV | at most 1.8, mean of 40 | 1.240 (samples 0.76-1.99) | met | schematic | umafold, sigma at slow, 40 samples |
| nmc_yield | % | at least 90 | 100 (10,000 draws) | met | model | umafold, model at slow |
| sndr | dB | at least 33 | 31.77 (fast), 32.03 (slow), 32.61 (tt); 10th percentile of 40 draws | missed | model | umafold, model at tt, slow and fast |
| bw_folded | MHz | at least 400 | 98.5 (delay spread 31 ps) | missed | schematic | umafold, bw at slow, 100 C |
| bw_folded, extracted core | MHz | at least 400 | 81.1 (delay spread 77.5 ps) | missed | extracted | make extracted, outside CI |
| power | mW | at most 5 | 4.51 | met | schematic, encoder as kit cells | umafold, power at tt |
| sndr_stretch | dB | at least 35 (stretch) | 31.77 (fast) | missed, gates nothing | model | umafold, model at tt, slow and fast |
| power_stretch | mW | at most 3.5 (stretch) | 4.51 | missed, gates nothing | schematic, encoder as kit cells | umafold, power at tt |
| function_tt | codes | 0 | 0 | met | schematic, encoder RTL co-simulated | umafold, ramp at tt |
| model_agreement | LSB rms | at most 0.15 | 0.0050 (0.0084 at slow, 0.0171 at fast) | met | model against schematic | umafold, model at tt |
| encoder_bench | checks | 0 | 0 of 1050 (348 bubbles, every code) | met | model (static, tt) and encoder RTL (Icarus) | umafold, encoder_tb |
| encoder_reset | bits | 0 | 0 | met | encoder RTL (Icarus) | umafold, encoder_tb |
| encoder_period | ns | at most 5 | 5 | met | routed encoder | umafold, encoder_flow |
| encoder_setup_slack | ns | at least 0 | +0.680 (slow) | met | routed encoder, OpenRCX, 5 % derate | umafold, encoder_flow |
| encoder_hold_slack | ns | at least 0 | +0.229 (fast, rst_n removal) | met | routed encoder, OpenRCX, 5 % derate | umafold, encoder_flow |
| encoder_route | violations | 0 | 0 | met | routed encoder | umafold, encoder_flow |
| comp_decision | ns | at most 1 | 0.867 (slow), 0.556 (tt), 0.473 (fast) | met | schematic | umafold, comparator at tt, slow and fast |
| comp_function | decisions | 0 | 0 | met | schematic | umafold, comparator at tt, slow and fast |
| comp_input_cap | fF | at most 18 | 13.6 (fast), 13.5 (slow, tt) | met | schematic | umafold, comparator at tt, slow and fast |
| comp_kick | mV | at most 2 | 1.64 (fast), 1.54 (tt), 1.48 (slow), the coarse input through its tap | met | schematic | umafold, comparator at tt, slow and fast |
| end_t1 | LSB | within +-0.25 | -0.220 | met | schematic | umafold, static at tt |
| end_t63 | LSB | within +-0.25 | +0.220 | met | schematic | umafold, static at tt |
| inl_systematic | mV | at most 0.6 | 0.640 (fast, 1.08 V, 100 C), 0.371-0.534 at the other 11 points | missed | schematic | umafold, static at 3 corners x 4 points |
| headroom | mV | at least 50 | -27.7 (fast, 1.32 V, 100 C), met at 2 of the 12 points | missed | schematic | umafold, headroom at 3 corners x 4 points |
| dnl_extracted | LSB | at most 0.5 | 0.102 | met | extracted | core, static at tt |
| missing_codes_extracted | codes | 0 | 0 | met | extracted | core, static at tt |
| tap_error | mV | at most 0.1 | 0.0090 (fast) | met, DRC clean, LVS match | extracted | ladder, ladder at tt, slow and fast |
| midpoints | mV | at most 0.1 | 0.0275 (fast) | met, DRC clean, LVS match | extracted | string, string at tt, slow and fast |
| interpolation | mV | at most 0.1 | 0.0135 (fast) | met, DRC clean, LVS match | extracted | ring, ring at tt, slow and fast |
| reference_current | uA | 8 to 13.5 | 8.94 (slow) to 12.59 (fast) | met, DRC clean, LVS match | extracted | bias, bias at tt, slow and fast |
| threshold, preamp | mV | within +-0.3 | 0.0013 (fast) | met, DRC clean, LVS match | extracted | preamp, preamp at tt, slow and fast |
| threshold, folder | mV | within +-0.3 | 0.0218 (fast) | met, DRC clean, LVS match | extracted | folder, folder at tt, slow and fast |

The locked dnl and missing_codes rows ask for the extracted preprocessor at every point. CI reads
them at the 12 points with the ladder and bias extracted, and with all six drawn leaves extracted
at tt alone, because one static run of the fully extracted core takes 6-7 CPU-minutes. A single
run of that core at tt, slow and fast gave 0.102, 0.114 and 0.104 LSB with no missing code.

Two locked rows and two of the project's own rows are missed. Each stays on the pending list with
its best figure.

- sndr reads 31.77 dB at fast, 32.03 dB at slow and 32.61 dB at tt against 33 dB, the 10th
  percentile of 40 mismatch draws of the model with noise. At fast the post-fold bandwidth and
  the ladder's ripple take the nominal converter from 37.4 to 34.1 dB, and the levels' mismatch
  takes 2.3 dB more at the 10th percentile. Three attempts are recorded; the best reached 32.43 dB
  at fast.
- bw_folded reads 98.5 MHz on the schematic and 81.1 MHz on the extracted core, against 400 MHz.
  The 16 comparator inputs and their wires make the ring one node of about 100 fF per folder
  against about 0.4 mS of folder gm, and 400 MHz at a gain of 5 would need about five times the
  gain-bandwidth that the 5 mW row leaves. Three attempts are recorded.
- headroom reads -27.7 mV at fast, 1.32 V, 100 C and reaches 50 mV at 2 of the 12 points. The
  folded cascode stack is about 0.1 V short at fast, 100 C, where the weak-inversion VDSAT is
  0.16-0.21 V.
- inl_systematic reads 0.640 mV at fast, 1.08 V, 100 C against 0.6 mV, and 0.371-0.534 mV at the
  other 11 points.

The stretch rows are missed and gate nothing: power 4.51 mW against 3.5, SNDR 31.77 dB against 35.

## 5. Power

The power bench converts a -0.5 dBFS sine at 12.5 MHz with the whole macro at tt, 1.2 V and
200 MS/s, and averages the supply and reference currents over 80 ns. The split by block is not
measured in that run. It is estimated from each block's own run, as the table gives, next to the
budget of the plan (umafold: architecture and budgets, section 6).

| block | power, mW | budget, mW | kind | what made it |
|---|---|---|---|---|
| whole macro, from VDD | 4.494 | - | measured | umafold, power at tt (schematic, encoder as kit cells) |
| reference pins VRT and VRB | 0.018 | - | measured | the same run |
| total | 4.51 | 5 (row) | measured | the same run |
| preamps, 12 quads | 1.96 | 2.28 | estimate | 1.63 mA from VDD at the operating point (tt, 1.2 V, schematic) |
| folders with their cascodes, 4 | 1.46 | 1.44 | estimate | 1.22 mA at the same operating point |
| bias | 0.06 | 0.07 with the ladder | estimate | 0.05 mA at the same operating point |
| fine comparators, 16 | 0.57 | 0.5 for the 19 | estimate | 178 fJ a cycle with Q toggling every cycle, at 200 MHz (umafold, comparator at tt) |
| coarse comparators, 3 | 0.07 | in the line above | estimate | 119 fJ a cycle in the same run |
| clock buffer | 0.17 | 0.2 | estimate | 166 uW in the same run, with the other comparators' clock pins and the encoder's clock tree as estimated loads |
| encoder | 0.36 | 0.4 | estimate | the encoder's transistor netlist on kit cells at tt, with the data changing twice in 20 ns, so mostly the clock's share |

The estimates and the measured reference power add to 4.67 mW against the 4.51 mW measured. The
comparator energies are read with every Q toggling every cycle, which the sine does not cause, so
the comparator lines are upper figures. The operating-point currents are from the design notes,
section Second gain chain: sums.

## 6. Area

The six drawn leaves of the preprocessor are listed below with signoff's CELL.area_um2 from each
cell's extracted layout, and the count of each in the macro.

| cell | area, um2 | count | area in the macro, um2 |
|---|---|---|---|
| ladder | 259 | 1 | 259 |
| string | 5562 | 1 | 5562 |
| ring | 2113 | 1 | 2113 |
| bias | 1592 | 1 | 1592 |
| preamp | 1213 | 12 | 14556 |
| folder | 6980 | 4 | 27920 |
| drawn core | - | - | 52002 (0.052 mm2) |

The wiring between the leaves is not drawn, and neither are the 19 comparators and the clock
buffer. The encoder has 161 cells and 3386 um2 of Liberty cell area (Yosys, typical Liberty, before
placement); routed by the kit's stock OpenROAD flow it takes about 310 cells (with the buffers and
hold repair) and about 4600 um2 of core at 40 % utilisation (umafold, encoder_flow).

## 7. Timing and latency

The comparators sample on the rising edge of CLK. The encoder captures their latches on the
falling edge, re-registers them on the next rising edge and spends one full cycle of logic into
the DOUT registers, so DOUT holds the code of a sampling edge after the second rising edge that
follows it. The comparator figures below are from the comparator bench (schematic, umafold,
comparator at slow, tt and fast).

| figure | slow | tt | fast |
|---|---|---|---|
| latency, sampling edge to DOUT | 2 cycles | 2 cycles | 2 cycles |
| comparator decision, clock edge to Q, for +-2 mV | 0.867 ns | 0.556 ns | 0.473 ns |
| clock buffer delay, CLK pin to the comparators' clock | 114 ps | 77 ps | 59 ps |
| comparators' clock rise time, 10-90 % | 57 ps | 40 ps | 32 ps |

At 200 MHz and a 50 % duty cycle the latches must settle within the 2.5 ns high phase, and at slow
they do so about 1.5 ns early. The fine signals lag the input pins by 2.33 ns at slow, 100 C, the
coarse taps by 2.24 ns, and the fine signals lie within 31 ps of each other (schematic, umafold,
bw at slow, 100 C). The exhaustive encoder test (4352 vectors against an independent reference,
RTL and gate netlist in Icarus) checks the 2-cycle latency and the reset.

The encoder's timing comes from its routed layout (the kit's stock OpenROAD flow at 5.0 ns, about
310 cells and 4600 um2), timed with its OpenRCX parasitics at the kit's slow (1.08 V, 125 C) and
fast (1.32 V, -40 C) Liberty, one at a time, with a 5 % derate (umafold, encoder_flow).

| figure | limit | value |
|---|---|---|
| clock period | at most 5 ns | 5 ns |
| setup slack, worst of slow and fast | at least 0 ns | +0.680 ns (slow, register to the DOUT register) |
| hold slack, worst of slow and fast | at least 0 ns | +0.229 ns (fast, rst_n removal; +0.261 ns register to register) |

## 8. Figures

The plots below are made by doc/plots.py (`make datasheet`) from the outputs of the umafold
configuration's sign-off run in CI.

![Static transfer and DNL at tt](img/ds_transfer.png)

The 16 fine signals against vd, and the DNL of codes 1 to 62 computed from their zero crossings,
at tt (schematic, umafold, static at tt).

![Transition-level sigma at slow](img/ds_sigma.png)

Each mismatch sample's tl_sigma at slow, with the fine comparator offsets, as a histogram over the
40 samples, with their mean and the limit (schematic, umafold, sigma at slow).

![Model spectrum at the worst corner](img/ds_spectrum.png)

The model's output spectrum at the corner with the lowest SNDR, the draw at the 10th percentile of
the 40, with its SNDR in the title (model, umafold, model).

The drawn leaf cells are shown below, each as written by `make layout-png` from its layout.

![ladder](img/ladder.png)

The reference ladder, 20 rppd segments in one row with a dummy at each end.

![string](img/string.png)

The averaging string, its P and N segments alternating in one row, with the delayed folder taps
above and the coarse taps' folded delay resistors and MIM capacitors below.

![ring](img/ring.png)

The interpolation ring, 2 x 16 rppd segments in one row, closed on two Metal2 tracks (the twist).

![bias](img/bias.png)

The bias, with resistors as equal series segments and the PMOS diode and its copy crossed.

![preamp](img/preamp.png)

One preamp quad, each pair and the tail pair crossed finger by finger between dummy fingers.

![folder](img/folder.png)

One folder, its pairs and PMOS sources crossed finger by finger, with dummies at the ends of each
group.
