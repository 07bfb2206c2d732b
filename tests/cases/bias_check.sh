#!/usr/bin/env bash
# runs bias_figures of benches/model_bias.sh on a log and compares it with the log's
# "want STEP SETTLED fail" or "want STEP SETTLED first_share tau_ns lead_ns change_ps" line
# usage: bias_check.sh BENCHES_DIR CASE.log
set -uo pipefail
[ $# -eq 2 ] || { echo "usage: bias_check.sh BENCHES_DIR CASE.log" >&2; exit 2; }
source "$1/model_bias.sh" || exit 2
read -r step settled want <<< "$(awk '$1 == "want" { $1 = ""; print; exit }' "$2")"
[ -n "${want:-}" ] || { echo "error: $2 has no want line" >&2; exit 2; }

got=$(bias_figures "$2" "$step" "$settled")
status=$?
if [ "$want" = fail ]; then
  [ $status -ne 0 ] && [ -z "$got" ] || { echo "FAIL: expected a failure, got status $status and '$got'" >&2; exit 1; }
  echo "ok: failed as expected"
  exit 0
fi
[ $status -eq 0 ] || { echo "FAIL: bias_figures failed" >&2; exit 1; }
awk -v got="$got" -v want="$want" 'BEGIN {
  n = split(got, g, " "); m = split(want, w, " ")
  if (n != m) exit 1
  for (k = 1; k <= n; k++) if ((g[k] - w[k]) ^ 2 > (1e-3 * w[k]) ^ 2) exit 1
}' || { echo "FAIL: got '$got', expected '$want'" >&2; exit 1; }
echo "ok: $got"
