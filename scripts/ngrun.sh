#!/usr/bin/env bash
# Runs one ngspice deck by hand, outside the sign-off command: in its own run folder, one thread, with the kit's
# .spiceinit beside it. The deck is copied there with the project's own .include files read in, $ROOT set to
# the project's root and each d_cosim file linked into the folder, as the sign-off command does for its runs.
# usage: scripts/ngrun.sh DECK [RUNDIR]   (RUNDIR defaults to build/run/<deck name>)
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
deck=$(realpath "$1")
dir=${2:-$root/build/run/$(basename "$deck" .sp)}
: "${PDK_ROOT:?PDK_ROOT must point at the process kits}"
export PDK=ihp-sg13g2
mkdir -p "$dir"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$dir/.spiceinit"
echo "set num_threads=1" >>"$dir/.spiceinit"
cd "$dir"
python3 "$root/benches/deck.py" "$deck" "$root" >run.sp
ngspice -b run.sp >run.log 2>&1 || { tail -30 run.log >&2; exit 1; }
grep -iE "^error|timestep too small" run.log >&2 || true
