#!/usr/bin/env bash
# ------------------------------------------------------------------------------------------
# params.sh: the model's block runs at one corner, then its parameters
# ------------------------------------------------------------------------------------------
# bash model/params.sh DIR [static]: runs the block decks through $SIGNOFF_HEADER and
# $SIGNOFF_NETLIST in DIR and writes DIR/model_params.txt (model/fit.py). Any failed run stops it
# with a non-zero exit. With "static", the DC blocks alone: the static model of the encoder's
# bench, whose poles, delays, noise and comparator terms read 0.
set -euo pipefail
dir="$1"
mode="${2:-full}"
case "$mode" in full|static) ;; *) echo "params: unknown mode $mode" >&2; exit 2 ;; esac
root="$(pwd)"
source benches/deck.sh

# mismatch sizes from the leaves' schematics where the netlist holds them extracted finger by
# finger (MODEL_SIZES=schematic)
sizes=()
if [ "${MODEL_SIZES:-}" = schematic ]; then
  cat cells/{ladder,bias,preamp,string,folder,ring,comparator_fine,comparator_coarse}.spice > "$dir/sizes.spice"
  sizes=(--sizes "$dir/sizes.spice")
elif [ -n "${MODEL_SIZES:-}" ]; then
  echo "params: unknown MODEL_SIZES=$MODEL_SIZES" >&2
  exit 2
fi

# DC, transfer and noise of each block alone
make_deck model/blocks.sp blocks.sp "$SIGNOFF_NETLIST" ""
run_deck blocks

if [ "$mode" = static ]; then
  python3 -m model.fit "$dir" "$SIGNOFF_NETLIST" --static "${sizes[@]}" > "$dir/model_params.txt"
  exit 0
fi

# bandwidth and delay of every fine signal, and the coarse path's delay, from the pins
make_deck model/ac.sp ac.sp "$SIGNOFF_NETLIST" ""
run_deck ac

# the ladder taps' response to the input's slope, at each quad's threshold
make_deck model/ripple.sp ripple.sp "$SIGNOFF_NETLIST" ""
run_deck ripple

# fine comparator: systematic offset and each device's share, by a search on copies of the cell
python3 -m model.comparator deck "$SIGNOFF_NETLIST" "$dir/comp_cells.spice" "$dir/comp_body.sp"
cm=$(sed -n 's/^fold_vcm = \([-0-9.eE+]*\)$/\1/p' "$dir/blocks.log")
[ -n "$cm" ] || { echo "params: no fold_vcm in $dir/blocks.log" >&2; exit 1; }
make_deck "$dir/comp_body.sp" comp.sp "$dir/comp_cells.spice" ".param cm=$cm"
run_deck comp

python3 -m model.fit "$dir" "$SIGNOFF_NETLIST" "${sizes[@]}" > "$dir/model_params.txt"
