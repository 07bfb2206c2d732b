# loopmeas

`loopmeas` reads the first transient plot of an ngspice binary raw file and prints the closed-loop figures of the edge combiner: static phase error, lock time, tap placement, output jitter, period and duty at x4, edge counts at every ratio, and supply power. The code is a small library (`raw_file.h`, `edges.h`, `loop_figures.h`) and the command in `loopmeas.cpp`. It is built by CMake as `build/meas/loopmeas`.

## Raw files

The reader takes the file that ngspice writes with `write FILE v(a) ...` in batch mode (`filetype=binary`): ASCII header lines, the variable list and `Binary:`, then little-endian doubles, point by point, time first. Plots that are not transient analyses are skipped, so a file with an operating point or an AC plot ahead of the transient plot can be read. Signal names match without regard to case.

The reader refuses a file with an error message when it cannot open it, when the header ends before `Binary:` or lacks the counts or the variable list, when a count is not a number, when the data are shorter than points times variables times 8 bytes, when the transient plot is complex (`Flags: complex`) or written as ASCII, and when time runs backwards.

## Edges

An edge is a crossing of `--vth`, placed by linear interpolation between the two samples around it. With `--hysteresis`, an edge counts only once the signal has crossed the whole band from `vth - h/2` to `vth + h/2` (or back), and its time is the last crossing of `vth` before that, so ringing around the threshold gives one edge at an unchanged time. The default hysteresis is 0.

## Command line

```
loopmeas FILE.raw --vth 0.9 --ref v(ph0) --fb v(ph8) --out v(clk_out) \
   --taps v(cph1),v(cph2),...,v(cph8) --supply i(vip) --vdd 1.8 --tref 6.25e-9 \
   --segment 4:T0:T1 --segment 2:T1:T2 --segment 1:T2:T3 --segment 0.5:T3:T4 [--settle-cycles 20]
```

| Option | Meaning |
|---|---|
| `--vth V` | edge threshold, vdd/2 when only `--vdd` is given |
| `--hysteresis V` | width of the band that an edge must cross |
| `--ref NAME` | reference tap (ph0), which bounds every reference cycle |
| `--fb NAME` | feedback tap (ph8) |
| `--taps A,B,...` | combiner taps 1 to N in order |
| `--out NAME` | clock output |
| `--supply NAME` | supply source current, with `--vdd V` |
| `--flag NAME` | a logic flag brought out as a voltage, such as the controller's `lock` |
| `--settle` | with `--fb`, also the settling time `settle_ns` |
| `--ripple T0:T1` | with `--fb`, the controller's four-cycle pattern over the pairs whose reference edge lies from T0 to T1 seconds |
| `--tref S` | nominal reference period |
| `--segment R:T0:T1` | a run at ratio R (0.5, 1, 2 or 4) from T0 to T1 in seconds, given once for each segment. The first segment is the lock segment. |
| `--ratio-from T` | `ratio_errors` counts only the reference cycles that start at or after T seconds |
| `--settle-cycles N` | the x4 output figures use the last N whole reference cycles of the x4 segment instead of every whole cycle after the first two |
| `--averaged-pairs N` | the settled mean of e (`spe_signed_ps`, and the reference of `lock_ns` and `settle_ns`) is taken over the last N pairs of the lock segment instead of 20 |
| `--series` | prints the phase error series as `# pair INDEX REF_NS ERROR_PS` |
| `--list-edges NAME` | prints the edges of a signal as `# edge NAME rise SECONDS` and `# edge NAME fall SECONDS` |

A figure group runs when its signals are given. `--ref`, `--tref` and one `--segment` are needed by every group. Numbers are plain decimal or exponent notation, and SPICE suffixes are not read.

## Figures

A whole reference cycle runs from one rising edge of the reference to the next, both inside the segment. Each figure is printed as `name = number`, and stdout holds nothing else apart from `#` table lines.

