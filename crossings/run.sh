#!/usr/bin/env bash
# ============================================================================
# run.sh: shortest benches at the crossings of the ranges
# ============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."

config=crossings/crossings.toml
out=build/crossings

# ---------------------------------------------------------------- cases
# name | corner and the changes that make the crossing
cases=(
    "ss_cold_passives_low|--corner ss_cold_passives_low --at temp=-20"
    "ff_hot_passives_high|--corner ff_hot_passives_high --at temp=85"
    "ff_hot_low_supply|--corner ff_hot --at temp=85 --at vdd=1.62"
    "fs_cold|--corner fs_hot --at temp=-20"
    "sf_hot|--corner sf_cold --at temp=85"
    "ff_cold|--corner ff_hot --at temp=-20"
)

# ---------------------------------------------------------------- benches
# name | the bench's own sweep, which an --at on temperature would drop
benches=(
    "macro|"
    "powerup_entry|"
    "bandgap_tc|"
    "startup|"
    "brownout|"
    "startup_offset|--at offset=-0.005,0.005"
    "bandgap_loop|"
    "shunt_loop|--at iload=0.0,2.0e-5,1.48e-4"
    "shunt_entry|--at iload=0.0,1.48e-4"
    "line_step|--at iload=0.0,1.48e-4"
    "shunt_load|"
    "footer_exit|"
    "sequencer_cycles|"
)

# ---------------------------------------------------------------- runs
# Bench names on the command line pick some of the benches.
jobs=()
for bench in "${benches[@]}"; do
    if [ $# -gt 0 ] && [[ " $* " != *" ${bench%%|*} "* ]]; then
        continue
    fi
    for case in "${cases[@]}"; do
        jobs+=("${case%%|*} ${bench%%|*} ${case#*|} ${bench#*|}")
    done
done

mkdir -p "$out"
rm -f "$out"/failed.txt
printf '%s\n' "${jobs[@]}" | sed 's/ *$//' | xargs -P "$(nproc)" -L 1 sh -c '
    case=$1; bench=$2; shift 2
    signoff sim '"$config"' "$bench" -j 1 "$@" --out '"$out"'/$case.$bench \
        > '"$out"'/$case.$bench.txt 2>&1 || echo "$case $bench" >> '"$out"'/failed.txt
' run

# ---------------------------------------------------------------- summary
grep -h -E "^[a-z_]+ [a-z_]+.*: |^row .* missed" "$out"/*.*.txt > "$out"/summary.txt || true
cat "$out"/summary.txt
if [ -s "$out"/failed.txt ]; then
    echo "runs that missed a row or failed:" >&2
    cat "$out"/failed.txt >&2
    exit 1
fi
