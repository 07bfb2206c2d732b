# Range, crossings and start-up in every band

Beyond the three signoff corners the loop must calibrate and hold lock at every point of the specification's ranges (tt, ss and ff, 1.71 to 1.89 V, -40 to 105 C), and each block must keep working where its process corner meets the other end of temperature, supply or passives. CI runs only the `range` bench. Everything else on this page comes from make targets outside CI, each run on a fresh clone of commit de7e527 with the extracted line, unless a section names another run. The tables below set the figures beside the limits and the plan's budgets.

| Corner | Process | Supply | Temperature | Resistors and capacitors | Why |
|---|---|---|---|---|---|
| `ss_cold` | ss | 1.71 V | -40 C | high | slow and cold, the slow end of the range |
| `ff_hot` | ff | 1.71 V | 105 C | low | fast and hot at low supply |
| `ss_cold_rclow` | ss | 1.71 V | -40 C | low | passives against transistors, at the supply and temperature of the ss crossing |
| `ff_hot_rchigh` | ff | 1.71 V | 105 C | high | passives against transistors, at the supply and temperature of the ff crossing |
| `ff_hot_high` | ff | 1.89 V | 105 C | low | the fast end of the range |

The corners are in `dev/crossings.toml`, a configuration of kind models that CI does not read.

| Target | What it runs |
|---|---|
| `make crossings` | `support`, `iref_start`, `startup`, `comb`, `line`, `pdcp` and `cp_match` at the five corners (`tools/crossings.sh`), and `support` at both temperature ends of tt, ss and ff |
| `make range` | the `range` bench's three points with 10 mismatch seeds each (`range_samples`), and the drift runs (`range_drift`) |
| `make bias-step` | the line's delay after a 10 mV `vctrl` step at tt, ss, ff and `ff_hot` |
| `make model-crossings` | the `model` bench at the five corners: the loop's bandwidth with the bias pole, and the cold start |
| `make startup-bands` | the start-up release in every band at tt, ss and ff |

## Range

The `range` bench moves signoff's header to each of its three points, measures the comparator thresholds there, finds the band with the loop bench's short search (the band rule read at the measured mid threshold, the last points timed on the seventh edge after the start with time steps of at most 10 ps) and prints the lock point's margin to both thresholds. In the CI run of commit 6b15582 it gave a least margin of 176.2 mV, at ss, -40 C and 1.71 V, where band 0 locks at 1.041 V, 176 mV under the high threshold. At ff and 105 C band 7 locks at 0.735 V (1.89 V) and 0.728 V (1.71 V), 264 and 300 mV above the low threshold. Before the lock points were timed on a settled edge (DR-28) the same bench read 186.6 mV (CI run of ed13feb): the second edge after an idle start ran short, so its lock points lay 9 to 18 mV low.

`make range` on a fresh clone of de7e527 gave the following with 10 mismatch seeds at each point (`range_samples`). The comparator thresholds are measured in the same sample, so their mismatch is counted too.

| Point | Band | Lock point, mean and sigma | Least low margin | Least high margin | Least margin |
|---|---|---|---|---|---|
| ff, 105 C, 1.89 V (10 samples) | 7 | 0.729 V, 20 mV | 221 mV | 584 mV | 221 mV |
| ff, 105 C, 1.71 V (10 samples) | 7 | 0.723 V, 20 mV | 258 mV | 460 mV | 258 mV |
| ss, -40 C, 1.71 V (10 samples) | 0 | 1.035 V, 31 mV | 555 mV | 126 mV | 126 mV |

The drift runs (`range_drift`) calibrate at one temperature end, that is, take the band that the search selects there, and then hold that band at the other end of temperature, at each process and supply end. In this run the search selected the same band at both ends of every process and supply, so the band held at the other end is that end's own row. Margins are to the thresholds measured at each end.

