# Loop model

The loop model steps the delay-locked loop one reference cycle at a time around the Verilated controller `edge_comb_ctrl`. Every analog block enters through a table that the `model` bench measures on transistors at the corner, so the model holds no circuit constants of its own. The core is the library `loop_model` (`loop_model.h`, `loop_figures.h`), which the `loopmodel` program and the Verilator logic testbench link. CMake builds both from `model/` and from the RTL in `rtl/` (the cache variable `EDGE_COMB_RTL_DIR` points elsewhere), as `build/model/loopmodel`.

## Tables

The model reads eight plain-text tables from one folder, and `loopmodel` needs every one of them (five for a preset run, below). Lines that start with `#` are comments, and every other line holds whitespace-separated numbers in the units of the column names.

| File | Columns | Content |
|---|---|---|
| `line.tbl` | `band vctrl_v delay_ns` | delay from the ph0 to the ph8 rising edge of a settled line, sorted by band and then by rising `vctrl` |
| `line_start.tbl` | `edge offset_ns` | the time added to the delay of each of the first edges after an idle start, counted from 1 with no gap. Later edges take the table's delay |
| `charge_on.tbl` | `vctrl_v phase_ps charge_fc` | charge per reference cycle into the loop capacitor, reshaper on, one row of lines for each `vctrl` with rising phase |
| `charge_bypass.tbl` | `vctrl_v phase_ps charge_fc` | the same with the reshaper bypassed |
| `comparator.tbl` | `name threshold_v sense` | rows `low`, `mid` and `high`. Sense +1 means the output reads 1 above the threshold |
| `loop.tbl` | `key value` | `cap_pf`, `vdd_v`, `preset_v`, `preset_tau_ns` and `pullup_mv` |
| `bias.tbl` | `key value` | `first_share` (0 to 1.5) and `tau_ns` (positive), the lag of the line's bias lines |
| `retime.tbl` | `key value` | `select_delay_ns`, `window_open_ns`, `window_close_ns`, `clock_ns` and `launch_ns`, the select latches and the controller's select launch, below (none negative) |

The phase error is e = t(ph0 edge n+1) - t(ph8 edge n), so a positive error means a short line, and positive charge raises `vctrl`. The library reads `line_start.tbl` only where it exists, and a set without it stands for a line that starts settled. `loopmodel` refuses such a set. The `model` bench measures `retime.tbl` on the combiner alone (`benches/model_retime.sp`): the retime pulse that holds the select latches transparent, timed from the ph8 rising edge at vdd/2, the delay from ph8 to the latch output for a select set up before the pulse, the delay from the reference to each `clk_div4` edge, and the delay from `clk_div4` to `sel` at the combiner through a kit flop and the controller's output buffer. The flop stands in for the controller's own, and the routed clock tree is not included. `clock_ns` is the `clk_div4` delay less the delay from the reference to ph0 on the settled edge of the line start run, taken modulo the period, because the model's reference edge is the ph0 edge. The logic bench's tables hold no window (`window_open_ns` and `window_close_ns` both 0), so that bench sees the selects of the controller alone. The bench prints the time from the select edge to the nearer end of the window (`select_window_margin_ps`, negative inside it), and the same for a launch on the falling edge of `clk_div4` through an inverter and the same flop (`select_window_margin_fall_ps`).

A table is refused, with the file and line in the message, when it cannot be opened, when a number does not parse as a whole, when a line has the wrong number of columns, when rows are out of order or split, when a key or comparator is missing, unknown or repeated, when a value lies outside its range, when the window of `retime.tbl` closes before it opens or its select delay ends before the window opens, and when a band or a `vctrl` row has a single point. `loopmodel` also refuses a line table in which a band is missing or does not reach from `vdd`/2 up to `vdd` - 0.2 V (a slow band may end where the line drops pulses), a preset band that does not cover the preset run, and a charge row that does not span -200 to 200 ps.

## Loop

The reference rises at `first_edge_ns` and every `period_ns` after that (`LoopOptions`, whose defaults give the 160 MHz reference). An edge admitted into the line appears at ph0 with the reference edge, and tap k rises k D / 8 later, where D is the line delay of the band in use at the `vctrl` of the moment the edge enters. D is read at the `vctrl` that the line's bias lines have reached, below. D is interpolated in `vctrl` by a cubic Hermite curve whose node slopes are the chords between the neighbouring points, and extended with the end slope of the band outside its grid. Straight segments 50 mV apart miss the bend of the curve near the floor current by up to 11 ps. The `model` bench checks the curve against delays measured between the table's points (`--check-line`, below). Every tap stays high for half a period.

