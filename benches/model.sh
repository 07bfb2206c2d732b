#!/usr/bin/env bash
set -euo pipefail

root=$PWD
work=${SIGNOFF_DIR:?run under signoff}
tables=$work/tables
model=$root/build/model/loopmodel
corner=$SIGNOFF_CORNER
vdd=$SIGNOFF_VDD
jobs=3

# line table
# single-level runs from the operating point. The first edges after the idle start run
# short while the bias lines settle, so every point is timed on the edge that the start
# table is counted against, and the model adds the start offsets once.
# The coarse points take 100 ps steps, which leave about 25 ps of noise on a point, and
# the fine points 20 ps steps, because the interpolation is checked on them.
# A 150 mV grid through vdd/2: every band at vdd/2 and at the top of the grid, and the bands
# that the band search can reach from the top down past their lock points. The selected band
# on 25 mV around its lock point; the points between the 50 mV ones check the interpolation.
# Every other band that the search can reach takes the same 25 mV points over 50 mV either
# side of the place where the search reads it, because the coarse points' noise alone would
# fail the check there.
# The preset tables span only the preset run, which the model needs from 0.1 V below the
# lock point up to the release pull-up (about 35 mV).
coarse_step=0.15
coarse_low=0.4
fine_step=0.025
fine_half_range=0.15
search_half_range=0.05
preset_half_range=0.1
start_edges=8
timed_edge=$start_edges
# ph0 of the timed edge leaves about 1.2 ns after its reference edge; a run stops past
# ph8 of that edge
launch_ns=$(awk -v k=$timed_edge 'BEGIN { print 1.2 + 6.25 * (k - 1) }')
# a point is dropped where the line passes too few pulses or D passes 1.5 periods
delay_limit_ns=9.375
interp_limit_ps=5

# charge sweeps: phase step and span in ps; the lock rows take the dense step near zero
charge_step=10
charge_dense_step=2.5
charge_dense_span=50
charge_span_lock=400
charge_span_end=200
charge_span_bypass_preset=100
charge_low_v=0.4
charge_high_v=1.4

