# Model agreement at tt

These files are copies of the project's own run outputs: the loop bench at tt on commit 8d860a0. `line.tbl`, `line_start.tbl`, `charge_on.tbl` and `loop.tbl` are the tables that its preset run wrote, `preset.txt` holds the band and lock point that it preset, and `transistor_series.txt` is `loopmeas --series` of its all-transistor lock run (`loop_lock.raw`, x4 segment). That run wrote no `bias.tbl`, so the one here holds the tt figures of the bias_step bench on the extracted line (first share 0.65, pole 23.8 MHz).

The model reads `model_error_pct` 29.49 here, worst at pair 0 (337 ps against 260 ps), so this case misses the 20 % row and is kept as a listed miss. CI checks that the figure is made, and that the model with the reshaper-on charge times 1.5 fails the row. That second check is decided by pair 0 as well, because no charge has reached the first pair.
