#!/usr/bin/env bash
# runs noisemeas on the inputs that a .check file names and compares its figures,
# exit status and messages; usage: noise_check.sh NOISEMEAS CASE
set -uo pipefail
[ $# -eq 2 ] || { echo "usage: noise_check.sh NOISEMEAS CASE" >&2; exit 2; }
program=$1
check=$2
[ -x "$program" ] || { echo "error: $program is not a program" >&2; exit 2; }
[ -f "$check" ] || { echo "error: no case $check" >&2; exit 2; }
cd "$(dirname "$check")" || exit 2
out=$(mktemp)
err=$(mktemp)
trap 'rm -f "$out" "$err"' EXIT

failures=0
runs=0
report() {
  if [ "$1" = ok ]; then echo "  ok    run $runs: $2"; else echo "  FAIL  run $runs: $2"; failures=$((failures + 1)); fi
}
finish_run() {
  [ $runs -gt 0 ] || return 0
  report "$([ "$status" -eq "$want_status" ] && echo ok || echo fail)" "exit status $status, expected $want_status"
  if [ "$want_status" -ne 0 ]; then
    report "$(grep -q '^noisemeas: ' "$err" && echo ok || echo fail)" "message on stderr"
  fi
  # every stdout line is a figure or a table line
  while IFS= read -r line; do
    case $line in
      '#'*) ;;
      *) echo "$line" | awk 'NF == 3 && $2 == "=" && $3 + 0 == $3 { exit 0 } { exit 1 }' \
           || report fail "stdout line '$line' is not a figure" ;;
    esac
  done < "$out"
}

while IFS= read -r line || [ -n "$line" ]; do
  line=${line%%#*}
  read -r keyword rest <<< "$line"
  [ -n "${keyword:-}" ] || continue
  case $keyword in
    run)
      finish_run
      runs=$((runs + 1))
      want_status=0
      # shellcheck disable=SC2086
      "$program" $rest > "$out" 2> "$err"
      status=$?
      echo "run $runs: noisemeas $rest"
      cat "$out" "$err"
      ;;
    status) want_status=$rest ;;
    expect)
      read -r name value tolerance <<< "$rest"
      found=$(awk -v name="$name" '$1 == name && $2 == "=" { print $3 }' "$out")
      if [ -z "$found" ]; then
        report fail "$name missing, expected $value"
      else
        awk -v a="$found" -v b="$value" -v t="$tolerance" 'BEGIN { d = a - b; exit !((d < 0 ? -d : d) <= t) }' \
          && report ok "$name = $found, expected $value +- $tolerance" \
          || report fail "$name = $found, expected $value +- $tolerance"
      fi
      ;;
    absent)
      if grep -q "^$rest = " "$out"; then report fail "$rest printed"; else report ok "$rest not printed"; fi
      ;;
    stderr)
      if grep -qF -- "$rest" "$err"; then report ok "stderr holds '$rest'"; else report fail "stderr lacks '$rest'"; fi
      ;;
    *) echo "error: unknown keyword '$keyword' in $check" >&2; exit 2 ;;
  esac
done < "$check"
finish_run
[ $runs -gt 0 ] || { echo "error: $check has no run" >&2; exit 2; }
echo "$(basename "$check" .check): $([ $failures -eq 0 ] && echo passed || echo "$failures failed checks")"
[ $failures -eq 0 ]
