#!/usr/bin/env bash
# usage: rtl/reset_test.sh OUT_DIR
set -euo pipefail

out=${1:?usage: rtl/reset_test.sh OUT_DIR}
here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$out"

iverilog -g2012 -Wall -o "$out/reset_test.vvp" \
    "$here"/*.sv "$here/tests/ring_source.sv" "$here/tests/reset_test.sv"

if ! vvp -n "$out/reset_test.vvp" > "$out/reset_test.log" 2>&1; then
    cat "$out/reset_test.log" >&2
    echo "reset test: vvp failed" >&2
    exit 1
fi

# exactly one result line, or the run did not finish
lines=$(grep -c '^reset_x_outputs = [0-9][0-9]*$' "$out/reset_test.log" || true)
if [ "$lines" != 1 ]; then
    cat "$out/reset_test.log" >&2
    echo "reset test: no result line" >&2
    exit 1
fi
grep '^reset_x_outputs = ' "$out/reset_test.log"
