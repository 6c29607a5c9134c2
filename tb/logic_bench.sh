#!/usr/bin/env bash
set -u

characterisation=${CHARACTERISATION:-tests/cases/model/synthetic.char}
pulse=${PULSE:-tests/cases/model/synthetic.pulse}
build=build/tb

fail() {
    echo "logic_bench: $*" >&2
    exit 1
}

for tool in verilator iverilog vvp make; do
    command -v "$tool" >/dev/null || fail "$tool is not installed"
done
[ -f rtl/rx_logic.sv ] || fail "run from the repository root"
[ -r "$characterisation" ] || fail "cannot read $characterisation"
[ -r "$pulse" ] || fail "cannot read $pulse"
mkdir -p "$build"

# builds
if ! make -f tb/Makefile "$build/logic_bench" "$build/reset_test" >"$build/build.log" 2>&1; then
    tail -n 30 "$build/build.log" >&2
    fail "build failed, see $build/build.log"
fi

# verilator bench around the model core
bench_output=$("$build/logic_bench" "$characterisation" "$pulse") || {
    echo "$bench_output"
    fail "the verilator bench did not run"
}
echo "$bench_output"
grep -Eq '^failures = [0-9]+$' <<<"$bench_output" || fail "the verilator bench printed no failure count"
grep -Eq '^cases = [0-9]+$' <<<"$bench_output" || fail "the verilator bench printed no case count"

# icarus reset test
reset_output=$(vvp -n "$build/reset_test" 2>&1) || {
    echo "$reset_output"
    fail "the reset test did not run"
}
grep '^unknown output' <<<"$reset_output"
count=$(sed -n 's/^reset_unknown_outputs = \([0-9][0-9]*\)$/\1/p' <<<"$reset_output")
[ -n "$count" ] || {
    echo "$reset_output"
    fail "the reset test printed no count"
}
echo "reset_unknown_outputs = $count"