usage() { echo "usage: bash benches/model.sh [--preset-tables BAND VLOCK]" >&2; exit 2; }
preset=no
if [ $# -gt 0 ]; then
  [ $# -eq 3 ] && [ "$1" = "--preset-tables" ] || usage
  preset=yes
  preset_band=$2
  preset_vlock=$3
  [[ $preset_band =~ ^[0-7]$ ]] || { echo "error: band $preset_band is not 0 to 7" >&2; exit 2; }
  awk -v v="$preset_vlock" -v vdd="$vdd" 'BEGIN { exit !(v + 0 == v && v > 0.2 && v < vdd) }' \
    || { echo "error: vctrl $preset_vlock V is not inside the supply" >&2; exit 2; }
fi

source "$root/benches/comparator.sh"
source "$root/benches/model_bias.sh"
source "$root/benches/jobs.sh"

rm -rf "$tables"
mkdir -p "$tables"

clean_log() {
  ! grep -qiE '^(error|fatal)|simulation\(s\) aborted|timestep too small' "$1"
}

circuit() {
  awk -v root="$root" -f "$root/benches/circuit.awk" "$1"
}

deck_head() {
  echo "* $1 at $corner"
  echo ".include \"$SIGNOFF_HEADER\""
  echo ".include \"$SIGNOFF_NETLIST\""
}

# decks side by side, at most $jobs at once; a deck passes when ngspice exits 0 with a clean log
run_deck() {
  local name=$1
  rm -f "$work/$name.ok"
  (cd "$work" && ngspice -b "$name.sp" > "$name.log" 2>&1) && clean_log "$work/$name.log" && touch "$work/$name.ok"
}
run_decks() {
  local name failed=0
  run_side_by_side $jobs run_deck "$@"
  for name in "$@"; do
    [ -f "$work/$name.ok" ] || { echo "error: the $name run failed, see $work/$name.log" >&2; failed=1; }
  done
  return $failed
}

# a line deck's circuit and its operating point, which sets vhalf
line_deck_start() {
  deck_head "$1"
  circuit "$root/benches/line.sp"
  echo ".control"
  echo "op"
  echo "let half_now = v(vdd)/2"
  echo "set vhalf = \"\$&half_now\""
  echo "setplot const"
  echo "destroy all"
}

# one timed point of a line deck, the timed edge from ph0 to ph8 in ns (-1 where ph8
# passes too few pulses)
timed_point() {
  local band=$1 value=$2 step=$3
  echo "alter vvc dc = $value"
  echo "tran 5p \$&tstop 0 $step"
  echo "let dl = -1"
  echo "let npts = length(time)"
  echo "let high = v(ph8) gt \$vhalf"
  echo "let rises = mean(high[1,npts-1]*(1 - high[0,npts-2]))*(npts - 1)"
  echo "if rises > $timed_edge - 0.5"
  echo "  meas tran dl trig v(ph0) val=\$vhalf rise=$timed_edge targ v(ph8) val=\$vhalf rise=$timed_edge"
  echo "end"
  echo "set dval = \"\$&dl\""
  echo "setplot const"
  echo "destroy all"
  echo "let dnow = \$dval*1e9"
  echo "echo line_point $band $value \$&dnow"
}

# the first run of a deck stops past the slowest point kept
first_stop() {
  awk -v a=$launch_ns -v d=$delay_limit_ns 'BEGIN { printf "%.4ge-9", a + 1.1 * d }'
}

# line deck for a list of "band:vctrl" points, one short transient each
line_deck() {
  local name=$1 step=$2 point band value stop_margin="1.3*\$dval + 2e-9"
  shift 2
  # the fine runs (20 ps steps) move vctrl 25 mV a point, which adds at most a few
  # hundred ps, so they stop about 0.9 ns past the edge
  [ "$step" = 20p ] && stop_margin="1.1*\$dval + 0.5e-9"
  {
    line_deck_start "line delay, points $*"
    echo "let tstop = $(first_stop)"
    for point in "$@"; do
      band=${point%%:*}
      value=${point#*:}
      echo "alter vb0 dc = $(awk -v v="$vdd" -v b=$(( band & 1 )) 'BEGIN { print v * b }')"
      echo "alter vb1 dc = $(awk -v v="$vdd" -v b=$(( (band >> 1) & 1 )) 'BEGIN { print v * b }')"
      echo "alter vb2 dc = $(awk -v v="$vdd" -v b=$(( (band >> 2) & 1 )) 'BEGIN { print v * b }')"
      timed_point "$band" "$value" "$step"
      # the next run stops past this edge by a margin for the next vctrl step down
      echo "let tstop = $(first_stop)"
      echo "if dnow > 0"
      echo "  let tstop = ${launch_ns}e-9 + $stop_margin"
      echo "end"
    done
    echo ".endc"
    echo ".end"
  } > "$work/$name.sp"
}

# points of a run that the line passed, as "band vctrl delay_ns"
line_rows() {
  awk -v limit=$delay_limit_ns '$1 == "line_point" && $4 > 0 && $4 < limit { printf "%d %.4f %.5f\n", $2, $3, $4 }' "$work/$1.log"
}

# the first edges after the line has been idle, in one run from the operating point
line_start_deck() {
  local band=$1 value=$2 k
  {
    deck_head "line start, band $band, vctrl $value V"
    circuit "$root/benches/line.sp" | awk -v band="$band" -v value="$value" -v vdd="$vdd" '
      { key = tolower($1) }
      key == "vvc" { print $1, $2, $3, value; next }
      key ~ /^vb[012]$/ { printf "%s %s %s %g\n", $1, $2, $3, vdd * (int(band / 2 ^ substr(key, 3, 1)) % 2); next }
      { print }'
    echo ".control"
    echo "op"
    echo "let half_now = v(vdd)/2"
    echo "set vhalf = \"\$&half_now\""
    echo "tran 5p $(awk -v n=$start_edges 'BEGIN { printf "%.2fn", 0.2 + (n + 1) * 6.25 + 4 }') 0 20p"
    # the error that the detector sees: ph0 of edge k+1 less ph8 of edge k, so the input
    # stage's own first edge counts too
    for k in $(seq 1 $start_edges); do
      echo "meas tran e$k trig v(ph8) val=\$vhalf rise=$k targ v(ph0) val=\$vhalf rise=$((k + 1))"
      echo "echo start_error $k \$&e$k"
    done
    # the reference to ph0 on the settled edge, which places the controller clock against ph0
    echo "meas tran rph0 trig v(ref) val=\$vhalf rise=$start_edges targ v(ph0) val=\$vhalf rise=$start_edges"
    echo "echo ref_to_ph0 \$&rph0"
    echo ".endc"
    echo ".end"
  } > "$work/line_start.sp"
}

# effective delay of each of the first edges against the last one timed, which the fine
# table matches within a few ps: the error of edge k less that of the last, negated
write_line_start() {
  awk -v n=$start_edges '$1 == "start_error" && $3 ~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/ { e[$2] = $3 * 1e9; seen++ }
    END {
      if (seen != n) { printf "error: the line start run timed %d of %d edges\n", seen, n > "/dev/stderr"; exit 1 }
      for (k = 1; k < n; k++) printf "%d %.5f\n", k, e[n] - e[k]
    }' "$work/line_start.log" > "$work/line_start.rows" || exit 1
  {
    echo "# line_start.tbl from line_start.sp (benches/line.sp circuit, band $1, vctrl $2 V) at $corner"
    echo "# offset_ns: the error ph0(k+1) - ph8(k) of edge $start_edges less that of edge k after the idle line starts,"
    echo "# the change in effective delay that the detector sees, input stage included"
    echo "# edge offset_ns"
    cat "$work/line_start.rows"
  } > "$tables/line_start.tbl"
}

# response of the running line to a small vctrl step at the lock point, from a stiff
# source ramped over 0.6 ns up to the reference edge of edge bias_edge + 1. Edge
# bias_edge is in flight during the step, so the two edges before it give the delay
# before the step, and edges bias_settled to bias_settled + 2 after it the settled delay.
bias_edge=10
bias_settled=7
bias_step_mv=10
bias_deck() {
  local band=$1 value=$2 ramp_end
  ramp_end=$(awk -v k=$bias_edge 'BEGIN { print 0.2 + 6.25 * k }')
  {
    deck_head "line bias step, band $band, vctrl $value V"
    circuit "$root/benches/line.sp" | awk -v band="$band" -v value="$value" -v vdd="$vdd" -v t2="$ramp_end" -v dv=$bias_step_mv '
      { key = tolower($1) }
      key == "vvc" {
        print $1, "vlock", $3, value
        printf "vstep %s vlock pwl(0 0 %gn 0 %gn %gm)\n", $2, t2 - 0.6, t2, dv
        next
      }
      key ~ /^vb[012]$/ { printf "%s %s %s %g\n", $1, $2, $3, vdd * (int(band / 2 ^ substr(key, 3, 1)) % 2); next }
      { print }'
    echo ".control"
    echo "set first_edge = $((bias_edge - 2))"
    echo "set last_edge = $((bias_edge + bias_settled + 2))"
    echo "set lead_edge = $((bias_edge + 1))"
    echo "set step_mid = $(awk -v t="$ramp_end" 'BEGIN { print t - 0.3 }')e-9"
    cat "$root/benches/model_bias.control"
    echo ".endc"
    echo ".end"
  } > "$work/bias.sp"
}

write_bias_table() {
  local figures
  figures=$(bias_figures "$work/bias.log" $bias_edge $bias_settled) || exit 1
  set -- "$1" "$2" $figures
  {
    echo "# bias.tbl from bias.sp (benches/line.sp circuit, band $1, vctrl $2 V, +$bias_step_mv mV step) at $corner"
    echo "# tau_ns: 6.25 ns over ln(left2/left3), the shares still missing on the second and third edges"
    echo "# measured_share $3 is the share of the step's delay change still missing on the first edge launched after it,"
    echo "# with the step's middle $5 ns ahead of that edge's ph0; the step moved the delay by $6 ps"
    echo "# first_share: the measured share referred to a step at ph0, where the pump's charge arrives in the loop,"
    echo "# as measured_share * exp(lead / tau_ns)"
    awk -v f="$3" -v t="$4" -v l="$5" 'BEGIN { printf "first_share %.4f\n", f * exp(l / t) }'
    echo "tau_ns $4"
  } > "$tables/bias.tbl"
}

# "band:vctrl" points from high to low in a band
grid_points() {
  local band=$1 top=$2 bottom=$3 step=$4 anchor=$5
  awk -v b="$band" -v top="$top" -v bottom="$bottom" -v step="$step" -v anchor="$anchor" 'BEGIN {
    for (k = int((top - anchor) / step + 1e-6); anchor + k * step >= bottom - 1e-6; k--) printf "%d:%.4f ", b, anchor + k * step }'
}

# charge sweep deck
charge_deck() {
  local name=$1 mode=$2 vc=$3 span=$4 step=${5:-$charge_step} maxstep=${6:-20p}
  {
    deck_head "detector, reshaper and pump, bypass $mode, vctrl $vc V"
    circuit "$root/benches/pdcp.sp"
    echo ".control"
    echo "set mode = $mode"
    echo "set vc = $vc"
    echo "set span = $span"
    echo "set pstep = $step"
    echo "set maxstep = $maxstep"
    cat "$root/benches/model_charge.control"
    echo ".endc"
    echo ".end"
  } > "$work/$name.sp"
}

# a lock row's two decks side by side
# The dense deck takes time steps of at most 10 ps, because 20 ps ones leave about 0.2 fC
# from cycle to cycle, as much as a 2.5 ps phase step moves. The 10 ps deck keeps 20 ps,
# since at 10 ps its long tt run stopped on a time step too small at node rup.
lock_charge_decks() {
  local name=$1 mode=$2 vc=$3 span=$4
  charge_deck "$name" "$mode" "$vc" "$span"
  charge_deck "${name}_dense" "$mode" "$vc" $charge_dense_span $charge_dense_step 10p
}

deck_rows() {
  awk '$1 == "charge_row" { print $2, $3, $4 }' "$work/$1.log"
}

# rows of a curve: a lock row takes the dense deck within its span in place of the
# 10 ps points there
charge_rows() {
  case $1 in
    *_lock)
      deck_rows "$1_dense"
      deck_rows "$1" | awk -v h=$charge_dense_span '$2 > h + 1e-6 || $2 < -h - 1e-6' ;;
    *)
      deck_rows "$1" ;;
  esac
}

