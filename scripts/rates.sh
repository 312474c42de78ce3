#!/usr/bin/env bash
# make rates: the converter at 5, 10, 20 and 40 MS/s and with the clock stopped (tt), and at 5 and 40 MS/s at
# ff_hot; then the table and plot in doc/ (benches/rates_post.py). Runs go in parallel, one ngspice thread each.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/build/rates
mkdir -p "$out"

deck() {  # name rate corner
    local file=$out/$1.sp
    sed -e "s/RATE/$2/g" \
        -e "s#^\.include cells.inc#.include $root/benches/cells.inc#" \
        -e "s#^\.include converter.inc#.include $root/benches/converter.inc#" \
        -e "s#\.\./tests/cases/#$root/tests/cases/#" "$root/benches/rates.sp" >"$file"
    if [ "$3" = ff_hot ]; then
        sed -i -e 's/mos_tt/mos_ff/; s/cap_typ/cap_bcs/; s/res_typ/res_bcs/; s/dio_tt/dio_ff/' \
            -e "s#^\.include $root/benches/converter.inc#&\n.param vdd=1.32\n.temp 105#" "$file"
    fi
    echo "$file"
}

pids=""
for run in "tt_5 5 tt" "tt_10 10 tt" "tt_20 20 tt" "tt_40 40 tt" "tt_stop stop tt" "ff_hot_5 5 ff_hot" "ff_hot_40 40 ff_hot"; do
    set -- $run
    file=$(deck "$1" "$2" "$3")
    "$root/scripts/ngrun.sh" "$file" "$out/$1" >"$out/$1.out" 2>&1 &
    pids="$pids $!"
done
status=0
for pid in $pids; do wait "$pid" || status=1; done
[ $status -eq 0 ] || { echo "rates: a run failed; see $out/*.out" >&2; exit 1; }
python3 "$root/benches/rates_post.py" "$out" "$root/doc"
