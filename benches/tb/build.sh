#!/bin/sh
# Usage: benches/tb/build.sh OUTDIR, which then holds rk_bench.so and rk_mode_bench.so for d_cosim
set -eu

out=${1:?usage: build.sh OUTDIR}
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
mkdir -p "$out"
out=$(cd "$out" && pwd)

build_top() {
    top=$1
    work="$out/${top}_vlnggen"
    rm -rf "$work" "$out/$top.so"
    mkdir -p "$work"
    cd "$work"

    # BUILD
    # "--" keeps ngspice from parsing Verilator's options; ngspice exits 0 even when
    # Verilator fails, so success is the library itself
    ngspice -b -n vlnggen -- -Wall --top-module "$top" \
        "$here/$top.sv" "$root/rtl/rk_ctrl.sv" > build.log 2>&1 || true
    # vlnggen names the library after a .v source; with .sv sources it is ".so"
    if [ ! -f .so ]; then
        cat build.log >&2
        echo "build.sh: vlnggen gave no library for $top" >&2
        exit 1
    fi

    # PORT ORDER
    # The deck wires d_cosim in this order; Verilator would move a port of another
    # width. Both tops have the same slices.
    cat > expected_ports <<'PORTS'
VL_DATA(,in_slice3,24,0)
VL_DATA(,in_slice2,24,0)
VL_DATA(,in_slice1,24,0)
VL_DATA(,in_slice0,23,0)
VL_DATA(,out_slice1,23,0)
VL_DATA(,out_slice0,16,0)
PORTS
    cat _obj_dir/inputs.h _obj_dir/outputs.h | grep '^VL_DATA' > found_ports
    if ! cmp -s expected_ports found_ports; then
        diff expected_ports found_ports >&2 || true
        echo "build.sh: d_cosim port order of $top differs from the deck wiring" >&2
        exit 1
    fi
    mv .so "$out/$top.so"
}

build_top rk_bench
build_top rk_mode_bench
