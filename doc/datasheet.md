# umafold datasheet

6-bit, 200 MS/s folding-interpolating ADC hard macro for IHP SG13G2, sg13_lv devices, 1.08-1.32 V,
0-100 C.

## 1. Description

umafold converts one column group of an analog in-memory-compute tile. The input is a differential
bitline signal of 512 mVpp full scale (LSB 8 mV) at a 0.8 V common mode. The design keeps every
code without trimming at the low end of a 1.2 V supply, and shows it by Monte Carlo. The
transition-level sigma of 40 mismatch samples at slow is measured on the transistors (1.35 mV
against 1.8), and the real-number model, whose parameters come from block runs at the same corner,
keeps every code in all of 10,000 draws at slow.

Ten quad preamps near weak inversion compare the input with the ladder taps at a pitch of 8 LSB.
PMOS gate capacitors on the ladder's odd taps hold the references still while the preamps'
reference gates draw the input's slope.
Two more quads, driven by the input against the reference pins, terminate the ends. A resistor
string joins the preamp outputs, averages their offsets and interpolates by 2. Four folders of
five NMOS pairs each fold the string taps by 4, and their drains are summed at the sources of PMOS
cascodes whose drains, loaded by rppd to VSS, are the folded nodes. An rppd ring interpolates the
four folded signals by 4 into 16 fine signals, with series resistors that give every fine signal
the same delay from the pins. The folders run at 60 uA a pair behind low resistances, so that the
pole after the folds, which sets the SNDR, lies near 190 MHz at slow, 100 C, and the preamps,
whose pole only delays the input, at 40 uA. Sixteen PMOS-input fine comparators read the ring, and three
NMOS-input coarse comparators read the string through RC delays matched to the fine path. The
encoder corrects bubbles, converts the fine Johnson code to binary, synchronises the coarse bits
with the fine MSB and registers the output two cycles after the sampling edge.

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
the figures of the CI run of b470d47 (`signoff run` of each configuration on a clean clone) or of the
make target named. The source "schematic" is the umafold configuration's netlist, in which every
leaf is a schematic with estimated wire loads (10 fF on every comparator input) except the ladder
and the bias, which are simulated from their extracted layouts. The source "extracted" means every
drawn leaf that the run uses is simulated from its extracted layout. The source "model" is the
real-number model, whose parameters come from block runs on the umafold configuration's netlist at
the same point. Each figure is the worst of the row's points, and names it.

