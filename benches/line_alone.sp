* line_alone: lock point of the drawn delay line in the band that the search selects, with no other block

.include "$ROOT/benches/line_circuit.inc"

* floor current into the line's own diode; 10 ua is the reference's unit current, and
* the drawn line's configuration has no other block to take it from
ifloor vdd ifloor 10u

* the row reads only vctrl_v, so the loop bench's short band search stands in for the sweep
* of every band. It keeps the sweep's band rule and its 0.1 v interpolation, and came within
* 4 mv of the sweep's lock point at tt, ss and ff, in the same band
.include "$ROOT/benches/lock_point.control"

.end
