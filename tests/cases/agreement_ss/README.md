# Model agreement at ss

These files are copies of the project's own run outputs: the loop bench at ss on commit 8d860a0. `line.tbl`, `line_start.tbl`, `charge_on.tbl` and `loop.tbl` are the tables that its preset run wrote, `preset.txt` holds the band and lock point that it preset, and `transistor_series.txt` is `loopmeas --series` of its all-transistor lock run (`loop_lock.raw`, x4 segment). That run wrote no `bias.tbl`, so the one here holds the ss figures of the bias_step bench on the extracted line (first share 0.69, pole 22.9 MHz).

The model reads `model_error_pct` 37.73 here, worst at pair 0 (216 ps against 157 ps), so this case misses the 20 % row and is kept as a listed miss. CI checks that the figure is made, and that the model with the reshaper-on charge times 1.5 fails the row, which pair 0 decides here too.
