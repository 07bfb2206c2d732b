#!/usr/bin/env bash
set -euo pipefail

root=$PWD
work=${SIGNOFF_DIR:?run under signoff}
meas=$root/build/meas/loopmeas
[ -x "$meas" ] || { echo "error: $meas is missing, build it with make" >&2; exit 1; }

tref=6.25e-9
lock_segment=0.3e-6
ratio_cycles=10
bypass_cycles=100

clean_log() {
  ! grep -qiE '^(error|fatal)|simulation\(s\) aborted|timestep too small' "$1"
}

# band and lock point: the line bench's circuit, timed only where the search needs it
{
  echo "* lock point at $SIGNOFF_CORNER"
  echo ".include \"$SIGNOFF_HEADER\""
  echo ".include \"$SIGNOFF_NETLIST\""
  awk 'NR > 1 && tolower($1) == ".control" { exit } NR > 1' benches/line.sp
  cat benches/lock_point.control
} > "$work/line.sp"
(cd "$work" && ngspice -b line.sp > line.log 2>&1) || { echo "error: the lock point run failed, see $work/line.log" >&2; exit 1; }
clean_log "$work/line.log" || { echo "error: ngspice reported an error in the lock point run, see $work/line.log" >&2; exit 1; }

figure() {
  awk -v name="$1" '$1 == name && $2 == "=" { value = $3 } END { if (value == "" || value ~ /failed|nan/) exit 1; print value }' "$work/line.log" \
    || { echo "error: the lock point run printed no $1" >&2; exit 1; }
}
band_printed=$(figure band_sel)
band=$(awk -v b="$band_printed" 'BEGIN { printf "%d", b + 0.5 }')
vlock=$(figure vctrl_v)
slope=$(figure k_ns_per_v)
awk -v b="$band" -v v="$vlock" -v k="$slope" -v vdd="$SIGNOFF_VDD" 'BEGIN { exit !(b >= 0 && b <= 7 && v > 0 && v < vdd && k > 0) }' \
  || { echo "error: the lock point run gives no lock point (band $band, vctrl $vlock V, slope $slope ns/V)" >&2; exit 1; }
echo "line_band = $band"
echo "line_vctrl_v = $vlock"
echo "line_k_ns_per_v = $slope"

# vctrl is preset at its lock point. The start-up preset pulls it up by about 50 mV while
# startb is released, which gives the starting phase error (first_error_ps).
vpreset=$vlock
echo "preset_vctrl_v = $vpreset"

# loop decks
t1=$lock_segment
t2=$(awk -v a="$t1" -v n=$ratio_cycles -v t=$tref 'BEGIN { printf "%.6e", a + n * t }')
t3=$(awk -v a="$t2" -v n=$ratio_cycles -v t=$tref 'BEGIN { printf "%.6e", a + n * t }')
t4=$(awk -v a="$t3" -v n=$ratio_cycles -v t=$tref 'BEGIN { printf "%.6e", a + n * t }')
settled=$(awk -v a="$t1" -v t=$tref 'BEGIN { printf "%.6e", a - 20.5 * t }')
tbypass=$(awk -v n=$bypass_cycles -v t=$tref 'BEGIN { printf "%.6e", n * t }')

bit() { echo $(( ($band >> $1) & 1 )); }

# select that falls from 1 to 0 at a given time, mid-cycle so the retime flop sees a settled level
select_source() {
  local name=$1 until=$2
  if [ "$until" = "never" ]; then
    echo "v$name ${name}_src 0 {vdd}"
  else
    echo "v$name ${name}_src 0 pwl(0 {vdd} $until {vdd} {$until+100p} 0)"
  fi
  echo "x${name}_buf ${name}_src 0 0 vbench vbench $name sky130_fd_sc_hd__buf_2"
}