| Process, supply | Band | Lock point at -40 C | at 105 C | Drift | Low, high margin at -40 C | Low, high margin at 105 C |
|---|---|---|---|---|---|---|
| tt, 1.71 V | 1 | 0.851 V | 0.810 V | -41 mV | 426, 367 mV | 385, 409 mV |
| tt, 1.89 V | 3 | 0.927 V | 0.902 V | -25 mV | 458, 422 mV | 432, 446 mV |
| ss, 1.71 V | 0 | 1.041 V | 1.033 V | -8 mV | 616, 176 mV | 608, 184 mV |
| ss, 1.89 V | 0 | 0.977 V | 0.961 V | -16 mV | 508, 370 mV | 491, 388 mV |
| ff, 1.71 V | 7 | 0.808 V | 0.728 V | -80 mV | 382, 411 mV | 300, 491 mV |
| ff, 1.89 V | 7 | 0.785 V | 0.735 V | -50 mV | 317, 562 mV | 264, 614 mV |

The lock point moves by less than 0.1 V over the whole temperature range at every process and supply, against the 0.3 V that the drift budget allows with a 0.1 V band step, so the band chosen at either end holds lock at the other with at least 176 mV to the nearer threshold. Before the reference was changed, the same point at ff and 1.89 V moved from 0.823 V to 0.456 V and left the window (`doc/failures.md`). ff selects band 7 and ss band 0 at every point, so the ends of the band range, not the band step, set the margins there.

## Current reference over temperature

`iref` gives the floor and comparator currents from a Vgs/R source and the pump's bias `icp` from a bandgap-derived core of its own. `make crossings` runs the support bench at both temperature ends of each signoff corner, which gives the reference's outputs into diode loads like their receivers', the comparator thresholds and offset, the sampler code and the divider:

| Corner | Supply | `icp_ua` at -40 C, 105 C | `ifloor_ua` at -40 C, 105 C | `ifloor_ua` 105 C over -40 C | `vth_low_v`, `vth_high_v` at -40 C | `comp_offset_mv`, worse end |
|---|---|---|---|---|---|---|
| tt | 1.8 V | 9.89, 9.90 uA | 9.91, 9.64 uA | 0.972 | 0.446, 1.286 V | 7.8 mV |
| ss | 1.71 V | 8.74, 8.73 uA | 8.79, 8.47 uA | 0.963 | 0.426, 1.220 V | 6.6 mV |
| ff | 1.89 V | 11.54, 11.58 uA | 11.56, 11.44 uA | 0.990 | 0.466, 1.348 V | 9.4 mV |

`icp` moves by at most 0.4 % over the temperature range, and from 8.65 to 11.68 uA over the five crossings, 1.35 times, where `ifloor` spreads 1.62 times (7.64 to 12.42 uA), because the pump core leaves only the resistors' sheet spread.

The `iref_start` bench ramps the supply from 0 to vdd in 1 us and in 100 us from a dead start. At all five corners every output settled within 0.002 % of its operating point value, in 0.78 to 1.20 us after the 1 us ramp, and the start-up device's gate rests at 0.9 to 2.3 mV, so it is off in operation.

## Block benches at the crossings

The block benches at the crossings and the support bench at the temperature ends come from `make crossings` on a fresh clone of 27dad9b (2690 s of wall time, 2828 CPU-seconds).

### support

| Figure | Limit or budget | `ss_cold` | `ff_hot` | `ss_cold_rclow` | `ff_hot_rchigh` | `ff_hot_high` |
|---|---|---|---|---|---|---|
| `icp_ua` | 10 uA within 30 % | 8.74 | 11.58 | 11.66 | 8.65 | 11.58 |
| `ifloor_ua` | 10 uA within 30 % | 8.79 | 11.30 | 12.42 | 7.64 | 11.44 |
| `icomp_ua` | 10 uA within 30 % | 8.81 | 11.33 | 12.44 | 7.66 | 11.47 |
| `vth_low_v` | window edges inside 0.4 to 1.4 V | 0.4259 | 0.4302 | 0.4308 | 0.4281 | 0.4730 |
| `vth_mid_v` | vdd/2 | 0.8599 | 0.8609 | 0.8587 | 0.8633 | 0.9531 |
| `vth_high_v` | window edges inside 0.4 to 1.4 V | 1.2197 | 1.2180 | 1.2176 | 1.2227 | 1.3514 |
| `comp_offset_mv` | under 30 mV | 4.9 | 5.9 | 3.8 | 8.3 | 8.1 |
| `code_ok` | 1 | 1 | 1 | 1 | 1 | 1 |
| `div_mhz` | 40 | 40 | 40 | 40 | 40 | 40 |

