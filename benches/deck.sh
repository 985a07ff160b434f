# ------------------------------------------------------------------------------------------
# deck.sh: builds and runs the decks of the command benches
# ------------------------------------------------------------------------------------------
# Sourced by a command bench, which sets dir (its run folder) and root (the project's root).

# make_deck BODY OUT CELLS EXTRA [SED...]: the corner's header, the cells, then the body with its
# includes made absolute, its vdd set to the corner's, each SED expression applied, and EXTRA
# (deck lines) added before .end
make_deck() {
  local body="$1" out="$2" cells="$3" extra="$4"
  shift 4
  local edits=()
  for e in "$@"; do edits+=(-e "$e"); done
  { echo "* $(basename "$body") at $SIGNOFF_CORNER, sample ${SIGNOFF_SEED:-0}"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $cells"
    sed -e '1d' -e "s#^\.include \.\./#.include $root/#" -e "s#^\.include common.sp#.include $root/benches/common.sp#" \
        -e "s#^\.param vdd=.*#.param vdd=$SIGNOFF_VDD#" "${edits[@]}" -e "/^\.end$/d" "$body"
    echo "$extra"
    echo ".end"; } > "$dir/$out"
}

# run_deck NAME: ngspice on NAME.sp in the run folder; a failed run stops the bench
# ngspice's notes (gmin stepping and the like) go to NAME.err, so they cannot split the figures
# that the fits read from NAME.log
run_deck() {
  if ! (cd "$dir" && ngspice -b "$1.sp" > "$1.log" 2> "$1.err"); then
    echo "$(basename "$0"): ngspice failed on $1.sp; see $dir/$1.log and $1.err" >&2
    tail -n 20 "$dir/$1.err" >&2
    exit 1
  fi
}
