#!/usr/bin/env bash
# usage: rtl/tests/run.sh OUT_DIR
set -euo pipefail

out=${1:?usage: rtl/tests/run.sh OUT_DIR}
tests=$(cd "$(dirname "$0")" && pwd)
rtl=$(dirname "$tests")
mkdir -p "$out"

failed=0
for name in search_test lock_test registers_test counter_test; do
    iverilog -g2012 -Wall -Wno-timescale -I "$tests" -o "$out/$name.vvp" \
        "$rtl"/*.sv "$tests/ring_source.sv" "$tests/$name.sv"

    # a test passes only when it ran to its summary line with no failure
    if vvp -n "$out/$name.vvp" > "$out/$name.log" 2>&1 \
            && grep -q "^$name: [0-9]* checks, 0 failures$" "$out/$name.log"; then
        grep "^$name: " "$out/$name.log"
    else
        cat "$out/$name.log"
        echo "$name FAILED"
        failed=1
    fi
done
exit $failed
