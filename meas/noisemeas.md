# noisemeas

`noisemeas` does the arithmetic of the `noise` bench (`benches/noise.sh`): it times the path nodes of an unkicked run, sizes and schedules the charge kicks, turns the kicked run into impulse sensitivities, and integrates the `.noise` spectra through them into the random jitter of the output edge. It uses the raw file reader and the edge finder of `loopmeas` and is built by CMake as `build/meas/noisemeas`. Figures are printed as `name = number` and table lines start with `#`.

`rj_ps` is the absolute jitter of an output edge against a noiseless reference edge, one sample a reference cycle, integrated from 10 kHz to 80 MHz, for the worse of the two output edges. Period jitter and the integrated phase noise of the whole clock are smaller.

## Commands

| Command | Reads | Prints |
|---|---|---|
| `plan PRE.raw --paths FILE --vth V --tref S --edge N --kicks K --points P [--hold A,B] [--stages A,B,...]` | the unkicked run and the path list | the plan: every node crossing after source edge N, its window and slope, the stage that measures it, its bias snapshots and the voltages to hold there |
| `kicks --plan FILE --snapshots LOG --shift S --kicks K --settled E --tref S` | the plan and the node capacitances of the snapshot runs | the kick schedule |
| `isf KICK.raw --plan FILE --kicks FILE --vth V --tref S` | the kicked run | one sensitivity row a kick, the floor and the half-charge check |
| `combine --plan FILE --isf FILE --snapshots LOG --tref S --f0 HZ [--vctrl LOG] [--band LOW:HIGH] [--pn FILE]` | sensitivities, node spectra and the vctrl log | `rj_ps`, each path and each source, the loop's figures and the phase noise table |

Numbers are plain decimal or exponent notation. A word that starts with `#` starts a comment, so the kit's node names, which hold `#`, are read whole.

## Paths

A path file holds one line a path: `path NAME TAP SOURCE NODE ...`. SOURCE is the signal whose rising edge starts the path, and each NODE is `GROUP:SIGNAL` in the order the edge passes it. A node written `GROUP*W:SIGNAL` stands for W identical nodes, and `-:SIGNAL` only times its neighbours' stages and is neither kicked nor read for noise. A node whose signal ends in `?` belongs to the path only when it switches before the next node does, as the toggle's `t2` does on the rising output edge alone.

Two group names tell the loop where a node sits. `input` is the input stage ahead of ph0, whose error the detector sees at both of its inputs, and `line` is a cell of the loop between ph0 and the feedback tap. A `line` node on a path to tap t also stands for its share of the cells past the tap, which the loop still sees. Every other group lies outside the loop.

Each node of a path is measured over its stage, from the crossing of the node before it to the crossing of the node after it (the last node ends at its own crossing). Even and odd nodes of a path are kicked on alternate source edges, so both ends of a stage are unkicked when its node is kicked. The sensitivity is the change of that stage delay against the mean of the unkicked reference edges, divided by the kick's charge, and its time is taken from the crossing of the stage input on the same edge, because kicks upstream move it.

## Kicks

The window of a node runs from one transition time before it leaves 10 % of the supply from its starting rail (kicks there still move slow neighbours) to a quarter of that time after it comes within 10 % of the other rail, and ends no later than the stage end. The transition time is taken between those two points. K kicks are spread evenly over it, one a source edge. A kick is a triangle of charge `C * slope * S`, where C is the node capacitance from the snapshot nearest the crossing and slope is the node's slope at the crossing, so S is the shift that a straight edge would take. Its width is the kick spacing, at least 15 ps and at most 40 ps, and its corners lie on a 0.5 ps grid 0.35 ps off whole ps, because runs with corners a few fs from a breakpoint of the reference source (whose edges lie on whole ps), and one at ss with corners 0.25 ps off, stopped with a time step too small. The bench runs a kicked transient that stops so once more with every kick 0.1 ps later (`kick_retries`). The schedule is an unkicked reference edge at `--settled`, 2K kicked edges, two edges at half charge on the middle kick of each node, and a last reference edge.

`isf` prints `half_charge_ratio_min` and `_max`, the shift at half charge over the shift at full charge for every node whose full shift is more than 10 times its floor, and fails when no node qualifies. The floor of a stage is the largest difference of its delay on a reference edge from their mean.

## Noise

The snapshot runs echo `snap_noise SNAP F DENSITY` (A/sqrt(Hz)) and `snap_cap EVENT FARADS`. The density of a node is interpolated linearly in time between its snapshots and held beyond them. Its value at the highest frequency of the sweep is taken as white, and the rest as flicker. For white noise S (A^2/Hz, one-sided) the edge variance is (S/2) times the integral of the squared sensitivity, spread evenly over 0 to fref/2. For flicker, the edge time has the density (integral of sensitivity times sqrt(S(f))) squared. A node standing for W nodes counts W times.

The vctrl log holds `vctrl_figure NAME VALUE` and `vctrl_noise NAME F DENSITY` rows:

| Name | Meaning |
|---|---|
| `k_s_per_v`, `g_c_per_s`, `c_loop_f` | delay slope of the line (cells 1 to 8), detector-pump gain near zero phase, loop capacitance; beta = K G / C |
| `feedback_cells` | cells between the detector's two taps (8) |
| `lag_step_edge` | the first edge launched after the lag run's vctrl step |
| `t_on_s` | time both pump switches are on at zero phase |
| `c_source_f`, `c_sink_f` | capacitance of the pump's switched nodes |
| `bias_gain`, `bias_gain_end` | gain from vctrl to the line's bias lines (cells 1 to 8, and the input cell) |
| `pump_total`, `pump_ideal` | pump noise current into vctrl with both switches on, bias from iref and from an ideal source |
| `idle` | noise current into vctrl with the pump idle |
| `vrep_comp`, `vrep_bare` | noise voltage of vrep with and without the comparators |
| `vbn`, `vbn_end` | noise voltage of the two bias lines |
| `vbn_diff` | noise voltage of their difference |

