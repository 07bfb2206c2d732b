* line_alone: delay of the drawn delay line against vctrl in every band, with no other block

.include "$ROOT/benches/line_circuit.inc"

* floor current into the line's own diode; 10 ua is the reference's unit current, and
* the drawn line's configuration has no other block to take it from
ifloor vdd ifloor 10u

.include "$ROOT/benches/line.control"

.end
