#!/usr/bin/env bash
# ------------------------------------------------------------------------------------------
# model.sh: the model's block runs, then its records, at one corner
# ------------------------------------------------------------------------------------------
# Block runs through $SIGNOFF_HEADER and $SIGNOFF_NETLIST (model/params.sh), then the Icarus
# model (model/umafold_model.sv with rtl/encoder.sv):
#   tl_agree_rms_lsb  the nominal model's 63 levels against this corner's static bench
#   sndr_db           40 draws with comparator noise, 10th percentile (measure.model)
#   nmc_yield_pct     10,000 draws, at slow only: the corner of its row
set -euo pipefail
dir="$SIGNOFF_DIR"
root="$(pwd)"
source benches/deck.sh

bash model/params.sh "$dir"

vvp_run() {
  if ! (cd "$dir" && vvp -n model_run.vvp +model_params="$dir/model_params.txt" "$@"); then
    echo "model: vvp failed ($*)" >&2
    exit 1
  fi
}
iverilog -g2012 -o "$dir/model_run.vvp" model/umafold_model.sv model/model_run.sv rtl/encoder.sv

# the transistors' static transfer at this corner, and the model's levels
make_deck benches/static.sp static.sp "$SIGNOFF_NETLIST" ""
run_deck static
vvp_run +mode=transitions +out="$dir/model_tl.txt" > "$dir/model_tl.log"
python3 -m measure.model agree "$dir/model_tl.txt" "$dir/static.txt"

vvp_run +mode=sndr +draws=40 +model_noise=1 +out="$dir/sndr_all.txt" > "$dir/model_sndr.log"
python3 -m measure.model sndr "$dir/sndr_all.txt" --codes-out "$dir/sndr_codes.txt"

if [ "$SIGNOFF_CORNER" = slow ]; then
  vvp_run +mode=yield +draws=10000 > "$dir/model_yield.log"
  python3 -m measure.model yield "$dir/model_yield.log"
fi
