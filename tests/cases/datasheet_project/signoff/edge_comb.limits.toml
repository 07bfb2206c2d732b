kind = "models"
kit = "sky130"

[models]
no_liberty = "the loop has no Liberty views, and its rows are judged by benches"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.71
temp = 105
res = "high"
cap = "high"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.89
temp = -40
res = "low"
cap = "low"

[[spec]]
name = "lock"
figure = "loop.lock_ns"
max = 1000
unit = "ns"
about = "Lock from preset codes, every corner (transistor loop)"

[[spec]]
name = "spacing"
figure = "spacing.spacing_error_ps"
max = 40
unit = "ps"
samples = 3
corners = ["tt", "ss", "ff"]
about = "Worst adjacent phase spacing error under mismatch"

[[spec]]
name = "spe_bypass"
figure = "loop.spe_bypass_ps"
max = 40
stretch = true
unit = "ps"
about = "Static phase error, reshaper bypassed, reported only"

[[spec]]
name = "lock_time"
figure = "model.lock_us"
max = 10
unit = "us"
corners = ["ss"]
reason = "the row is stated at the slow corner"
about = "Lock from start-up, band search included (model)"

[[spec]]
name = "random_jitter"
figure = "noise.rj_ps"
max = 10
unit = "ps"
corners = ["ss"]
reason = "the row is stated at the slow corner"
about = "Random jitter, estimate (schematic)"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
unit = "checks"
corners = ["tt"]
reason = "the bench runs the RTL, which no corner bears on"
about = "Failed checks of the logic bench"

[[spec]]
name = "clock_stop"
figure = "comb_stop.glitches"
max = 0
unit = "pulses"
about = "Extra or missing output pulses across a stop and restart (bench not built)"