It also holds `vctrl_lag EDGE SECONDS` rows, the line's delay from ph0 to ph8 on each edge of the lag run.

### Loop

After a vctrl step the line's delay misses a share a of the step on the first edge launched after it, and the rest decays by r = exp(-T/tau) each cycle. The share is read on that edge, r from the second and third, both against the mean of the two edges before the one in flight during the step and of edges 6 to 8 after it. The sampled loop then has the open-loop gain A(z) = beta L(z) z^-1 / (1 - z^-1), with L(z) = ((1 - a) + (a - r) z^-1) / (1 - r z^-1), and a step that is a or r out of 0 to 1, or a loop with a closed-loop pole on or outside the unit circle, gives no figure. The high-pass 1/(1 + A) is what is left of a delay error made in the cells, and B = A / (1 + A) is the loop's correction. With s = (t + 1)/8 for tap t (the correction moves the input cell with the cells), the edge of tap t takes (z = exp(j 2 pi f T)):

| Source | Transfer to the edge |
|---|---|
| a cell on the path | 1 - s B |
| a cell past the tap | -s B |
| an input-stage node | 1 - s B (1 - z), since the detector sees its error on one edge at ph8 and on the next at ph0 |
| charge into vctrl | s (K/C) B / beta |
| cells' bias (volts on vbn) | (t/8 - s B) K / bias_gain |
| input cell's bias (volts on vbn_end) | (1 - s B (1 - z)) K / (8 bias_gain_end) |
| a node outside the loop | 1 |

`highpass_peak` is the largest |1/(1 + A)| up to fref/2 and `highpass_peak_mhz` its frequency, and `lag_first_share` and `lag_tau_ns` are a and tau.

The pump's charge a cycle is its current over `t_on_s` (white: S t/fref, flicker: S t^2), the idle current's over a whole cycle, and vrep's through the switched nodes' capacitance as a sample a cycle. The reference's share is `pump_total` less `pump_ideal`, and the comparators' is `vrep_comp` less `vrep_bare`. Most of the two bias lines' noise comes from the floor devices that they share, so their cross-spectrum is taken as (S_vbn + S_vbn_end - S_vbn_diff)/2, real and no larger than the root of the product, and the two transfers are added with it. `rj_line_bias_open_loop_ps` gives the bias share without the loop (t/8 and 1 in place of the transfers) and is not counted in `rj_ps`. Power above fref/2 of a sampled source folds into the band evenly.

Every source is integrated over `--band` (default 10 kHz to fref/2), with the spectra's points and 20 points a decade, exact for a power law between points. `rj_ps` is the root sum of the sources of the worse path, and `worst_tap` names it. `--pn` writes the phase noise L(f) = 10 log10((2 pi f0)^2 S_t / 2) of each source of that path.

## Exit status

| Status | Meaning |
|---|---|
| 0 | every figure was printed |
| 1 | a figure could not be made: a node that does not switch, an edge that is missing from the kicked run, an unstable loop, or no node fit for the linearity check |
| 2 | a bad command line, or an input that is missing, garbled or incomplete (a plan without events, a node without sensitivity or spectrum, a vctrl log without a figure). Nothing is printed. |

## Tests

`ctest --test-dir build` runs `tests/cases/noise_check.sh` on each `tests/cases/noise_*.check`. A check file holds `run ARGS` lines with `status`, `expect NAME VALUE TOLERANCE`, `absent NAME` and `stderr TEXT` below them, and its paths are taken from `tests/cases/`.

| Case | What it checks |
|---|---|
| `noise_white` | 1e-22 A^2/Hz through 10 ps/fC for 1 ns gives 2.23593 ps from 10 kHz to 80 MHz |
| `noise_flicker` | 1e-22 + 1e-14/f A^2/Hz through the same gives 3.79559 ps |
| `noise_weight` | a node standing for four gives twice the jitter |
| `noise_worst_path` | two paths of unequal sensitivity, the worse one listed first and last |
| `noise_loop` | white pump noise through beta = 0.1, K/C = 1000 s/C and a lag of first-edge share 0.4 and half the rest a cycle gives 0.25290 ps (0.25779 ps without the lag), and a cell node through the high-pass 2.30664 ps |
| `noise_bias` | bias lines in phase, the input cell's at half the cells': 3.46748 ps in the loop (3.26890 ps if they were independent) and 3.35971 ps open loop |
| `noise_tap7` | both output edges with an input-stage node, a cell standing for 8 and for 7 cells, cell 8 reaching tap 7 through the loop, and a tail node of each edge |
| `noise_bad_input` | a missing file, a garbled number, a node with one sensitivity point, a missing snapshot or path, a vctrl log without its figures, its lag rows or its difference noise, a step that does not move the line, shares that do not decay, a loop that the lag makes unstable and a missing option, each with its message |

The known answers of `noise_loop`, `noise_bias` and `noise_tap7` come from `tests/cases/noise_reference.py`, which runs the same loop cycle by cycle instead of through its transfer functions.