The comparator bias pin now sits near 0.74 V at `ss_cold` (1.64 V before the bias diode was widened), so `icomp` matches the other outputs at every corner.

### startup

| Figure | Limit or budget | `ss_cold` | `ff_hot` | `ss_cold_rclow` | `ff_hot_rchigh` | `ff_hot_high` |
|---|---|---|---|---|---|---|
| `preset_mv` | at most 10 | 0.714 | 0.012 | 0.040 | 0.193 | 0.003 |
| `line_started` | 1 | 1 | 1 | 1 | 1 | 1 |
| `pairing_ok` | 1 | 1 | 1 | 1 | 1 | 1 |
| `truncated` | 0 | 0 | 0 | 0 | 0 | 0 |

### comb

| Figure | Limit or budget | `ss_cold` | `ff_hot` | `ss_cold_rclow` | `ff_hot_rchigh` | `ff_hot_high` |
|---|---|---|---|---|---|---|
| `pulse_min_ps` | 150 to 300 ps | 280.7 | 150.4 | 214.6 | 201.3 | 150.1 |
| `pulse_max_ps` | 150 to 300 ps | 281.0 | 150.6 | 214.9 | 201.5 | 150.2 |
| `path_skew_ps` | 10 ps | 2.98 | 2.25 | 2.80 | 2.31 | 2.08 |
| `rise_fall_skew_ps` | 8 ps | 5.08 | 3.50 | 7.01 | 2.88 | 3.97 |
| `buffer_skew_ps` | 8 ps | 3.16 | 2.17 | 2.57 | 2.15 | 3.14 |
| `total_skew_ps` |  | 1.92 | 5.68 | 4.44 | 5.03 | 7.11 |
| `duty_pct` | 47 to 53 % | 50.27 | 50.48 | 50.43 | 50.44 | 50.57 |
| `pp_jitter_ps` |  | 5.56 | 4.01 | 5.58 | 4.01 | 3.75 |
| `clk_to_out_ps` | under 400 ps | 214.2 | 157.8 | 221.9 | 155.2 | 131.3 |
| `power_mw` |  | 0.528 | 0.559 | 0.524 | 0.566 | 0.697 |

The shortest pulse is 150.1 ps at `ff_hot_high` and 150.4 ps at `ff_hot`, just above the plan's 150 ps. With the resistors high at ff the pulse is 201 ps, and with them low at ss 215 ps, both well inside the range.

### line

| Figure | Limit or budget | `ss_cold` | `ff_hot` | `ss_cold_rclow` | `ff_hot_rchigh` | `ff_hot_high` |
|---|---|---|---|---|---|---|
| `band_sel` |  | 0 | 7 | 2 | 0 | 7 |
| `vctrl_v` | 0.4 to 1.4 V (line_vctrl) | 1.041 | 0.727 | 0.820 | 0.781 | 0.735 |
| `overlap_pct` | at least 10 % (band_overlap) | 90.0 | 94.0 | 93.3 | 91.5 | 94.5 |
| `band_step_v` | at most 0.35 V | 0.129 | 0.066 | 0.067 | 0.125 | 0.063 |
| `k_ns_per_v` | 2.5 to 5.5 ns/V | 3.97 | 3.92 | 4.38 | 4.24 | 4.37 |
| `band0_full_ns` | under 6.25 ns at the slow corner | 4.80 | 3.87 | 4.12 | 4.29 | 3.45 |
| `dropped` |  | 3 | 0 | 0 | 0 | 0 |

`dropped` counts the points of the coarse grid where the line passes no pulse at 160 MHz (slow bands at low `vctrl`). `band_overlap` and `line_vctrl` hold at every corner. The lock points now come from a settled edge (DR-28), 9 to 25 mV above the earlier second-edge search at the same corners.

### pdcp

