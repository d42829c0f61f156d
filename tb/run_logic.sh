#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/.."

build=build/logic
parameters=tests/cases/model/parameters_tt.txt
sequencer=rtl/urbisk_sequencer.sv
model=model/urbisk_column_model.sv

fail() {
    echo "logic: $*" >&2
    exit 1
}

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || fail "missing tool $tool"
done
for file in "$parameters" "$sequencer" "$model" tb/logic_bench.sv tb/logic_reset.sv; do
    [ -f "$file" ] || fail "missing file $file"
done
mkdir -p "$build"
rm -f "$build"/logic_bench.vvp "$build"/logic_reset.vvp "$build"/logic_bench.log "$build"/logic_reset.log

# bench and reset test
iverilog -g2012 -Wall -s logic_bench -o "$build/logic_bench.vvp" \
    "$sequencer" "$model" tb/logic_bench.sv >"$build/logic_bench_compile.log" 2>&1 ||
    fail "logic bench does not compile, see $build/logic_bench_compile.log"
iverilog -g2012 -Wall -s logic_reset -o "$build/logic_reset.vvp" \
    "$sequencer" tb/logic_reset.sv >"$build/logic_reset_compile.log" 2>&1 ||
    fail "reset test does not compile, see $build/logic_reset_compile.log"

# the model's noise takes a fixed seed
vvp -n "$build/logic_bench.vvp" +model_parameters="$parameters" +model_seed=1 \
    >"$build/logic_bench.log" 2>&1 ||
    fail "logic bench stopped, see $build/logic_bench.log"
vvp -n "$build/logic_reset.vvp" >"$build/logic_reset.log" 2>&1 ||
    fail "reset test stopped, see $build/logic_reset.log"

# exactly one line of each figure
figure() {
    local name=$1 log=$2 lines
    lines=$(grep -E "^$name = [0-9]+$" "$log")
    [ "$(printf '%s\n' "$lines" | grep -c .)" = 1 ] ||
        fail "no single line $name in $log"
    printf '%s\n' "$lines"
}

# Exit with zero whatever the figures read, since the sign-off judges them
# and a planted fault must count as caught, not as a crash.
failures=$(figure failures "$build/logic_bench.log") || exit 1
unknown_outputs=$(figure unknown_outputs "$build/logic_reset.log") || exit 1
echo "$failures"
echo "$unknown_outputs"
if [ "$failures" != "failures = 0" ]; then
    echo "logic: mismatches are listed in $build/logic_bench.log" >&2
fi
if [ "$unknown_outputs" != "unknown_outputs = 0" ]; then
    echo "logic: the first unknown outputs are in $build/logic_reset.log" >&2
fi
