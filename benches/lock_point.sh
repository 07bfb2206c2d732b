# shell functions of the benches that run lock_point.control; sourced, never run

# a figure printed once or more as "name = value" in an ngspice log, the last one read
log_figure() {
  awk -v name="$2" '$1 == name && $2 == "=" { value = $3 } END { if (value == "" || value ~ /failed|nan/) exit 1; print value }' "$1" \
    || { echo "error: $1 holds no $2" >&2; return 1; }
}

# sets band, vlock (V) and slope (ns/V) from the lock point run's log
read_lock_point() {
  local log=$1 vdd=$2 printed
  printed=$(log_figure "$log" band_sel) || return 1
  band=$(awk -v b="$printed" 'BEGIN { printf "%d", b + 0.5 }')
  vlock=$(log_figure "$log" vctrl_v) || return 1
  slope=$(log_figure "$log" k_ns_per_v) || return 1
  awk -v b="$band" -v v="$vlock" -v k="$slope" -v vdd="$vdd" 'BEGIN { exit !(b >= 0 && b <= 7 && v > 0 && v < vdd && k > 0) }' \
    || { echo "error: the lock point run gives no lock point (band $band, vctrl $vlock V, slope $slope ns/V)" >&2; return 1; }
}
