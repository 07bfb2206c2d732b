#!/usr/bin/env bash
set -euo pipefail

root=$PWD
work=${SIGNOFF_DIR:?run under signoff}
meas=$root/build/meas/noisemeas
[ -x "$meas" ] || { echo "error: $meas is missing, build it with make meas" >&2; exit 1; }

corner=$SIGNOFF_CORNER
vdd=$SIGNOFF_VDD
vth=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
tref=6.25e-9
f0=640e6
band_hz=1e4:8e7

# kicks a node, bias points a node, and the kick size: the charge that would move a straight
# edge of the node's slope by this much
kicks=20
points=3
kick_shift=1e-12
# After the operating point the line's delay still moves by about 20 ps on the third source
# edge, and single stages drift by up to 2 ps until about the eighth. The plan times the third
# edge (each kick is placed from the stage input's own crossing), and the kicks start after an
# unkicked eighth.
plan_edge=2
settled_edge=7

clean_log() {
  ! grep -qiE '^(error|fatal)|simulation\(s\) aborted|timestep too small|no such vector|undefined' "$1"
}

run_deck() {
  local name=$1
  (cd "$work" && /usr/bin/time -f %U -o "$name.cpu" stdbuf -oL ngspice -b "$name.sp" > "$name.log" 2>&1) \
    || { echo "error: the $name run failed, see $work/$name.log" >&2; return 1; }
  clean_log "$work/$name.log" || { echo "error: ngspice reported an error in the $name run, see $work/$name.log" >&2; return 1; }
}

# the line is the project's schematic, as the row asks, and every other block comes
# from signoff's netlist
deck_head() {
  echo "* $1 at $corner"
  echo ".include \"$SIGNOFF_HEADER\""
  echo ".include \"$SIGNOFF_NETLIST\""
  echo ".include \"$root/blocks/delay_line.sp\""
}

circuit() {
  awk -v root="$root" -f "$root/benches/circuit.awk" "$1"
}

# lock point on the line bench's circuit, by the loop bench's short search
{
  deck_head "lock point, schematic line"
  circuit benches/line.sp
  cat benches/lock_point.control
} > "$work/lock.sp"
run_deck lock || exit 1

source "$root/benches/lock_point.sh"
read_lock_point "$work/lock.log" "$vdd" || exit 1
echo "lock_band = $band"
echo "lock_vctrl_v = $vlock"
echo "k_ns_per_v = $slope"

# the lag run's vctrl step, by default none
path_params() {
  echo ".param vlock=$vlock bit0=$(( band & 1 )) bit1=$(( (band >> 1) & 1 )) bit2=$(( (band >> 2) & 1 ))"
  echo ".param lag_step=${1:-0} lag_up=${2:-1e-6} lag_down=${3:-2e-6}"
}

# the two latest output edges: tap 8 (input stage and eight cells) and tap 7, each through
# its own tap buffer, pulse generator, the tree, the toggle and the output buffer. The
# toggle's t2 switches only on the rising output edge. Cell 4 is kicked and stands for
# every cell from 1 to the tap (its equal loads are checked below), and the other cells'
# nodes only time their neighbours, which keeps the kicks of one edge from adding up
# along the line. The input stage and the cells are grouped apart because the loop
# treats them differently.
representative=4
feedback_cells=8
line_nodes() {
  local last=$1 k group
  printf ' input:v(xline.xgate.a_59_75#) input:v(xline.refen) input:v(xline.xcell0.mid) input:v(xline.tap0)'
  for k in $(seq 1 "$last"); do
    group=-
    [ "$k" -eq $representative ] && group="line*$last"
    printf ' %s:v(xline.xcell%d.mid) %s:v(xline.tap%d)' "$group" "$k" "$group" "$k"
  done
}
tail_nodes() {
  local tap=$1
  printf ' combiner:v(xline.tb%d) combiner:v(cph%d) combiner:v(xcomb.pb%d) combiner:v(xcomb.m78) combiner:v(xcomb.m5678)' "$tap" "$tap" "$tap"
  printf ' combiner:v(xcomb.clk) combiner:v(xcomb.t2)? combiner:v(comb_out) output:v(xout.b1) output:v(xout.b2) output:v(xout.b3) output:v(clk_out)'
}
{
  echo "path tap8 8 v(ref)$(line_nodes 8)$(tail_nodes 8)"
  echo "path tap7 7 v(ref)$(line_nodes 7)$(tail_nodes 7)"
} > "$work/paths.txt"
held_extra=v\(xline.vbn\),v\(xline.vbp\),v\(xline.vbn_end\),v\(xline.vbp_end\)
signals=$(awk '{ print $4; for (k = 5; k <= NF; k++) { sub(/^[^:]*:/, "", $k); sub(/\?$/, "", $k); print $k } }' "$work/paths.txt" | sort -u | tr '\n' ' ')
signals="$signals $(echo "$held_extra" | tr ',' ' ')"