| Figure | Limit or budget | `ss_cold` | `ff_hot` | `ss_cold_rclow` | `ff_hot_rchigh` | `ff_hot_high` |
|---|---|---|---|---|---|---|
| `gain_ratio` | at least 1.5 (plan 1.5 to 2) | 4.63 | 2.81 | 3.01 | 2.99 | 2.64 |
| `overlap_ps` | 120 to 200 ps | 168.9 | 153.3 | 164.2 | 156.6 | 139.7 |
| `mask_ps` |  | 108.6 | 91.8 | 91.9 | 108.4 | 90.4 |
| `icp_ua` | 25 to 40 uA | 26.95 | 34.47 | 35.73 | 25.88 | 35.14 |
| `icp_up_ua` |  | 26.90 | 35.12 | 35.52 | 26.48 | 35.87 |
| `icp_dn_ua` |  | 26.99 | 33.83 | 35.95 | 25.29 | 34.42 |
| `offset_ps` | at most 40 ps | 4.48 | 5.22 | 3.21 | 5.40 | 6.59 |
| `offset_bypass_ps` | at most 10 ps (bypass_zero) | 11.36 | 2.82 | 12.37 | 4.75 | 4.77 |

The pump runs at 3.1 times `icp`, 25.9 to 35.7 uA at the crossings in these short bypassed runs, inside the plan's 25 to 40 uA. The bypassed detector's zero lies within 5 ps of zero at the signoff corners' temperatures and 11.4 and 12.4 ps from it at the two ss crossings at -40 C, just outside the 10 ps of `bypass_zero`, a row that is judged at tt, ss and ff. There the reshaper holds it to 4.5 and 3.2 ps.

### cp_match

The pump bench sweeps `vctrl` from 0.4 to 1.4 V at 1.71 V, so `ff_hot_high` repeats `ff_hot`. Every figure is inside its project row at every crossing.

| Figure | Limit | `ss_cold` | `ff_hot` | `ss_cold_rclow` | `ff_hot_rchigh` | `ff_hot_high` |
|---|---|---|---|---|---|---|
| `up_dn_mismatch_pct` | at most 10 % | 7.96 | 6.91 | 8.24 | 5.32 | 6.91 |
| `icp_min_ua` | at least 25 uA | 26.41 | 34.70 | 34.93 | 26.45 | 34.70 |
| `icp_max_ua` | at most 40 uA | 28.60 | 37.18 | 37.93 | 27.90 | 37.18 |
| `sat_margin_mv` | at least 0 mV | 134.9 | 32.2 | 105.5 | 67.5 | 32.2 |

## Loop bandwidth at the crossings

`make model-crossings` runs the `model` bench at the five corners: the line's tables, the charge curves with 2.5 ps steps within 50 ps of zero, the bias step at the lock point and the loop model on them. The bandwidth is the closed-loop -3 dB frequency of the sampled loop with the measured bias lag, at the steepest small-signal gain within 40 ps of the detector's zero, in the worse mode (`model/README.md`). The crossing columns come from `make model-crossings` on a fresh clone of 27dad9b (1632 s of wall time, 3754 CPU-seconds, beside other jobs), and the signoff corners from the CI run of 830d044. On a fresh clone of b878c5d, which adds the crossings' flop (1516 s, 4217 CPU-seconds) the same figures came again at four crossings, with `lock_us` 7.73, 6.13, 7.16 and 7.73 us and `select_window_margin_ps` 638.3, 699.2, 642.3 and 696.1 ps at `ss_cold`, `ff_hot`, `ss_cold_rclow` and `ff_hot_rchigh`, and the run stopped at `ff_hot_high`, where the select latch passes the select 3 ps before the retime pulse reaches vdd/2 and the bench's check of its retime figures refused that (`doc/failures.md`). The model's table reader refuses the same order. Neither is mended yet (`retime_crossing` in `signoff/pending`).