| row | unit | limit | figure | status | source | run |
|---|---|---|---|---|---|---|
| dnl | LSB | at most 0.5 | 0.126 (fast, 1.08 V, 100 C), 0.107-0.118 at the other 11 points | met | schematic | umafold, static at 3 corners x 4 points |
| missing_codes | codes | 0 | 0 at each of the 12 points | met | schematic | umafold, static at 3 corners x 4 points |
| ramp_codes | codes | at least 64 | 64 at tt, slow and fast | met | schematic, encoder RTL co-simulated | umafold, ramp at tt, slow and fast |
| ramp_monotonic | steps | 0 | 0 at tt, slow and fast (histogram DNL 0.26, 0.26, 0.27 LSB) | met | schematic, encoder RTL co-simulated | umafold, ramp at tt, slow and fast |
| tl_sigma | mV | at most 1.8, mean of 40 | 1.355 (slow, 0 C) | met | schematic | umafold, sigma at slow, 40 samples |
| nmc_yield | % | at least 90 | 100 (10,000 draws, slow, 0 C) | met | model | umafold, model at slow |
| sndr | dB | at least 33 | 32.99 (slow, 100 C); 33.52 (tt, 100 C), 33.88 (fast, 100 C), 34.03 (slow, 0 C), 34.51 (tt, 0 C), 34.89 (fast, 0 C); 10th percentile of 40 draws | missed by 0.01 dB | model | umafold, model at every corner, 0 and 100 C |
| sndr, extracted core | dB | at least 33 | 31.94 (slow, 100 C) | missed | model on the extracted core's block runs | make extracted-model, outside CI |
| bw_folded | MHz | at least 400 | 77.7 (slow, 100 C; delay spread 23.5 ps) | missed, out of reach in the lock | schematic | umafold, bw at slow, 100 C |
| bw_folded, extracted core | MHz | at least 400 | 66.8 (slow, 100 C; delay spread 54.0 ps) | missed | extracted | make extracted, outside CI |
| power | mW | at most 5 | 5.09 (tt), row power_macro; the locked row reads 4.64 on the schematic netlist (umafold, power at tt) | missed | extracted macro, encoder as kit transistors | umafold_adc, macro_power at tt |
| sndr_stretch | dB | at least 35 (stretch) | 32.99 (slow, 100 C) | missed, gates nothing | model | umafold, model |
| power_stretch | mW | at most 3.5 (stretch) | 5.09 | missed, gates nothing | extracted macro, encoder as kit transistors | umafold_adc, macro_power at tt |
| function_tt | codes | 0 | 0 | met | schematic, encoder RTL co-simulated | umafold, ramp at tt |
| model_agreement | LSB rms | at most 0.15 | 0.0064 (tt) | met | model against schematic | umafold, model at tt |
| encoder_bench | checks | 0 | 0 of 1050 (348 bubbles, every code) | met | model (static, tt) and encoder RTL (Icarus) | umafold, encoder_tb |
| encoder_reset | bits | 0 | 0 | met | encoder RTL (Icarus) | umafold, encoder_tb |
| encoder_period | ns | at most 5 | 5 | met | routed encoder | umafold, encoder_flow |
| encoder_setup_slack | ns | at least 0 | +0.530 (slow) | met | routed encoder, OpenRCX, 5 % derate | umafold, encoder_flow |
| encoder_hold_slack | ns | at least 0 | +0.194 (fast) | met | routed encoder, OpenRCX, 5 % derate | umafold, encoder_flow |
| encoder_route | violations | 0 | 0 | met | routed encoder | umafold, encoder_flow |
| comp_decision | ns | at most 1 | 0.795 (slow), 0.517 (tt), 0.432 (fast) | met | schematic | umafold, comparator at tt, slow and fast |
| comp_function | decisions | 0 | 0 | met | schematic | umafold, comparator at tt, slow and fast |
| comp_input_cap | fF | at most 18 | 7.04 (fast), 6.95-7.00 (slow, tt) | met | schematic | umafold, comparator at tt, slow and fast |
| comp_kick | mV | at most 2 | 1.58 (fast), 1.49 (tt), 1.40 (slow) | met | schematic | umafold, comparator at tt, slow and fast |
| end_t1 | LSB | within +-0.25 | -0.231 | met | schematic | umafold, static at tt |
| end_t63 | LSB | within +-0.25 | +0.231 | met | schematic | umafold, static at tt |
| inl_systematic | mV | at most 0.6 | 0.809 (fast, 1.08 V, 100 C), 0.376-0.579 at the other 11 points | missed | schematic | umafold, static at 3 corners x 4 points |
| headroom | mV | at least 50 | -41.8 (fast, 1.08 V, 100 C), met at 2 of the 12 points | missed | schematic | umafold, headroom at 3 corners x 4 points |
| dnl_extracted | LSB | at most 0.5 | 0.103 (tt); 0.126 (fast, 1.08 V, 100 C) at the 12 points | met | extracted | core, static at tt; make extracted-static |
| missing_codes_extracted | codes | 0 | 0 | met | extracted | core, static at tt; make extracted-static |
| tap_error | mV | at most 0.1 | 0.0093 (fast) | met, DRC clean, LVS match | extracted | ladder, ladder at tt, slow and fast |
| midpoints | mV | at most 0.1 | 0.0184 (fast) | met, DRC clean, LVS match | extracted | string, string at tt, slow and fast |
| interpolation | mV | at most 0.1 | 0.0199 (fast) | met, DRC clean, LVS match | extracted | ring, ring at tt, slow and fast |
| reference_current | uA | 8 to 13.5 | 8.94 (slow) to 12.59 (fast) | met, DRC clean, LVS match | extracted | bias, bias at tt, slow and fast |
| threshold, preamp | mV | within +-0.3 | 0.0009 (fast) | met, DRC clean, LVS match | extracted | preamp, preamp at tt, slow and fast |
| threshold, folder | mV | within +-0.3 | 0.0326 (fast) | met, DRC clean, LVS match | extracted | folder, folder at tt, slow and fast |
| decision, fine comparator | ns | at most 1 | 0.997 (slow, 100 C), 0.961 (slow), 0.582 (tt), 0.465 (fast) | met, DRC clean, LVS match | extracted | comparator_fine |
| decision, coarse comparator | ns | at most 1 | 1.057 (slow, 100 C), 0.960 (slow), 0.523 (tt), 0.438 (fast) | missed at slow, 100 C, DRC clean, LVS match | extracted | comparator_coarse |
| ckc_edge, clock buffer | ps | at most 60 | 57.8 (slow, 100 C), 54.1 (slow), 39.6 (tt), 33.4 (fast) | met, DRC clean, LVS match | extracted | clkbuf |
| held_codes, macro | codes | 0 | 0 at tt, slow and fast (k = 15.5 and 16.5) | met, DRC clean, LVS match, LEF | extracted macro | umafold_adc |