# unkicked run: the transitions of every path node after the third reference edge
pre_stop=$(awk -v t=$tref -v e=$plan_edge 'BEGIN { printf "%.4e", 0.2e-9 + (e + 1.4) * t }')
{
  deck_head "noise path, unkicked"
  path_params
  circuit benches/noise_path.sp
  echo ".control"
  echo "save $signals"
  echo "tran 5p $pre_stop 0 20p"
  echo "write pre.raw $signals"
  echo ".endc"
  echo ".end"
} > "$work/pre.sp"
run_deck pre || exit 1

"$meas" plan "$work/pre.raw" --paths "$work/paths.txt" --vth "$vth" --tref $tref --edge $plan_edge \
  --kicks $kicks --points $points --hold "$held_extra" --stages "$(seq -s, -f 'v(xline.tap%g)' 0 8)" > "$work/plan.txt" \
  || { echo "error: noisemeas could not plan the kicks from the unkicked run" >&2; exit 1; }
awk '$1 == "figure" { printf "%s = %s\n", $2, $3 }' "$work/plan.txt"

# snapshot decks: every path node and the line's bias held at their values at one instant
# of the unkicked run, and the noise current of each node's own source read through a
# transresistance. The bias is held by a noiseless source because its noise moves every
# stage together and is counted once, below. Sparse, because KLU breaks .noise.
held=$(awk '$1 == "hold" && $2 == 1 { print $3 }' "$work/plan.txt")
snapshot_deck() {
  local name=$1 part=$2 parts=$3
  {
    deck_head "noise snapshots, part $part of $parts"
    path_params
    circuit benches/noise_path.sp
    echo ".options sparse"
    echo "vnin nin 0 dc 0 ac 1"
    echo "rnin nin 0 1k"
    local index=0 signal
    for signal in $held; do
      index=$((index + 1))
      echo "vh$index ${signal:2:-1} 0 dc 0"
      echo "hp$index p$index 0 vh$index 1"
    done
    echo ".control"
    awk -v part=$part -v parts=$parts -v f_low=1e4 -v f_high=1e9 '
      $1 == "hold" && $2 == 1 { slot[$3] = ++slots }
      $1 == "event" { signal[$2] = $3; cross[$2] = $5 }
      $1 == "snapshot" { snap[$2] = $3; at[$2] = $4; count[$3]++; order[$2] = count[$3] }
      $1 == "hold" { value[$2, slot[$3]] = $4 }
      END {
        for (s = 1; s in snap; s++) {
          id = snap[s]
          if ((id - 1) % parts != part - 1) continue
          for (k = 1; k <= slots; k++) printf "alter vh%d dc = %s\n", k, value[s, k]
          probe = slot[signal[id]]
          printf "noise v(p%d) vnin dec 5 %g %g\n", probe, f_low, f_high
          # the plots are destroyed after each snapshot, as they slow every later command
          print "setplot noise1"
          print "let f = frequency"
          print "let s = onoise_spectrum"
          print "let k = 0"
          print "while k < length(f)"
          print "  let ff = f[k]"
          print "  let vv = s[k]"
          printf "  echo snap_noise %d $&ff $&vv\n", s
          print "  let k = k + 1"
          print "end"
          # node capacitance at the snapshot nearest the crossing, for the kick size
          if (order[s] == int((count[id] + 1) / 2)) {
            printf "alter @vh%d[acmag] = 1\n", probe
            print "ac lin 1 1e9 1e9"
            printf "let c = abs(imag(vh%d#branch))/(2*pi*1e9)\n", probe
            printf "echo snap_cap %d $&c\n", id
            printf "alter @vh%d[acmag] = 0\n", probe
          }
          print "destroy all"
        }
      }' "$work/plan.txt"
    echo ".endc"
    echo ".end"
  } > "$work/$name.sp"
}
snapshot_deck snap_a 1 2
snapshot_deck snap_b 2 2

