#!/bin/sh
# ============================================================================
# r3_run.sh : every run behind r3_results.md
# ============================================================================
# At most four ngspice processes run at once, each with one thread.

set -e
cd "$(dirname "$0")"
export OMP_NUM_THREADS=1
PYTHON=python3
RUNS=../../../build/r3
OUT=r3_results
BENCH="$PYTHON bench3.py"
mkdir -p "$RUNS" "$OUT"

# ----------------------------------------------------------------------------
# Delays, shutter bisections and the comparison
# ----------------------------------------------------------------------------

for corner in ss tt; do
    $BENCH delay --gates proposal,reference --corner $corner --runs $RUNS/delay --out $OUT/delay_$corner.json
done
$BENCH bisect --gates proposal,reference --corner ss --steps 30 --early -500 --late 250 \
    --runs $RUNS/bisect --out $OUT/chains_ss.json
$BENCH bisect --gates proposal,reference --corner tt --steps 30 --early -400 --late 250 \
    --runs $RUNS/bisect --out $OUT/chains_tt.json
$BENCH compare --delay $OUT/delay_ss.json --chains $OUT/chains_ss.json --out $OUT/compare_ss.json
$BENCH compare --delay $OUT/delay_tt.json --chains $OUT/chains_tt.json --out $OUT/compare_tt.json

# reference runts
$PYTHON r3_runt.py --gate reference --corner ss --edge fall --early -60 --late -57.7632 --steps 14 \
    --runs $RUNS/runt_ss --out $OUT/runt_reference_ss_fall.json &
$PYTHON r3_runt.py --gate reference --corner tt --edge fall --early -42 --late -38.8978 --steps 14 \
    --runs $RUNS/runt_tt --out $OUT/runt_reference_tt_fall.json &
wait

# ----------------------------------------------------------------------------
# Hanging latch
# ----------------------------------------------------------------------------

$PYTHON r3_hang.py --runs $RUNS/hang --out $OUT/hang.json
$PYTHON r3_mismatch.py --corner ss --count 200 --runs $RUNS/mc --out $OUT/mismatch_ss.json
$PYTHON r3_mismatch.py --corner tt --count 200 --runs $RUNS/mc --out $OUT/mismatch_tt.json

# ----------------------------------------------------------------------------
# HIT gaps, full row and power-up
# ----------------------------------------------------------------------------

# The held gap stops with an error: both ends come out right on the lumped load.
for change in fall rise held; do
    $BENCH gap --gates proposal --corner ss --change $change --early 40 --late 1000 --steps 24 \
        --runs $RUNS/gap_$change --out $OUT/gap_ss_$change.json > $OUT/gap_ss_$change.log 2>&1 &
done
wait || true
for low in 300 400 470 478 482 490; do
    $BENCH pair --gates proposal --change held --offset $low --width 1.0 \
        --runs $RUNS/pair_$low --out $OUT/pair_held_$low.json
done
for low in 300 330; do
    $BENCH pair --gates reference --change held --offset $low --width 1.0 \
        --runs $RUNS/rpair_$low --out $OUT/pair_ref_held_$low.json
done
$BENCH row --gates proposal --edges rise --offset -108.20166 --width 1.2256 --runs $RUNS/row_p \
    --out $OUT/row_proposal_ss.json
$BENCH row --gates reference --edges rise --offset -85.94951 --width 1.2256 --runs $RUNS/row_r \
    --out $OUT/row_reference_ss.json
$PYTHON r3_powerup.py --corner ss --runs $RUNS/powerup --out $OUT/powerup_ss.json
$PYTHON r3_powerup.py --corner tt --runs $RUNS/powerup_tt --out $OUT/powerup_tt.json

# ----------------------------------------------------------------------------
# Hanging latch outside the plan's corners
# ----------------------------------------------------------------------------

$PYTHON - <<'SCRIPT'
import json
import r3_hang
from garc.char import spice
rows = [r3_hang.measure(spice.Corner(name, process, 1.08, temp), 0, "../../../build/r3/hang")
        for name, process, temp in [("sf", "sf", 125), ("fs", "fs", 125), ("sfcold", "sf", -40),
                                    ("fscold", "fs", -40), ("sscold", "ss", -40)]]
json.dump(rows, open("r3_results/hang_extra.json", "w"), indent=1)
SCRIPT

# ----------------------------------------------------------------------------
# Shutter bisections on single mismatch draws
# ----------------------------------------------------------------------------

for seed in 147 51; do
    for edge in rise fall; do
        $PYTHON r3_mcshutter.py --seed $seed --edge $edge --runs $RUNS/mcs \
            --out $OUT/mcshutter_ss_${seed}_$edge.json > $OUT/mcshutter_ss_${seed}_$edge.log 2>&1 &
    done
    wait
done
for seed in 1 2 3 4 5 6 7 8 9 10 11 12; do
    $PYTHON r3_mcshutter.py --seed $seed --edge fall --runs $RUNS/mcs \
        --out $OUT/mcshutter_ss_${seed}_fall.json > $OUT/mcshutter_ss_${seed}_fall.log 2>&1 &
done
wait
