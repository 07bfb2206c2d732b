#!/usr/bin/env bash
# Runs the block benches at the crossing corners of dev/crossings.toml, which CI does not read,
# and the support bench at both temperature ends of the signoff corners.
# Usage: bash tools/crossings.sh [BENCH...]
set -euo pipefail
config=dev/crossings.toml
benches=${*:-support iref_start startup comb line pdcp cp_match}
corners="ss_cold ff_hot ss_cold_rclow ff_hot_rchigh ff_hot_high"
mkdir -p build/signoff

failed=""
run() {
  local label=$1 bench=$2
  shift 2
  local log=build/signoff/cross-$label.txt
  echo "== $label"
  status=0
  signoff sim "$@" "$bench" --samples 0 --out "build/signoff/cross-$label" > "$log" 2>&1 || status=$?
  cat "$log"

  # a run that printed no figure counts as failed
  if [ "$status" -ne 0 ] || ! grep -q "^$bench .*=" "$log"; then
    failed="$failed $label"
  fi
}

for bench in $benches; do
  for corner in $corners; do
    run "$bench-$corner" "$bench" "$config" --corner "$corner"
  done
done

# the reference and comparators at both temperature ends of each signoff corner
if [ $# -eq 0 ]; then
  for corner in tt ss ff; do
    run "support-$corner-temps" support signoff/edge_comb.toml --corner "$corner" --at temp=-40,105
  done
fi

if [ -n "$failed" ]; then
  echo "error: these runs failed:$failed" >&2
  exit 1
fi
echo "every crossing run finished; doc/crossings.md compares the figures with the limits and the budgets"