# a curve must run from -span to +span in its steps, with one charge a phase, and give
# UP at the negative end and DN at the positive end
charge_check() {
  local name=$1 span=$2 dense=0
  [[ $name == *_lock ]] && dense=$charge_dense_span
  charge_rows "$name" | sort -k2,2g | awk -v name="$name" -v span="$span" -v dense="$dense" -v fine=$charge_dense_step -v coarse=$charge_step '
    function number(x) { return x ~ /^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$/ }
    function fail(text) { printf "error: %s %s\n", name, text > "/dev/stderr"; bad = 1; exit 1 }
    {
      if (NF != 3 || !number($2) || !number($3)) fail("gave the charge row \"" $0 "\"")
      n++; p[n] = $2; q[n] = $3
    }
    END {
      if (bad) exit 1
      if (n < 3) fail("gave " n " charge points")
      if ((p[1] + span) ^ 2 > 1e-12 || (p[n] - span) ^ 2 > 1e-12) fail(sprintf("runs from %g to %g ps, not over +-%g ps", p[1], p[n], span))
      for (k = 2; k <= n; k++) {
        want = (p[k - 1] >= -dense - 1e-6 && p[k] <= dense + 1e-6) ? fine : coarse
        if ((p[k] - p[k - 1] - want) ^ 2 > 1e-12) fail(sprintf("steps from %g to %g ps, not by %g ps", p[k - 1], p[k], want))
      }
      if (!(q[1] > 0 && q[n] < 0)) fail(sprintf("charge has the wrong sign (%g fC at %g ps, %g fC at %g ps)", q[1], p[1], q[n], p[n]))
    }'
}