The bias lines follow `vctrl` through a pole, which the model holds as a lag e in volts. At the launch of edge n at time t(n), with `vctrl` v(n), e(n) = e(n-1) exp(-(t(n) - t(n-1)) / `tau_ns`) + `first_share` (v(n) - v(n-1)), and the delay is read at v(n) - e(n). A step of `vctrl` just before a launch therefore leaves `first_share` of itself missing on that edge, and that share times r^(k-1) on edge k, with r = exp(-T / `tau_ns`). The first edge after a release starts with e at 0, because an idle line's bias lines sit at `vctrl`. The first edges' start offsets are added on top.

The detector pairs edges by count. When ph0 of edge n+1 arrives, the error of pair n sets the charge Q(e, `vctrl`), which is bilinear in the table of the mode that the controller's `bypass` selects. Outside the outer `vctrl` rows the nearest row is used. Beyond the phase range of a row the charge follows the end slope, because the pump then integrates its current over a pulse as long as the error, and the error is limited to one period. `vctrl` steps by Q / C and is held between 0 and `vdd`. Edge n+1 is launched with the new `vctrl`, so the loop gain per cycle is the charge slope times the line slope over C.

While `startb` is low, the detector is reset, no edge enters the line and `vctrl` relaxes toward `preset_v` with `preset_tau_ns`. After `startb` rises, the first falling reference edge sets the line enable, and the next rising edge (edge n) is the first to enter. The falling edge of its ph0 pulse opens the detector's reference input, so the first pair compares ph8 of edge n with ph0 of edge n+1.

The lock sampler takes code[3:0] = ph7, ph5, ph3, ph1 at every ph0 rising edge. The comparators read `vctrl` against the table's threshold with the table's sense on every falling edge of the controller clock, and hold their last result while `comp_en` is low. A comparator swapped on transistors therefore shows up as sense -1 and misleads the band search.

The controller clock rises on every fourth reference edge plus `clock_offset_ns` and falls two reference edges later. `loopmodel` takes the offset from `clock_ns` of `retime.tbl`, and a library caller sets it in `LoopOptions`. The controller's outputs are read after both clock edges, so a select launched on either edge is timed from that edge. At each rising edge the controller sees the latched comparator outputs and the code as they stand, and its own synchronisers add their two cycles.

A change of the controller's `sel` reaches the combiner `launch_ns` after the clock edge that made it. The select latches are transparent from `window_open_ns` to `window_close_ns` after every ph8 rising edge. A select that has reached the combiner when the window opens is taken on that edge and reaches the taps `select_delay_ns` after ph8. One that arrives after the window has closed is taken on the next ph8 edge. One that arrives while the latches are transparent passes through them and reaches the taps `select_delay_ns` - `window_open_ns` after its arrival, and the cycle is flagged, because on transistors such a select can be caught half-way or reach a tap while its pulse is running. Tap 8 is always enabled, and every enabled tap toggles the output. Output edges are counted per launched edge over its taps 1 to 8. A select change that is still on its way when a ph1 edge rises is flagged as late.

## Library

| Call | Use |
|---|---|
| `read_tables(folder, preset_only)` | reads the tables, or only `line.tbl`, `charge_on.tbl`, `loop.tbl` and `bias.tbl` (with `line_start.tbl` where it exists) |
| `Loop(tables, options)` | a loop at time 0 with `vctrl` at 0 and every controller flop at 0 |
| `set_reset(asserted)` | drives `rst_n` low or high at once |
| `preset_start(band, vctrl, release_ns)` | the loop bench's preset, below; must be the first call |
| `step()` | one reference cycle, returns its `Cycle` record |
| `run(cycles)`, `run_until(done, max_cycles)` | several cycles |
| `write(address, data)`, `read(address)` | the controller's register port. A write steps the loop to the clock edge that takes it |
| `lock()`, `cal_fail()`, `startb()`, `band()`, `sel()`, `bypass()`, `comp_en()` | controller outputs. `sel()` holds tap k in bit k |
| `vctrl()`, `code()`, `time_ns()`, `clock_ns()`, `last()` | loop state |
| `set_line_scale`, `set_charge_scale`, `stick_pump`, `jump_reference`, `force_comparators`, `force_code`, `set_vctrl` | disturbances for the logic testbench; `force_code(code, n)` hands the controller that code for its next n clock edges, and `clock_code()` is the code it read last |
| `on_clock(observer)`, `on_step(observer)` | called after every controller clock edge and every cycle |
| `loop_bandwidth`, `closed_loop`, `closed_loop_gain`, `steepest_gain` | the bandwidth below, and its parts |
| `table_band`, `cold_start`, `ratio_run`, `ratio_changes` | the table's band, the cold start with the band of every release, and the ratio changes, below |
| `preset_run`, `settling`, `read_pair_series`, `agreement` | the preset run, its settling, and its comparison with a transistor series |
| `controller()` | the Verilated model itself |

