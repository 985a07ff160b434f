#!/usr/bin/env bash
# ------------------------------------------------------------------------------------------
# crossings.sh: shortest bench of each block at the crossings
# ------------------------------------------------------------------------------------------
# Each run's figures go to build/crossings/BENCH.CORNER.log. signoff sim exits non-zero on a
# missed row as on a crash, so each run is listed with its exit code and rows, never hidden.
set -uo pipefail
out=build/crossings
mkdir -p "$out"

# corner, its supply and temperature
corners=(
  "ss_0c        1.08   0"
  "ss_100c      1.08 100"
  "ff_0c_low    1.08   0"
  "ff_100c_low  1.08 100"
  "ff_100c_high 1.32 100"
  "ss_bcs       1.08   0"
  "ff_wcs       1.32 100"
)
benches=(static headroom comparator)

failed=0
for c in "${corners[@]}"; do
  read -r corner vdd temp <<< "$c"
  for bench in "${benches[@]}"; do
    log="$out/$bench.$corner.log"
    signoff sim benches/crossings.toml "$bench" --corner "$corner" --at "vdd=$vdd" --at "temp=$temp" > "$log" 2>&1
    rc=$?
    echo "crossings: $bench at $corner: exit $rc (see $log)"
    [ "$rc" -eq 0 ] || failed=$((failed + 1))
    grep -E "^row |^$bench $corner|error" "$log" | sed "s/^/  /"
  done
done
echo "crossings: $failed runs with a missed row or an error"
exit $((failed > 0))
