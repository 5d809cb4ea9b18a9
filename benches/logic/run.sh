#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
out=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$out"
out=$(cd "$out" && pwd)
cd "$root"

# COMPILE
iverilog -g2012 -I benches/logic -o "$out/fincat_ctrl_bench.vvp" -s fincat_ctrl_bench \
    benches/logic/fincat_ctrl_bench.sv model/fincat_afe.sv rtl/fincat_ctrl.sv rtl/fincat_clock_gate.sv
iverilog -g2012 -o "$out/fincat_ctrl_reset.vvp" -s fincat_ctrl_reset \
    benches/logic/fincat_ctrl_reset.sv rtl/fincat_ctrl.sv rtl/fincat_clock_gate.sv
iverilog -g2012 -I benches/logic -o "$out/fincat_vernier_bench.vvp" -s fincat_vernier_bench \
    benches/logic/fincat_vernier_bench.sv model/fincat_afe.sv rtl/fincat_ctrl.sv rtl/fincat_clock_gate.sv

# RUN
# The three benches run side by side; each log is printed whole once its bench has ended.
benches=(fincat_ctrl_bench fincat_ctrl_reset fincat_vernier_bench)
declare -A pids
for bench in "${benches[@]}"; do
    vvp -n "$out/$bench.vvp" > "$out/$bench.log" 2>&1 &
    pids[$bench]=$!
done
failed=0
for bench in "${benches[@]}"; do
    status=0
    wait "${pids[$bench]}" || status=$?
    cat "$out/$bench.log"
    if [ "$status" -ne 0 ]; then
        echo "$bench: vvp exit code $status" >&2
        failed=1
    fi
done
[ "$failed" -eq 0 ] || exit 1

# FIGURES
# Each log must end its run with its figure; a bench that stopped early has none.
check_figure() {
    if ! grep -Eq "^$2 = [0-9]+\$" "$out/$1.log"; then
        echo "$1: no '$2' line" >&2
        exit 1
    fi
}
check_figure fincat_ctrl_bench failures
check_figure fincat_ctrl_reset reset_unknowns
check_figure fincat_vernier_bench vernier_failures
