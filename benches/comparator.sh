# shell functions of the benches that run model_comp.sp; sourced, never run

# thresholds from comp.dat: vrep at the output changes in each ramp. Near its threshold a
# comparator can toggle a few times, so each direction takes the middle of its first and
# last change. Prints "name threshold_v sense hysteresis_mv rising_changes falling_changes".
comparator_rows() {
  local data=$1 vdd=$2
  awk -v vth="$(awk -v v="$vdd" 'BEGIN { print v / 2 }')" '
    BEGIN { split("low mid high", name, " "); for (i = 0; i < 3; i++) { base = 1900 * i; up0[i] = base + 150; up1[i] = base + 955; dn0[i] = base + 1000; dn1[i] = base + 1805 } }
    {
      t = $1 * 1e9; v = $2; out[0] = $4; out[1] = $6; out[2] = $8
      if (started) for (i = 0; i < 3; i++) {
        crossed = (prev[i] - vth) * (out[i] - vth) < 0
        at = pv + (v - pv) * (vth - prev[i]) / (out[i] - prev[i])
        if (crossed && t > up0[i] && t <= up1[i]) { if (!nu[i]++) ufirst[i] = at; ulast[i] = at }
        if (crossed && t > dn0[i] && t <= dn1[i]) { if (!nd[i]++) dfirst[i] = at; dlast[i] = at }
      }
      for (i = 0; i < 3; i++) { if (t <= up1[i]) top[i] = out[i]; if (t <= dn1[i]) bottom[i] = out[i]; prev[i] = out[i] }
      started = 1; pv = v
    }
    END {
      bad = 0
      for (i = 0; i < 3; i++) {
        if (!nu[i] || !nd[i] || (top[i] - vth) * (bottom[i] - vth) >= 0) {
          printf "error: comparator %s changed %d times rising and %d times falling\n", name[i + 1], nu[i], nd[i] > "/dev/stderr"; bad = 1; continue
        }
        up = (ufirst[i] + ulast[i]) / 2; down = (dfirst[i] + dlast[i]) / 2
        printf "%s %.5f %d %.2f %d %d\n", name[i + 1], (up + down) / 2, (top[i] > vth ? 1 : -1), (up - down) * 1000, nu[i], nd[i]
      }
      exit bad
    }' "$data"
}
