#!/bin/sh
# Usage: benches/tb/ctrl.sh [WORKDIR]: the controller's bench and reset test in Icarus
set -eu
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
work=${1:-${SIGNOFF_DIR:-$root/build/ctrl}}
mkdir -p "$work"
cd "$work"

fail() { echo "ctrl.sh: $*" >&2; exit 1; }
command -v iverilog >/dev/null || fail "no iverilog"

# run NAME FIGURE SOURCES...: build, run, and pass on the figure line, which must be there
run() {
    name=$1 figure=$2
    shift 2
    iverilog -g2012 -Wall -Wno-timescale -o "$name.vvp" "$@" "$root/rtl/rk_ctrl.sv" \
        > "$name.build.log" 2>&1 || { cat "$name.build.log" >&2; fail "$name did not build"; }
    vvp -n "$name.vvp" > "$name.log" 2>&1 || { tail -20 "$name.log" >&2; fail "$name stopped"; }
    grep -E "^$figure = [0-9]+$" "$name.log" \
        || { tail -20 "$name.log" >&2; fail "$name printed no $figure"; }
}

run rk_ctrl_tb bench_failures "$here/rk_ctrl_tb.sv" "$here/rk_macro_model.sv"
grep -E '^bench_(accesses|reads) = ' rk_ctrl_tb.log
run rk_ctrl_reset_tb reset_unknown_outputs "$here/rk_ctrl_reset_tb.sv"
