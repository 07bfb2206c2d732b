#!/usr/bin/env bash
# Runs the block benches at the crossing corners of dev/crossings.toml, which CI does not read.
# Usage: bash tools/crossings.sh [BENCH...]
set -euo pipefail
config=dev/crossings.toml
benches=${*:-support startup comb line pdcp}
corners="ss_cold ff_hot ss_cold_rclow ff_hot_rchigh ff_hot_high"
mkdir -p build/signoff

failed=""
for bench in $benches; do
  for corner in $corners; do
    log=build/signoff/cross-$bench-$corner.txt
    echo "== $bench at $corner"
    status=0
    signoff sim "$config" "$bench" --corner "$corner" --samples 0 --out "build/signoff/cross-$bench-$corner" > "$log" 2>&1 || status=$?
    cat "$log"

    # a run that printed no figure counts as failed
    if [ "$status" -ne 0 ] || ! grep -q "^$bench $corner: .*=" "$log"; then
      failed="$failed $bench/$corner"
    fi
  done
done

if [ -n "$failed" ]; then
  echo "error: these runs failed:$failed" >&2
  exit 1
fi
echo "every crossing run finished; the figures are judged by hand against the limits and the plan's budgets"