The locked dnl and missing_codes rows ask for the extracted preprocessor at every point. CI reads
them at the 12 points with the ladder and bias extracted, and with all six drawn leaves extracted
at tt alone, because one static run of the fully extracted core takes about 6 CPU-minutes. `make
extracted-static` reads the fully extracted core at all 12 points: 0.106-0.126 LSB with no missing
code.

The SNDR row is missed by 0.01 dB on the model whose block runs read the schematic leaves with
estimated wires (33.09 dB before the comparators were resized for their drawn wiring, which moved
their offsets), and by 1.1 dB when the same block runs read the extracted core, whose drawn wiring slows the
pole after the folds (1.06 ns against 0.81 ns at slow, 100 C). The noise estimate moves the 10th
percentile by 0.05 dB. Three attempts at the worst point are recorded.

Three of the specification's rows (sndr, bw_folded, and power as the drawn macro reads it) and
three of the project's own rows are missed, and each stays on the pending list with its best
figure. The coarse comparator's decision at slow, 100 C reads 1.057 ns on the extracted cell
against 1 ns, after three attempts at slow, 0 C.

- power reads 5.09 mW at tt on the extracted macro, with the routed encoder as kit transistors,
  against 5 mW (row power_macro). Three attempts are recorded; the encoder, the comparators and
  the preprocessor each draw more than their budgets.
- bw_folded reads 77.7 MHz on the schematic and 66.8 MHz on the extracted core, against 400 MHz.
  The lock marks it out of reach with three recorded attempts. The third gain chain doubled the
  pole after the folds, which sets the SNDR, and paid for it with preamp current, so the pole ahead
  of the folds fell to 90 MHz and the figure from the pins stays near 80 MHz.
- headroom reads -41.8 mV at fast, 1.08 V, 100 C, where the top quads' input devices sit in triode,
  and reaches 50 mV at 2 of the 12 points. Three attempts are recorded.
- inl_systematic reads 0.809 mV at the same point against 0.6 mV, and 0.376-0.579 mV at the other
  11 points, because those end quads give less gain there. Three attempts are recorded.

The stretch rows are missed and gate nothing: power 5.09 mW against 3.5, SNDR 32.99 dB against 35.

## 5. Power

The drawn macro reads 5.09 mW at tt on its extracted layout against the specification's 5 mW, so
the row is missed and stands on the pending list with three recorded attempts. The table below is
of the schematic netlist.

The power bench converts a -0.5 dBFS sine at 25 MHz with the whole macro at tt, 1.2 V and
200 MS/s, and averages the supply and reference currents over 40 ns, one period of the sine.
The table below is that of the run of 42ab686 (12.5 MHz, 4.63 mW), before the comparators and the
clock buffer were resized; the CI run of b470d47 reads 4.64 mW in all, and its split was not
estimated again. The split by block is not measured in that run. It is estimated from each block's
own run, as the table gives, next to the budget of the plan.