# vctrl noise: the pump with both switches on, with its bias from iref and from an ideal
# source, and the idle pump with and without the comparators on vrep, then the line's bias
# noise and the loop capacitance
for name in pump bias; do
  {
    deck_head "vctrl noise, $name"
    path_params
    awk 'NR > 1' "benches/noise_$name.sp"
  } > "$work/$name.sp"
done

# detector-pump gain at the lock point on the pdcp circuit, and the time both switches are on
{
  deck_head "detector and pump gain"
  circuit benches/pdcp.sp
  echo ".control"
  echo "set vc = $vlock"
  cat benches/noise_gain.control
  echo ".endc"
  echo ".end"
} > "$work/gain.sp"

# lag run: the line's delay after a 10 mV vctrl step that ends as reference edge lag_edge
# starts, timed from ph0 to ph8 on the two edges before the one in flight and on the next
# nine, as the model bench reads it
lag_edge=10
lag_stop=$(awk -v t=$tref -v e=$lag_edge 'BEGIN { printf "%.4e", 0.2e-9 + (e + 9) * t + 3e-9 }')
{
  deck_head "noise path, vctrl step"
  path_params 10m "$(awk -v t=$tref -v e=$lag_edge 'BEGIN { printf "%.4e", 0.2e-9 + e * t }')"
  circuit benches/noise_path.sp
  echo ".control"
  echo "save v(ph0) v(ph8)"
  echo "tran 5p $lag_stop 0 20p"
  echo "echo vctrl_figure lag_step_edge $lag_edge"
  for edge in $(seq $((lag_edge - 3)) $((lag_edge + 8))); do
    [ "$edge" -eq $((lag_edge - 1)) ] && continue
    # a failed meas keeps the value before it, which the zero rejects
    echo "let lag_delay = 0"
    echo "meas tran lag_delay trig v(ph0) val=$vth rise=$((edge + 1)) targ v(ph8) val=$vth rise=$((edge + 1))"
    echo "echo vctrl_lag $edge \$&lag_delay"
  done
  echo ".endc"
  echo ".end"
} > "$work/lag.sp"

# two ngspice runs at a time: the snapshot halves, then the kicked run beside the short ones
status=0
run_deck snap_a & snap_a_job=$!
run_deck snap_b & snap_b_job=$!
wait $snap_a_job || status=1
wait $snap_b_job || status=1
[ $status -eq 0 ] || exit 1
cat "$work/snap_a.log" "$work/snap_b.log" > "$work/snapshots.log"

"$meas" kicks --plan "$work/plan.txt" --snapshots "$work/snapshots.log" --shift $kick_shift --kicks $kicks --settled $settled_edge --tref $tref \
  > "$work/kicks.txt" || { echo "error: noisemeas could not size the kicks" >&2; exit 1; }

# kicked run: one kick a node a source edge, even and odd nodes of each path on alternate
# edges, so every stage end is unkicked when its node is kicked
kick_stop=$(awk '$1 == "stop" { print $2 }' "$work/kicks.txt")
write_kick_deck() {
  {
    deck_head "noise path, kicked"
    path_params
    circuit benches/noise_path.sp
    awk '
      $1 == "event" { node[$2] = substr($3, 3, length($3) - 3) }
      $1 == "kick" { id = $2; start = $5; width = $6; peak = 2 * $7 / width
        line[id] = line[id] sprintf(" %.7e 0 %.7e %.6e %.7e 0", start, start + width / 2, peak, start + width) }
      END { for (id in line) printf "ik%d 0 %s pwl(0 0%s)\n", id, node[id], line[id] }' "$work/kicks.txt" "$work/plan.txt" \
      | sort -V
    echo ".control"
    echo "save $signals"
    echo "tran 5p $kick_stop 0 10p"
    echo "write kick.raw $signals"
    echo ".endc"
    echo ".end"
  } > "$work/kick.sp"
}
write_kick_deck

