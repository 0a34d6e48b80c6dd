#!/usr/bin/env bash
# usage: model/build.sh OUT_DIR [TARGET]
# builds OUT_DIR/pll_model (the loop around rtl/pll_ctrl) and OUT_DIR/accumulator_test, or only TARGET
set -euo pipefail

out=${1:?usage: model/build.sh OUT_DIR [pll_model|accumulator_test]}
target=${2:-all}
case $target in
    all|pll_model|accumulator_test) ;;
    *) echo "model/build.sh: unknown target $target" >&2; exit 1 ;;
esac
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$out"
out=$(cd "$out" && pwd)

packages=("$root/model/model_params.sv" "$root/model/filter_solution.sv" "$root/model/lane_steps.sv")
blocks=("$root/model/bias.sv" "$root/model/pfd.sv" "$root/model/charge_pump.sv" "$root/model/loop_filter.sv"
        "$root/model/vco.sv" "$root/model/divider.sv" "$root/model/lane.sv")
logic=("$root"/rtl/*.sv)
if [ ! -f "$root/rtl/pll_ctrl.sv" ]; then
    echo "model/build.sh: rtl/pll_ctrl.sv is missing" >&2
    exit 1
fi

# --no-sched-zero-delay: every delay in the model is positive at run time (the parameter file's
# checks refuse a zero or negative one), so Verilator need not schedule for #0
flags=(--binary --timing -Wall --no-sched-zero-delay --build-jobs 1 -O2 -Wno-BLKSEQ -Wno-SYNCASYNCNET)

if [ "$target" != accumulator_test ]; then
    verilator "${flags[@]}" --Mdir "$out/pll_model.obj" --top-module pll_model -o "$out/pll_model" \
        "${packages[@]}" "${blocks[@]}" "${logic[@]}" "$root/model/pll_model.sv"
fi

if [ "$target" != pll_model ]; then
    verilator "${flags[@]}" --Mdir "$out/accumulator_test.obj" --top-module accumulator_test \
        -o "$out/accumulator_test" \
        "${packages[@]}" "${blocks[@]}" "$root/model/accumulator_test.sv"
fi
