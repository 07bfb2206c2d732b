#!/usr/bin/env bash
# usage: bash lock_point_check.sh ROOT WORK
set -euo pipefail
root=$1
work=$2
mkdir -p "$work"
source "$root/benches/lock_point.sh"

deck() {
  sed '/^\.end$/d' "$root/tests/cases/lock_point_line.sp"
  cat "$root/benches/lock_point.control"
}

# settled answer: band 2 at 0.8875 V, 4 ns/V
deck > "$work/lock_point_line.sp"
(cd "$work" && ngspice -b lock_point_line.sp > lock_point_line.log 2>&1)
read_lock_point "$work/lock_point_line.log" 1.8
awk -v b="$band" -v v="$vlock" -v k="$slope" 'BEGIN {
  if (b != 2) { printf "error: band %d, expected 2\n", b; exit 1 }
  if (v < 0.8865 || v > 0.8885) { printf "error: lock point %.4f V, expected 0.8875 V\n", v; exit 1 }
  if (k < 3.95 || k > 4.05) { printf "error: slope %.3f ns/V, expected 4\n", k; exit 1 }
}'

# a band held by range.sh: band 5 at 0.9625 V
deck | sed 's/^let band = 4$/let band = 5/; s/^let trial = 4$/let trial = 0/' > "$work/lock_point_held.sp"
(cd "$work" && ngspice -b lock_point_held.sp > lock_point_held.log 2>&1)
read_lock_point "$work/lock_point_held.log" 1.8
awk -v b="$band" -v v="$vlock" 'BEGIN {
  if (b != 5) { printf "error: held band %d, expected 5\n", b; exit 1 }
  if (v < 0.9615 || v > 0.9635) { printf "error: held lock point %.4f V, expected 0.9625 V\n", v; exit 1 }
}'

# a line that gives no edge must leave no lock point
deck | sed 's/^bph8 ph8 0 v = .*/bph8 ph8 0 v = 0/' > "$work/lock_point_dead.sp"
(cd "$work" && ngspice -b lock_point_dead.sp > lock_point_dead.log 2>&1)
if read_lock_point "$work/lock_point_dead.log" 1.8 2> /dev/null; then
  echo "error: a line with no edges gave a lock point ($vlock V in band $band)"
  exit 1
fi
echo "lock point cases passed"