| Figure | Limit | tt | ss | ff | `ss_cold` | `ff_hot` | `ss_cold_rclow` | `ff_hot_rchigh` | `ff_hot_high` |
|---|---|---|---|---|---|---|---|---|---|
| `bandwidth_mhz` | at most 16 MHz | 7.79 | 3.84 | 13.93 | 9.99 | 11.34 | 20.78, missed | 3.29 | 12.83 |
| `bandwidth_bypass_mhz` | | 0.75 | 0.28 | 1.18 | 0.63 | 0.72 | 1.27 | 0.44 | 0.75 |
| `peaking_db` | | 0 | 0 | 0 | 0 | 0.007 | 1.196 | 0 | 0.161 |
| `beta_on` | | 0.192 | 0.114 | 0.300 | 0.240 | 0.244 | 0.448 | 0.099 | 0.271 |
| steepest gain, reshaper on (fC/ps) at phase (ps) | | 0.420 at 34.9 | 0.442 at 37.6 | 0.483 at 20.2 | 0.633 at 20.0 | 0.517 at 32.6 | 0.824 at 20.0 | 0.244 at 43.8 | 0.517 at 32.6 |
| detector zero, reshaper on (ps) | | 0.2 | -1.4 | 3.9 | -3.5 | 4.8 | 1.7 | 3.8 | 6.8 |
| band, lock point (V) | | 2, 0.853 | 0, 1.031 | 7, 0.784 | 0, 1.039 | 7, 0.726 | 2, 0.818 | 0, 0.780 | 7, 0.734 |
| K (ns/V), C (pF) | | 4.24, 9.25 | 2.68, 10.36 | 5.10, 8.20 | 3.93, 10.36 | 3.86, 8.20 | 4.46, 8.21 | 4.18, 10.35 | 4.30, 8.20 |
| bias pole (MHz), first share | | 23.9, 0.85 | 22.5, 0.89 | 29.8, 0.79 | 33.0, 0.77 | 21.7, 0.92 | 28.1, 0.76 | 19.4, 0.94 | 21.7, 0.91 |
| `lock_us` | at most 10 us at ss | 7.55 | 7.73 | 5.73 | 7.73 | 6.10 | 7.13 | 7.73 | 6.25 |

Only `ss_cold_rclow` misses the row. There the reshaper's boosted region ends in a cliff 20 ps from zero, whose 5 ps chord reads 0.824 fC/ps, ten times the bypassed slope, while the pump runs near the top of its window (37.9 uA) and the loop capacitor 11 % under its typical value. With the passives high (`ss_cold`) the same cliff gives 9.99 MHz. The mend is a boost whose edge is no steeper than its centre. It is not built, and `signoff/pending` lists it (`bandwidth_crossing`).

## Bias settling