# the select latches' window and the controller's select launch, on the combiner alone
retime_deck() {
  {
    deck_head "select retime and launch"
    awk 'NR > 1' "$root/benches/model_retime.sp"
  } > "$work/retime.sp"
}

# The controller clock is placed against ph0 (the model's reference edge) through the
# reference's delay to ph0 in the line start run. The margin is the time from the select
# edge to the nearer end of the window, negative when it lands inside.
write_retime_table() {
  local period=6.25
  awk -v p=$period -v out="$tables/retime.tbl" -v corner="$corner" '
    function margin(arrive,   x, width) {
      width = v["window_close_ns"] - v["window_open_ns"]
      x = arrive - v["window_open_ns"]; x -= p * int(x / p); if (x < 0) x += p
      if (x < width) return -(x < width - x ? x : width - x)
      return p - x < x - width ? p - x : x - width
    }
    function wrap(t) { t -= p * int(t / p); return t < 0 ? t + p : t }
    FILENAME ~ /line_start.log$/ && $1 == "ref_to_ph0" { ph0 = $2 * 1e9; found++ }
    FILENAME ~ /retime.log$/ && $1 == "retime" && $3 ~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/ { v[$2] = $3; found++ }
    END {
      if (found != 8 || !(ph0 > 0) || !(v["window_close_ns"] > v["window_open_ns"]) || !(v["launch_ns"] > 0) || !(v["launch_fall_ns"] > 0) || !(v["select_delay_ns"] >= v["window_open_ns"])) {
        print "error: the retime and line start runs gave no usable window, launch or reference delay" > "/dev/stderr"; exit 1
      }
      clock = wrap(v["clock_div_ns"] - ph0)
      clock_fall = wrap(v["clock_div_fall_ns"] - ph0)
      printf "# retime.tbl from retime.sp (benches/model_retime.sp) and line_start.sp at %s\n", corner > out
      printf "# window from the ph8 rising edge, the retime pulse above vdd/2; select_delay_ns to selb for a select set up before it\n" > out
      printf "# clock_ns: clk_div4 rising %.4f ns after the reference less the reference to ph0, %.4f ns, modulo the period\n", v["clock_div_ns"], ph0 > out
      printf "# launch_ns: clk_div4 to sel through a kit flop and the output buffer, without a clock tree\n" > out
      printf "select_delay_ns %.4f\nwindow_open_ns %.4f\nwindow_close_ns %.4f\nclock_ns %.4f\nlaunch_ns %.4f\n", v["select_delay_ns"], v["window_open_ns"], v["window_close_ns"], clock, v["launch_ns"] > out
      printf "retime_window_open_ns = %.4f\nretime_window_close_ns = %.4f\nretime_select_delay_ns = %.4f\n", v["window_open_ns"], v["window_close_ns"], v["select_delay_ns"]
      printf "ref_to_ph0_ns = %.4f\nclock_div_ns = %.4f\nclock_div_fall_ns = %.4f\nselect_launch_ns = %.4f\nselect_launch_fall_ns = %.4f\n", ph0, v["clock_div_ns"], v["clock_div_fall_ns"], v["launch_ns"], v["launch_fall_ns"]
      printf "select_window_margin_ps = %.1f\n", margin(clock + v["launch_ns"]) * 1e3
      printf "select_window_margin_fall_ps = %.1f\n", margin(clock_fall + v["launch_fall_ns"]) * 1e3
    }' "$work/line_start.log" "$work/retime.log"
}

start_deck() {
  local vlock=$1
  {
    deck_head "loop capacitor node, preset and release"
    awk 'NR > 1 { print } tolower($1) == ".control" { print "set vlock = '"$vlock"'"; print "set supply_v = '"$vdd"'" }' "$root/benches/model_start.sp"
  } > "$work/start.sp"
}

start_figure() {
  awk -v name="$1" '$1 == name && $2 == "=" { value = $3 } END { if (value == "" || value ~ /failed|nan|inf/) exit 1; print value }' "$work/start.log" \
    || { echo "error: the start run printed no $1" >&2; exit 1; }
}

write_loop_table() {
  local vlock=$1 cap preset_v tau drift pullup pullup_drift
  cap=$(start_figure loop_cap_pf)
  preset_v=$(start_figure preset_v)
  tau=$(start_figure preset_tau_ns)
  drift=$(start_figure preset_drift_mv)
  pullup=$(start_figure pullup_mv)
  pullup_drift=$(start_figure pullup_drift_mv)
  awk -v c="$cap" -v p="$preset_v" -v t="$tau" -v d="$drift" -v u="$pullup" -v e="$pullup_drift" -v vdd="$vdd" \
    'BEGIN { exit !(c > 4 && c < 14 && p > vdd - 0.1 && p <= vdd && t > 0 && d < 1 && u >= 0 && e < 0.2) }' \
    || { echo "error: the start run gave cap $cap pF, preset $preset_v V (moved $drift mV), tau $tau ns, pull-up $pullup mV (moved $pullup_drift mV)" >&2; exit 1; }
  {
    echo "# loop.tbl from start.sp (benches/model_start.sp) at $corner"
    echo "# cap_pf: admittance of the vctrl node at 1 MHz with vctrl at $vlock V and startb high, with the loop capacitor,"
    echo "# pump, start-up, line input, comparator buffer load and the 20 fF wire on it"
    echo "# preset_v: vctrl after 400 ns of preset from 0.4 V; preset_tau_ns: time to 63% of the way there"
    echo "# pullup_mv: rise from $vlock V when startb rises from 10 to 60 ps, read at 40 ns"
    echo "cap_pf $cap"
    echo "vdd_v $vdd"
    echo "preset_v $preset_v"
    echo "preset_tau_ns $tau"
    echo "pullup_mv $pullup"
  } > "$tables/loop.tbl"
}

