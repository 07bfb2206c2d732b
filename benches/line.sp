* line: delay of the delay line against vctrl in every band

.include "$ROOT/benches/line_circuit.inc"

* floor current from the reference, its other outputs into their receivers' diodes
xiref icp icomp ifloor vdd 0 iref
xicp icp icp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xicomp icomp icomp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.include "$ROOT/benches/line.control"

.end
