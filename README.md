# umafold

umafold is a 6-bit, 200 MS/s folding-interpolating ADC hard macro for IHP SG13G2 (sg13_lv devices,
1.08-1.32 V, 0-100 C). It reads one column group of an analog in-memory-compute tile: a differential
bitline signal of 512 mVpp full scale (8 mV LSB) at a 0.8 V common mode, each leg driven through
1 kOhm with 200 fF. Its concern is keeping every code, untrimmed, at the low end of a 1.2 V supply,
shown by Monte Carlo. The circuit is SPICE throughout (hand-written subcircuits of the kit's devices
and rppd resistors); the encoder is synthesisable SystemVerilog on sg13g2_stdcell.

This is the first whole circuit: every block exists as transistors and the ADC converts at the
typical corner; most of the specification's rows at the corners are not met yet (table below, and
signoff/pending). No layout is drawn yet and the behavioural model is not built yet.

## Block diagram

```
 VINP,VINN --+--> PREAMP ARRAY: 10 degenerated quad preamps (k = -4, 4, .., 68, pitch 8 LSB), rppd loads
             |    with PMOS standing-current sources, a x2 resistor string that interpolates and averages,
             |    and 2 termination preamps on the reference pins (k = -8, 72) that feed no folder
 VRT,VRB --> LADDER (20 x rppd, 12.8 kOhm, 25 uA) --^    | string tap k -> folder j = (k/4) mod 4
                                        FOLDERS F0..F3: 5 NMOS pairs each, rppd loads, PMOS sources
                                                          v
                                        INTERPOLATION RING (rppd, x4, closes on -F0): 16 fine signals
 CLK --> CLKBUF --+--> 16 FINE StrongARM + SR latch --------> FINE[15:0]
                  +--> 3 COARSE StrongARM on string taps k = 16, 32, 48 -> COARSE[2:0]
                  +--> ENCODER (rtl/encoder.sv on sg13g2_stdcell): bubble correction with the twisted
                       wrap, Johnson to binary, coarse/fine bit synchronisation, 2 cycles -> DOUT[5:0]
 BIAS: rppd from VRT into a diode NMOS, mirrored (equal fingers) to every tail and PMOS source
```

Files: cells/ (one block a file: ladder, bias, preamp, folder, ring, comparator, clkbuf; the levels
preamp_array, preproc, analog and adc are included by the benches), rtl/ (encoder and its co-simulation
wrapper), benches/ (plain ngspice decks; sigma.sh runs two of them per mismatch sample), measure/
(Python measurement: static transfer, codes, spectrum, sigma, feedthrough), flow/ (encoder synthesis
and its transistor netlist), tests/, signoff/ (configuration, the locked limits copy, pending), docs/
(design-notes.md, review.md).

## Results

Every figure is from a schematic simulation (no layout exists; the model is not built), through
`signoff sim signoff/umafold.toml BENCH --corner C` (the run named) or the CI's `signoff run`.

| row | limit | figure | source | run |
|---|---|---|---|---|
| function_tt: ramp code errors at tt | 0 codes | 0 | schematic, encoder co-simulated | ramp, tt |
| ramp_codes / ramp_monotonic at every corner | 64 codes / 0 steps | tt: 64 / 0; slow: 64 / 0; fast: 62 codes (7 and 56 missing) / 0 | schematic, encoder co-simulated | ramp, tt / slow / fast |
| dnl, static, 1.08/1.32 V, 0/100 C, every corner | 0.5 LSB | 0.09-0.17 LSB | schematic | static, tt / slow / fast |
| missing_codes, static, the same points | 0 | 0 | schematic | static, tt / slow / fast |
| tl_sigma at slow, mean of 40 samples | 1.8 mV | 2.62 mV (preprocessor 1.80, comparators 1.87 mV rms) | schematic, mismatch | sigma, slow |
| bw_folded at slow, 1.08 V, 100 C | 400 MHz | 113 MHz | schematic | bw, slow |
| power at tt, 1.2 V, 200 MS/s, encoder included | 5 mW (stretch 3.5) | 3.39 mW | schematic, encoder as kit transistors | power, tt |
| nmc_yield, sndr, model_agreement | 90 %, 33 dB, 0.15 LSB | not measured: the model is not built | - | - |
| encoder_bench, encoder_reset | 0, 0 | not measured: the bench around the model is not built (the exhaustive test passes) | - | - |
| encoder_period, slack, route | 5 ns, 0, 0 | not measured: the encoder's flow is not built | - | - |

Other figures (schematic): comparator decision 0.52 / 0.85 / 0.39 ns at tt / slow / fast for 2 mV
(limit 1 ns, review R7); static t1_err_lsb +0.55 LSB at tt (review R2 asks 0.25); inl_rms_mv
0.87-2.25 mV over the 12 static points (review R4 asks 0.6); gain to the comparators 1.7-3.3 V/V (the
plan asks 5); the encoder: 161 cells, 3386 um2 (Yosys, typical Liberty), 0 failures over
4352 vectors against an independent reference. docs/review.md tracks each review finding;
docs/design-notes.md has every design failure met, with cause and fix.

## Set-up and use

Two commands do all the set-up on a fresh machine of this kind (ngspice 45, Yosys, Icarus, the
IHP kit under PDK_ROOT, and signoff on PATH):

    make ramp     # the main job: builds the encoder views, then the whole circuit converts a
                  # 256-cycle ramp at 200 MS/s at typical and prints its codes_hit and code errors
    make test     # the tests: pytest over the measurement package and the encoder against its reference

`make signoff` runs `signoff run` on every configuration in signoff/ and prints signoff/pending;
.ci/run installs what it uses, then runs `make test` and `make signoff`.

## Sign-off

The project needs `signoff` (see `signoff help`), the sign-off tool that judges what the project
builds against its locked limits (signoff/umafold.limits.toml, an equal copy of the lock). Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is on the pending
list, signoff/pending, which CI prints: today it holds the rows not met and the parts not built.

CI wall time (review R11): 2348 s (39 min) on 8 cores, one .ci/run on a clean clone with an empty
HOME (196 CPU-minutes, so about 100 minutes on a 2-core machine, near the 120-minute limit: the three
ramps, about 20 minutes each, and the 40 sigma samples, about 2 minutes each, are most of it).
