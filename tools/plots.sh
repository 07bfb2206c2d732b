#!/usr/bin/env bash
# Generator of doc/tuning_tt.png and doc/lock_tt.png. It runs the line bench at tt, and reads
# the lock transient from a loop bench run at tt: the folder given, else the last 'make loop'.
set -euo pipefail
command -v gnuplot > /dev/null || { echo "error: gnuplot is not installed (apt-get install gnuplot-nox)" >&2; exit 1; }
out=build/plots
mkdir -p "$out"

# tuning curves
signoff sim signoff/edge_comb.toml line --corner tt > "$out/line.txt"
log=build/signoff/edge_comb.sim.line/spec/line/tt/run.log
awk '$1 == "band" && $3 == "vctrl" && $5 == "delay_ns" && $6 > 0 { print $2, $4, $6 }' "$log" | sort -k1,1n -k2,2g > "$out/tuning.dat"
[ -s "$out/tuning.dat" ] || { echo "error: no tuning points in $log" >&2; exit 1; }
gnuplot <<PLOT
set terminal pngcairo size 640,420 font ",10"
set output "doc/tuning_tt.png"
set title "Delay line tuning, every band, tt (line bench, schematic)"
set xlabel "vctrl (V)"
set ylabel "ph0 to ph8 delay (ns)"
set grid
set key outside right
set arrow from graph 0, first 6.25 to graph 1, first 6.25 nohead dashtype 2
plot for [band=0:7] "$out/tuning.dat" using (\$1 == band ? \$2 : 1/0):3 with linespoints pointsize 0.5 title sprintf("band %d", band)
PLOT

# lock transient
run=${1:-build/signoff/edge_comb.sim.loop/spec/loop/tt}
[ -f "$run/loop_settle.raw" ] && [ -f "$run/meas_settle.txt" ] || { echo "error: no loop run at tt in $run (make loop)" >&2; exit 1; }
cat > "$out/vctrl.sp" <<DECK
* vctrl from the settling run of the loop bench
.control
load $(realpath "$run")/loop_settle.raw
wrdata $PWD/$out/vctrl.dat v(xip.vctrl)
.endc
.end
DECK
# ngspice exits non-zero here because the deck holds no circuit, so the data file is checked instead
rm -f "$out/vctrl.dat"
ngspice -b "$out/vctrl.sp" > "$out/vctrl.log" 2>&1 || true
[ -s "$out/vctrl.dat" ] || { echo "error: no vctrl data, see $out/vctrl.log" >&2; exit 1; }
awk '$1 == "#" && $2 == "pair" { print $4, $5 }' "$run/meas_settle.txt" > "$out/phase.dat"
gnuplot <<PLOT
set terminal pngcairo size 640,480 font ",10"
set output "doc/lock_tt.png"
set multiplot layout 2,1 title "Lock from preset, reshaper on, tt (loop bench, schematic)"
set grid
set ylabel "vctrl (V)"
unset xlabel
plot "$out/vctrl.dat" every 20 using (\$1*1e9):2 with lines notitle
set ylabel "phase error (ps)"
set xlabel "time (ns)"
plot "$out/phase.dat" using 1:2 with linespoints pointsize 0.4 notitle
unset multiplot
PLOT
echo "wrote doc/tuning_tt.png and doc/lock_tt.png"