`Cycle` holds the cycle's reference edge, the pair compared in it (ph8 time and error), the edge launched in it (the lagged `vctrl` that its delay was read at, and the delay), the output edges of each launched edge whose tap 8 fired in it (usually one), the late-select flag, the flag of a select that arrived inside the latches' window, and `vctrl` and the code at its end. `stick_pump(q, n)` replaces the detector's charge by q fC in each of the next n reference cycles. `jump_reference(ps)` delays the reference edge that ends the next cycle, and that edge alone, which also moves a controller clock edge that falls on it. `force_comparators(low, mid, high)` takes 0 or 1 for each comparator, and -1 returns it to the table.

### Preset start

`preset_start` loads the controller's flops before the first evaluation, the way the loop bench's wrapper does: manual band, x4, reshaper on, the sequencer acquiring with `startb` high, the lock counter `preset_lock_shortfall` clean codes short of the lock count (the wrapper's `LOCK_SHORT`), and the synchronisers holding an in-window reading and code 1100. The lock sampler starts at 1100, and the comparator latches at their reading of the starting `vctrl`. `startb` counts as released at `release_ns`, by default before the first reference edge, so the first falling reference edge sets the line enable and the second rising edge is the first to enter. The loaded signals are named by their RTL hierarchy (`edge_comb_ctrl.sequencer.state` and so on), and a name that the RTL no longer has stops the run with an error rather than a silent miss.

## loopmodel

```
loopmodel --tables DIR [--corner NAME] [--preset-band B --preset-vctrl V [--preset-only]]
          [--preset-us T] [--compare FILE] [--phases N] [--check-line FILE]
```

| Option | Meaning |
|---|---|
| `--tables DIR` | folder of the tables |
| `--corner NAME` | corner name, used in messages only |
| `--preset-band B`, `--preset-vctrl V` | add the preset run in band B from V plus `pullup_mv` |
| `--preset-only` | the preset run alone, which needs band B in `line.tbl`, and `charge_on.tbl`, `loop.tbl`, `bias.tbl` and `line_start.tbl` |
| `--preset-us T` | length of the preset run, 2 us by default |
| `--compare FILE` | with the preset run, the transistor lock run's `# pair INDEX REF_NS ERROR_PS` lines from `loopmeas --series`; prints the agreement figures and the model's series as `# model_pair INDEX PH8_NS ERROR_PS` lines |
| `--phases N` | controller clock phases over a reference period for the sweep of the ratio changes (`ratio_glitch_phases`), at least 8, 16 by default |
| `--check-line FILE` | line delays measured between the table's points, as `band vctrl_v delay_ns` lines with `#` comments, each inside its band's grid in `line.tbl`; prints `line_interp_error_ps` and, with the cold start, `line_interp_search_ps` |

Figures are printed as `name = number`, with `#` lines that give the bandwidth's K, C, zero and steepest gain, and the band of every release in the cold start. The exit status is 1 when a table is missing, garbled or too short, or when a figure cannot be made (its lines are then left out), and 2 for a bad command line.

| Figure | Unit | Definition |
|---|---|---|
| `bandwidth_on_mhz`, `bandwidth_bypass_mhz` | MHz | closed-loop -3 dB frequency at the steepest gain near the detector's zero, below |
| `bandwidth_mhz` | MHz | the higher of the two |
| `peaking_on_db`, `peaking_bypass_db` | dB | largest closed-loop gain below half the reference |
| `peaking_db` | dB | the higher of the two |
| `beta_on`, `beta_bypass` | | loop gain per reference cycle at the steepest gain |
| `band_table` | | highest band whose lock point in `line.tbl` lies below `vdd`/2 |
| `lock_reached` | flag | 1 when the cold start locked within 60 us |
| `lock_us` | us | from the release of reset to the controller clock edge that raises `lock`; when lock never rises, the run length (60 us) with a `#` line saying so, so the figure is a lower bound that fails the row |
| `band_model` | | band in use when the cold start ends |
| `cal_fail` | flag | the controller's `cal_fail` when the cold start ends |
| `ratio_glitches` | edges | output edges missing or extra over every ratio change, at the controller clock of `retime.tbl` |
| `ratio_changes` | | ratio changes run |
| `ratio_late_selects`, `ratio_aperture_selects` | cycles | cycles of those changes flagged late, and flagged for a select that arrived inside the window |
| `ratio_glitch_phases` | | of `ratio_phases` controller clock phases spread over a reference period, those whose changes give any glitch |
| `model_settle_ns` | ns | preset run, settling time as defined below |
| `model_first_error_ps` | ps | preset run, error of the first compared pair |
| `transistor_first_error_ps` | ps | with `--compare`, pair 0 of the transistor series |
| `model_error_pct` | % | with `--compare`, the worst difference between the two series over pairs 0 to 9, over the transistors' pair 0 |
| `model_error_pair` | | the pair of that worst difference |
| `line_interp_error_ps` | ps | with `--check-line`, the worst difference between a check point and the interpolated table |
| `line_interp_search_ps` | ps | with `--check-line` and the cold start, the same over the check points where the search reads each band that it released, below |

Bandwidth. The loop is taken as a sampled small-signal loop at the lock point of `band_table` in `line.tbl`, with K = -dD/d`vctrl` there and C = `cap_pf`. In each mode the detector's zero is the crossing of the charge curve at that `vctrl` nearest 0 ps, and a curve with no crossing is an error. The gain G is the steepest -dQ/dphase over phases within 40 ps of the zero, read as a 5 ps chord (two steps of the tables' fine grid, which single steps would fill with simulator noise) centred on phases up to 40 ps either side and slid in 0.25 ps steps. With beta = K G / C, a = `first_share` and r = exp(-T / `tau_ns`), the open loop is A(z) = beta L(z) z^-1 / (1 - z^-1) with L(z) = ((1 - a) + (a - r) z^-1) / (1 - r z^-1), and H = A / (1 + A). The bandwidth is the lowest frequency at which |H| falls below 1/sqrt(2), and the peaking is the largest |H| up to half the reference. An unstable loop, or one whose |H| stays above 1/sqrt(2) up to half the reference, is an error. The figure reads the reshaper's shoulder where a lock point moved by the detector's offset sits there, and not the flat centre of its curve.

