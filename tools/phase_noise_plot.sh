#!/usr/bin/env bash
# Generator of doc/phase_noise_ss.png from a noise bench run at ss: the folder given, else
# the last 'signoff sim signoff/edge_comb.toml noise --corner ss'. A second argument names
# the run in the plot in place of its folder.
set -euo pipefail
command -v gnuplot > /dev/null || { echo "error: gnuplot is not installed (apt-get install gnuplot-nox)" >&2; exit 1; }
run=${1:-build/signoff/edge_comb.sim.noise/spec/noise/ss}
label=${2:-noise bench run in $run}
table=$run/phase_noise.txt
figures=$run/rj.txt
[ -s "$table" ] && [ -s "$figures" ] || { echo "error: no noise bench run in $run (phase_noise.txt, rj.txt)" >&2; exit 1; }

rj=$(awk '$1 == "rj_ps" && $2 == "=" { print $3 }' "$figures")
tap=$(awk '$1 == "worst_tap" && $2 == "=" { print $3 }' "$figures")
[ -n "$rj" ] && [ -n "$tap" ] || { echo "error: $figures holds no rj_ps or worst_tap" >&2; exit 1; }
columns=$(awk '/^# f_hz/ { print NF - 1; exit }' "$table")
[ -n "$columns" ] && [ "$columns" -ge 2 ] || { echo "error: $table has no column header" >&2; exit 1; }
names=$(awk '/^# f_hz/ { for (k = 4; k <= NF; k++) printf "%s ", $k; exit }' "$table")

mkdir -p doc
# gnuplot stops with a segmentation fault when HOME is empty, so it then gets a scratch one
plot_home=${HOME:-}
[ -n "$plot_home" ] || plot_home=$(mktemp -d)
HOME=$plot_home gnuplot <<PLOT
set terminal pngcairo size 760,520 font ",10"
set output "doc/phase_noise_ss.png"
set title "Phase noise at 640 MHz by source, ss, tap $tap edge, rj $rj ps rms\nEstimate from impulse sensitivities and .noise on the schematic, not a transient jitter" noenhanced
set label 1 "$label" at screen 0.01, screen 0.02 font ",8" noenhanced
set bmargin 5
set xlabel "offset frequency (Hz)"
set ylabel "L(f) (dBc/Hz)"
set logscale x
set format x "10^{%T}"
set xrange [1e4:8e7]
set grid
set key outside right noenhanced
set linetype 8 linecolor rgb "#8b4513"
set linetype 9 linecolor rgb "#ff00ff"
names = "$names"
plot "$table" using 1:2 with lines linewidth 2.5 linecolor black title "total", \
  for [k = 1:words(names)] "$table" using 1:(column(k + 2)) with lines linewidth 1.5 title word(names, k)
PLOT
echo "wrote doc/phase_noise_ss.png from $run"