The `bias_step` bench finds the line's lock point with the line bench's earlier search, timed on the second edge after an idle start, so at tt it steps band 3 at 0.900 V, where the loop locks in band 2 at 0.854 V; the model bench's own bias step at the loop's lock point gives the lag that the model and the fitted line use (`bias_first_share` and `bias_tau_ns` in the table above). The bench starts the line from idle, steps `vctrl` by +10 mV as a 0.6 ns ramp (the pump's slew into the loop capacitor) at reference edge 12 and back at edge 22, and times the delay of every edge. "Left" is the share of the delay change still to come on the first three edges launched after the step, and the pole comes from the decay of the later edges. The up and down steps settle alike within 0.2 ps.

| Corner | Band, lock point | Delay change for 10 mV | Left on edges 1, 2, 3 | Pole | `vbn`, `vbp` -3 dB when idle | First four edges after idle |
|---|---|---|---|---|---|---|
| tt | 3, 0.900 V | -41.2 ps | 0.65, 0.23, 0.09 | 23.8 MHz | 26.7, 20.1 MHz | -226, -84, -30, -11 ps |
| ss | 0, 1.016 V | -27.3 ps | 0.69, 0.29, 0.12 | 22.9 MHz | 22.0, 16.8 MHz | -144, -66, -28, -12 ps |
| ff | 7, 0.764 V | -51.6 ps | 0.60, 0.19, 0.06 | 29.4 MHz | 31.9, 23.8 MHz | -275, -84, -26, -8 ps |
| ff_hot | 7, 0.707 V | -39.0 ps | 0.75, 0.33, 0.14 | 21.6 MHz | 21.4, 16.7 MHz | -224, -102, -42, -18 ps |

`make bias-step` on the fresh clone of de7e527 gave these figures again to the digits shown. The bias lines set a pole at 21 to 30 MHz, within a factor of three of the 16 MHz bandwidth limit; the model and the fitted line now carry it (DR-26), and the bandwidth row reads the loop with it. The first edges after an idle start run short for the same reason: the cells' first switching lifts the mean of `vbn` by 12 to 19 mV over the first cycle, which decays with the same time constant, and with the bias lines held at their running means the first edge came within 8 ps of the settled delay. A MIM capacitor on the bias lines would lower the pole, so none was added (`doc/failures.md`).

## Start-up release in every band

The results at tt, ss and ff come from `make startup-bands` on a fresh clone of 27dad9b, on the extracted line with the 31 uA pump and the five-plate loop capacitor (2628 s of wall time, 1983 CPU-seconds, beside other jobs). The runs at `ss_cold` and `ff_hot` used the blocks of commit 08887cf, with the schematic line, the earlier beta-multiplier reference and the 30 uA pump, and were not run again.

The `startup_bands` bench (`benches/startup_bands.sp`) closes the loop around the start-up block: the delay line, `startup`, `pfd`, `reshaper` (on), `cp`, `loop_cap` and `iref`, with the top level's tap loads and wire loads. No `.ic` is needed, because the preset PMOS holds `vctrl` at the supply in the operating point. For each band 0 to 7, set with `alter` on the band sources, `startb` rises at 25 ns, late in a low half of the reference as in the `startup` bench, and the run lasts 120 ns (about 14 detector comparisons). A band whose first edge takes longer than a period is run again for 320 ns, so that `vctrl` can settle, and so is a band whose first edge is shorter than a period but whose `vctrl` fell less than 20 mV in 120 ns, which a slow pump would leave for a band just short of a period.

Each band prints the `startup` bench's flags (`line_started`, `pairing_ok`, `truncated`) and `direction_ok`. A line shorter than a period passes when `vctrl` has fallen by more than 20 mV at the end. A longer line passes when `vctrl` has settled (under 0.5 mV a cycle over the last four cycles) above the high comparator threshold (20/28 of the supply), where the band search reads it as high. The least delay is the ph0 to ph8 time of the first edge, which is the edge that the detector compares first. The worst case over the bands is printed under the `startup` bench's flag names, with `start_lag_max_ns`, `ref_lag_max_ps`, `fb_lag_max_ps`, `pulse_ratio_min`, `railed_bands`, `railed_drop_max_mv`, `railed_rate_max_mv` and `period_margin_min_ps`.

### Results by corner

Every band at every corner passes all four flags. No corner starts the loop the wrong way: the bands whose first edge is shorter than a period pull `vctrl` down, and at ss the three bands whose first edge exceeds a period (5, 6 and 7) hold `vctrl` 30 to 32 mV below the supply, settled (at most 0.24 mV a cycle), and about 457 mV above the high comparator threshold. The nearest band to the boundary is band 4 at ss, 35 ps short of a period, which pulls `vctrl` down by 27.8 mV in its 320 ns run.

#### tt

| Band | Least delay (ns) | Line starts | Pairing | Truncated | Direction | vctrl drop at end (mV) | Fall, last 4 cycles (mV a cycle) | Run (ns) |
|---|---|---|---|---|---|---|---|---|
| 0 | 3.84 | 1 | 1 | 0 | 1 | 117.3 | 8.50 | 120 |
| 1 | 4.03 | 1 | 1 | 0 | 1 | 108.2 | 7.88 | 120 |
| 2 | 4.15 | 1 | 1 | 0 | 1 | 102.2 | 7.46 | 120 |
| 3 | 4.30 | 1 | 1 | 0 | 1 | 94.9 | 6.96 | 120 |
| 4 | 4.50 | 1 | 1 | 0 | 1 | 85.3 | 6.30 | 120 |
| 5 | 4.67 | 1 | 1 | 0 | 1 | 77.1 | 5.75 | 120 |
| 6 | 4.76 | 1 | 1 | 0 | 1 | 72.4 | 5.46 | 120 |
| 7 | 4.89 | 1 | 1 | 0 | 1 | 66.4 | 5.01 | 120 |

Worst case: line_started 1, pairing_ok 1, truncated 0, direction_ok 1, start_lag_max_ns 8.28265, ref_lag_max_ps 171.74, fb_lag_max_ps 172.04, pulse_ratio_min 0.999163, railed_bands 0, railed_drop_max_mv 0, railed_rate_max_mv 0, period_margin_min_ps 1355.05

#### ss

| Band | Least delay (ns) | Line starts | Pairing | Truncated | Direction | vctrl drop at end (mV) | Fall, last 4 cycles (mV a cycle) | Run (ns) |
|---|---|---|---|---|---|---|---|---|
| 0 | 5.19 | 1 | 1 | 0 | 1 | 48.1 | 3.68 | 120 |
| 1 | 5.47 | 1 | 1 | 0 | 1 | 38.3 | 2.94 | 120 |
| 2 | 5.68 | 1 | 1 | 0 | 1 | 31.2 | 2.41 | 120 |
| 3 | 5.92 | 1 | 1 | 0 | 1 | 23.0 | 1.79 | 120 |
| 4 | 6.21 | 1 | 1 | 0 | 1 | 27.8 | 0.25 | 320 |
| 5 | 6.47 | 1 | 1 | 0 | 1 | 30.3 | 0.24 | 320 |
| 6 | 6.64 | 1 | 1 | 0 | 1 | 31.3 | 0.20 | 320 |
| 7 | 6.85 | 1 | 1 | 0 | 1 | 31.7 | 0.16 | 320 |

Worst case: line_started 1, pairing_ok 1, truncated 0, direction_ok 1, start_lag_max_ns 8.65785, ref_lag_max_ps 220.64, fb_lag_max_ps 220.97, pulse_ratio_min 1.00687, railed_bands 3, railed_drop_max_mv 31.7138, railed_rate_max_mv 0.244538, period_margin_min_ps 35.32

#### ff

| Band | Least delay (ns) | Line starts | Pairing | Truncated | Direction | vctrl drop at end (mV) | Fall, last 4 cycles (mV a cycle) | Run (ns) |
|---|---|---|---|---|---|---|---|---|
| 0 | 2.85 | 1 | 1 | 0 | 1 | 209.7 | 14.79 | 120 |
| 1 | 2.97 | 1 | 1 | 0 | 1 | 201.9 | 14.22 | 120 |
| 2 | 3.04 | 1 | 1 | 0 | 1 | 197.4 | 13.91 | 120 |
| 3 | 3.13 | 1 | 1 | 0 | 1 | 191.6 | 13.49 | 120 |
| 4 | 3.27 | 1 | 1 | 0 | 1 | 183.1 | 12.89 | 120 |
| 5 | 3.37 | 1 | 1 | 0 | 1 | 176.4 | 12.46 | 120 |
| 6 | 3.42 | 1 | 1 | 0 | 1 | 173.2 | 12.21 | 120 |
| 7 | 3.50 | 1 | 1 | 0 | 1 | 168.5 | 11.92 | 120 |

Worst case: line_started 1, pairing_ok 1, truncated 0, direction_ok 1, start_lag_max_ns 8.037, ref_lag_max_ps 144.24, fb_lag_max_ps 144.49, pulse_ratio_min 0.988133, railed_bands 0, railed_drop_max_mv 0, railed_rate_max_mv 0, period_margin_min_ps 2754.16


### At the crossings

The bench is declared in `dev/crossings.toml` as well, and was run at both crossing corners on the blocks of 08887cf. Every flag held. At ss_cold bands 4 to 7 have a first edge longer than a period (band 4 by only 78 ps) and settle 17 to 23 mV below the supply, 466 mV or more above the high comparator threshold.

#### ss_cold

| Band | Least delay (ns) | Line starts | Pairing | Truncated | Direction | vctrl drop at end (mV) | Fall, last 4 cycles (mV a cycle) | Run (ns) |
|---|---|---|---|---|---|---|---|---|
| 0 | 4.01 | 1 | 1 | 0 | 1 | 210.4 | 10.35 | 120 |
| 1 | 4.59 | 1 | 1 | 0 | 1 | 169.3 | 8.75 | 120 |
| 2 | 5.17 | 1 | 1 | 0 | 1 | 122.2 | 6.42 | 120 |
| 3 | 5.74 | 1 | 1 | 0 | 1 | 77.4 | 4.20 | 120 |
| 4 | 6.33 | 1 | 1 | 0 | 1 | 22.5 | 0.02 | 320 |
| 5 | 6.87 | 1 | 1 | 0 | 1 | 20.3 | 0.01 | 320 |
| 6 | 7.41 | 1 | 1 | 0 | 1 | 18.2 | 0.00 | 320 |
| 7 | 7.93 | 1 | 1 | 0 | 1 | 16.7 | 0.00 | 320 |

Worst case: line_started 1, pairing_ok 1, truncated 0, direction_ok 1, start_lag_max_ns 8.50, ref_lag_max_ps 243.6, fb_lag_max_ps 243.9, pulse_ratio_min 1.016, railed_bands 4, railed_drop_max_mv 22.5, railed_rate_max_mv 0.021, period_margin_min_ps 78.

#### ff_hot

| Band | Least delay (ns) | Line starts | Pairing | Truncated | Direction | vctrl drop at end (mV) | Fall, last 4 cycles (mV a cycle) | Run (ns) |
|---|---|---|---|---|---|---|---|---|
| 0 | 2.98 | 1 | 1 | 0 | 1 | 718.2 | 36.96 | 120 |
| 1 | 3.16 | 1 | 1 | 0 | 1 | 676.4 | 34.45 | 120 |
| 2 | 3.35 | 1 | 1 | 0 | 1 | 633.9 | 31.92 | 120 |
| 3 | 3.53 | 1 | 1 | 0 | 1 | 593.3 | 29.59 | 120 |
| 4 | 3.73 | 1 | 1 | 0 | 1 | 550.5 | 27.17 | 120 |
| 5 | 3.91 | 1 | 1 | 0 | 1 | 511.1 | 25.02 | 120 |
| 6 | 4.09 | 1 | 1 | 0 | 1 | 471.5 | 23.08 | 120 |
| 7 | 4.27 | 1 | 1 | 0 | 1 | 433.9 | 21.27 | 120 |

Worst case: line_started 1, pairing_ok 1, truncated 0, direction_ok 1, start_lag_max_ns 7.97, ref_lag_max_ps 166.0, fb_lag_max_ps 166.2, pulse_ratio_min 1.027, railed_bands 0, railed_drop_max_mv 0.0, railed_rate_max_mv 0.000, period_margin_min_ps 1976.


## Not mended

- The loop's bandwidth at ss, -40 C with the passives low, 20.78 MHz with 1.2 dB of peaking, over the 16 MHz row, from the cliff at the edge of the reshaper's boosted region 20 ps from zero (Loop bandwidth at the crossings, `bandwidth_crossing` in `signoff/pending`).
- The bypassed detector's zero lies 11.4 and 12.4 ps from zero at the two ss crossings at -40 C, over the 10 ps that `bypass_zero` holds at tt, ss and ff (`crossings` in `signoff/pending`).
- The `bias_step` bench still finds its lock point on the second edge after an idle start (Bias settling); the lag that the model uses comes from the model bench's own step.

## CPU time

The make targets on this page ran on fresh clones side by side, about ten jobs on eight cores, so their CPU times lean high. From `/usr/bin/time` of each make command, in CPU seconds (user and system): `make crossings` 2828 (2690 s of wall time), `make model-crossings` 3754 (1632 s, five corners) and `make startup-bands` 1983 (2628 s, three corners) on 27dad9b, and `make range` 2901 (1334 s) and `make bias-step` 539 (780 s) on de7e527. Single `signoff sim` runs at ff of the benches that CI runs are in the README (CI time).
