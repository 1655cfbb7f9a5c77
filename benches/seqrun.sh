#!/usr/bin/env bash
# ---------------------------------------------------------------- seqrun.sh
# One sequencer testbench in Icarus, for signoff
# ---------------------------------------------------------------------------
set -uo pipefail

bench=$1
figure=$2
log=${SIGNOFF_DIR:-build}/$bench.log

# make rebuilds a stale image and fails on a compile error.
make -s build/$bench.vvp >&2 || { echo "seqrun: build/$bench.vvp cannot be built" >&2; exit 1; }

vvp -N build/$bench.vvp >"$log" 2>&1
status=$?
cat "$log"
if [ $status -ne 0 ]; then
    echo "seqrun: vvp exit $status" >&2
    exit 1
fi

# A bench that stopped early prints no figure, and must not pass.
if [ "$(grep -c -E "^$figure = [0-9]+$" "$log")" -ne 1 ]; then
    echo "seqrun: $bench printed no single '$figure' line" >&2
    exit 1
fi
