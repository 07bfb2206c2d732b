#!/usr/bin/env bash
set -euo pipefail

root=$PWD
work=${SIGNOFF_DIR:?run under signoff}
meas=$root/build/meas/loopmeas
[ -x "$meas" ] || { echo "error: $meas is missing, build it with make" >&2; exit 1; }

tref=6.25e-9
# The whole loop took over 30 CPU-minutes a corner, so it runs as the specification's two
# runs. The settling run has the line fitted to its tables at the corner and every other
# block as transistors; it gives the lock flag, and its bypassed twin gives spe_bypass.
# The lock run is all transistors from the lock point preset: x4 until the first select
# edge, then one controller cycle each at x2 and x1 and the rest at x0.5. It gives the
# static phase error, lock and settling times, the model comparison, the output figures
# and the edge counts.
settle_stop=0.4e-6
# The output figures read the last x4 cycles and the static phase error the last 20 pairs
# of the whole run, whatever their ratio, since the feedback is always ph8. Both must lie
# after lock, and the bench fails where they do not.
lock_x4_end=0.3e-6
# The lock flag rises near 188 ns, the comparators stop one controller edge later, wake
# check_after - 4 edges after the flag and stop again one edge after the window check, so
# with 9 the quiet cycles run from about 213 to 313 ns and the check's from 313 to 438 ns;
# 19 cycles of x0.5 carry the run to 469 ns, one controller cycle past the last stop (DR-18).
check_after=9
lock_x05_cycles=19
output_cycles=8
bypass_cycles=60

clean_log() {
  ! grep -qiE '^(error|fatal)|simulation\(s\) aborted|timestep too small' "$1"
}

# comparator thresholds, since the controller's band search reads the mid comparator
source "$root/benches/comparator.sh"
{
  echo "* vctrl comparators at $SIGNOFF_CORNER"
  echo ".include \"$SIGNOFF_HEADER\""
  echo ".include \"$SIGNOFF_NETLIST\""
  awk 'NR > 1' benches/model_comp.sp
} > "$work/comp.sp"
(cd "$work" && ngspice -b comp.sp > comp.log 2>&1) || { echo "error: the comparator run failed, see $work/comp.log" >&2; exit 1; }
clean_log "$work/comp.log" || { echo "error: ngspice reported an error in the comparator run, see $work/comp.log" >&2; exit 1; }
comparator_rows "$work/comp.dat" "$SIGNOFF_VDD" > "$work/comp.rows" || { echo "error: no comparator thresholds, see $work/comp.dat" >&2; exit 1; }
awk '$3 != 1 { bad = 1; printf "error: comparator %s reads the wrong sense\n", $1 > "/dev/stderr" } END { exit bad }' "$work/comp.rows" || exit 1
vmid=$(awk '$1 == "mid" { print $2 }' "$work/comp.rows")
echo "comparator_mid_v = $vmid"

# band and lock point: the line bench's circuit, timed only where the search needs it,
# with the band bits tried at the mid threshold
{
  echo "* lock point at $SIGNOFF_CORNER"
  echo ".include \"$SIGNOFF_HEADER\""
  echo ".include \"$SIGNOFF_NETLIST\""
  awk -v root="$root" -f benches/circuit.awk benches/line.sp
  awk -v mid="$vmid" '$0 == "let vmid = $vhalf" { print "let vmid = " mid; n++; next } { print }
    END { if (n != 1) { print "error: lock_point.control sets no vmid to replace" > "/dev/stderr"; exit 1 } }' benches/lock_point.control
} > "$work/line.sp" || exit 1
(cd "$work" && ngspice -b line.sp > line.log 2>&1) || { echo "error: the lock point run failed, see $work/line.log" >&2; exit 1; }
clean_log "$work/line.log" || { echo "error: ngspice reported an error in the lock point run, see $work/line.log" >&2; exit 1; }

source "$root/benches/lock_point.sh"
read_lock_point "$work/line.log" "$SIGNOFF_VDD" || exit 1
echo "line_band = $band"
echo "line_vctrl_v = $vlock"
echo "line_k_ns_per_v = $slope"

# vctrl is preset at its lock point. The start-up preset pulls it up by about 35 mV while
# startb is released, which gives the starting phase error (first_error_ps).
vpreset=$vlock
echo "preset_vctrl_v = $vpreset"