Cold start. Reset is held for 8 reference cycles, then released, and the loop runs until `lock` or `cal_fail` rises, or 60 us pass.

Search check. Each trial of the band search reads `vc_mid` where `vctrl` comes to rest at the band's lock point, or as it passes the mid threshold on its way down. For every band that the cold start released, trials and final band alike, the check takes the lock point in `line.tbl`, or the mid threshold of `comparator.tbl` when the band holds none (kept inside the band's grid), and the two table points around it (on a table point, the neighbours on either side). At least one check point of that band must lie between them, or the figure is an error that names the band. `line_interp_search_ps` is the worst difference from the interpolated table over those check points.

The `model` bench times its check points as it times the selected band's fine points, on the settled edge. In the selected band they lie halfway between the fine rows. Every other band that the search can reach on the coarse grid gets five points 25 mV apart around its coarse lock point (or the mid threshold), of which the first, third and fifth replace the coarse rows there and the other two are check points, because the coarse points' own timing noise is several times the limit. The bench fails when either figure is above 5 ps or missing.

Ratio changes. The loop makes its own cold start with the controller clock of `retime.tbl` and then writes CTRL through the 12 ordered pairs of the four ratios in one sequence (x4, x0.5, x1, x2, x4, x1, x4, x2, x0.5, x2, x1, x0.5, x4). Each write keeps the other CTRL bits and clears `recal`. For 12 cycles after a write, a launched edge may give the old or the new count, and for the 12 cycles that follow only the new count. Each edge away from the nearer allowed count is a glitch, and a cycle with a late select or a select inside the window counts at least one. The same changes then run at each of N controller clock offsets spread evenly over one reference period, which shows how much of the period the window and a late select take (`ratio_glitch_phases`). A phase that does not lock still runs its changes and is reported in a `#` line.