write_line_table() {
  local rows=$1 bands=$2 half=$3
  {
    echo "# line.tbl from line_*.sp (benches/line.sp circuit, one transient a point, bands $bands) at $corner"
    echo "# delay_ns: ph0 to ph8 at vdd/2, rising edge $timed_edge after the line starts from its operating point; bands on a"
    echo "# $coarse_step V grid through vdd/2, the selected band on $(awk -v s=$fine_step 'BEGIN { print 2 * s }') V within $half V of its lock point"
    echo "# band vctrl_v delay_ns"
    sort -k1,1n -k2,2g "$rows"
  } > "$tables/line.tbl"
}

# the selected band's fine points: every other one goes into the table, the rest check it
fine_split() {
  local rows=$1 band=$2
  awk -v b="$band" '$1 == b { n++; if (n % 2) print > "/dev/stdout"; else print > "/dev/stderr" }' "$rows"
}

write_charge_table() {
  local mode=$1 file=$2
  shift 2
  local decks=() name
  for name in "$@"; do
    decks+=("$name.sp")
    [[ $name == *_lock ]] && decks+=("${name}_dense.sp")
  done
  for name in "$@"; do charge_rows "$name"; done | sort -k1,1g -k2,2g > "$work/$file.rows"
  awk '$1 == v && $2 == p { printf "error: %s holds phase %s ps twice at %s V\n", f, $2, $1 > "/dev/stderr"; exit 1 } { v = $1; p = $2 }' \
    f="$file" "$work/$file.rows" || exit 1
  {
    echo "# $file from ${decks[*]} (benches/pdcp.sp circuit) at $corner"
    echo "# phase_ps = t(ph0 edge n+1) - t(ph8 edge n); charge into vctrl per reference cycle, positive raises vctrl"
    echo "# lock row in $charge_dense_step ps steps within $charge_dense_span ps of zero phase, every other row in $charge_step ps steps"
    echo "# vctrl_v phase_ps charge_fc"
    cat "$work/$file.rows"
  } > "$tables/$file"
}

status=0

# fine points of the selected band: table rows and check rows
fine_points() {
  local band=$1 vlock=$2 half=$3
  awk -v b="$band" -v v="$vlock" -v h="$half" -v s=$fine_step -v vdd="$vdd" 'BEGIN {
    for (k = int(h / s + 1e-6); k >= -int(h / s + 1e-6); k--) { x = v + k * s; if (x <= vdd - 0.05 && x >= 0.3) printf "%d:%.4f ", b, x } }'
}
fine_tables() {
  local band=$1 least=$2
  line_rows line_fine > "$work/line_fine.rows"
  [ "$(wc -l < "$work/line_fine.rows")" -ge "$least" ] || { echo "error: band $band kept $(wc -l < "$work/line_fine.rows") fine points" >&2; exit 1; }
  fine_split "$work/line_fine.rows" "$band" > "$work/line_fine_table.rows" 2> "$work/line_fine_check.rows"
  {
    echo "# line_check.txt from line_fine.sp: points halfway between the fine rows of line.tbl"
    echo "# band vctrl_v delay_ns"
    cat "$work/line_fine_check.rows"
  } > "$tables/line_check.txt"
}

if [ $preset = yes ]; then
  # centred on the lock point rounded down to 0.1 mV, so that the printed lowest point
  # stays at or below 0.1 V under it, as the model checks
  centre=$(awk -v v="$preset_vlock" 'BEGIN { printf "%.4f", int(v * 1e4) / 1e4 }')
  line_deck line_fine 20p $(fine_points "$preset_band" "$centre" $preset_half_range)
  lock_charge_decks charge_on_lock 0 "$preset_vlock" $charge_span_lock
  start_deck "$preset_vlock"
  line_start_deck "$preset_band" "$preset_vlock"
  bias_deck "$preset_band" "$preset_vlock"
  # the loop bench presets its bypassed run from this curve's zero crossing
  lock_charge_decks charge_bypass_lock 1 "$preset_vlock" $charge_span_bypass_preset
  run_decks line_fine bias charge_on_lock charge_on_lock_dense start line_start charge_bypass_lock charge_bypass_lock_dense
  write_line_start "$preset_band" "$preset_vlock"
  write_bias_table "$preset_band" "$preset_vlock"

  fine_tables "$preset_band" 5
  write_line_table "$work/line_fine_table.rows" "$preset_band" $preset_half_range
  charge_check charge_on_lock $charge_span_lock
  charge_check charge_bypass_lock $charge_span_bypass_preset
  write_charge_table 0 charge_on.tbl charge_on_lock
  write_charge_table 1 charge_bypass.tbl charge_bypass_lock
  write_loop_table "$preset_vlock"
  exit 0
fi

# comparators and the detector's end rows
{
  deck_head "vctrl comparators"
  awk 'NR > 1' "$root/benches/model_comp.sp"
} > "$work/comp.sp"
charge_deck charge_on_low 0 $charge_low_v $charge_span_end
charge_deck charge_on_high 0 $charge_high_v $charge_span_end
charge_deck charge_bypass_low 1 $charge_low_v $charge_span_end
charge_deck charge_bypass_high 1 $charge_high_v $charge_span_end

