* line_alone: lock point of the drawn delay line in the band that the search selects, with no other block

.include "$ROOT/benches/line_circuit.inc"

* floor current into the line's own diode; 10 ua is the reference's unit current, and
* the drawn line's configuration has no other block to take it from
ifloor vdd ifloor 10u

* the row reads only vctrl_v, so the loop bench's short band search stands in for the sweep
* of every band. It tries the band bits as the controller does, which gives the sweep's band
* while the bands are ordered, and both time the seventh edge and interpolate over 0.1 v.
* On the line bench's circuit and extracted netlist it came within 0.3 mv of the line
* bench's lock point at tt, ss and ff, in the same band (signoff sim of the line bench)
.include "$ROOT/benches/lock_point.control"

.end
