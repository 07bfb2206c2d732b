* lock_point_line: a behavioural line for the lock point search, with a known settled answer

* Delay in ns: 6.25 + 0.1 (band - 2.5) - 4 (vctrl - 0.9) once settled, so band 2 locks
* at 0.8875 V and band 3 at 0.9125 V with K = 4 ns/V. The first edges run short by
* exp(-t / 5 ns) ns, which puts band 3 below mid-supply on the second edge.
vsup vdd 0 1.8
vb0 band0 0 0
vb1 band1 0 0
vb2 band2 0 0
vvc vctrl 0 0.9
vph0 ph0 0 pulse(0 1.8 1.4n 60p 60p 3.065n 6.25n)
.param first=1.4n period=6.25n ramp=60p
.func band() {(v(band0) + 2*v(band1) + 4*v(band2))/1.8}
.func delay() {(6.25 + 0.1*(band() - 2.5) - 4*(v(vctrl) - 0.9) - 1.0*exp(-time/5n))*1n}
.func phase() {time - first - delay()}
.func inperiod() {phase() - period*floor(phase()/period)}
bph8 ph8 0 v = 1.8*u(phase())*(min(1, inperiod()/ramp) - min(1, max(0, (inperiod() - period/2)/ramp)))
.end