# every band at the top of the grid and at vdd/2, in order of rising delay, because each
# run stops at a time set from the point before it
vtop=$(awk -v vdd="$vdd" 'BEGIN { printf "%.4f", vdd - 0.1 }')
vmid=$(awk -v vdd="$vdd" 'BEGIN { printf "%.4f", vdd / 2 }')
vgrid=$(grid_points 0 "$vtop" "$vmid" $coarse_step "$vmid" | awk '{ sub(/^0:/, "", $1); print $1 }')
end_points() {
  local band
  for band in "$@"; do echo "$band:$vgrid"; done
  for band in "$@"; do echo "$band:$vmid"; done
}
line_deck line_ends_a 100p $(end_points 0 1 2 3)
line_deck line_ends_b 100p $(end_points 4 5 6 7)
run_decks line_ends_a line_ends_b comp charge_on_low charge_on_high charge_bypass_low charge_bypass_high

comparator_rows "$work/comp.dat" "$vdd" > "$work/comp.rows"
{
  echo "# comparator.tbl from comp.sp (benches/model_comp.sp) at $corner"
  echo "# threshold_v: mean of the rising and falling crossings of vrep, 2.5 mV a 40 MHz clock; sense +1 reads 1 above it"
  echo "# rising minus falling (mV) and changes rising/falling: $(awk '{ printf "%s %s %s/%s  ", $1, $4, $5, $6 }' "$work/comp.rows")"
  echo "# name threshold_v sense"
  awk '{ print $1, $2, $3 }' "$work/comp.rows"
} > "$tables/comparator.tbl"
mid_threshold=$(awk '$1 == "mid" { print $2, $3 }' "$work/comp.rows")

# every point run so far, as "band vctrl_v delay_ns", the dropped ones too
line_points() {
  awk '$1 == "line_point" { print $2, $3, $4 }' "$work/$1.log"
}
line_points line_ends_a > "$work/line_points.all"
line_points line_ends_b >> "$work/line_points.all"

# bands that the model's band search and its table band can reach
# A band decides by its delay at vdd/2 until it is swept and then by its lock point. A lock
# point within search_margin of vdd/2 or of the mid threshold may go either way, so both
# branches are followed. A mid comparator of sense -1 keeps every trial bit.
search_margin=0.03
reachable_bands() {
  sort -k1,1n -k2,2g "$work/line_points.all" | awk -v vdd="$vdd" -v limit=$delay_limit_ns -v margin=$search_margin \
    -v threshold="${mid_threshold% *}" -v sense="${mid_threshold#* }" -v swept="$1" '
    BEGIN { split(swept, list, " "); for (k in list) done[list[k]] = 1; mid = vdd / 2 }
    $3 > 0 && $3 < limit { b = $1; n[b]++; v[b, n[b]] = $2; d[b, n[b]] = $3; if (($2 - mid) ^ 2 < 1e-10) dmid[b] = $3 }
    # 1 keeps the bit, -1 clears it, 0 goes either way
    function decide(b, low, high,   i, lock) {
      if (!(b in done)) return (b in dmid) && dmid[b] < 6.25 ? 1 : -1
      if (!n[b] || d[b, n[b]] > 6.25) return -1
      if (d[b, 1] < 6.25) return v[b, 1] < low ? 1 : 0
      for (i = 1; i < n[b]; i++)
        if (d[b, i] >= 6.25 && d[b, i + 1] <= 6.25) lock = v[b, i] + (v[b, i + 1] - v[b, i]) * (d[b, i] - 6.25) / (d[b, i] - d[b, i + 1])
      return lock < low ? 1 : lock > high ? -1 : 0
    }
    function visit(kept, bit,   band, way) {
      if (bit < 1) { reach[kept] = 1; return }
      band = kept + bit
      reach[band] = 1
      way = sense < 0 ? 1 : decide(band, (threshold < mid ? threshold : mid) - margin, (threshold > mid ? threshold : mid) + margin)
      if (way >= 0) visit(band, int(bit / 2))
      if (way <= 0) visit(kept, int(bit / 2))
    }
    END {
      visit(0, 4)
      # the table band: the highest band whose lock point lies below vdd/2
      for (b = 7; b >= 0; b--) { way = decide(b, mid - margin, mid + margin); if (way >= 0) reach[b] = 1; if (way > 0) break }
      if (b < 0) reach[0] = 1
      # a band with no point at vdd/2 is swept as well, or the model would find it short
      for (b = 0; b < 8; b++) if ((b in reach || !(b in dmid)) && !(b in done)) printf "%d ", b
    }'
}

