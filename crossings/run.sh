#!/usr/bin/env bash
# usage: crossings/run.sh [BENCH ...]   (default: every block bench)
set -u
cd "$(dirname "$0")/.."

config=crossings/crossings.toml
out=build/crossings
crossings="ss_cold ss_hot ff_low ff_cold ff_wcs ss_bcs"
locked="tt ss ff sf fs"

# one bench at one corner, in its own folder so that two can run side by side
if [ "${1:-}" = "case" ]; then
    name=$2 bench=$3 corner=$4 vwl=${5:-}
    at=()
    [ -n "$vwl" ] && at=(--at "vwl=$vwl")
    command=(signoff sim "$config" "$bench" --corner "$corner" "${at[@]}" -j 1 --out "$out/runs/$name")
    start=$(date +%s)
    "${command[@]}" > "$out/logs/$name.log" 2>&1
    status=$?
    printf '%s\t%s\t%s\t%s\t%s\t%s\t%s\n' "$name" "$bench" "$corner" "${vwl:--}" "$status" \
        "$(( $(date +%s) - start ))" "${command[*]}" >> "$out/cases.tsv"
    exit 0
fi

benches=("$@")
[ ${#benches[@]} -eq 0 ] && benches=(rowdec rowdec_pd bitline power cell_leak wdrv)
wanted() { [[ " ${benches[*]} " == *" $1 "* ]]; }

mkdir -p "$out/logs" "$out/runs"
touch "$out/cases.tsv"

# a rerun replaces only the rows of its own benches
awk -F '\t' -v benches=" ${benches[*]} " 'index(benches, " " $2 " ") == 0' \
    "$out/cases.tsv" > "$out/cases.keep"
mv "$out/cases.keep" "$out/cases.tsv"

# the state of the tree that each case ran on
{
    date -u +%FT%TZ
    git rev-parse --short HEAD
    git status --short -- cells benches
    md5sum cells/*.spice benches/*.sp
} > "$out/tree.$(IFS=_; echo "${benches[*]}").txt"

# vwl at each crossing
# rowdec at both rails, rowdec_pd and bitline at 3.6 v (shifter strength and leakage),
# wdrv at 3.0 v (write level), power takes no vwl
jobs=()
for corner in $crossings; do
    wanted rowdec && jobs+=("rowdec.$corner.3.6 rowdec $corner 3.6" "rowdec.$corner.3.0 rowdec $corner 3.0")
done
for corner in $crossings; do
    wanted rowdec_pd && jobs+=("rowdec_pd.$corner rowdec_pd $corner 3.6")
    wanted bitline && jobs+=("bitline.$corner bitline $corner 3.6")
    wanted power && jobs+=("power.$corner power $corner")
    if wanted cell_leak; then
        for vwl in 3.0 3.6; do
            jobs+=("cell_leak.$corner.$vwl cell_leak $corner $vwl")
        done
    fi
done
if wanted cell_leak; then
    for corner in $locked; do
        jobs+=("cell_leak.$corner cell_leak $corner")
    done
fi

# two simulations at a time
if [ ${#jobs[@]} -gt 0 ]; then
    printf '%s\n' "${jobs[@]}" | xargs -P 2 -L 1 bash crossings/run.sh case
fi

# the write driver goes last, and only once it is built from transistors
if wanted wdrv; then
    if grep -q sg13g2_dfrbpq_1 cells/bagel_wdrv.spice; then
        echo "wdrv not run: cells/bagel_wdrv.spice still instantiates sg13g2_dfrbpq_1" | tee "$out/wdrv_skipped"
    else
        rm -f "$out/wdrv_skipped"
        for corner in $crossings; do
            echo "wdrv.$corner wdrv $corner 3.0"
        done | xargs -P 2 -L 1 bash crossings/run.sh case
    fi
fi

python3 crossings/table.py "$out"
