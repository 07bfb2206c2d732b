include = "signoff/edge_comb.limits.toml"

[library]
cells = ["delay_line", "pfd"]
schematic = "blocks/{cell}.sp"

[[cell]]
name = "delay_line"
layout = "build/layout/delay_line.gds"

[[bench]]
name = "loop"
command = "bash benches/loop.sh"

[[bench]]
name = "spacing"
deck = "benches/spacing.sp"

[[bench]]
name = "model"
command = "bash benches/model.sh"

[[bench]]
name = "noise"
command = "bash benches/noise.sh"

[[bench]]
name = "logic"
command = "bash benches/logic.sh"
no_corners = "the logic bench runs the RTL"

[[bench]]
name = "startup"
deck = "benches/startup.sp"

[[spec]]
name = "startup_preset"
figure = "startup.preset_mv"
max = 10
unit = "mV"
about = "vctrl below the supply after the preset (start-up bench)"