# one band from the top of the grid down, skipping the points already run
# The model reads a band from the supply down to a few mV under its lock point, and the
# curve there rests on the next point below. The sweep therefore stops one point past the
# first point slower than a period, or two if that one is within past_margin_ns of it. A band
# already slower than a period at the top of the grid (band 6 and 7 at ss, -40 C, 1.71 V)
# holds no lock point, and two more points give it the three that the table needs.
past_margin_ns=0.2
line_sweep_deck() {
  local name=$1 band=$2 bit value known top
  {
    line_deck_start "line delay, band $band from the top of the grid"
    for bit in 0 1 2; do
      echo "alter vb$bit dc = $(awk -v v="$vdd" -v b=$(( (band >> bit) & 1 )) 'BEGIN { print v * b }')"
    done
    echo "let tstop = $(first_stop)"
    echo "let remaining = 99"
    top=yes
    for value in $(grid_points "$band" "$vtop" $coarse_low $coarse_step "$vmid" | sed "s/$band://g"); do
      known=$(awk -v b="$band" -v v="$value" '$1 == b && ($2 - v) ^ 2 < 1e-10 { print $3; exit }' "$work/line_points.all")
      echo "if remaining > 0"
      if [ -n "$known" ]; then
        echo "let dnow = $known"
      else
        timed_point "$band" "$value" 100p
      fi
      echo "let tstop = $(first_stop)"
      echo "if dnow > 0"
      echo "  let tstop = ${launch_ns}e-9 + 1.3e-9*dnow + 2e-9"
      echo "end"
      echo "if remaining < 99"
      echo "  let remaining = remaining - 1"
      echo "else"
      echo "  if dnow > 6.25 or dnow <= 0"
      echo "    let remaining = 1"
      if [ $top = yes ]; then
        echo "    let remaining = 2"
      else
        echo "    if dnow > 0 and dnow < $(awk -v m=$past_margin_ns 'BEGIN { print 6.25 + m }')"
        echo "      let remaining = 2"
        echo "    end"
      fi
      echo "  end"
      echo "end"
      echo "end"
      top=no
    done
    echo ".endc"
    echo ".end"
  } > "$work/$name.sp"
}

# sweep until the search reaches no new band
swept=""
while :; do
  sweep=$(reachable_bands "$swept")
  [ -n "$sweep" ] || break
  names=()
  for band in $sweep; do
    line_sweep_deck line_band_$band $band
    names+=(line_band_$band)
  done
  run_decks "${names[@]}"
  for name in "${names[@]}"; do line_points $name >> "$work/line_points.all"; done
  swept=$(echo $swept $sweep)
done
awk -v limit=$delay_limit_ns '$3 > 0 && $3 < limit { printf "%d %.4f %.5f\n", $1, $2, $3 }' "$work/line_points.all" | sort -k1,1n -k2,2g > "$work/line_coarse.rows"
for band in 0 1 2 3 4 5 6 7; do
  least=2
  [[ " $swept " == *" $band "* ]] && least=3
  awk -v b=$band -v least=$least '$1 == b { n++ } END { exit !(n >= least) }' "$work/line_coarse.rows" \
    || { echo "error: band $band kept fewer than $least coarse points" >&2; exit 1; }
done
echo "# line table: bands $swept swept from the top of the grid, the others at $vgrid and $vmid V only"

