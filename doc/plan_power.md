# umafold: fourth plan, power of the drawn macro

This plan changes the encoder's registers, its place and route, the clock buffer and one detail
of the top level, so that the drawn macro comes as close as it can to the power row at typical
without touching the analog chain. The preprocessor, the comparators, the ports and the encoder's
function (the code for every comparator word) do not change. Every figure below is from the
extracted macro at tt, 1.2 V, 25 C, with the datasheet's power condition (a -0.5 dBFS sine at
25 MHz, power averaged from 40 to 80 ns), unless it says otherwise.

## 1. Where the design stood

The extracted macro drew 5.51 mW against the 5 mW row (umafold_adc, macro_power, on d90ff1f).
Each block's devices were given their own 0 V branch from VDD in a copy of the extracted netlist,
which splits the power as the table gives, next to the third plan's budgets.

| block | mW | budget, mW |
|---|---|---|
| preprocessor, bias and ladder, from VDD | 3.59 | 3.5 (preamps 1.3, folders 2.2) |
| 19 comparators | 0.74 | 0.55 |
| clock buffer | 0.17 | 0.2 |
| encoder | 0.99 | 0.4 |
| reference pins | 0.02 | - |

The encoder was the part furthest over its budget, by 0.6 mW. It captured the 19 comparator
outputs on CLK falling, re-registered them on CLK rising and registered the code into DOUT, 44
flip-flops in all, each of which costs about 36 fJ a clock cycle (typical Liberty,
sg13g2_dfrbpq_1: internal energy of a rising and a falling clock edge and its clock pin), 0.32 mW
at 200 MHz before any wire. The negative-edge flip-flops took their clock through 19 inverters
that the flow clones beside them, and the clock tree held 13 sg13g2_buf_4 and 4 load cells. The
extracted wiring added 0.40 mW (each capacitor's C VDD |dV| over the window): clock 0.11, routed
data nets 0.21, wiring inside the cells 0.08. The clock buffer's encoder chain, a copy of the
comparator chain sized for 100 fF, drove one buffer input and 43 fF of wire.

## 2. Changes

1. **The encoder captures the comparator word on CLK rising.** Each comparator's output latch
   holds its decision from 0.24 to 1.06 ns after its clock edge until 0.24 ns after the next one,
   so the falling-edge capture and the re-registering stage are replaced by one rising-edge
   capture of the 19 outputs, with the full cycle of logic into DOUT after it. The latency stays
   2 cycles from the sampling edge, and DOUT changes after CLK rising as before. The flip-flops
   go from 44 to 25, and the 19 clock inverters go.
2. **The encoder's clock comes from the CLK pin.** The clock buffer keeps its comparator chain
   alone. The CLK pin drives the first stage of that chain and the root buffer of the encoder's
   clock tree, about the load that the two first stages gave it.
3. **Place and route for power.** Area mapping in synthesis, no buffers on the block's ports, no
   load cells in the clock tree, and wire-length-driven placement at 85 % density.
4. **Top level.** The clock buffer's Metal5 rails stop short of the encoder. They ran across the
   block at the clock buffer's rail heights, and a routed block that used Metal5 there was shorted
   to them (an LVS mismatch in a trial run), so the block's own routing was free only by chance.

## 3. Timing

The capture flip-flops take the comparator outputs a full cycle after they were launched, so
setup is met by some 3 ns. Hold is the tight check. The coarse comparator's output moves 0.236 ns
after its clock edge at fast (comparator bench, 2 mV; the extracted cell 0.26 ns for 100 mV), and
its clock edge comes 60 ps after the CLK pin at fast, so the constraints give the inputs a minimum
delay of 0.25 ns against the encoder's clock pin and a maximum of 1.2 ns (extracted coarse cell
1.057 ns at slow, 100 C, plus 114 ps of clock buffer). The flow meets hold at the slow Liberty with delay
cells on the inputs, because one minimum delay serves both corners.

A comparator that decides late is now captured as either value a full cycle later, which the
bubble correction treats as a bubble, so it has some 4.7 ns to decide where it had 2.3 ns.

## 4. Review before sizing

One reviewer who had only the specification and the first form of this plan, in which the code
alone was registered on CLK rising (12 flip-flops, the logic working on the comparator outputs
directly), found four faults (design review, Y1 to Y4). A late decision could reach the code's
upper and lower bits in different cycles and give a code that is far off (Y1), so the comparator
word is registered again, as item 1 now reads. The other three concern the input timing, a power
figure taken on the encoder alone and the first capture after reset, and are answered there.

## 5. Figures

The first form (12 flip-flops) read 5.02 mW on the whole extracted macro, the adopted one 5.19 mW
before item 2 and 5.12 mW with it; the results table of the README gives the figure of the landed
design. The preprocessor holds the rest: 3.59 mW against a budget of 3.5 mW, and two trims
measured on the schematic leaves at slow, 100 C moved the model's SNDR, which stands 0.01 dB under
its row there. Folder sources at 190 uA in place of 200 uA a side would save about 0.11 mW and
read 32.94 dB (32.99 before). Preamp tails at 30 uA with every resistance of the preamps and the
string at 4/3 would save about 0.29 mW and read 32.62 dB, with T1 at -0.246 LSB at tt against
0.25. Neither is taken.

## 6. Rows that check it

power_macro (umafold_adc, extracted macro at tt), held_codes (extracted macro at tt, slow and
fast, a code step across the first coarse threshold), the encoder's flow (setup and hold slack at
slow and fast with the 5 % derate, no route violation), its bench around the model and its reset
test (no unknown output), the ramp rows on the whole circuit with the encoder co-simulated, the
encoder's exhaustive test against its reference, and the clock buffer's CKC edge.
