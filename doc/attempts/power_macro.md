# power_macro: recorded attempts

The row power_macro (signoff/umafold_adc.toml) holds the drawn macro to the specification's 5 mW
at typical, 1.2 V, 200 MS/s, encoder included. Its bench (benches/macro_power.sp, the stimulus of
benches/power_drive.sp) converts a -0.5 dBFS sine at 25 MHz on the extracted macro, with the
routed encoder as kit transistors, and averages the power from VDD and the reference sources over
40 to 80 ns. Each figure below names the run that made it. "Encoder alone" means the encoder's
devices and wires cut out of the extracted macro and driven by the comparator outputs that the
macro gave in the same window, a scratch bench that is not in the project.

## 1. Where the power went

`signoff sim signoff/umafold_adc.toml macro_power --corner tt` on d90ff1f read 5.51 mW (5.49 from
VDD, 0.018 from the references). A copy of that extracted netlist with one 0 V branch from VDD for
each block's devices split it as follows: encoder 0.99 mW, comparators 0.74, clock buffer 0.17,
preprocessor, bias and ladder 3.59. The schematic power bench read 4.87 mW with the synthesised,
unplaced encoder and estimated wires, so the routed encoder and its wiring made most of the
difference. The sum of C VDD |dV| over the extracted capacitors put 0.40 mW of the encoder's
power in its wiring (clock 0.11, routed nets 0.21, inside the cells 0.08) and 0.24 mW in the
comparators' wiring.

## 2. Attempt 1: the flow alone

Change: no port buffers, no load cells in the clock tree, placement at 85 % density; the encoder's
logic and registers as they were. Figure: 0.89 mW for the encoder alone (0.99 before), so about
5.41 mW for the macro (not run on the whole macro). Kept, with area mapping added in attempt 3.

## 3. Attempt 2: the code registered alone

Change: the encoder's logic on the comparator outputs directly, the 6-bit code registered on CLK
rising and again into DOUT (12 flip-flops), with area mapping and the flow of attempt 1. Figure:
5.02 mW on the whole extracted macro (`signoff sim` in a scratch tree), 0.47 mW for the encoder
alone. Not kept: the review of the plan (design review, Y1) showed that a comparator deciding late
reaches the code's upper and lower bits in different cycles and gives a code far off, where the
registered comparator word turns it into a bubble.

## 4. Attempt 3: the comparator word registered on CLK rising, the encoder clocked from CLK

Change: the falling-edge capture and the re-registering stage replaced by one rising-edge capture
of the 19 comparator outputs (25 flip-flops, 44 before), area mapping, wire-length-driven
placement; then the clock buffer's encoder chain removed and the encoder's clock tree fed from the
CLK pin. Figures on the whole extracted macro: 5.19 mW with the clock buffer as it was, 5.12 mW
without its encoder chain; the encoder alone reads 0.65 to 0.68 mW over four place-and-route
settings. The landed design reads 5.09 mW (`signoff sim signoff/umafold_adc.toml macro_power
--corner tt` on 75d41bc), the figure in the README's results table and in signoff/pending.

## 5. Why the row stays out of reach without touching the analog chain

The encoder now takes about 0.65 mW against its 0.4 mW budget: its 25 flip-flops cost about
0.18 mW in clock energy alone (typical Liberty), and the hold delay cells on its inputs, the clock
tree and the logic's wires the rest. The comparators take 0.74 mW against 0.55, and the
preprocessor 3.59 mW against 3.5. Two trims of the preprocessor were run on the schematic leaves
(`signoff sim signoff/umafold.toml model --corner slow --at temp=100` and the static bench at tt,
slow and fast, in scratch trees), and both move the model's SNDR at slow, 100 C, which stands
0.01 dB under its row.

| trim | saving at tt | model SNDR at slow, 100 C | other |
|---|---|---|---|
| none | - | 32.99 dB (CI run of d6e719b) | T1 -0.23 LSB at tt |
| folder PMOS sources 190 uA a side (200) | about 0.11 mW | 32.94 dB | fine common mode 0.296 V at tt, 0.260 V at slow |
| preamp tails 30 uA (40), preamp and string resistances x 4/3 | about 0.29 mW | 32.62 dB | T1 -0.246 LSB at tt |

Neither is taken. The folder trim alone would leave the macro near 5.0 mW with no margin, and the
comparators' energy, the largest overrun left, needs their timing path redrawn.
