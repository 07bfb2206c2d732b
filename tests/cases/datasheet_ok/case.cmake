set(models datasheet_ok/edge_comb)
set(analog datasheet_ok/delay_line)

# worst of each corner, with its bench and source
set(expected
  "| `lock` | Lock from preset codes, every corner (transistor loop) | at most 1000 ns | 58 ns | 45.7 ns | 64.2 ns | loop | extracted line, other blocks schematic |"
  "| at most 40 ps | 18.5 ps | 22.2 ps | 15.3 ps | spacing | extracted line, other blocks schematic |"
  "| at most 40 ps (reported) | 0.17 ps | 51 ps, missed | 13.2 ps | loop | settling run: line fitted to the extracted line's tables, other blocks schematic |"
  "| at most 10 us |  | 6.13 us |  | model | model on tables from extracted-line benches |"
  "| `line_vctrl_drawn` | Vctrl at which the drawn line spans 6.25 ns (extracted line) | 0.4 to 1.4 V | 0.889 V | 0.916 V | 0.849 V | line | extracted line |"
  "| edge_comb | spec | `random_jitter` | fail | missing | the noise estimate is not built yet |"
  "| `band[2:0]` | input | 3 | delay line band (controller `band`) |"
  "| `clock_stop` | Extra or missing output pulses across a stop and restart (bench not built) | at most 0 pulses | missing | missing | missing | comb_stop | bench not built yet |"
  "covers 9730 um2 and carries 1371 fF")
