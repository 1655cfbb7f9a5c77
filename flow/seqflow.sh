#!/usr/bin/env bash
# ---------------------------------------------------------------- seqflow.sh
# Read sequencer through the stock OpenROAD flow
# ---------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
base=${SIGNOFF_DIR:-$root/build/seqflow}
kit_liberty=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

fail() { echo "seqflow: $*" >&2; exit 1; }

# --------------------------------------------------------------------- tools
test -n "${FLOW_HOME:-}" && test -f "$FLOW_HOME/Makefile" || fail "FLOW_HOME does not hold the flow"
command -v openroad >/dev/null || fail "openroad is not installed"
command -v yosys >/dev/null || fail "yosys is not installed"

# ---------------------------------------------------------------------- flow
# The flow runs in a folder of its own, because RCX leaves a file in the
# current folder. ABC hangs on a long TMPDIR.
mkdir -p "$base"
work=$(cd "$base" && pwd)/orfs
results=$work/results/ihp-sg13g2/readseq/base
logs=$work/logs/ihp-sg13g2/readseq/base
rm -rf "$work" && mkdir -p "$work" && cd "$work"

# The final report writes the routed database, and no GDS is streamed.
TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=1 "$logs/6_report.log" >flow.log 2>&1 \
    || { tail -n 40 flow.log >&2; fail "the flow stopped, see $work/flow.log"; }
test -s "$results/6_final.odb" || fail "the flow wrote no final database"

# -------------------------------------------------------------------- timing
# One corner is loaded at a time. R and C are taken 11 % above nominal at
# slow and 11 % below at fast.
time_corner() {
    SEQFLOW_CORNER=$1 SEQFLOW_LIBERTY=$kit_liberty/$2 SEQFLOW_RC_FACTOR=$3 \
    SEQFLOW_ODB=$results/6_final.odb SEQFLOW_SDC=$root/flow/readseq.sdc \
    SEQFLOW_RCX_RULES=$FLOW_HOME/platforms/ihp-sg13g2/IHP_rcx_patterns.rules \
    SEQFLOW_WORK=$work \
        openroad -no_init -threads 1 -exit "$root/flow/timing.tcl" >"timing_$1.log" 2>&1 \
        || fail "timing at $1 stopped, see $work/timing_$1.log"
}
time_corner slow sg13g2_stdcell_slow_1p08V_125C.lib 1.11
time_corner fast sg13g2_stdcell_fast_1p32V_m40C.lib 0.89

# -------------------------------------------------------------------- power
# The routed netlist reads once a microsecond in Icarus, and its switching
# sets the activity of the power report. Icarus cannot read the specify
# blocks of the kit's cell models, so the run has no delays.
cell_models=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
iverilog -g2012 -gno-specify -DVCD="\"$work/activity.vcd\"" -o activity.vvp \
    "$root/flow/activity.sv" "$results/6_final.v" \
    "$cell_models/sg13g2_udp.v" "$cell_models/sg13g2_stdcell.v" >activity.log 2>&1 \
    || fail "the routed netlist did not compile, see $work/activity.log"
vvp -n activity.vvp >>activity.log 2>&1 || fail "the activity run failed, see $work/activity.log"
grep -q '^activity: 20 reads' activity.log || fail "the activity run made no reads, see $work/activity.log"
SEQFLOW_VCD=$work/activity.vcd time_corner typ sg13g2_stdcell_typ_1p20V_25C.lib 1.00
grep -Eq '^Annotated [1-9][0-9]* pin activities' timing_typ.log \
    || fail "no activity read from the run, see $work/timing_typ.log"

# ------------------------------------------------------------------- figures
# A figure that is missing or not a number fails the run.
read_figure() {
    local value
    value=$(awk -v corner="$1" -v key="$2" '$1 == "seqflow:" && $2 == corner && $3 == key { print $4 }' \
        "timing_$1.log" | tail -n 1)
    [[ $value =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] || fail "no $2 figure at $1"
    echo "$value"
}

# It runs in a command substitution, where bash drops set -e, so every
# figure read here stops it on its own.
worst_slack() {
    local constrained setup hold
    constrained=$(read_figure "$1" constrained) || exit 1
    [ "$constrained" = 1 ] || fail "unconstrained or unclocked paths at $1, see $work/timing_$1.log"
    setup=$(read_figure "$1" setup) || exit 1
    hold=$(read_figure "$1" hold) || exit 1
    # An unconstrained design reports a slack of about 1e30.
    awk -v s="$setup" -v h="$hold" 'BEGIN { w = (s < h) ? s : h; if (w > 1000) exit 1; printf "%.3f\n", w }' \
        || fail "no timed path at $1"
}

drc=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
    "$logs/5_2_route.json") || fail "no count of routing violations in $logs/5_2_route.json"
[[ $drc =~ ^[0-9]+$ ]] || fail "routing violations read as '$drc'"
antennas=$(read_figure typ antennas)
slack_slow=$(worst_slack slow)
slack_fast=$(worst_slack fast)
power=$(read_figure typ power)

echo "drc_violations = $drc"
echo "antenna_violations = $antennas"
echo "violations = $((drc + antennas))"
echo "slack_slow_ns = $slack_slow"
echo "slack_fast_ns = $slack_fast"
awk -v watts="$power" 'BEGIN { printf "power_uw = %.1f\n", watts * 1e6 }'