| block | power, mW | budget, mW | kind | what made it |
|---|---|---|---|---|
| whole macro, from VDD | 4.612 | - | measured | umafold, power at tt (schematic, encoder as kit cells) |
| reference pins VRT and VRB | 0.018 | - | measured | the same run |
| total | 4.63 | 5 (row) | measured | the same run |
| preprocessor and bias, comparators in reset | 3.70 | - | measured | 3.08 mA from VDD at the analog level's operating point (tt, 1.2 V, schematic; design notes, third gain chain) |
| of it, preamps, 12 quads | about 1.4 | 1.3 | estimate | 0.96 mA by design at slow, 100 C, scaled by the analog level's 3.08 / 2.59 mA from slow, 100 C to tt |
| of it, folders with their cascodes, 4 | about 2.3 | 2.2 | estimate | 1.60 mA by design at slow, 100 C, scaled the same way |
| fine comparators, 16 | 0.57 | 0.55 for the 19 | estimate | 177 fJ a cycle with Q toggling every cycle, at 200 MHz (umafold, comparator at tt) |
| coarse comparators, 3 | 0.07 | in the line above | estimate | 118 fJ a cycle in the same run |
| clock buffer | 0.17 | 0.2 | estimate | 166 uW in the same comparator run, with the other comparators' clock pins and the encoder's clock tree as estimated loads |
| encoder | 0.36 | 0.4 | estimate | the encoder's transistor netlist on kit cells at tt, with the data changing twice in 20 ns, so mostly the clock's share |

The measured and estimated lines add to 4.89 mW against the 4.63 mW measured. The comparator
energies are read with every Q toggling every cycle, which the sine does not cause, so the
comparator lines are upper figures. The budgets are the third plan's (its own page, section 2).

## 6. Area and floorplan

The macro umafold_adc is 427.5 um wide and 663.0 um tall (0.283 mm2), drawn whole by
layout/top.py from the leaf cells of layout/core.py and the encoder's routed block, DRC clean and
LVS-matched against cells/adc.spice with the routed encoder (umafold_adc). The leaves sit in rows
as the block diagram reads, from the top edge down, and are joined on Metal3 stubs and Metal4
channel tracks between the rows. Each row's place is given below in the macro's coordinates.

| row | cells | y, um |
|---|---|---|
| references | ladder, bias | 573.7-661.5 |
| preamps | 12 quads in two rows of six | 495.2-544.0 |
| string | string with its delayed and coarse taps | 375.0-456.0 |
| folders | F0 to F3, stacked | 203.6-303.6 |
| ring | ring | 151.8-182.5 |
| comparators | 16 fine and 3 coarse, abutted at a 20 um pitch | 53.0-86.1 |
| clock and logic | clock buffer (left), encoder block 350.4 x 30.24 um | 2.9-33.2 |

The pins lie on the boundary. VINP, VINN, VRT and VRB leave the top edge beside the ladder, CLK,
RST_N and DOUT[5:0] the bottom edge, all on Metal3. VSS and VDD are TopMetal1 stripes 3 um wide
down both side edges. The LEF (build/lef/umafold_adc.lef, written by the same script) gives the
size, each pin on its own metal and obstructions over the whole macro from Metal1 to TopMetal2.
OpenROAD reads it without warnings, and signoff's lef check passes.

The drawn cells are listed below with signoff's CELL.area_um2 from each cell's extracted layout,
and the count of each in the macro.

| cell | area, um2 | count | area in the macro, um2 |
|---|---|---|---|
| ladder | 7755 | 1 | 7755 |
| string | 6893 | 1 | 6893 |
| ring | 1594 | 1 | 1594 |
| bias | 1592 | 1 | 1592 |
| preamp | 1492 | 12 | 17904 |
| folder | 9385 | 4 | 37540 |
| comparator_fine | 663 | 16 | 10608 |
| comparator_coarse | 663 | 3 | 1989 |
| clkbuf | 262 | 1 | 262 |
| encoder block | 10596 | 1 | 10596 |
| cells | - | - | 96733 (0.097 mm2) |

The cells take about a third of the outline. The rest is the channels between the rows, the
folders' 400 um width, which sets the macro's, and the supply rails. The ladder holds 25.9 pF of
PMOS gate capacitance on six of its odd taps, 20 fingers of 10 x 20 um (4000 um2 of gate) in
n-wells above its segment row. The encoder has 141 cells and 2449 um2 of Liberty cell area (Yosys,
typical Liberty, before placement); routed by the kit's stock OpenROAD flow in a fixed die of
350.4 x 30.24 um it holds 243 logic cells with the clock tree and hold delay cells, and fill.

## 7. Timing and latency

