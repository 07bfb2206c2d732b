include = "signoff/delay_line.limits.toml"

[library]
cells = ["delay_line"]
schematic = "blocks/{cell}.sp"

[[cell]]
name = "delay_line"
layout = "build/layout/delay_line.gds"

[[bench]]
name = "line"
deck = "benches/line_alone.sp"
