#!/usr/bin/env bash
# usage: bash benches/fitted_line.sh TABLES BAND > fitted_line.sp
#
# delay_line_fitted has delay_line's ports and is fitted to the corner's line tables
# (line.tbl and line_check.txt of the selected band, line_start.tbl, bias.tbl). Its bias
# section is the schematic's transistors, so vctrl and ifloor carry their real loads, and
# its stages are ramps whose rate follows the tables, read through the bias lines' lag.
# It knows one band, so the run that uses it must hold the band.
set -euo pipefail

tables=${1:?tables folder}
band=${2:?band}
root=$(cd "$(dirname "$0")/.." && pwd)

# delay against vctrl, every timed point of the band in rising vctrl
points=$(awk -v b="$band" '$1 !~ /^#/ && $1 == b { print $2, $3 }' "$tables/line.tbl" "$tables/line_check.txt" | sort -g | awk '{ printf ", %s, %s", $1, $2 }')
[ "$(echo "$points" | tr ',' '\n' | grep -c .)" -ge 10 ] \
  || { echo "error: band $band has fewer than five points in $tables/line.tbl and line_check.txt" >&2; exit 1; }

# change of delay for the first edges after an idle start, held from each ph0 edge
starts=$(awk '$1 !~ /^#/ { printf ", %d, %s", $1, $2; last = $1 } END { if (last < 3) exit 1; printf ", %d, 0, 1000, 0", last + 1 }' "$tables/line_start.tbl") \
  || { echo "error: $tables/line_start.tbl holds too few edges" >&2; exit 1; }
first=$(awk '$1 == 1 { print $2 }' "$tables/line_start.tbl")

# lag of the bias lines behind vctrl
bias_value() {
  awk -v key="$1" '$1 == key { n++; value = $2 } END { if (n != 1 || !(value + 0 > 0)) exit 1; print value }' "$tables/bias.tbl" \
    || { echo "error: $tables/bias.tbl holds no positive $1" >&2; exit 1; }
}
share=$(bias_value first_share)
tau=$(bias_value tau_ns)
# A ramp integrates its rate over the edge's whole flight, so a lag that jumps by a times a
# step at the edge's launch and decays with tau leaves a * (tau/T) * (1 - exp(-T/tau)) of it
# on that edge. a is set so that this equals the table's first share, which refers to a step
# at ph0 of the first edge.
jump=$(awk -v f="$share" -v t="$tau" 'BEGIN { printf "%.4f", f / (t / 6.25 * (1 - exp(-6.25 / t))) }')

cat <<EOF
* delay_line fitted to the line tables, band $band
.subckt delay_line_fitted ref line_en vctrl band0 band1 band2 ifloor ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8
+ cph1 cph2 cph3 cph4 cph5 cph6 cph7 cph8 vdd vss

* bias section of the schematic, as the load on vctrl and ifloor
EOF
awk '/^\.subckt delay_line /, /^\* gated input stage/' "$root/blocks/delay_line.sp" | grep -i '^x'
cat <<EOF

* delay in ns at vctrl less the lag, and the start offset of the pulse that entered last
bfollow follow vss v = v(vctrl)
rlag follow lagged $(awk -v t="$tau" 'BEGIN { printf "%.4gk", t }')
clag lagged vss 1p
bdelay dl vss v = pwl(v(vctrl) - $jump*(v(vctrl) - v(lagged))$points)
bstart count vss i = -1e-12*max(ddt(v(ph0)), 0)/v(vdd)
ccount count vss 1p
rcount count vss 1g
boffset off vss v = pwl(v(count), 0, $first$starts)

* gated input stage: a fixed 200 ps and one stage
bgate refen vss v = v(vdd)*(0.5 + 0.5*tanh(40*(v(ref)/v(vdd) - 0.5)))*(0.5 + 0.5*tanh(40*(v(line_en)/v(vdd) - 0.5)))
EOF

# each stage ramps at a rate that takes it to half way in its share of the delay; the
# resistor gives the ramp node a path at dc and costs its rate about 0.02 %
stage() {
  local name=$1 input=$2 output=$3 seconds=$4
  echo "bs$name vss s$name i = 1e-12*0.5/($seconds)*((0.5 + 0.5*tanh(8*(v($input)/v(vdd) - 0.5)))*tanh(50*(1 - v(s$name))) - (0.5 - 0.5*tanh(8*(v($input)/v(vdd) - 0.5)))*tanh(50*v(s$name)))"
  echo "cs$name s$name vss 1p"
  echo "rs$name s$name vss 10meg"
  echo "bo$name $output vss v = v(vdd)*(0.5 + 0.5*tanh(40*(v(s$name) - 0.5)))"
}
stage 0 refen ph0 "0.2e-9 + 0.125e-9*v(dl)"
for k in 1 2 3 4 5 6 7 8; do
  stage $k ph$((k - 1)) ph$k "0.125e-9*(v(dl) + v(off)) - 2.05e-12"
done
echo
echo "* combiner taps follow the chain taps"
for k in 1 2 3 4 5 6 7 8; do
  echo "bc$k cph$k vss v = v(ph$k)"
done
echo ".ends"
