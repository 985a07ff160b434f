#!/usr/bin/env bash
# umafold sigma bench (a command, run once for each mismatch sample by signoff): the static sweep
# of the preprocessor (benches/static.sp) and the offset run of 16 separately drawn fine
# comparators (benches/comp_offset.sp), both under this sample's mismatch ($SIGNOFF_HEADER), then
# measure.sigma adds each comparator's offset over its local slope to its four transitions and
# prints tl_sigma_mv (and the preprocessor's and the comparators' terms apart, for the notes).
# The comparators' common mode is the ring's at the crossings: VDD - 0.2 V (the folder loads'
# standing drop, cells/folder.spice).
set -euo pipefail
dir="$SIGNOFF_DIR"
root="$(pwd)"
# deck = header + leaf cells + the bench's body, with its own vdd replaced by the corner's
make_deck() {
  local body="$1" out="$2" extra="$3"
  { echo "* $(basename "$body") for sigma at $SIGNOFF_CORNER, sample $SIGNOFF_SEED"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    sed -e '1d' -e "s#^\.include \.\./#.include $root/#" -e "s#^\.param vdd=.*#.param vdd=$SIGNOFF_VDD#" \
        -e "/^\.end$/d" "$body"
    echo "$extra"
    echo ".end"; } > "$dir/$out"
}
make_deck benches/static.sp sigma_static.sp ""
make_deck benches/comp_offset.sp sigma_comp.sp ".param cm={vdd-0.2}"
cd "$dir"
for deck in sigma_static sigma_comp; do
  if ! ngspice -b "$deck.sp" > "$deck.log" 2>&1; then
    echo "sigma: ngspice failed on $deck.sp; see $dir/$deck.log" >&2
    exit 1
  fi
done
cd "$root"
python3 -m measure.sigma "$dir/static.txt" "$dir/sigma_comp.log"