| Figure | Unit | Definition |
|---|---|---|
| `spe_signed_ps` | ps | mean of e over the last 20 pairs of the lock segment (`--averaged-pairs`) |
| `spe_ps` | ps | magnitude of `spe_signed_ps`, taken after averaging |
| `lock_ns` | ns | time of the reference edge of the first pair from which every e stays within 10 ps of `spe_signed_ps`, 0 when every pair does; a loop that settles only inside the last 20 pairs is an error, since their mean is then no static phase error |
| `settle_ns` | ns | time of the feedback edge of the first pair from which every e stays within 10 % of the first pair's distance from `spe_signed_ps`; the same definition as the loop model's `model_settle_ns`. A first pair no farther from that mean than the farthest of the averaged pairs has no step to settle from, and a series still outside the band within the averaged pairs has not settled. Both are errors |
| `ripple_ps` | ps | peak-to-peak over the four positions of the mean of e at each position, on the pairs of the `--ripple` window cut to whole patterns of four from the first, after the least-squares line over the pair index is taken out; at least three whole patterns, and a missing pair between them is an error |
| `ripple_pairs` | count | pairs that `ripple_ps` used |
| `flag_rise_ns` | ns | first rising edge of the flag |
| `flag_falls` | count | falling edges of the flag after its first rise |
| `tapK_ps` | ps | tap K rising edge less the reference edge, for the last whole cycle of the lock segment |
| `tap_spacing_err_ps` | ps | worst deviation from tref/N of the spacing between neighbouring taps, including tap N against tap 1 of the next reference edge |
| `pp_jitter_ps` | ps | the larger of (longest less shortest period) for rising and for falling output edges |
| `period_rK_ps`, `period_fK_ps` | ps | mean period starting at the output edge in position K of a reference cycle (position 1 is the first edge after the reference edge), rising and falling |
| `duty_pct` | % | high time over the period from rising to rising edge, for the cycle farthest from 50 % (a tie goes to the lower value) |
| `ratio_errors` | count | over every segment, sum over its whole reference cycles after the first of the difference between the output edges (rising and falling) in the cycle and 2R. A segment that starts where the one before it stops also counts its first cycle, and the cycle that holds its start against the nearer of the two segments' counts |
| `power_mw` | mW | mean of minus the supply current, times vdd, over the whole reference cycles of the x4 segment |

The phase error is e = t(ph0) - t(ph8), where each ph8 rising edge in the lock segment is paired with the nearest ph0 rising edge. In lock, ph8 edge n lands next to ph0 edge n+1, so e is the error that the PFD sees, and a feedback edge that arrives late gives a negative error. The tap edge for each tap is the one nearest its nominal place (reference edge plus K tref/N), so a buffer offset can never move a tap into the next cycle. The output figures need exactly R rising and R falling edges in every whole cycle that they use.

The output, period and duty figures use the segment with ratio 4. ngspice gives a source's current as positive when it flows into the positive node, so a supply that delivers power shows a negative current. A mean that is negative after the sign change is reported as an error.

## Exit status

| Status | Meaning |
|---|---|
| 0 | every requested figure was printed |
| 1 | a figure group could not be made, for example no edges or too few pairs, a lock that never settles, or a supply of the wrong sign. Its figures are left out and the reason is written to stderr. |
| 2 | a bad command line, or a raw file that is missing, garbled or truncated, or lacks a named signal. Nothing is printed. |

A figure that cannot be made is never printed as zero.

## Tests

`ctest --test-dir build` runs one test for each file in `tests/cases/*.case`. The test program `casecheck` turns the signals that a case describes into a binary raw file in the build folder, runs `loopmeas` on it and compares the figures, the exit status and the messages with the case. Raw files are never kept in the source tree.