# selected band and its lock point, as the band search finds them
lock=$(awk -v vdd="$vdd" '
  function at(b, x,   i) { for (i = 1; i < n[b]; i++) if (x >= v[b, i] && x <= v[b, i + 1]) return d[b, i] + (d[b, i + 1] - d[b, i]) * (x - v[b, i]) / (v[b, i + 1] - v[b, i]); return -1 }
  { b = $1; n[b]++; v[b, n[b]] = $2; d[b, n[b]] = $3 }
  END {
    sel = 0
    for (b = 0; b < 8; b++) { dm = at(b, vdd / 2); if (dm > 0 && dm < 6.25) sel = b }
    for (i = 1; i < n[sel]; i++)
      if (d[sel, i] >= 6.25 && d[sel, i + 1] <= 6.25) { printf "%d %.5f\n", sel, v[sel, i] + (v[sel, i + 1] - v[sel, i]) * (d[sel, i] - 6.25) / (d[sel, i] - d[sel, i + 1]); exit }
    printf "%d -1\n", sel
  }' "$work/line_coarse.rows")
band=${lock% *}
vlock=${lock#* }
awk -v v="$vlock" 'BEGIN { exit !(v > 0) }' || { echo "error: band $band of the coarse line grid holds no 6.25 ns point" >&2; exit 1; }
echo "band_coarse = $band"
echo "vctrl_coarse_v = $vlock"

# the selected band near its lock point, detector curves there and the loop capacitor node;
# the detector curves are taken at the coarse grid's lock point, within about 20 mV of the fine one
line_deck line_fine 20p $(fine_points "$band" "$vlock" $fine_half_range)

# the other reachable bands where the search reads them: at the coarse lock point, where
# vctrl comes to rest, or at the mid threshold for a band that holds none, kept inside the
# band's points so that no point passes the delay limit
awk -v selected="$band" -v swept="$swept" -v mid="${mid_threshold% *}" -v h=$search_half_range '
  BEGIN { n = split(swept, list, " "); for (k = 1; k <= n; k++) if (list[k] != selected) want[list[k]] = 1 }
  ($1 in want) { b = $1; m[b]++; v[b, m[b]] = $2; d[b, m[b]] = $3 }
  END {
    for (b in want) {
      centre = mid
      if (centre < v[b, 1] + h) centre = v[b, 1] + h
      if (centre > v[b, m[b]] - h) centre = v[b, m[b]] - h
      for (i = 1; i < m[b]; i++)
        if (d[b, i] >= 6.25 && d[b, i + 1] <= 6.25) { centre = v[b, i] + (v[b, i + 1] - v[b, i]) * (d[b, i] - 6.25) / (d[b, i] - d[b, i + 1]); break }
      printf "%d %.4f\n", b, centre
    }
  }' "$work/line_coarse.rows" | sort -n > "$work/search_centres.txt"
search_decks=()
while read -r search_band centre; do
  line_deck line_search_$search_band 20p $(fine_points "$search_band" "$centre" $search_half_range)
  search_decks+=(line_search_$search_band)
done < "$work/search_centres.txt"
echo "# search bands: $(awk '{ printf "%s at %s V  ", $1, $2 }' "$work/search_centres.txt")"

lock_charge_decks charge_on_lock 0 "$vlock" $charge_span_lock
lock_charge_decks charge_bypass_lock 1 "$vlock" $charge_span_lock
start_deck "$vlock"
line_start_deck "$band" "$vlock"
bias_deck "$band" "$vlock"
retime_deck
run_decks line_fine "${search_decks[@]}" bias charge_on_lock charge_bypass_lock charge_on_lock_dense charge_bypass_lock_dense start line_start retime
write_line_start "$band" "$vlock"
write_retime_table || exit 1
write_bias_table "$band" "$vlock"
awk '$1 == "#" && $2 == "measured_share" { print "bias_measured_share =", $3 } $1 == "first_share" { print "bias_first_share =", $2 } $1 == "tau_ns" { print "bias_tau_ns =", $2; printf "bias_pole_mhz = %.2f\n", 1e3 / (2 * 3.14159265 * $2) }' "$tables/bias.tbl"

fine_tables "$band" 7
cp "$work/line_coarse.rows" "$work/line.rows"
# fine rows in place of the coarse ones around a centre
replace_rows() {
  local rows_band=$1 centre=$2 half=$3 rows=$4
  awk -v b="$rows_band" -v v="$centre" -v h="$half" '!($1 == b && $2 > v - h - 0.01 && $2 < v + h + 0.01)' "$work/line.rows" > "$work/line.rows.new"
  cat "$rows" >> "$work/line.rows.new"
  mv "$work/line.rows.new" "$work/line.rows"
}
replace_rows "$band" "$vlock" $fine_half_range "$work/line_fine_table.rows"
echo "# and from line_search_*.sp: points halfway between the rows that the search bands add around their centres" >> "$tables/line_check.txt"
# A band that lost a point keeps its coarse rows and gives no check point, so the model
# fails line_interp_search_ps if its search releases that band.
while read -r search_band centre; do
  line_rows line_search_$search_band > "$work/line_search_$search_band.rows"
  asked=$(fine_points "$search_band" "$centre" $search_half_range | wc -w)
  kept=$(wc -l < "$work/line_search_$search_band.rows")
  if [ "$kept" -ne "$asked" ]; then
    echo "# band $search_band kept $kept of $asked points around $centre V, and stays on the coarse grid"
    continue
  fi
  fine_split "$work/line_search_$search_band.rows" "$search_band" > "$work/line_search_table_$search_band.rows" 2>> "$tables/line_check.txt"
  replace_rows "$search_band" "$centre" $search_half_range "$work/line_search_table_$search_band.rows"
done < "$work/search_centres.txt"
{
  echo "# line.tbl from line_*.sp (benches/line.sp circuit, one transient a point) at $corner"
  echo "# delay_ns: ph0 to ph8 at vdd/2, rising edge $timed_edge after the line starts from its operating point; bands $swept on a"
  echo "# $coarse_step V grid from the top down past their lock points, the others at $vgrid and $vmid V only,"
  echo "# the selected band on $(awk -v s=$fine_step 'BEGIN { print 2 * s }') V within $fine_half_range V of its lock point, and the"
  echo "# other swept bands on the same grid within $search_half_range V of their lock points (or the mid threshold): $(awk '{ printf "%s at %s V ", $1, $2 }' "$work/search_centres.txt")"
  echo "# band vctrl_v delay_ns"
  sort -k1,1n -k2,2g "$work/line.rows"
} > "$tables/line.tbl"

for name in charge_on_lock charge_bypass_lock; do charge_check $name $charge_span_lock; done
for name in charge_on_low charge_on_high charge_bypass_low charge_bypass_high; do charge_check $name $charge_span_end; done
write_charge_table 0 charge_on.tbl charge_on_low charge_on_lock charge_on_high
write_charge_table 1 charge_bypass.tbl charge_bypass_low charge_bypass_lock charge_bypass_high
write_loop_table "$vlock"

# cpu of every ngspice run so far, read in this shell because a subshell has no children
times > "$work/times.txt"
echo "tables_cpu_s = $(awk 'NR == 2 { split($1, u, /[ms]/); split($2, s, /[ms]/); printf "%.0f", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' "$work/times.txt")"

[ -x "$model" ] || { echo "error: $model is missing, build it with make" >&2; exit 1; }
"$model" --tables "$tables" --corner "$corner" --check-line "$tables/line_check.txt" > "$work/model.txt" 2> "$work/model.err" \
  || { echo "error: loopmodel failed: $(cat "$work/model.err")" >&2; exit 1; }
cat "$work/model.txt"
for figure in line_interp_error_ps line_interp_search_ps; do
  awk -v name=$figure -v l=$interp_limit_ps '$1 == name { seen = 1; if (!($3 <= l)) exit 1 } END { exit !seen }' "$work/model.txt" \
    || { echo "error: the line table's $figure is over $interp_limit_ps ps or was not measured" >&2; status=1; }
done

# the model extends a band's curve past its points silently, so a search that ends
# outside the swept bands has read a band held at two points
for figure in band_model band_table; do
  awk -v name=$figure -v swept="$swept" '$1 == name && $2 == "=" { found = 1; n = split(swept, list, " "); for (k = 1; k <= n; k++) if (list[k] == $3) ok = 1 }
    END { exit !(found && ok) }' "$work/model.txt" \
    || { echo "error: the model's $figure is not one of the swept bands ($swept)" >&2; status=1; }
done
exit $status
