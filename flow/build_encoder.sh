#!/usr/bin/env bash
# Build the encoder's derived views from rtl/encoder.sv:
#   build/encoder/encoder.v           gate-level netlist on sg13g2_stdcell (Yosys, typical Liberty)
#   build/encoder/encoder.spice       the same as one SPICE subcircuit of kit cells (power bench)
#   build/encoder/encoder_stat.txt    cell count and area
#   build/encoder/encoder_cosim.vvp   Icarus image for ngspice d_cosim (ramp bench)
# Usage: bash flow/build_encoder.sh        (from anywhere; fails on the first error)
set -euo pipefail

ROOT="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
OUT="$ROOT/build/encoder"
: "${PDK_ROOT:?PDK_ROOT is not set}"
CELLS="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell"
LIB="$CELLS/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_SPICE="$CELLS/spice/sg13g2_stdcell.spice"
export TMPDIR="${TMPDIR:-/tmp}"

for f in "$LIB" "$KIT_SPICE" "$ROOT/rtl/encoder.sv" "$ROOT/rtl/encoder_cosim.sv"; do
  [ -f "$f" ] || { echo "build_encoder: ERROR missing $f" >&2; exit 1; }
done
for t in yosys iverilog python3; do
  command -v "$t" >/dev/null || { echo "build_encoder: ERROR $t not on PATH" >&2; exit 1; }
done

mkdir -p "$OUT"
rm -f "$OUT/encoder.v" "$OUT/encoder.spice" "$OUT/encoder_stat.txt" "$OUT/encoder_cosim.vvp"

# Synthesis. hilomap and insbuf leave no constant and no port-to-port wire for the SPICE
# converter. No fill or decap cells: this is the logic alone.
yosys -q -l "$OUT/yosys.log" -p "
  read_liberty -lib $LIB
  read_slang $ROOT/rtl/encoder.sv
  hierarchy -check -top umafold_encoder
  synth -top umafold_encoder -flatten
  dfflibmap -liberty $LIB
  opt_merge
  abc -liberty $LIB
  opt_merge
  opt_clean -purge
  hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
  insbuf -buf sg13g2_buf_1 A X
  opt_clean
  check -assert
  tee -q -o $OUT/encoder_stat.txt stat -liberty $LIB
  write_verilog -noattr -noexpr $OUT/encoder.v
"
python3 "$ROOT/flow/verilog_to_spice.py" "$OUT/encoder.v" "$KIT_SPICE" \
  "$OUT/encoder.spice" "$OUT/encoder_stat.txt"

# Co-simulation image (the wrapper's timescale comes first and covers the encoder).
iverilog -g2012 -Wall -Wno-timescale -s umafold_encoder_cosim -o "$OUT/encoder_cosim.vvp" \
  "$ROOT/rtl/encoder_cosim.sv" "$ROOT/rtl/encoder.sv"

for f in encoder.v encoder.spice encoder_cosim.vvp; do
  [ -s "$OUT/$f" ] || { echo "build_encoder: ERROR $OUT/$f not made" >&2; exit 1; }
done
echo "build_encoder: made $OUT/encoder.spice and $OUT/encoder_cosim.vvp"
