#!/usr/bin/env bash
# make linearity: the model bench's block runs at each corner (no mismatch), then the model's long records
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/build/records
rm -rf "$out" && mkdir -p "$out"
cd "$root"

for corner in tt ss_cold ff_hot; do
    if signoff sim signoff/adc.toml model --corner "$corner" --samples 0 >"$out/model_$corner.txt" 2>&1; then
        cp "build/signoff/adc.sim.model/spec/model/$corner/params.txt" "$out/params_$corner.txt"
    else
        echo "linearity: the model bench failed at $corner; see $out/model_$corner.txt" >&2
    fi
done

commit=$(git rev-parse --short HEAD 2>/dev/null || echo "an uncommitted tree")
python3 benches/linearity.py "$out" doc "the model bench's runs on commit $commit, $(date -u +%Y-%m-%d)"
