# shell functions of the benches that run model_bias.control; sourced, never run

# share of a vctrl step still missing from each edge launched after it, from the log's
# "bias_edge k delay_s" and "bias_lead seconds" lines. Edge STEP is in flight during the
# step, the two before it give the delay before, and edges SETTLED to SETTLED + 2 after
# it the settled delay. The step raises vctrl, so the delay must fall. Prints
# "first_share tau_ns lead_ns change_ps": first_share is the share left on the first
# edge, and tau comes from the second and third over a 6.25 ns period.
bias_figures() {
  local log=$1 step=$2 settled=$3
  awk -v s="$step" -v m="$settled" -v tref=6.25 '
    function number(x) { return x ~ /^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$/ }
    $1 == "bias_edge" && NF == 3 && number($3) { d[$2] = $3 * 1e9 }
    $1 == "bias_lead" && NF == 2 && number($2) { lead = $2 * 1e9 }
    END {
      for (k = s - 2; k <= s + m + 2; k++)
        if (!(k in d)) { printf "error: %s times no edge %d\n", FILENAME, k > "/dev/stderr"; exit 1 }
      if (lead == "" || lead <= 0) { printf "error: %s gives no lead of the step\n", FILENAME > "/dev/stderr"; exit 1 }
      before = (d[s - 2] + d[s - 1]) / 2
      after = (d[s + m] + d[s + m + 1] + d[s + m + 2]) / 3
      change = after - before
      for (n = 1; n <= 3; n++) left[n] = change < 0 ? (after - d[s + n]) / change : -1
      if (!(change < -0.005 && left[1] > 0 && left[1] < 1 && left[2] > left[3] && left[3] > 0)) {
        printf "error: %s: the step moved the delay by %.2f ps and left %.4f, %.4f and %.4f of it on the first three edges\n", FILENAME, change * 1e3, left[1], left[2], left[3] > "/dev/stderr"
        exit 1
      }
      printf "%.4f %.4f %.4f %.3f\n", left[1], tref / log(left[2] / left[3]), lead, change * 1e3
    }' "$log"
}