write_deck() {
  local mode=$1 bypass=$2 vstart=$3 stop=$4 ratio_changes=$5
  local sel_odd=never sel_26=never sel_4=never
  if [ "$ratio_changes" = yes ]; then
    sel_odd=$(awk -v a="$t1" -v t=$tref 'BEGIN { printf "%.6e", a - t / 2 }')
    sel_26=$(awk -v a="$t2" -v t=$tref 'BEGIN { printf "%.6e", a - t / 2 }')
    sel_4=$(awk -v a="$t3" -v t=$tref 'BEGIN { printf "%.6e", a - t / 2 }')
  fi
  {
    echo "* loop, reshaper $mode, at $SIGNOFF_CORNER"
    echo ".include \"$SIGNOFF_HEADER\""
    echo ".include \"$SIGNOFF_NETLIST\""
    echo ".include \"$root/blocks/edge_comb.sp\""
    echo
    echo "* supplies: the IP alone is measured on vip"
    echo "vip vip 0 {vdd}"
    echo "vbench vbench 0 {vdd}"
    echo
    echo "* reference and start-up through kit buffers"
    echo "vref ref_src 0 pulse(0 {vdd} 0.5n 60p 60p {$tref/2-60p} $tref)"
    echo "xref_buf ref_src 0 0 vbench vbench ref_in sky130_fd_sc_hd__buf_4"
    echo "vstart startb_src 0 pwl(0 0 0.1n 0 0.15n {vdd})"
    echo "xstart_buf startb_src 0 0 vbench vbench startb sky130_fd_sc_hd__buf_2"
    echo
    echo "* band, bypass and comparator enable"
    for index in 0 1 2; do
      echo "vband$index band${index}_src 0 {vdd*$(bit $index)}"
      echo "xband${index}_buf band${index}_src 0 0 vbench vbench band$index sky130_fd_sc_hd__buf_2"
    done
    echo "vbypass bypass_src 0 {vdd*$bypass}"
    echo "xbypass_buf bypass_src 0 0 vbench vbench bypass sky130_fd_sc_hd__buf_2"
    echo "vcomp_en comp_en_src 0 {vdd}"
    echo "xcomp_en_buf comp_en_src 0 0 vbench vbench comp_en sky130_fd_sc_hd__buf_2"
    echo
    echo "* ratio selects: x4, then x2, x1 and x0.5"
    select_source sel1 "$sel_odd"
    select_source sel3 "$sel_odd"
    select_source sel5 "$sel_odd"
    select_source sel7 "$sel_odd"
    select_source sel2 "$sel_26"
    select_source sel6 "$sel_26"
    select_source sel4 "$sel_4"
    echo
    echo "xip ref_in startb band0 band1 band2 sel1 sel2 sel3 sel4 sel5 sel6 sel7 bypass comp_en"
    echo "+ clk_out clk_div4 vc_low vc_mid vc_high code0 code1 code2 code3 vip 0 edge_comb"
    echo "cload clk_out 0 100f"
    echo "cdiv_load clk_div4 0 5f"
    echo
    echo "* preset loop voltage"
    echo ".ic v(xip.vctrl)=$vstart"
    echo
    echo ".control"
    echo "save v(xip.ph0) v(xip.ph8) v(clk_out) v(xip.vctrl) i(vip)"
    echo "+ v(xip.cph1) v(xip.cph2) v(xip.cph3) v(xip.cph4) v(xip.cph5) v(xip.cph6) v(xip.cph7) v(xip.cph8)"
    # 16 ps steps: on the bypassed tt run the figures agreed with 8 ps steps within 0.5 ps at half the cpu
    echo "tran 5p $stop 0 16p"
    echo "write loop_$mode.raw v(xip.ph0) v(xip.ph8) v(clk_out) v(xip.vctrl) i(vip)"
    echo "+ v(xip.cph1) v(xip.cph2) v(xip.cph3) v(xip.cph4) v(xip.cph5) v(xip.cph6) v(xip.cph7) v(xip.cph8)"
    echo ".endc"
    echo ".end"
  } > "$work/loop_$mode.sp"
}

write_deck on 0 "$vpreset" "$t4" yes
write_deck bypass 1 "$vlock" "$tbypass" no

# both modes side by side, one thread each
run() {
  local mode=$1
  local start=$SECONDS
  (cd "$work" && ngspice -b "loop_$mode.sp" > "loop_$mode.log" 2>&1) || return 1
  clean_log "$work/loop_$mode.log" || return 1
  echo $((SECONDS - start)) > "$work/loop_$mode.seconds"
}
run on & on_job=$!
run bypass & bypass_job=$!
status=0
wait $on_job || { echo "error: the loop run with the reshaper on failed, see $work/loop_on.log" >&2; status=1; }
wait $bypass_job || { echo "error: the bypassed loop run failed, see $work/loop_bypass.log" >&2; status=1; }
[ $status -eq 0 ] || exit 1

taps=v\(xip.cph1\),v\(xip.cph2\),v\(xip.cph3\),v\(xip.cph4\),v\(xip.cph5\),v\(xip.cph6\),v\(xip.cph7\),v\(xip.cph8\)
vdd=$SIGNOFF_VDD
vth=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')

# reshaper on: lock, spe, output figures, ratios, power
"$meas" "$work/loop_on.raw" --series --vth "$vth" --ref 'v(xip.ph0)' --fb 'v(xip.ph8)' --out 'v(clk_out)' \
  --taps "$taps" --supply 'i(vip)' --vdd "$vdd" --tref $tref \
  --settle-cycles 20 --ratio-from "$settled" --segment "4:0:$t1" --segment "2:$t1:$t2" --segment "1:$t2:$t3" --segment "0.5:$t3:$t4" > "$work/meas_on.txt"
grep -v '^#' "$work/meas_on.txt"
awk '$1 == "#" && $2 == "pair" && $3 == 0 { print "first_error_ps = " $5 }' "$work/meas_on.txt"

# bypassed: static phase error only. A run that has not settled gives no spe_bypass, and
# since that row is a stretch row it does not void the figures above.
bypass_status=0
"$meas" "$work/loop_bypass.raw" --series --vth "$vth" --ref 'v(xip.ph0)' --fb 'v(xip.ph8)' --tref $tref \
  --segment "4:0:$tbypass" > "$work/meas_bypass.txt" 2> "$work/meas_bypass.err" || bypass_status=$?
if [ $bypass_status -eq 0 ]; then
  awk '$1 == "spe_ps" { print "spe_bypass_ps = " $3 } $1 == "spe_signed_ps" { print "spe_bypass_signed_ps = " $3 }' "$work/meas_bypass.txt"
elif [ $bypass_status -eq 1 ]; then
  echo "error: no spe_bypass_ps, the bypassed run gave: $(cat "$work/meas_bypass.err")" >&2
else
  echo "error: loopmeas could not read the bypassed run: $(cat "$work/meas_bypass.err")" >&2
  exit 1
fi

echo "run_on_s = $(cat "$work/loop_on.seconds")"
echo "run_bypass_s = $(cat "$work/loop_bypass.seconds")"
