kind = "analog"
kit = "sky130"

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
name = "line_vctrl_drawn"
figure = "line.vctrl_v"
min = 0.4
max = 1.4
unit = "V"
about = "Vctrl at which the drawn line spans 6.25 ns (extracted line)"
