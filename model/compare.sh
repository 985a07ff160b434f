#!/usr/bin/env bash
# ------------------------------------------------------------------------------------------
# compare.sh: the model against the transistors on the feedthrough sine
# ------------------------------------------------------------------------------------------
# bash model/compare.sh [CORNER]   (make model-compare; outside CI, about 6 CPU-minutes at tt)
# Runs the feedthrough bench (the preprocessor's transistors on a -0.5 dBFS sine at 127/1024 x
# 200 MHz) and the model bench at CORNER, then the nominal model on the same sine (model_run.sv,
# trace mode, 25 ps grid), and reads both with measure.feedthrough against the transistors'
# static thresholds: each fine-signal crossing's error from its static level, split into the
# part that reverses with the slope and the common part. Prints both sets of figures, the two
# per-threshold tables side by side (transistors, then model) and the rms of their differences.
set -euo pipefail
corner="${1:-tt}"
out="build/compare_$corner"
rm -rf "$out"
mkdir -p "$out"
signoff sim signoff/umafold.toml feedthrough --corner "$corner" > "$out/feedthrough.txt"
signoff sim signoff/umafold.toml model --corner "$corner" > "$out/model.txt"
ft="build/signoff/umafold.sim.feedthrough/spec/feedthrough/$corner"
md="build/signoff/umafold.sim.model/spec/model/$corner"
iverilog -g2012 -Pmodel_run.DTP=25 -o "$out/trace.vvp" model/umafold_model.sv model/model_run.sv rtl/encoder.sv
vvp -n "$out/trace.vvp" +model_params="$md/model_params.txt" +mode=trace +out="$out/model_tran.txt" > "$out/trace.log"
python3 -m measure.feedthrough "$ft/feedthrough_dc.txt" "$ft/feedthrough_tran.txt" --detail "$out/detail_transistors.txt" > "$out/figures_transistors.txt"
python3 -m measure.feedthrough "$ft/feedthrough_dc.txt" "$out/model_tran.txt" --detail "$out/detail_model.txt" > "$out/figures_model.txt"
echo "---- figures: transistors | model ($corner)"
paste "$out/figures_transistors.txt" "$out/figures_model.txt"
echo "---- per threshold: signal level_mv k reversing_mv common_mv | the same for the model"
paste "$out/detail_transistors.txt" "$out/detail_model.txt"
# thresholds are listed in the same order when both sides matched the same ones
awk 'NR > 1 && FNR == NR { s[FNR] = $1; k[FNR] = $3; r[FNR] = $4; c[FNR] = $5; next }
     FNR > 1 { if ($1 != s[FNR] || $3 != k[FNR]) { print "compare: thresholds differ at line " FNR; bad = 1; exit 1 }
               dr = $4 - r[FNR]; dc = $5 - c[FNR]; n++; sr += dr * dr; sc += dc * dc
               if (dr * dr > mr) mr = dr * dr }
     END { if (bad || n == 0) exit 1
           printf "thresholds = %d\nreversing_diff_rms_mv = %.3f\nreversing_diff_peak_mv = %.3f\ncommon_diff_rms_mv = %.3f\n",
                  n, sqrt(sr / n), sqrt(mr), sqrt(sc / n) }' \
    "$out/detail_transistors.txt" "$out/detail_model.txt"
