#!/usr/bin/env bash
set -euo pipefail

root=$PWD
work=${SIGNOFF_DIR:?run under signoff}

# testbench, built here from this tree's rtl/ and model/, never from an earlier build
cmake -S "$root/tests/logic" -B "$work/build" -DCMAKE_BUILD_TYPE=Release > "$work/build.log" 2>&1 \
  && cmake --build "$work/build" --target logic_tb -j 2 >> "$work/build.log" 2>&1 \
  || { echo "error: the logic testbench did not build, see $work/build.log" >&2; exit 1; }

"$work/build/logic_tb" "$root/tests/cases" > "$work/logic.log" 2> "$work/logic.err" \
  || { echo "error: the logic testbench stopped, see $work/logic.err" >&2; cat "$work/logic.err" >&2; exit 1; }
grep -v -E '^(failures|cases) = ' "$work/logic.log" || true

# Icarus reset test
iverilog -g2012 -o "$work/reset.vvp" "$root"/rtl/*.sv "$root/tests/logic/reset_tb.sv" > "$work/reset.log" 2>&1 \
  && vvp -n "$work/reset.vvp" >> "$work/reset.log" 2>&1 \
  || { echo "error: the Icarus reset test failed to build or run, see $work/reset.log" >&2; cat "$work/reset.log" >&2; exit 1; }
# a wrong reset value or a reset point not reached counts in reset_unknowns; say which
grep '^reset miss' "$work/reset.log" || true

figure() {
  awk -v name="$1" '$1 == name && $2 == "=" && $3 ~ /^[0-9]+$/ { value = $3; seen++ } END { if (seen != 1) exit 1; print value }' "$2" \
    || { echo "error: $2 holds no single $1 line" >&2; exit 1; }
}
failures=$(figure failures "$work/logic.log")
cases=$(figure cases "$work/logic.log")
reset_unknowns=$(figure reset_unknowns "$work/reset.log")
[ "$cases" -gt 0 ] || { echo "error: the logic testbench ran no case" >&2; exit 1; }

echo "failures = $failures"
echo "cases = $cases"
echo "reset_unknowns = $reset_unknowns"
