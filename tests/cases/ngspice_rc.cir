pulse into an rc, with operating point, ac and transient plots in one raw file
vdd vdd 0 1.8
r2 vdd 0 10k
v1 a 0 pulse(0 1.8 1n 100p 100p 4n 10n) ac 1
r1 a b 1k
c1 b 0 1p
.control
set filetype=binary
set appendwrite
op
write ngspice_rc.raw
ac dec 2 1e6 1e9
write ngspice_rc.raw
tran 10p 30n
write ngspice_rc.raw v(a) v(b) i(vdd)
.endc
.end
