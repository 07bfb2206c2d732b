#!/usr/bin/env bash
set -euo pipefail

root=$PWD
work=${SIGNOFF_DIR:?run under signoff}
jobs=3

usage() {
  echo "usage: bash benches/range.sh [--samples N | --drift]" >&2
  exit 2
}
mode=points
samples=0
case "${1:-}" in
  "") ;;
  --samples) [ $# -eq 2 ] && [[ $2 =~ ^[1-9][0-9]*$ ]] || usage; mode=samples; samples=$2 ;;
  --drift) [ $# -eq 1 ] || usage; mode=drift ;;
  *) usage ;;
esac

source "$root/benches/lock_point.sh"
source "$root/benches/comparator.sh"
source "$root/benches/jobs.sh"

clean_log() {
  ! grep -qiE '^(error|fatal)|simulation\(s\) aborted|timestep too small' "$1"
}

# the header that signoff gives the bench, moved to a point of process, supply,
# temperature and passives; every line that names the corner must change
point_header() {
  local process=$1 vdd=$2 temp=$3 passives=$4 seed=$5
  local rescap=$passives switch=0
  [ "$passives" = nom ] && rescap=typical
  [ "$seed" -gt 0 ] && switch=1
  awk -v p="$process" -v v="$vdd" -v t="$temp" -v rc="$passives" -v rescap="$rescap" -v seed="$seed" -v sw="$switch" '
    /^\.param MC_MM_SWITCH=/ { print ".param MC_MM_SWITCH=" sw; n++; next }
    /parameters_fet_[a-z]+\.spice/ { sub(/parameters_fet_[a-z]+/, "parameters_fet_" p); n++ }
    /parameters_res_[a-z]+\.spice/ { sub(/parameters_res_[a-z]+/, "parameters_res_" rc); n++ }
    /parameters_cap_[a-z]+\.spice/ { sub(/parameters_cap_[a-z]+/, "parameters_cap_" rc); n++ }
    /corners\/[a-z]+\.spice/ { sub(/corners\/[a-z]+\.spice/, "corners/" p ".spice"); n++ }
    /corners\/[a-z]+\/specialized_cells/ { sub(/corners\/[a-z]+\//, "corners/" p "/"); n++ }
    /rescap\/res_[a-z]+__cap_[a-z]+/ { sub(/res_[a-z]+__cap_[a-z]+/, "res_" rescap "__cap_" rescap); n++ }
    /^\.option seed=/ { sub(/seed=[0-9]+/, "seed=" (seed > 0 ? seed : 1)); n++ }
    /^\.temp / { print ".temp " t; n++; next }
    /^\.param vdd=/ { print ".param vdd=" v; n++; next }
    { print }
    END { if (n != 11) { printf "error: the header gave %d of 11 corner lines\n", n > "/dev/stderr"; exit 1 } }' "$SIGNOFF_HEADER"
}

# one point: comparator thresholds, then the lock point with the band rule read at the
# measured mid threshold (or in a given band); prints
# "name band vctrl_v k_ns_per_v vth_low_v vth_mid_v vth_high_v"
run_point() {
  local name=$1 process=$2 vdd=$3 temp=$4 passives=$5 seed=$6 band_given=${7:--1}
  local dir=$work/$name
  mkdir -p "$dir"
  point_header "$process" "$vdd" "$temp" "$passives" "$seed" > "$dir/header.spice" || return 1

  {
    echo "* vctrl comparators at $name"
    echo ".include \"$dir/header.spice\""
    echo ".include \"$SIGNOFF_NETLIST\""
    awk 'NR > 1' "$root/benches/model_comp.sp"
  } > "$dir/comp.sp"
  (cd "$dir" && ngspice -b comp.sp > comp.log 2>&1) && clean_log "$dir/comp.log" \
    || { echo "error: the comparator run at $name failed, see $dir/comp.log" >&2; return 1; }
  comparator_rows "$dir/comp.dat" "$vdd" > "$dir/comp.rows" || { echo "error: no comparator thresholds at $name" >&2; return 1; }
  awk '$3 != 1 { bad = 1; printf "error: comparator %s reads the wrong sense\n", $1 > "/dev/stderr" } END { exit bad }' "$dir/comp.rows" || return 1
  local low mid high
  low=$(awk '$1 == "low" { print $2 }' "$dir/comp.rows")
  mid=$(awk '$1 == "mid" { print $2 }' "$dir/comp.rows")
  high=$(awk '$1 == "high" { print $2 }' "$dir/comp.rows")

  {
    echo "* lock point at $name"
    echo ".include \"$dir/header.spice\""
    echo ".include \"$SIGNOFF_NETLIST\""
    awk -v root="$root" -f "$root/benches/circuit.awk" "$root/benches/line.sp"
    awk -v mid="$mid" -v band="$band_given" '
      $0 == "let vmid = $vhalf" { print "let vmid = " mid; n++; next }
      $0 == "let band = 4" { print "let band = " (band >= 0 ? band : 4); n++; next }
      $0 == "let trial = 4" { print "let trial = " (band >= 0 ? 0 : 4); n++; next }
      { print }
      END { if (n != 3) { printf "error: %d of 3 search settings found in lock_point.control\n", n > "/dev/stderr"; exit 1 } }' "$root/benches/lock_point.control"
  } > "$dir/line.sp" || return 1
  (cd "$dir" && ngspice -b line.sp > line.log 2>&1) && clean_log "$dir/line.log" \
    || { echo "error: the lock point run at $name failed, see $dir/line.log" >&2; return 1; }
  if read_lock_point "$dir/line.log" "$vdd" 2> "$dir/lock_point.err"; then
    echo "$name $band $vlock $slope $low $mid $high"
    return 0
  fi

  # A search that left the supply range with the delay still on one side of a period
  # bounds the lock point beyond its last timed point, since the delay falls as vctrl
  # rises. Where that point already lies past a threshold, the margin to it is at most
  # the distance between them, and the row is written with the last point in place of
  # the lock point.
  local last delay selected
  last=$(log_figure "$dir/line.log" search_last_v) || return 1
  delay=$(log_figure "$dir/line.log" search_last_delay_ns) || return 1
  selected=$(log_figure "$dir/line.log" band_sel) || return 1
  if awk -v v="$last" -v d="$delay" -v h="$high" 'BEGIN { exit !((d < 0 || d > 6.25) && v > h) }'; then
    echo "no lock point at $name: band $selected times $delay ns at $last V, so its lock point lies above the high threshold ($high V)" >&2
  elif awk -v v="$last" -v d="$delay" -v l="$low" 'BEGIN { exit !(d > 0 && d < 6.25 && v < l) }'; then
    echo "no lock point at $name: band $selected times $delay ns at $last V, so its lock point lies below the low threshold ($low V)" >&2
  else
    cat "$dir/lock_point.err" >&2
    echo "error: no lock point at $name" >&2
    return 1
  fi
  echo "$name $selected $last 0 $low $mid $high"
}

# points side by side, at most $jobs at once; each writes its row to NAME.row
point_row() {
  run_point $1 > "$work/${1%% *}.row"
}
run_points() {
  local spec failed=0 name
  run_side_by_side $jobs point_row "$@"
  for spec in "$@"; do
    name=${spec%% *}
    [ -s "$work/$name.row" ] || { echo "error: the point $name gave no lock point" >&2; failed=1; }
  done
  return $failed
}

# figures of one row: band, lock point, thresholds and both margins
print_row() {
  awk '{ printf "%s_band = %d\n%s_vctrl_v = %.4f\n%s_vth_low_v = %.4f\n%s_vth_high_v = %.4f\n%s_low_margin_mv = %.1f\n%s_high_margin_mv = %.1f\n",
    $1, $2, $1, $3, $1, $5, $1, $7, $1, ($3 - $5) * 1000, $1, ($7 - $3) * 1000 }' "$1"
}

# the least margin over every row written, to either threshold
least_margin() {
  cat "$work"/*.row | awk '{ m = ($3 - $5 < $7 - $3 ? $3 - $5 : $7 - $3); if (NR == 1 || m < least) least = m } END { if (NR) printf "margin_mv = %.1f\n", least * 1000 }'
}

# the three points where the range is tightest
points=(
  "ff_hot_high ff 1.89 105 low"
  "ff_hot ff 1.71 105 low"
  "ss_cold ss 1.71 -40 high"
)

if [ $mode = points ]; then
  specs=()
  for point in "${points[@]}"; do specs+=("$point 0"); done
  run_points "${specs[@]}"
  for point in "${points[@]}"; do print_row "$work/${point%% *}.row"; done
  least_margin
  exit 0
fi

if [ $mode = samples ]; then
  specs=()
  for point in "${points[@]}"; do
    for seed in $(seq 1 "$samples"); do
      set -- $point
      specs+=("${1}_sample_$seed $2 $3 $4 $5 $seed")
    done
  done
  status=0
  run_points "${specs[@]}" || status=1
  for spec in "${specs[@]}"; do
    [ -s "$work/${spec%% *}.row" ] && print_row "$work/${spec%% *}.row"
  done
  least_margin
  exit $status
fi

# drift: calibrate at one temperature end, then hold that band at the other end.
# figure names take only letters, digits and underscores: 1.71 V at -40 C is v171_m40
point_tag() {
  awk -v v="$1" -v t="$2" 'BEGIN { printf "v%d_%s%d", v * 100 + 0.5, (t < 0 ? "m" : ""), (t < 0 ? -t : t) }'
}
status=0
cal=()
for process in tt ss ff; do
  case $process in tt) passives=nom ;; ss) passives=high ;; ff) passives=low ;; esac
  for vdd in 1.71 1.89; do
    for temp in -40 105; do
      cal+=("cal_${process}_$(point_tag "$vdd" "$temp") $process $vdd $temp $passives 0")
    done
  done
done
run_points "${cal[@]}" || status=1

# a band held at the other end that the search selected there too is that end's own row,
# so only the bands that differ are run again
held=()
for spec in "${cal[@]}"; do
  set -- $spec
  [ -s "$work/$1.row" ] || continue
  band=$(awk '{ print $2 }' "$work/$1.row")
  other=$([ "$4" = -40 ] && echo 105 || echo -40)
  name="held_${2}_$(point_tag "$3" "$4")_to_$(point_tag "$3" "$other" | cut -d_ -f2)"
  there="$work/cal_${2}_$(point_tag "$3" "$other").row"
  if [ -s "$there" ] && [ "$(awk '{ print $2 }' "$there")" = "$band" ]; then
    awk -v name="$name" '{ $1 = name; print }' "$there" > "$work/$name.row"
  else
    held+=("$name $2 $3 $other $5 0 $band")
  fi
done
[ ${#held[@]} -eq 0 ] || run_points "${held[@]}" || status=1

for spec in "${cal[@]}" "${held[@]}"; do
  [ -s "$work/${spec%% *}.row" ] && print_row "$work/${spec%% *}.row"
done
exit $status
