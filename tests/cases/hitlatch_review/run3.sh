#!/bin/sh
# ============================================================================
# run3.sh : every run behind results3.md
# ============================================================================
# At most four ngspice processes run at once, each with one thread.

set -e
cd "$(dirname "$0")"
PYTHON=../../../build/venv/bin/python
RUNS=../../../build/hitlatch3
OUT=results
BENCH="$PYTHON bench3.py"
mkdir -p "$RUNS" "$OUT"

# ----------------------------------------------------------------------------
# Row load and delays
# ----------------------------------------------------------------------------

$BENCH load --corner ss --runs "$RUNS/load" --out "$OUT/third_load_ss.json" &
$BENCH load --corner tt --runs "$RUNS/load" --out "$OUT/third_load_tt.json" &
$BENCH delay --gates proposal,reference --corner ss --runs "$RUNS/delay" --out "$OUT/third_delay_ss.json" &
$BENCH delay --gates proposal,reference --corner tt --runs "$RUNS/delay" --out "$OUT/third_delay_tt.json" &
wait
$BENCH delay --gates proposal,reference --corner ss --row --runs "$RUNS/delay" --out "$OUT/third_delay_ss_row.json"

# ----------------------------------------------------------------------------
# Shutter bisections and the comparison
# ----------------------------------------------------------------------------

$BENCH bisect --gates proposal,reference --corner ss --steps 30 --early -500 --late 250 \
    --runs "$RUNS/bisect" --out "$OUT/third_chains_ss.json"
$BENCH bisect --gates proposal,reference --corner tt --steps 30 --early -400 --late 250 \
    --runs "$RUNS/bisect" --out "$OUT/third_chains_tt.json"
$BENCH compare --delay "$OUT/third_delay_ss.json" --chains "$OUT/third_chains_ss.json" --out "$OUT/third_compare_ss.json"
$BENCH compare --delay "$OUT/third_delay_tt.json" --chains "$OUT/third_chains_tt.json" --out "$OUT/third_compare_tt.json"
$BENCH compare --delay "$OUT/third_delay_tt.json" --chains "$OUT/third_chains_tt.json" --at 1.2256 \
    --out "$OUT/third_compare_tt_at_ss_width.json"

# ----------------------------------------------------------------------------
# Full row at the fitted points
# ----------------------------------------------------------------------------
# The offsets lie T0 exp(-10) before the balance of SHUT rising at ss, from
# third_compare_ss.json, with the proposal's minimum hit width, first on the
# lumped load and then on the full row. The last row run lies 1 ps before the
# balance, on both loads.

$BENCH point --gates proposal --edges rise --offset -108.20166 --width 1.2256 \
    --runs "$RUNS/point" --out "$OUT/third_point_proposal_ss.json"
$BENCH point --gates reference --edges rise --offset -85.94951 --width 1.2256 \
    --runs "$RUNS/point" --out "$OUT/third_point_reference_ss.json"
$BENCH point --gates proposal --edges rise --offset -109.19674 --width 2.0 \
    --runs "$RUNS/point" --out "$OUT/third_point_proposal_ss_1ps.json"
$BENCH row --gates proposal --edges rise --offset -108.20166 --width 1.2256 \
    --runs "$RUNS/row" --out "$OUT/third_row_proposal_ss.json" &
$BENCH row --gates reference --edges rise --offset -85.94951 --width 1.2256 \
    --runs "$RUNS/row" --out "$OUT/third_row_reference_ss.json" &
$BENCH row --gates proposal --edges rise --offset -109.19674 --width 2.0 \
    --runs "$RUNS/row" --out "$OUT/third_row_proposal_ss_1ps.json" &
wait

# ----------------------------------------------------------------------------
# HIT gaps, two-hit counts and power-up
# ----------------------------------------------------------------------------

for change in fall rise; do
    $BENCH gap --gates proposal --corner ss --change $change --early 40 --late 1000 --steps 30 \
        --runs "$RUNS/gap_ss_$change" --out "$OUT/third_gap_proposal_ss_$change.json" &
    $BENCH gap --gates reference --corner ss --change $change --early 40 --late 1000 --steps 30 \
        --runs "$RUNS/gap_ref_$change" --out "$OUT/third_gap_reference_ss_$change.json" &
done
wait
for change in fall rise; do
    $BENCH gap --gates proposal --corner tt --change $change --early 40 --late 1000 --steps 30 \
        --runs "$RUNS/gap_tt_$change" --out "$OUT/third_gap_proposal_tt_$change.json" &
done
$BENCH powerup --gates proposal --runs "$RUNS/powerup" --out "$OUT/third_powerup_proposal_ss.json" &
$BENCH powerup --gates reference --runs "$RUNS/powerup" --out "$OUT/third_powerup_reference_ss.json" &
wait
for low in 470 490; do
    $BENCH pair --gates proposal --change held --offset $low --width 1.0 \
        --runs "$RUNS/pair" --out "$OUT/third_pair_proposal_held_$low.json" &
done
for low in 300 330; do
    $BENCH pair --gates reference --change held --offset $low --width 1.0 \
        --runs "$RUNS/pair" --out "$OUT/third_pair_reference_held_$low.json" &
done
wait
for change in fall rise; do
    $BENCH pair --gates proposal --change $change --offset 490 --width 1.0 \
        --runs "$RUNS/pair" --out "$OUT/third_pair_proposal_${change}_490.json" &
done
wait
