#!/usr/bin/env bash
# ------------------------------------------------------------------------------------------
# encoder_tb.sh: the encoder's self-checking bench around the model
# ------------------------------------------------------------------------------------------
# A command bench (signoff sets SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and runs it from
# the project's root). Writes the model's static parameters at the bench's corner (model/params.sh
# static: the blocks' DC runs; no poles, noise or comparator offsets, which the static model
# does not use),
# compiles benches/encoder_tb.sv with model/umafold_model.sv and rtl/encoder.sv in Icarus, runs
# it with the static model, nominal draw, and prints its failures and figures:
#   failures          failed checks of dout against the model's ideal code, reset included
#   checks            dout comparisons made
#   unknown_outputs   dout bits X or Z at any check after the first reset
# Exits non-zero, with no figure printed, if a step fails or a figure line is missing.
set -euo pipefail
dir="${SIGNOFF_DIR:?SIGNOFF_DIR is not set: run through signoff sim or signoff run}"
root="$(pwd)"

fail() { echo "encoder_tb: ERROR $*" >&2; exit 1; }

for t in iverilog vvp; do
  command -v "$t" >/dev/null || fail "$t not on PATH"
done
for f in benches/encoder_tb.sv model/umafold_model.sv model/params.sh rtl/encoder.sv; do
  [ -f "$root/$f" ] || fail "missing $f (run from the project's root)"
done
mkdir -p "$dir"
rm -f "$dir/model_params.txt" "$dir/encoder_tb.vvp" "$dir/encoder_tb.log"

# ---- the model's parameters at this corner ---------------------------------------------------
bash model/params.sh "$dir" static || fail "model/params.sh failed"
[ -s "$dir/model_params.txt" ] || fail "model/params.sh wrote no $dir/model_params.txt"

# ---- compile and run ------------------------------------------------------------------------
# The encoder sets no timescale and takes the one before it (1 ps, the bench's and the model's).
iverilog -g2012 -s encoder_tb -o "$dir/encoder_tb.vvp" \
  benches/encoder_tb.sv model/umafold_model.sv rtl/encoder.sv || fail "iverilog failed"
if ! (cd "$dir" && vvp -n encoder_tb.vvp +model_params="$dir/model_params.txt" \
        +model_static +model_noise=0 +model_seed=1 +model_draw=0 > encoder_tb.log 2>&1); then
  tail -n 20 "$dir/encoder_tb.log" >&2
  fail "vvp failed (log: $dir/encoder_tb.log)"
fi

# ---- figures --------------------------------------------------------------------------------
log="$dir/encoder_tb.log"
grep -qx 'DONE' "$log" || { tail -n 20 "$log" >&2; fail "the bench did not run to its end"; }
for name in failures checks unknown_outputs; do
  n=$(grep -cE "^$name = [0-9]+$" "$log" || true)
  [ "$n" = 1 ] || fail "$n lines '$name = N' in $log, not one"
done
grep -vx 'DONE' "$log" | grep -v '\$finish called'