| Keyword | Meaning |
|---|---|
| `span T0 T1` | time range of the raw file |
| `levels LOW HIGH`, `ramp T` | logic levels (0 and 1.8 V) and edge ramp (20 ps), centred on each edge time |
| `clock NAME period= count= [delay= width= shift= rshift= fshift= pshift=]` | a clock whose rising edge K lies at delay + K period. `shift` moves a whole cycle, `rshift` and `fshift` move only its rising or falling edge, and each takes a list `a,b,...` or `K:value` entries for cycle K. `pshift` is a list repeated over the cycles, and `width` a list of high times repeated the same way. |
| `toggles NAME T...`, `drop NAME T0 T1`, `invert NAME` | adds edges, removes the edges between T0 and T1, or starts the signal high |
| `pwl NAME T V ...` | a piecewise-linear signal |
| `flags`, `plotname`, `truncate N` | header fields, and bytes cut from the end of the file |
| `input FILE`, `input missing`, `ngspice DECK RAW` | uses a file as it is, a file that does not exist, or the raw file that an ngspice deck writes |
| `run ARGS...` | runs `loopmeas` on the file, and the lines below it belong to this run |
| `status N`, `expect NAME VALUE TOLERANCE`, `absent NAME`, `stderr TEXT`, `edges NAME rise\|fall TOLERANCE T...` | expected exit status (default 0), figure, missing figure, message, and edge table |

| Case | What it checks |
|---|---|
| `edges` | edge times on slow ramps of both kinds at an off-centre threshold, and a ringing edge with and without hysteresis, within 0.1 ps |
| `phase_positive`, `phase_negative` | ph8 30 ps before and after the next ph0 gives +30 and -30 ps signed, 30 ps magnitude and lock from the start |
| `phase_decay` | an error decaying from 230 ps to 30 ps locks at 38.5 ns |
| `phase_alternating` | errors of +20 and -40 ps give -10 ps signed and 10 ps magnitude, and no lock |
| `phase_unsettled` | a late jump in the last pair never settles, and 15 pairs are too few |
| `phase_late_settle` | an error that settles inside the 20 averaged pairs gives no lock time |
| `phase_settle`, `phase_averaged_pairs` | the settling time of a decaying error, and the same in 15 pairs, too few for 20 and timed against the mean of the last four |
| `phase_settle_flat` | a constant error, and one with 0.5 ps of scatter from the first pair on, have no step to settle from |
| `ripple`, `ripple_trend`, `ripple_missing` | a pattern of +1, -1, -1, +1 ps on a falling error gives 2 ps and two patterns are too few, a falling error alone gives 0, and a dropped feedback edge is refused |
| `taps`, `taps_swapped`, `taps_wrap`, `taps_order` | tap times and spacing error, two swapped taps, an error only in tap 8 to the next tap 1, and unequal errors in both orders |
| `output_clean`, `output_positions` | periods and duty of a clean output, and a late second edge in every cycle, which shows only in positions 1 and 2 |
| `output_duty` | 30 % duty, and 70 % with the edges swapped |
| `output_order` | worst duty and worst jitter with unequal values in both orders |
| `ratio_clean`, `ratio_missing` | four ratios with no error, and one missing edge counted once |
| `ratio_straddle`, `ratio_straddle_new` | an edge dropped in the cycle that holds a select edge counts 1, and that cycle holding the new ratio's count counts 0 |
| `ratio_from` | a missing edge before `--ratio-from` is left out, and counted without it |
| `power` | 1 mA at 1.8 V gives 1.8 mW, the wrong sign fails, and a ramp is averaged over the whole cycles only |
| `missing_file`, `garbled_points`, `no_binary`, `truncated`, `complex`, `bad_arguments`, `no_edges` | inputs that must fail, each with its message |
| `ngspice_rc` | a raw file written by ngspice with three plots, its pulse edges and supply power |

## noisemeas

`noisemeas` (`noisemeas.cpp`, built as `build/meas/noisemeas`) is the arithmetic of the noise bench: it plans the charge kicks from an unkicked run, turns the kicked run's stage delays into impulse sensitivities, and combines them with the `.noise` spectra and the loop's transfer into the random jitter estimate. `noisemeas.md` gives its commands, formulas and test cases.
