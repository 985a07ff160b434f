#!/usr/bin/env bash
# ------------------------------------------------------------------------------------------
# sigma.sh: transition-level sigma of one mismatch sample
# ------------------------------------------------------------------------------------------
set -euo pipefail
dir="$SIGNOFF_DIR"
root="$(pwd)"

# breakdown groups: schematic leaves with mismatch on one group alone
# Only the first ten samples carry the breakdown, which costs five more sweeps a sample; its
# figures are means over those ten.
breakdown_samples=10
leaves=(cells/ladder.spice cells/bias.spice cells/preamp.spice cells/string.spice
        cells/folder.spice cells/ring.spice)
groups=(
  "preamps        preamp:.*"
  "folder_pairs   folder:xm[0-9]+[ab]"
  "folder_sources folder:x(t[0-9]+|r[0-9]+|s[pn][0-9]+)"
  "other          folder:x(c[pn]|r[pn]) ladder:.* string:.* ring:.* bias:.*"
)

# deck: header, cells, then the bench body with its own vdd and output file replaced
make_deck() {
  local body="$1" out="$2" cells="$3" table="$4" extra="$5"
  { echo "* $(basename "$body") for sigma at $SIGNOFF_CORNER, sample $SIGNOFF_SEED"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $cells"
    sed -e '1d' -e "s#^\.include \.\./#.include $root/#" -e "s#^\.include common.sp#.include $root/benches/common.sp#" \
        -e "s#^\.param vdd=.*#.param vdd=$SIGNOFF_VDD#" -e "s#wrdata static.txt#wrdata $table#" \
        -e "/^\.end$/d" "$body"
    echo "$extra"
    echo ".end"; } > "$dir/$out"
}

run_deck() {
  if ! (cd "$dir" && ngspice -b "$1.sp" > "$1.log" 2>&1); then
    echo "sigma: ngspice failed on $1.sp; see $dir/$1.log" >&2
    exit 1
  fi
}

# whole sample: every device with its mismatch
make_deck benches/static.sp sigma_static.sp "$SIGNOFF_NETLIST" static.txt ""
run_deck sigma_static
cm=$(sed -n 's/^fine_cm_v *= *\([-0-9.eE+]*\).*/\1/p' "$dir/sigma_static.log" | tail -1)
[ -n "$cm" ] || { echo "sigma: no fine_cm_v in $dir/sigma_static.log" >&2; exit 1; }

# fine comparators at the common mode that this sample's preprocessor gives
make_deck benches/comp_offset.sp sigma_comp.sp "$SIGNOFF_NETLIST" none ".param cm=$cm"
run_deck sigma_comp

echo "fine_cm_v = $cm"

# nominal and one sweep per group
breakdown_args=()
if [ "$SIGNOFF_SEED" -le "$breakdown_samples" ]; then
  python3 benches/mismatch_groups.py "$dir/cells_nominal.spice" "${leaves[@]}"
  make_deck benches/static.sp sigma_nominal.sp "$dir/cells_nominal.spice" static_nominal.txt ""
  run_deck sigma_nominal
  breakdown_args=(--nominal "$dir/static_nominal.txt")
  for g in "${groups[@]}"; do
    read -r name rest <<< "$g"
    read -r -a rules <<< "$rest"
    keep=()
    for r in "${rules[@]}"; do keep+=(--keep "$r"); done
    python3 benches/mismatch_groups.py "$dir/cells_$name.spice" "${leaves[@]}" "${keep[@]}"
    make_deck benches/static.sp "sigma_$name.sp" "$dir/cells_$name.spice" "static_$name.txt" ""
    run_deck "sigma_$name"
    breakdown_args+=(--group "$name=$dir/static_$name.txt")
  done
fi

python3 -m measure.sigma "$dir/static.txt" "$dir/sigma_comp.log" "${breakdown_args[@]}"