# a run that stops with a time step too small is tried once more with every kick 0.1 ps later
kick_run() {
  (cd "$work" && /usr/bin/time -f %U -o kick.cpu stdbuf -oL ngspice -b kick.sp > kick.log 2>&1) && clean_log "$work/kick.log" && return 0
  grep -qi 'timestep too small' "$work/kick.log" || { echo "error: the kick run failed, see $work/kick.log" >&2; return 1; }
  echo "note: the kick run stopped with a time step too small and runs again with every kick 0.1 ps later" >&2
  mv "$work/kick.log" "$work/kick_first.log"
  mv "$work/kick.cpu" "$work/kick_first.cpu"
  awk '$1 == "kick" { $5 = sprintf("%.7e", $5 + 0.1e-12) } { print }' "$work/kicks.txt" > "$work/kicks_late.txt"
  mv "$work/kicks_late.txt" "$work/kicks.txt"
  write_kick_deck
  run_deck kick
}

kick_run & kick_job=$!
{ run_deck pump && run_deck bias && run_deck gain && run_deck lag; } & short_job=$!
wait $short_job || status=1
wait $kick_job || status=1
[ $status -eq 0 ] || exit 1
echo "kick_retries = $([ -f "$work/kick_first.log" ] && echo 1 || echo 0)"

"$meas" isf "$work/kick.raw" --plan "$work/plan.txt" --kicks "$work/kicks.txt" --vth "$vth" --tref $tref > "$work/isf.txt" \
  || { echo "error: noisemeas could not read the kicked run" >&2; exit 1; }
grep -v '^#' "$work/isf.txt" | grep ' = '

# loop figures for the vctrl sources
g_fc_per_ps=$(log_figure "$work/gain.log" slope_fc_per_ps) || exit 1
t_on_ps=$(log_figure "$work/gain.log" t_on_ps) || exit 1
echo "g_fc_per_ps = $g_fc_per_ps"
echo "t_on_ps = $t_on_ps"
awk -v k="$slope" -v g="$g_fc_per_ps" -v t="$t_on_ps" -v n=$feedback_cells 'BEGIN {
  printf "vctrl_figure feedback_cells %d\n", n
  printf "vctrl_figure k_s_per_v %.6e\n", k * 1e-9
  printf "vctrl_figure g_c_per_s %.6e\n", (g < 0 ? -g : g) * 1e-3
  printf "vctrl_figure t_on_s %.6e\n", t * 1e-12 }' > "$work/loop_figures.log"
cat "$work/pump.log" "$work/bias.log" "$work/lag.log" "$work/loop_figures.log" > "$work/vctrl_all.log"

"$meas" combine --plan "$work/plan.txt" --isf "$work/isf.txt" --snapshots "$work/snapshots.log" --vctrl "$work/vctrl_all.log" \
  --tref $tref --f0 $f0 --band $band_hz --pn "$work/phase_noise.txt" > "$work/rj.txt" \
  || { echo "error: noisemeas could not combine the noise" >&2; exit 1; }
cat "$work/rj.txt"
awk '$1 == "vctrl_figure" { printf "%s = %s\n", $2, $3 }' "$work/pump.log" "$work/bias.log"
echo "kick_target_ps = $(awk -v v=$kick_shift 'BEGIN { print v * 1e12 }')"
echo "kicks_per_node = $kicks"
echo "note: rj_ps is the absolute jitter of the worse output edge against a noiseless reference edge, one sample a reference cycle, integrated from 10 kHz to 80 MHz with the loop's correction; it is an estimate from simulated impulse sensitivities and .noise device noise on the schematic, not a transient jitter"
