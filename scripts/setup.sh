#!/usr/bin/env bash
# Python packages that make sim, make test and CI use: installed where missing.
set -euo pipefail
python=${PYTHON:-python3}
missing=""
for module in pytest matplotlib numpy; do
    "$python" -c "import $module" 2>/dev/null || missing="$missing $module"
done
[ -z "$missing" ] && exit 0
echo "setup: installing$missing"
"$python" -m pip install --quiet --disable-pip-version-check $missing
