#!/usr/bin/env bash
# ------------------------------------------------------------------------------------------
# model.sh: the model's block runs and records at one point
# ------------------------------------------------------------------------------------------
set -euo pipefail
dir="$SIGNOFF_DIR"
root="$(pwd)"
source benches/deck.sh

at() {
  awk -v v="$SIGNOFF_VDD" -v t="$SIGNOFF_TEMP" -v vdd="$1" -v temp="$2" \
    'BEGIN { exit !((vdd == "any" || v == vdd) && (temp == "any" || t == temp)) }'
}

# records to draw here
# Each record is drawn at its own row's points alone: the spectra at both ends of the
# temperature range, the yield at slow, 1.08 V, 0 C, and the agreement with the transistors
# elsewhere (model_agreement at typical, 25 C), where the DC blocks alone are run. signoff judges
# a figure only at its row's points and passes over one that a run elsewhere leaves out. The DC
# blocks give the same model levels as the full set.
# The run folder tells the two points at slow, 0 C apart: signoff names a row's own corner by the
# corner alone (slow, the yield's) and a point of a row's temperature range by the corner and the
# temperature (slow_temp_0, the spectra's). Were it to name them otherwise, the spectra would be
# drawn nowhere and the sndr rows would fail as not measured.
point=$(basename "$dir")
spectra=0
yield=0
if [[ "$point" == *_temp_* ]] && { at any 0 || at any 100; }; then spectra=1; fi
if [[ "$point" != *_temp_* ]] && [ "$SIGNOFF_CORNER" = slow ] && at 1.08 0; then yield=1; fi
agreement=$(( spectra == 0 && yield == 0 ))

# block runs
static=()
if [ $agreement = 1 ]; then
  bash model/params.sh "$dir" static
  static=(+model_static)
else
  bash model/params.sh "$dir"
fi

vvp_run() {
  if ! (cd "$dir" && vvp -n model_run.vvp +model_params="$dir/model_params.txt" "${static[@]}" "$@"); then
    echo "model: vvp failed ($*)" >&2
    exit 1
  fi
}
iverilog -g2012 -o "$dir/model_run.vvp" model/umafold_model.sv model/model_run.sv rtl/encoder.sv

# model levels against the transistors' static transfer
if [ $agreement = 1 ]; then
  make_deck benches/static.sp static.sp "$SIGNOFF_NETLIST" ""
  run_deck static
  vvp_run +mode=transitions +out="$dir/model_tl.txt" > "$dir/model_tl.log"
  python3 -m measure.model agree "$dir/model_tl.txt" "$dir/static.txt"
fi

# spectra of 40 draws with comparator noise
if [ $spectra = 1 ]; then
  vvp_run +mode=sndr +draws=40 +model_noise=1 +out="$dir/sndr_all.txt" > "$dir/model_sndr.log"
  python3 -m measure.model sndr "$dir/sndr_all.txt" --codes-out "$dir/sndr_codes.txt"
fi

# yield of 10,000 draws
if [ $yield = 1 ]; then
  vvp_run +mode=yield +draws=10000 > "$dir/model_yield.log"
  python3 -m measure.model yield "$dir/model_yield.log"
fi
