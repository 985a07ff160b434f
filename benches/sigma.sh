#!/usr/bin/env bash
# ------------------------------------------------------------------------------------------
# sigma.sh: transition-level sigma of one mismatch sample
# ------------------------------------------------------------------------------------------
set -euo pipefail
dir="$SIGNOFF_DIR"
root="$(pwd)"

# breakdown groups: schematic leaves with mismatch on one group alone
# Only the first four samples carry the breakdown, which costs five more sweeps a sample; its
# figures are means over those four (ten until the model's benches needed the CI time).
breakdown_samples=4
leaves=(cells/ladder.spice cells/bias.spice cells/preamp.spice cells/string.spice
        cells/folder.spice cells/ring.spice)
groups=(
  "preamps        preamp:.*"
  "folder_pairs   folder:xm[0-9]+[ab]"
  "folder_sources folder:x(t[0-9]+|r[0-9]+|s[pn][0-9]+)"
  "other          folder:x(c[pn]|r[pn]) ladder:.* string:.* ring:.* bias:.*"
)

source benches/deck.sh

# whole sample: every device with its mismatch
make_deck benches/static.sp sigma_static.sp "$SIGNOFF_NETLIST" ""
run_deck sigma_static
cm=$(sed -n 's/^fine_cm_v *= *\([-0-9.eE+]*\).*/\1/p' "$dir/sigma_static.log" | tail -1)
[ -n "$cm" ] || { echo "sigma: no fine_cm_v in $dir/sigma_static.log" >&2; exit 1; }

# fine comparators at the common mode that this sample's preprocessor gives
make_deck benches/comp_offset.sp sigma_comp.sp "$SIGNOFF_NETLIST" ".param cm=$cm"
run_deck sigma_comp

echo "fine_cm_v = $cm"

# nominal and one sweep per group
breakdown_args=()
if [ "$SIGNOFF_SEED" -le "$breakdown_samples" ]; then
  python3 benches/mismatch_groups.py "$dir/cells_nominal.spice" "${leaves[@]}"
  make_deck benches/static.sp sigma_nominal.sp "$dir/cells_nominal.spice" "" "s#wrdata static.txt#wrdata static_nominal.txt#"
  run_deck sigma_nominal
  breakdown_args=(--nominal "$dir/static_nominal.txt")
  for g in "${groups[@]}"; do
    read -r name rest <<< "$g"
    read -r -a rules <<< "$rest"
    keep=()
    for r in "${rules[@]}"; do keep+=(--keep "$r"); done
    python3 benches/mismatch_groups.py "$dir/cells_$name.spice" "${leaves[@]}" "${keep[@]}"
    make_deck benches/static.sp "sigma_$name.sp" "$dir/cells_$name.spice" "" "s#wrdata static.txt#wrdata static_$name.txt#"
    run_deck "sigma_$name"
    breakdown_args+=(--group "$name=$dir/static_$name.txt")
  done
fi

python3 -m measure.sigma "$dir/static.txt" "$dir/sigma_comp.log" "${breakdown_args[@]}"