# the ratio writes go in four reference cycles before each nominal segment end, so the
# selects move at a controller edge inside that window; the segments are then taken
# from the select edges themselves
t1=$lock_x4_end
t2=$(awk -v a="$t1" -v t=$tref 'BEGIN { printf "%.6e", a + 4 * t }')
t3=$(awk -v a="$t2" -v t=$tref 'BEGIN { printf "%.6e", a + 4 * t }')
t4=$(awk -v a="$t3" -v n=$lock_x05_cycles -v t=$tref 'BEGIN { printf "%.6e", a + n * t }')
write_ns() { awk -v a="$1" -v t=$tref 'BEGIN { printf "%.4f", (a - 4 * t) * 1e9 }'; }
tbypass=$(awk -v n=$bypass_cycles -v t=$tref 'BEGIN { printf "%.6e", n * t }')

bit() { echo $(( ($band >> $1) & 1 )); }
vhalf=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')

# the controller starts from preset codes (manual band, x4, sequencer released, lock
# counter four short), and its lock count is held for the first 100 ns, because the
# sampler's first codes come from a line that holds no pulse yet. The first controller
# edge (13.5 ns at tt) samples such a code, and it reaches the lock detector at the
# third (63.5 ns), so a 60 ns hold lets it reset the count. The settling run makes no
# ratio writes.
lock_hold_ns=100
controller() {
  local name=$1
  shift
  iverilog -g2012 -DPRESET_BAND=$band -DLOCK_SHORT=4 -DLOCK_HOLD_NS=$lock_hold_ns "$@" \
    -o "$work/$name.vvp" rtl/*.sv benches/ctrl_preset.sv > "$work/$name.iverilog.log" 2>&1 \
    || { echo "error: the controller did not compile, see $work/$name.iverilog.log" >&2; exit 1; }
}
controller ctrl_lock -DRATIO2_NS=$(write_ns "$t1") -DRATIO1_NS=$(write_ns "$t2") -DRATIO0_NS=$(write_ns "$t3") -DCHECK_AFTER=$check_after
controller ctrl_settle
echo "controller_start = preset codes: manual band $band, x4, released, lock count 4 short and held to $lock_hold_ns ns; in the lock run the window check $check_after controller edges after lock"

# the settling runs' top level: the fitted line in place of the drawn one, and no
# combiner or output buffer, whose figures come from the lock run
awk '
  tolower($1) == ".subckt" && $2 == "edge_comb" { $2 = "edge_comb_fitted" }
  $1 == "+" && $NF == "delay_line" { $NF = "delay_line_fitted" }
  $1 == "xcomb" || $1 == "xout" { next }
  tolower($1) == ".ends" { print "rcomb_out comb_out vss 1meg"; print "rclk_out clk_out vss 1meg" }
  { print }' "$root/blocks/edge_comb.sp" > "$work/edge_comb_fitted.sp"
grep -q "delay_line_fitted" "$work/edge_comb_fitted.sp" || { echo "error: no line instance found in blocks/edge_comb.sp" >&2; exit 1; }

header() {
  local title=$1 top=$2
  echo "* loop, $title, at $SIGNOFF_CORNER"
  echo ".include \"$SIGNOFF_HEADER\""
  echo ".include \"$SIGNOFF_NETLIST\""
  echo ".include \"$top\""
  [ "$top" = "$work/edge_comb_fitted.sp" ] && echo ".include \"$work/fitted_line.sp\""
  echo
  echo "* supplies: the IP alone is measured on vip"
  echo "vip vip 0 {vdd}"
  echo "vbench vbench 0 {vdd}"
  echo
  echo "* reference through a kit buffer"
  echo "vref ref_src 0 pulse(0 {vdd} 0.5n 60p 60p {$tref/2-60p} $tref)"
  echo "xref_buf ref_src 0 0 vbench vbench ref_in sky130_fd_sc_hd__buf_4"
  echo
}

ip_and_save() {
  local name=$1 subckt=$2 vstart=$3 stop=$4 extra=$5
  echo "xip ref_in startb band0 band1 band2 sel1 sel2 sel3 sel4 sel5 sel6 sel7 bypass comp_en"
  echo "+ clk_out clk_div4 vc_low vc_mid vc_high code0 code1 code2 code3 vip 0 $subckt"
  echo "cload clk_out 0 100f"
  echo "cdiv_load clk_div4 0 5f"
  echo
  echo "* preset loop voltage"
  echo ".ic v(xip.vctrl)=$vstart"
  echo
  echo ".control"
  # ngspice lowers trtol from 7 to 1 when a circuit holds xspice devices, which slows the
  # runs with the controller; every run keeps the default
  echo "set xtrtol=7"
  # 16 ps steps: on the bypassed tt run the figures agreed with 8 ps steps within 0.5 ps at half the cpu
  echo "tran 5p $stop 0 16p"
  echo "write $name.raw v(xip.ph0) v(xip.ph8) v(xip.vctrl) i(vip)$extra"
  echo ".endc"
  echo ".end"
}

# reshaper on: the controller drives startb, band, sel, bypass and comp_en through kit
# buffers and reads the comparators, the sampler code and clk_div4
write_on_deck() {
  local name=$1 title=$2 top=$3 subckt=$4 image=$5 vstart=$6 stop=$7 extra=$8
  {
    header "$title" "$top"
    echo "* controller through d_cosim (icarus)"
    echo "ain [clk_div4 vc_low vc_mid vc_high code3 code2 code1 code0] [dclk dlow dmid dhigh dc3 dc2 dc1 dc0] to_digital"
    echo ".model to_digital adc_bridge in_low=$vhalf in_high=$vhalf rise_delay=10p fall_delay=10p"
    echo "actrl [dclk dlow dmid dhigh dc3 dc2 dc1 dc0]"
    echo "+ [dstartb db2 db1 db0 ds7 ds6 ds5 ds4 ds3 ds2 ds1 dbypass dcomp dlock dfail dw3 dw2 dw1 dw0] ctrl"
    echo ".model ctrl d_cosim simulation=\"ivlng\" sim_args=[\"$image.vvp\"] delay=10p"
    echo "aout [dstartb db2 db1 db0 ds7 ds6 ds5 ds4 ds3 ds2 ds1 dbypass dcomp dlock dfail dw3 dw2 dw1 dw0]"
    echo "+ [startb_src band2_src band1_src band0_src sel7_src sel6_src sel5_src sel4_src sel3_src sel2_src sel1_src"
    echo "+ bypass_src comp_en_src lock cal_fail wrong3 wrong2 wrong1 wrong0] to_analog"
    echo ".model to_analog dac_bridge out_low=0 out_high=$SIGNOFF_VDD t_rise=50p t_fall=50p"
    for name_ in startb band0 band1 band2 sel1 sel2 sel3 sel4 sel5 sel6 sel7 bypass comp_en; do
      echo "x${name_}_buf ${name_}_src 0 0 vbench vbench $name_ sky130_fd_sc_hd__buf_2"
    done
    # the bridges hold 0 in the operating point, so the band, selects and enable are set
    # there to the levels that the wrapper loads; with band 0 in the operating point the
    # band capacitors would switch in at time zero and slow the first edges for several
    # cycles. startb stays low there, as the preset does.
    for index in 0 1 2; do
      echo ".ic v(band$index)=$(awk -v v="$SIGNOFF_VDD" -v b=$(bit $index) 'BEGIN { print v * b }')"
    done
    for name_ in sel1 sel2 sel3 sel4 sel5 sel6 sel7 comp_en; do
      echo ".ic v($name_)=$SIGNOFF_VDD"
    done
    echo
    ip_and_save "$name" "$subckt" "$vstart" "$stop" "$extra"
  } > "$work/$name.sp"
}

# bypassed: fixed levels through kit buffers, x0.5 throughout
write_bypass_deck() {
  local name=$1 title=$2 top=$3 subckt=$4 vstart=$5 stop=$6
  {
    header "$title" "$top"
    echo "vstart startb_src 0 pwl(0 0 0.1n 0 0.15n {vdd})"
    echo "xstart_buf startb_src 0 0 vbench vbench startb sky130_fd_sc_hd__buf_2"
    for index in 0 1 2; do
      echo "vband$index band${index}_src 0 {vdd*$(bit $index)}"
      echo "xband${index}_buf band${index}_src 0 0 vbench vbench band$index sky130_fd_sc_hd__buf_2"
    done
    echo "vbypass bypass_src 0 {vdd}"
    echo "xbypass_buf bypass_src 0 0 vbench vbench bypass sky130_fd_sc_hd__buf_2"
    echo "vcomp_en comp_en_src 0 {vdd}"
    echo "xcomp_en_buf comp_en_src 0 0 vbench vbench comp_en sky130_fd_sc_hd__buf_2"
    for index in 1 2 3 4 5 6 7; do
      echo "vsel$index sel${index}_src 0 0"
      echo "xsel${index}_buf sel${index}_src 0 0 vbench vbench sel$index sky130_fd_sc_hd__buf_2"
    done
    echo
    ip_and_save "$name" "$subckt" "$vstart" "$stop" ""
  } > "$work/$name.sp"
}

taps=v\(xip.cph1\),v\(xip.cph2\),v\(xip.cph3\),v\(xip.cph4\),v\(xip.cph5\),v\(xip.cph6\),v\(xip.cph7\),v\(xip.cph8\)
write_on_deck loop_lock "lock run, reshaper on, transistors" "$root/blocks/edge_comb.sp" edge_comb ctrl_lock "$vpreset" "$t4" \
  " v(clk_out) ${taps//,/ } v(sel1) v(sel2) v(sel4) v(comp_en) v(lock)"

# one thread a run: the lock run beside the model's tables, then the two settling runs
run() {
  local name=$1
  local start=$SECONDS
  (cd "$work" && ngspice -b "$name.sp" > "$name.log" 2>&1) || return 1
  clean_log "$work/$name.log" || return 1
  echo $((SECONDS - start)) > "$work/$name.seconds"
}
run loop_lock & lock_job=$!

bash benches/model.sh --preset-tables "$band" "$vlock" > "$work/model_tables.log" 2>&1 & tables_job=$!

status=0
wait $tables_job || { echo "error: the model's tables failed, see $work/model_tables.log" >&2; status=1; }

# The bypassed settling run starts at its own lock point: the release pull-up is taken
# off the preset, and vctrl is moved by the bypassed detector's zero crossing over the
# slope. Near zero phase the bypassed gain at ss takes about 5 % of the error a cycle.
if [ $status -eq 0 ]; then
  bash "$root/benches/fitted_line.sh" "$work/tables" "$band" > "$work/fitted_line.sp" \
    || { echo "error: the line could not be fitted to the tables" >&2; exit 1; }
  pullup_mv=$(awk '$1 == "pullup_mv" { print $2 }' "$work/tables/loop.tbl")
  bypass_zero_ps=$(awk '$1 !~ /^#/ { if (n++ && (q <= 0) != ($3 <= 0)) { x = ph + ($2 - ph) * q / (q - $3); if (!found || (x < 0 ? -x : x) < (best < 0 ? -best : best)) best = x; found = 1 } ph = $2; q = $3 }
    END { if (found) printf "%.2f", best; else exit 1 }' "$work/tables/charge_bypass.tbl") \
    || { echo "error: the bypassed charge curve at the lock point has no zero crossing" >&2; exit 1; }
  vbypass=$(awk -v v="$vlock" -v u="$pullup_mv" -v z="$bypass_zero_ps" -v k="$slope" 'BEGIN { printf "%.5f", v - u / 1000 + z / 1000 / k }')
  echo "bypass_zero_ps = $bypass_zero_ps"
  echo "bypass_preset_vctrl_v = $vbypass"
  write_on_deck loop_settle "settling run, reshaper on, fitted line" "$work/edge_comb_fitted.sp" edge_comb_fitted ctrl_settle \
    "$vpreset" "$settle_stop" " v(lock) v(cal_fail) v(wrong3) v(wrong2) v(wrong1) v(wrong0) v(band0) v(band1) v(band2)"
  write_bypass_deck loop_bypass "settling run, reshaper bypassed, fitted line" "$work/edge_comb_fitted.sp" edge_comb_fitted \
    "$vbypass" "$tbypass"
  run loop_settle & settle_job=$!
  run loop_bypass || { echo "error: the bypassed settling run failed, see $work/loop_bypass.log" >&2; status=1; }
  wait $settle_job || { echo "error: the settling run failed, see $work/loop_settle.log" >&2; status=1; }
fi
wait $lock_job || { echo "error: the lock run failed, see $work/loop_lock.log" >&2; status=1; }
[ $status -eq 0 ] || exit 1

vdd=$SIGNOFF_VDD
vth=$vhalf

# settling run: its own phase error, the controller's flag and the band it held
"$meas" "$work/loop_settle.raw" --series --settle --vth "$vth" --ref 'v(xip.ph0)' --fb 'v(xip.ph8)' --tref $tref \
  --segment "4:0:$settle_stop" > "$work/meas_settle.txt" || { echo "error: loopmeas could not measure the settling run" >&2; exit 1; }
grep -v '^#' "$work/meas_settle.txt" | sed 's/^/settling_run_/'
awk '$1 == "#" && $2 == "pair" && $3 == 0 { print "settling_run_first_error_ps = " $5 }' "$work/meas_settle.txt"

"$meas" "$work/loop_settle.raw" --vth "$vth" --flag 'v(lock)' > "$work/lock_flag.txt" 2> "$work/lock_flag.err" \
  || { echo "error: the controller's lock flag: $(cat "$work/lock_flag.err")" >&2; status=1; }
sed 's/^flag_rise_ns/lock_flag_ns/; s/^flag_falls/lock_flag_falls/' "$work/lock_flag.txt"
"$meas" "$work/loop_settle.raw" --vth "$vth" --list-edges 'v(wrong3)' --list-edges 'v(wrong2)' --list-edges 'v(wrong1)' --list-edges 'v(wrong0)' \
  --list-edges 'v(cal_fail)' --list-edges 'v(band0)' --list-edges 'v(band1)' --list-edges 'v(band2)' > "$work/flags.txt" \
  || { echo "error: loopmeas could not read the controller's flags" >&2; exit 1; }
awk '$2 == "edge" { bit = tolower($3); if ($5 + 0 >= last[bit]) { last[bit] = $5 + 0; level[bit] = ($4 == "rise") } } END {
  printf "lock_wrong_codes = %d\n", 8 * level["v(wrong3)"] + 4 * level["v(wrong2)"] + 2 * level["v(wrong1)"] + level["v(wrong0)"]
  printf "cal_fail = %d\n", level["v(cal_fail)"] }' "$work/flags.txt"
# the fitted line knows the preset band alone; the bridges settle the band bits within 1 ns
awk '$2 == "edge" && $3 ~ /band/ && $5 > 1e-9 { moved = 1 } END { exit moved }' "$work/flags.txt" \
  || { echo "error: the controller left the preset band in the settling run, where the fitted line holds it" >&2; status=1; }

# lock run: the select edges that the controller made, then the output figures on the
# last x4 cycles and the edge counts of every segment from there on
"$meas" "$work/loop_lock.raw" --vth "$vth" --list-edges 'v(sel1)' --list-edges 'v(sel2)' --list-edges 'v(sel4)' \
  --list-edges 'v(lock)' --list-edges 'v(comp_en)' > "$work/selects.txt" \
  || { echo "error: loopmeas could not read the selects, the lock flag and the comparator enable of the lock run" >&2; exit 1; }
# the first fall after the write, since the selects dip for a few ps at time zero, where
# their operating point levels give way to the bridges
select_fall() {
  awk -v name="$1" -v after="$2" '$2 == "edge" && tolower($3) == name && $4 == "fall" && $5 * 1e9 > after { print $5; exit }' "$work/selects.txt" | grep . \
    || { echo "error: $1 never fell after the write at $2 ns in the lock run, so a ratio write was lost" >&2; exit 1; }
}
s1=$(select_fall 'v(sel1)' "$(write_ns "$t1")")
s2=$(select_fall 'v(sel2)' "$(write_ns "$t2")")
s3=$(select_fall 'v(sel4)' "$(write_ns "$t3")")
awk -v a="$s1" -v b="$s2" -v c="$s3" -v d="$t4" -v t=$tref 'BEGIN { exit !(a < b && b < c && c < d - 4 * t) }' \
  || { echo "error: the select edges ($s1, $s2, $s3 s) are out of order or too late" >&2; exit 1; }
counted=$(awk -v a="$s1" -v n=$output_cycles -v t=$tref 'BEGIN { printf "%.6e", a - (n + 0.5) * t }')
awk -v a="$s1" -v b="$s2" -v c="$s3" 'BEGIN { printf "select_x2_ns = %.3f\nselect_x1_ns = %.3f\nselect_x05_ns = %.3f\n", a * 1e9, b * 1e9, c * 1e9 }'

"$meas" "$work/loop_lock.raw" --vth "$vth" --ref 'v(xip.ph0)' --out 'v(clk_out)' \
  --taps "$taps" --supply 'i(vip)' --vdd "$vdd" --tref $tref \
  --settle-cycles $output_cycles --ratio-from "$counted" --segment "4:0:$s1" --segment "2:$s1:$s2" --segment "1:$s2:$s3" --segment "0.5:$s3:$t4" \
  > "$work/meas_lock.txt" || { echo "error: loopmeas could not measure the lock run" >&2; exit 1; }
grep -v '^#' "$work/meas_lock.txt"

# lock run phase error over the whole run: static phase error, lock and settling times
# against the mean of the last 20 pairs, which loopmeas refuses when the loop is still
# settling inside them. The settled error must be under half of the first.
"$meas" "$work/loop_lock.raw" --series --settle --vth "$vth" --ref 'v(xip.ph0)' --fb 'v(xip.ph8)' \
  --tref $tref --segment "4:0:$t4" > "$work/meas_lock_phase.txt" \
  || { echo "error: loopmeas could not time the lock run's phase error, or it settles inside its last 20 pairs" >&2; exit 1; }
awk '$1 ~ /^(spe_ps|spe_signed_ps|lock_ns|settle_ns)$/ { print }
  $1 == "spe_signed_ps" { last = $3 }
  $1 == "lock_ns" { lock = $3 }
  $1 == "#" && $2 == "pair" { if ($3 == 0) first = $5; ref[n++] = $4 }
  END {
    for (locked = 0; locked < n && ref[locked] < lock - 0.001; locked++);
    printf "first_error_ps = %s\nlock_run_pairs = %d\nlock_run_margin_pairs = %d\n", first, n, n - 20 - locked
    exit !(last != "" && first * first > 4 * last * last)
  }' "$work/meas_lock_phase.txt" \
  || { echo "error: the lock run shows no correction toward zero phase error" >&2; status=1; }
awk -v from="$counted" '$1 == "lock_ns" { printf "lock_run_output_margin_ns = %.3f\n", from * 1e9 - $3; late = from * 1e9 < $3 }
  END { exit late }' "$work/meas_lock_phase.txt" \
  || { echo "error: the x4 output figures start before the lock run has locked" >&2; status=1; }

# the comparators' four-cycle ripple (DR-18): the lock flag must rise and hold through the
# window check, and the comparators stop after it, wake for the check and stop again. The
# quiet cycles run from the first stop to the wake, the check's from the wake to one
# controller cycle past the second stop.
read -r lock_rise stop1 wake stop2 < <(awk '$2 == "edge" { name = tolower($3); t[name, $4, ++n[name, $4]] = $5 }
  END {
    if (n["v(lock)", "rise"] != 1 || n["v(lock)", "fall"] > 0) { print "none"; exit }
    rise = t["v(lock)", "rise", 1]
    for (i = 1; i <= n["v(comp_en)", "fall"]; i++) if (t["v(comp_en)", "fall", i] > rise) { s1 = t["v(comp_en)", "fall", i]; break }
    for (i = 1; i <= n["v(comp_en)", "rise"]; i++) if (s1 && t["v(comp_en)", "rise", i] > s1) { w = t["v(comp_en)", "rise", i]; break }
    for (i = 1; i <= n["v(comp_en)", "fall"]; i++) if (w && t["v(comp_en)", "fall", i] > w) { s2 = t["v(comp_en)", "fall", i]; break }
    if (s1 && w && s2) print rise, s1, w, s2; else print "none"
  }' "$work/selects.txt")
[ "$lock_rise" != none ] && [ -n "${stop2:-}" ] \
  || { echo "error: in the lock run the lock flag did not rise once and hold, or the comparators did not stop, wake and stop again after it, see $work/selects.txt" >&2; exit 1; }
check_end=$(awk -v s="$stop2" -v t=$tref 'BEGIN { printf "%.6e", s + 4 * t }')
awk -v e="$check_end" -v d="$t4" 'BEGIN { exit !(e <= d) }' \
  || { echo "error: the lock run ends at $t4 s, before one controller cycle past the comparators' stop after the check ($stop2 s)" >&2; exit 1; }
awk -v r="$lock_rise" -v a="$stop1" -v b="$wake" -v c="$stop2" \
  'BEGIN { printf "comp_lock_flag_ns = %.3f\ncomp_stop_ns = %.3f\ncomp_wake_ns = %.3f\ncomp_stop_after_check_ns = %.3f\n", r * 1e9, a * 1e9, b * 1e9, c * 1e9 }'
ripple() {
  "$meas" "$work/loop_lock.raw" --vth "$vth" --ref 'v(xip.ph0)' --fb 'v(xip.ph8)' --tref $tref \
    --segment "4:0:$t4" --ripple "$2:$3" > "$work/ripple_$1.txt" \
    || { echo "error: loopmeas could not take the four-cycle ripple of the lock run from $2 to $3 s" >&2; exit 1; }
  awk -v name="$1" '$1 == "ripple_ps" || $1 == "ripple_pairs" { sub(/^ripple/, name, $1); print }' "$work/ripple_$1.txt"
}
ripple ripple "$stop1" "$wake"
ripple ripple_check "$wake" "$check_end"

# bypassed: static phase error only. A run that has not settled gives no spe_bypass, and
# since that row is a stretch row it does not void the figures above.
bypass_status=0
"$meas" "$work/loop_bypass.raw" --series --vth "$vth" --ref 'v(xip.ph0)' --fb 'v(xip.ph8)' --tref $tref \
  --segment "0.5:0:$tbypass" > "$work/meas_bypass.txt" 2> "$work/meas_bypass.err" || bypass_status=$?
if [ $bypass_status -eq 0 ]; then
  awk '$1 == "spe_ps" { print "spe_bypass_ps = " $3 } $1 == "spe_signed_ps" { print "spe_bypass_signed_ps = " $3 }' "$work/meas_bypass.txt"
elif [ $bypass_status -eq 1 ]; then
  echo "error: no spe_bypass_ps, the bypassed run gave: $(cat "$work/meas_bypass.err")" >&2
else
  echo "error: loopmeas could not read the bypassed run: $(cat "$work/meas_bypass.err")" >&2
  exit 1
fi

# the model from the same preset, pair by pair against the lock run
awk '$1 == "#" && $2 == "pair"' "$work/meas_lock_phase.txt" > "$work/lock_series.txt"
"$root/build/model/loopmodel" --tables "$work/tables" --preset-band "$band" --preset-vctrl "$vlock" --preset-only \
  --check-line "$work/tables/line_check.txt" --compare "$work/lock_series.txt" > "$work/model.txt" \
  || { echo "error: the loop model failed on the preset tables or on the lock run's series, see $work/model.txt" >&2; exit 1; }
grep -v '^#' "$work/model.txt"
{
  echo "# lock run against the model from the same preset, at $SIGNOFF_CORNER: pair, transistor ph0 edge (ns),"
  echo "# transistor error (ps), model ph8 edge (ns), model error (ps); written by benches/loop.sh"
  awk '$1 == "#" && $2 == "pair" { ref[$3] = $4; error[$3] = $5; n = $3 + 1 }
    $1 == "#" && $2 == "model_pair" { ph8[$3] = $4; model[$3] = $5 }
    END { for (i = 0; i < n; i++) printf "%d %s %s %s %s\n", i, ref[i], error[i], (i in ph8) ? ph8[i] : "-", (i in ph8) ? model[i] : "-" }' \
    "$work/lock_series.txt" "$work/model.txt"
} > "$work/lock_compare.txt"
grep -q '^0 [0-9.-]* [0-9.-]* [0-9.]' "$work/lock_compare.txt" \
  || { echo "error: the model printed no pair series to set beside the lock run's, see $work/model.txt" >&2; exit 1; }

echo "run_lock_s = $(cat "$work/loop_lock.seconds")"
echo "run_settle_s = $(cat "$work/loop_settle.seconds")"
echo "run_bypass_s = $(cat "$work/loop_bypass.seconds")"
echo "settling_run = lock_flag_ns lock_wrong_codes cal_fail settling_run_*, and spe_bypass_ps from its bypassed twin: line fitted to this corner's tables, every other block as transistors"
echo "lock_run = spe_ps spe_signed_ps lock_ns settle_ns first_error_ps model_* transistor_first_error_ps duty_pct pp_jitter_ps period_* tap* power_mw ratio_errors select_* lock_run_* comp_* ripple_*: every block as transistors, from the lock point preset"

# the flag must rise after a few clean codes and stay high to the end of the settling run
awk '$1 == "flag_falls" && $3 == 0 { ok = 1 } END { exit !ok }' "$work/lock_flag.txt" \
  || { echo "error: the controller's lock flag did not rise and stay high" >&2; status=1; }
exit $status