Settling. The preset run starts in band B from V plus `pullup_mv` and lasts `--preset-us`. The settled error e_s is the mean over its last 20 pairs, and e(0) is the first compared pair. The settling time is the ph8 edge time of the first pair from which |e(n) - e_s| stays within 10 % of |e(0) - e_s|. A run whose first pair lies no farther from e_s than the farthest of the last 20 has no step to settle from, and a run that is still outside the band within its last 20 pairs has not settled. Both are errors. Without `comparator.tbl` (`--preset-only`) the comparators read `vctrl` against 0 V, `vdd`/2 and `vdd`, which touches only the lock flag.

Agreement. Pair 0 on both sides is the first pair that the detector compares after the preset release: ph8 of the first edge that enters the line against ph0 of the next, which is the first ph8 edge of the lock run and its nearest ph0 edge in `loopmeas`. The transistor file must hold at least 10 pairs, numbered 0, 1, 2 and so on. A garbled `# pair` line is refused, and every other line is ignored. `model_error_pct` is 100 max |e_model(n) - e_transistor(n)| / |e_transistor(0)| over n = 0 to 9.

## Limits

Taps are spaced evenly, with no stage mismatch, and `vrep` equals `vctrl`. A select that arrives inside the latches' window is counted as a glitch whether or not the transistors would resolve it, and no metastable settling time is modelled. Charge reaches the loop capacitor at the reference edge of its pair, and the capacitor does not leak. The bias lag is a single pole measured with a small step, and the bias lines' own nonlinearity over a large step is not modelled.

## Tests

`ctest` runs the model on `tests/cases/model_tt` and on copies of it with a missing file, a garbled number, a short row, an unsorted line table, a narrow charge row, a missing band, a missing key, a preset `vctrl` outside its band, a `bias.tbl` that is missing, garbled, repeated, out of range or short of a key, and a `retime.tbl` that is missing or whose window closes before it opens. Every broken copy must exit 1 with the file named. The complete set must print `ratio_glitches` 0. Three copies change `retime.tbl` alone. With a select delay of 0.9 ns, past ph1 of the next edge, `ratio_glitches` and `ratio_late_selects` must be above 0 (`retime_slow`). With `sel` arriving 0.15 ns after ph8, inside a window from 0.1 to 0.35 ns, `ratio_glitches` and `ratio_aperture_selects` must be above 0 (`retime_aperture`), and with `sel` arriving at 0.5 ns, after that window, both must be 0 (`retime_clear`). A preset-only copy must print exactly the two preset figures.

`tests/cases/model_tt/line_check.txt` holds points halfway between the rows of its `line.tbl`, near every band's lock point and vdd/2, from the same line shape. On the complete set both interpolation figures must stay under 0.1 ps, and the search must release bands 4, 2, 3 and 3 (`line_check`). With one row of band 4, which the search only tries, 20 ps high beside its lock point, `line_interp_search_ps` must reach 5 ps (`line_check_trial_kink`), and with no check point in band 4 the figure must be refused with the band named (`line_check_uncovered`).

`model_test` checks the closed loop against the closed form of a loop without lag (beta 0.5 gives 18.40 MHz) and, with a lag, against the difference equations driven by a sine at the -3 dB and peak frequencies. It reads the bandwidth off hand-made charge tables with a flat centre and unequal shoulders (`tests/cases/model_shoulders*.tbl`), in both orders, and checks the shares that a `vctrl` step leaves on the first three edges.

`tests/cases/agreement_tt` and `agreement_ss` hold the tables and transistor series of the loop bench's lock runs at tt and ss. The model must make the agreement figures on both, and must fail the 20 % row with the reshaper-on charge times 1.5. `loopmodel --compare` must refuse a garbled, short, misnumbered or missing series. Both cases miss the row on their own tables (29.49 % at tt and 37.73 % at ss, worst at pair 0, with the bias_step bench's lag in place of a measured `bias.tbl`), which their folders record.