The comparators sample on the rising edge of CLK, and each output latch holds its decision until
the next one. The encoder, clocked from the CLK pin, captures the 19 latches on the next rising
edge and spends one full cycle of logic into the DOUT registers, so DOUT holds the code of a
sampling edge after the second rising edge that follows it. CLK must run for at least one cycle
before RST_N is released, so that the first capture after the reset takes decided latches. The
comparator's decision below is from the comparator bench (schematic, umafold, comparator at slow,
tt and fast), and the clock buffer's figures from its extracted cell driving the comparators'
clock gates and 40 fF of wire (clkbuf).

| figure | slow | tt | fast |
|---|---|---|---|
| latency, sampling edge to DOUT | 2 cycles | 2 cycles | 2 cycles |
| comparator decision, clock edge to Q, for +-2 mV | 0.795 ns | 0.517 ns | 0.432 ns |
| clock buffer delay, CLK pin to the comparators' clock | 112 ps | 76 ps | 59 ps |
| comparators' clock rise time, 10-90 % | 54 ps | 40 ps | 33 ps |

After power-up, codes are wrong until the bias lines have charged the mirrors' gates at the
reference current. The power-up time is not specified, and every figure in this datasheet is read
from the operating point.

A comparator's output moves no earlier than 0.24 ns after its clock edge (coarse comparator at fast,
schematic, umafold, comparator) and settles within 1.06 ns (extracted coarse cell at slow, 100 C),
and the encoder captures it a full cycle later, so a decision that comes late is taken as either
value and corrected as a bubble. The fine signals lag the input pins by 2.52 ns at slow, 100 C, the
coarse taps by 2.61 ns, and the fine signals lie within 24 ps of each other (schematic, umafold, bw
at slow, 100 C); on the extracted core they lie within 54 ps (make extracted). The exhaustive
encoder test (4352 vectors against an independent reference, RTL and gate netlist in Icarus) checks
the 2-cycle latency and the reset.

The encoder's timing comes from its routed block (the kit's stock OpenROAD flow at 5.0 ns in a fixed
die of 350.4 x 30.24 um, 243 logic cells, routed once by `make build`), timed with its OpenRCX
parasitics at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, one at a time, with a
5 % derate (umafold, encoder_flow).

| figure | limit | value |
|---|---|---|
| clock period | at most 5 ns | 5 ns |
| setup slack, worst of slow and fast | at least 0 ns | +0.530 ns (slow; +3.129 ns at fast) |
| hold slack, worst of slow and fast | at least 0 ns | +0.194 ns (fast; +0.252 ns at slow) |

## 8. Figures

The plots below are made by doc/plots.py (`make datasheet`) from the outputs of the umafold
configuration's sign-off run in CI (b470d47).

![Static transfer and DNL at tt](img/ds_transfer.png)

The 16 fine signals against vd, and the DNL of codes 1 to 62 computed from their zero crossings,
at tt (schematic, umafold, static at tt).

![Transition-level sigma at slow](img/ds_sigma.png)

Each mismatch sample's tl_sigma at slow, with the fine comparator offsets, as a histogram over the
40 samples, with their mean and the limit (schematic, umafold, sigma at slow).

![Model spectrum at the worst corner](img/ds_spectrum.png)

The model's output spectrum at the point with the lowest SNDR (every corner at 0 and 100 C), the
draw at the 10th percentile of the 40, with its SNDR in the title (model, umafold, model).

The macro is shown below as written by `make top-png` from its layout, the ladder and preamps at
the top, the comparator row and the encoder block at the bottom.

![umafold_adc](img/umafold_adc.png)

The drawn leaf cells are shown below, each as written by `make layout-png` from its layout.

![ladder](img/ladder.png)

The reference ladder, 20 rppd segments in one row with a dummy at each end, and above it the
PMOS gate capacitors of its odd taps in n-wells on VSS.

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

![comparator_fine](img/comparator_fine.png)

The fine comparator, PMOS rows over NMOS rows around bands of tracks, the input pair and its
neutralising devices crossed in one diffusion, the latch halves mirrored, VDD and VSS rails at the
edges and the CLK track shared by abutted cells.

![comparator_coarse](img/comparator_coarse.png)

The coarse comparator, on the fine comparator's outline and port plan.

![clkbuf](img/clkbuf.png)

The clock buffer, its two chains drawn as mirror images about CLK.

