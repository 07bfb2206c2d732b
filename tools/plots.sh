#!/usr/bin/env bash
# Generator of doc/tuning_tt.png and doc/lock_tt.png. It runs the line bench at tt on the
# extracted line, and reads the lock run from a loop bench run at tt: the folder given, else
# the last 'make loop'. Each plot names the commit of the tree that made it ("+changes" when
# the tree differed from that commit).
set -euo pipefail
command -v gnuplot > /dev/null || { echo "error: gnuplot is not installed (apt-get install gnuplot-nox)" >&2; exit 1; }
out=build/plots
mkdir -p "$out"
# gnuplot stops with a segmentation fault when HOME is empty, so it then gets a scratch one
plot_home=${HOME:-}
[ -n "$plot_home" ] || plot_home=$PWD/$out/home
mkdir -p "$plot_home"
plot() { HOME=$plot_home gnuplot; }
commit=$(git rev-parse --short HEAD)
git diff --quiet HEAD -- || commit="$commit+changes"

# tuning curves. signoff sim exits 1 while a row of the line bench is not met or not built
# yet (the feedback-6 rows), which the plot does not judge; it needs only the bench's points.
status=0
signoff sim signoff/edge_comb.toml line --corner tt > "$out/line.txt" || status=$?
[ $status -le 1 ] || { cat "$out/line.txt"; echo "error: signoff sim of the line bench exited with $status" >&2; exit 1; }
log=build/signoff/edge_comb.sim.line/spec/line/tt/run.log
awk '$1 == "band" && $3 == "vctrl" && $5 == "delay_ns" && $6 > 0 { print $2, $4, $6 }' "$log" | sort -k1,1n -k2,2g > "$out/tuning.dat"
[ -s "$out/tuning.dat" ] || { echo "error: no tuning points in $log" >&2; exit 1; }
plot <<PLOT
set terminal pngcairo size 640,420 font ",10"
set output "doc/tuning_tt.png"
set title "Delay line tuning, every band, tt (line bench, extracted line, $commit)"
set xlabel "vctrl (V)"
set ylabel "ph0 to ph8 delay (ns)"
set grid
set key outside right
set arrow from graph 0, first 6.25 to graph 1, first 6.25 nohead dashtype 2
plot for [band=0:7] "$out/tuning.dat" using (\$1 == band ? \$2 : 1/0):3 with linespoints pointsize 0.5 title sprintf("band %d", band)
PLOT

# lock run: vctrl, and the phase error of the transistors and of the model from the same preset
run=${1:-build/signoff/edge_comb.sim.loop/spec/loop/tt}
[ -f "$run/loop_lock.raw" ] && [ -f "$run/lock_compare.txt" ] || { echo "error: no loop run at tt in $run (make loop)" >&2; exit 1; }
run_commit=$commit
[ $# -ge 2 ] && run_commit=$2
cat > "$out/vctrl.sp" <<DECK
* vctrl from the lock run of the loop bench
.control
load $(realpath "$run")/loop_lock.raw
wrdata $PWD/$out/vctrl.dat v(xip.vctrl)
.endc
.end
DECK
# ngspice exits non-zero here because the deck holds no circuit, so the data file is checked instead
rm -f "$out/vctrl.dat"
ngspice -b "$out/vctrl.sp" > "$out/vctrl.log" 2>&1 || true
[ -s "$out/vctrl.dat" ] || { echo "error: no vctrl data, see $out/vctrl.log" >&2; exit 1; }
# lock_compare.txt: pair, transistor ph0 edge (ns), transistor error (ps), model ph8 edge (ns), model error (ps)
awk '$1 !~ /^#/ && NF == 5 { print $2, $3 }' "$run/lock_compare.txt" > "$out/phase.dat"
awk '$1 !~ /^#/ && NF == 5 && $4 != "-" { print $4, $5 }' "$run/lock_compare.txt" > "$out/model.dat"
[ -s "$out/phase.dat" ] && [ -s "$out/model.dat" ] || { echo "error: no pair series in $run/lock_compare.txt" >&2; exit 1; }
plot <<PLOT
set terminal pngcairo size 640,520 font ",10"
set output "doc/lock_tt.png"
set multiplot layout 2,1 title "Lock from preset, reshaper on, tt (loop bench lock run, extracted line, $run_commit)"
set grid
set ylabel "vctrl (V)"
unset xlabel
set xrange [0:*]
plot "$out/vctrl.dat" every 20 using (\$1*1e9):2 with lines notitle
set ylabel "phase error (ps)"
set xlabel "time (ns)"
set key top right
plot "$out/phase.dat" using 1:2 with linespoints pointsize 0.4 title "transistors", \
     "$out/model.dat" using 1:2 with linespoints pointsize 0.4 dashtype 2 title "model, same preset"
unset multiplot
PLOT
echo "wrote doc/tuning_tt.png and doc/lock_tt.png"
