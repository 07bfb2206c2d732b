# Range, crossings and start-up in every band

Beyond the three signoff corners the loop must calibrate and hold lock at every point of the specification's ranges (tt, ss and ff, 1.71 to 1.89 V, -40 to 105 C), and each block must keep working where its process corner meets the other end of temperature, supply or passives. CI runs only the `range` bench. Everything else on this page comes from make targets outside CI, run on the extracted line with the blocks of commit 1e51a29, which the later commits did not change. The tables below set the figures beside the limits and the plan's budgets.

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
| `make crossings` | `support`, `iref_start`, `startup`, `comb`, `line` and `pdcp` at the five corners (`tools/crossings.sh`), and `support` at both temperature ends of tt, ss and ff |
| `make range` | the `range` bench's three points with 10 mismatch seeds each (`range_samples`), and the drift runs (`range_drift`) |
| `make bias-step` | the line's delay after a 10 mV `vctrl` step at tt, ss, ff and `ff_hot` |
| `make startup-bands` | the start-up release in every band at tt, ss and ff |

## Range

The `range` bench moves signoff's header to each of its three points, measures the comparator thresholds there, finds the band with the loop bench's short search (the band rule read at the measured mid threshold) and prints the lock point's margin to both thresholds. In the CI run of commit ed13feb it gave a least margin of 186.6 mV, at ss, -40 C and 1.71 V, where band 0 locks at 1.031 V, 187 mV under the high threshold. At ff and 105 C band 7 locks at 0.712 V (1.89 V) and 0.708 V (1.71 V), 240 and 280 mV above the low threshold.

`make range` gave the following with 10 mismatch seeds at each point (`range_samples`). The comparator thresholds are measured in the same sample, so their mismatch is counted too.

| Point | Band | Lock point, mean and sigma | Least low margin | Least high margin | Least margin |
|---|---|---|---|---|---|
| ff, 105 C, 1.89 V (10 samples) | 7 | 0.707 V, 19 mV | 200 mV | 608 mV | 200 mV |
| ff, 105 C, 1.71 V (10 samples) | 7 | 0.703 V, 19 mV | 239 mV | 481 mV | 239 mV |
| ss, -40 C, 1.71 V (10 samples) | 0 | 1.024 V, 29 mV | 543 mV | 135 mV | 135 mV |

The drift runs (`range_drift`) calibrate at one temperature end, that is, take the band that the search selects there, and then hold that band at the other end of temperature, at each process and supply end. Margins are to the thresholds measured at the end where the band is held.

| Process, supply | Calibrated at | Band | Lock point there | Lock point at the other end | Drift | Low margin there | High margin there |
|---|---|---|---|---|---|---|---|
| tt, 1.71 V | -40 C | 1 | 0.836 V | 0.793 V | -43 mV | 368 mV | 427 mV |
| tt, 1.71 V | 105 C | 2 | 0.847 V | 0.894 V | +47 mV | 469 mV | 324 mV |
| tt, 1.89 V | -40 C | 3 | 0.909 V | 0.883 V | -26 mV | 413 mV | 466 mV |
| tt, 1.89 V | 105 C | 3 | 0.883 V | 0.909 V | +26 mV | 440 mV | 440 mV |
| ss, 1.71 V | -40 C | 0 | 1.031 V | 1.016 V | -15 mV | 591 mV | 201 mV |
| ss, 1.71 V | 105 C | 0 | 1.016 V | 1.031 V | +15 mV | 605 mV | 187 mV |
| ss, 1.89 V | -40 C | 0 | 0.964 V | 0.941 V | -23 mV | 471 mV | 408 mV |
| ss, 1.89 V | 105 C | 0 | 0.941 V | 0.964 V | +23 mV | 495 mV | 383 mV |
| ff, 1.71 V | -40 C | 7 | 0.796 V | 0.708 V | -88 mV | 280 mV | 510 mV |
| ff, 1.71 V | 105 C | 7 | 0.708 V | 0.796 V | +88 mV | 370 mV | 423 mV |
| ff, 1.89 V | -40 C | 7 | 0.766 V | 0.712 V | -55 mV | 240 mV | 638 mV |
| ff, 1.89 V | 105 C | 7 | 0.712 V | 0.766 V | +55 mV | 297 mV | 581 mV |

The lock point moves by less than 0.1 V over the whole temperature range at every process and supply, against the 0.3 V that the drift budget allows with a 0.1 V band step, so the band chosen at either end holds lock at the other with at least 186 mV to the nearer threshold. Before the reference was changed, the same point at ff and 1.89 V moved from 0.823 V to 0.456 V and left the window (`doc/failures.md`). ff selects band 7 and ss band 0 at every point, so the ends of the band range, not the band step, set the margins there.

## Current reference over temperature

`iref` is a Vgs/R source. `make crossings` runs the support bench at both temperature ends of each signoff corner, which gives the reference's outputs into diode loads like their receivers', the comparator thresholds and offset, the sampler code and the divider:

| Corner | Supply | `icp_ua` at -40 C | at 105 C | 105 C over -40 C | `vth_low_v`, `vth_high_v` at -40 C | `comp_offset_mv`, worse end |
|---|---|---|---|---|---|---|
| tt | 1.8 V | 9.93 uA | 9.65 uA | 0.972 | 0.446, 1.286 V | 7.8 mV |
| ss | 1.71 V | 8.81 uA | 8.48 uA | 0.963 | 0.426, 1.220 V | 6.6 mV |
| ff | 1.89 V | 11.58 uA | 11.46 uA | 0.990 | 0.466, 1.348 V | 8.1 mV |

The `iref_start` bench ramps the supply from 0 to vdd in 1 us and in 100 us from a dead start. At all five corners every output settled within 0.002 % of its operating point value, in 0.82 to 1.12 us after the 1 us ramp, and the start-up device's gate rests at 0.9 to 2.3 mV, so it is off in operation.

## Block benches at the crossings

### support

| Figure | Limit or budget | `ss_cold` | `ff_hot` | `ss_cold_rclow` | `ff_hot_rchigh` | `ff_hot_high` |
|---|---|---|---|---|---|---|
| `icp_ua` | 10 uA within 30 % | 8.81 | 11.32 | 12.44 | 7.65 | 11.46 |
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
| `preset_mv` | at most 10 | 0.004 | 0.001 | 0.002 | 0.003 | 0.001 |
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
| `vctrl_v` | 0.4 to 1.4 V (line_vctrl) | 1.031 | 0.706 | 0.811 | 0.756 | 0.711 |
| `overlap_pct` | at least 10 % (band_overlap) | 90.0 | 94.0 | 93.3 | 91.5 | 94.5 |
| `band_step_v` | at most 0.35 V | 0.131 | 0.069 | 0.073 | 0.127 | 0.067 |
| `k_ns_per_v` | 2.5 to 5.5 ns/V | 3.90 | 3.58 | 4.10 | 3.75 | 4.12 |
| `band0_full_ns` | under 6.25 ns at the slow corner | 4.80 | 3.87 | 4.12 | 4.29 | 3.45 |
| `dropped` |  | 3 | 0 | 0 | 0 | 0 |

`dropped` counts the points of the coarse grid where the line passes no pulse at 160 MHz (slow bands at low `vctrl`). `band_overlap` and `line_vctrl` hold at every corner.

### pdcp

| Figure | Limit or budget | `ss_cold` | `ff_hot` | `ss_cold_rclow` | `ff_hot_rchigh` | `ff_hot_high` |
|---|---|---|---|---|---|---|
| `gain_ratio` | at least 1.5 (plan 1.5 to 2) | 3.56 | 2.38 | 2.60 | 2.46 | 2.19 |
| `overlap_ps` | 120 to 200 ps | 169.3 | 153.7 | 164.7 | 157.0 | 140.3 |
| `mask_ps` |  | 108.5 | 91.6 | 91.8 | 108.3 | 90.3 |
| `icp_ua` | 25 to 40 uA | 26.94 | 32.04 | 37.34 | 21.59 | 31.96 |
| `icp_up_ua` |  | 27.23 | 32.59 | 37.27 | 22.50 | 32.38 |
| `icp_dn_ua` |  | 26.64 | 31.49 | 37.41 | 20.68 | 31.54 |
| `offset_ps` | at most 40 ps | 14.58 | 9.04 | 15.41 | 18.00 | 13.59 |
| `offset_bypass_ps` | 40 ps (spe_bypass) | 80.92 | 2.97 | 74.45 | 1.99 | 10.31 |

The pump runs at three times `icp` and follows the reference's resistor corner. With resistors high at ff it falls to 21.6 uA, below the plan's 25 to 40 uA, and UP and DN differ by 8 %. The bypassed detector's zero lies 74 to 81 ps from zero at the ss crossings, where the reshaper holds it to 15 ps. Both are listed in `signoff/pending`.

## Bias settling

The `bias_step` bench finds the line's lock point as the loop bench does, starts the line from idle, steps `vctrl` by +10 mV as a 0.6 ns ramp (the pump's slew into the loop capacitor) at reference edge 12 and back at edge 22, and times the delay of every edge. "Left" is the share of the delay change still to come on the first three edges launched after the step, and the pole comes from the decay of the later edges. The up and down steps settle alike within 0.2 ps.

| Corner | Band, lock point | Delay change for 10 mV | Left on edges 1, 2, 3 | Pole | `vbn`, `vbp` -3 dB when idle | First four edges after idle |
|---|---|---|---|---|---|---|
| tt | 3, 0.900 V | -41.2 ps | 0.65, 0.23, 0.09 | 23.8 MHz | 26.7, 20.1 MHz | -226, -84, -30, -11 ps |
| ss | 0, 1.016 V | -27.3 ps | 0.69, 0.29, 0.12 | 22.9 MHz | 22.0, 16.8 MHz | -144, -66, -28, -12 ps |
| ff | 7, 0.764 V | -51.6 ps | 0.60, 0.19, 0.06 | 29.4 MHz | 31.9, 23.8 MHz | -275, -84, -26, -8 ps |
| ff_hot | 7, 0.707 V | -39.0 ps | 0.75, 0.33, 0.14 | 21.6 MHz | 21.4, 16.7 MHz | -224, -102, -42, -18 ps |

The bias lines set a pole at 21 to 30 MHz, within a factor of three of the 16 MHz bandwidth limit, though 1.5 to 5 times the bandwidths that the model reads. The first edges after an idle start run short for the same reason: the cells' first switching lifts the mean of `vbn` by 12 to 19 mV over the first cycle, which decays with the same time constant, and with the bias lines held at their running means the first edge came within 8 ps of the settled delay. A MIM capacitor on the bias lines would lower the pole, so none was added (`doc/failures.md`).

## Start-up release in every band

These runs (`make startup-bands`, and the same bench at `ss_cold` and `ff_hot`) used the blocks of commit 08887cf, with the schematic line and the earlier beta-multiplier reference, and were not run again after the line was drawn or the reference changed.

The `startup_bands` bench (`benches/startup_bands.sp`) closes the loop around the start-up block: the delay line, `startup`, `pfd`, `reshaper` (on), `cp`, `loop_cap` and `iref`, with the top level's tap loads and wire loads. No `.ic` is needed, because the preset PMOS holds `vctrl` at the supply in the operating point. For each band 0 to 7, set with `alter` on the band sources, `startb` rises at 25 ns, late in a low half of the reference as in the `startup` bench, and the run lasts 120 ns (about 14 detector comparisons). A band whose first edge takes longer than a period is run again for 320 ns, so that `vctrl` can settle.

Each band prints the `startup` bench's flags (`line_started`, `pairing_ok`, `truncated`) and `direction_ok`. A line shorter than a period passes when `vctrl` has fallen by more than 20 mV at the end. A longer line passes when `vctrl` has settled (under 0.5 mV a cycle over the last four cycles) above the high comparator threshold (20/28 of the supply), where the band search reads it as high. The least delay is the ph0 to ph8 time of the first edge, which is the edge that the detector compares first. The worst case over the bands is printed under the `startup` bench's flag names, with `start_lag_max_ns`, `ref_lag_max_ps`, `fb_lag_max_ps`, `pulse_ratio_min`, `railed_bands`, `railed_drop_max_mv`, `railed_rate_max_mv` and `period_margin_min_ps`.

### Results by corner

Every band at every corner passes all four flags. No corner starts the loop the wrong way: the bands whose first edge is shorter than a period pull `vctrl` down, and at ss the three bands whose first edge exceeds a period (5, 6 and 7) hold `vctrl` 33 to 35 mV below the supply, settled, and 454 mV above the high comparator threshold. The nearest band to the boundary is band 4 at ss, 175 ps short of a period, which still pulls `vctrl` down by 80.7 mV in 120 ns.

#### tt

| Band | Least delay (ns) | Line starts | Pairing | Truncated | Direction | vctrl drop at end (mV) | Fall, last 4 cycles (mV a cycle) | Run (ns) |
|---|---|---|---|---|---|---|---|---|
| 0 | 3.10 | 1 | 1 | 0 | 1 | 431.2 | 19.28 | 120 |
| 1 | 3.40 | 1 | 1 | 0 | 1 | 389.0 | 17.36 | 120 |
| 2 | 3.71 | 1 | 1 | 0 | 1 | 346.3 | 15.36 | 120 |
| 3 | 4.01 | 1 | 1 | 0 | 1 | 305.7 | 13.58 | 120 |
| 4 | 4.33 | 1 | 1 | 0 | 1 | 264.9 | 11.95 | 120 |
| 5 | 4.62 | 1 | 1 | 0 | 1 | 234.8 | 11.67 | 120 |
| 6 | 4.93 | 1 | 1 | 0 | 1 | 197.7 | 9.30 | 120 |
| 7 | 5.22 | 1 | 1 | 0 | 1 | 162.6 | 7.69 | 120 |

Worst case: line_started 1, pairing_ok 1, truncated 0, direction_ok 1, start_lag_max_ns 8.10, ref_lag_max_ps 169.2, fb_lag_max_ps 169.4, pulse_ratio_min 1.021, railed_bands 0, railed_drop_max_mv 0.0, railed_rate_max_mv 0.000, period_margin_min_ps 1028.

#### ss

| Band | Least delay (ns) | Line starts | Pairing | Truncated | Direction | vctrl drop at end (mV) | Fall, last 4 cycles (mV a cycle) | Run (ns) |
|---|---|---|---|---|---|---|---|---|
| 0 | 4.19 | 1 | 1 | 0 | 1 | 282.9 | 13.80 | 120 |
| 1 | 4.66 | 1 | 1 | 0 | 1 | 237.5 | 11.98 | 120 |
| 2 | 5.13 | 1 | 1 | 0 | 1 | 184.1 | 9.26 | 120 |
| 3 | 5.59 | 1 | 1 | 0 | 1 | 134.0 | 6.82 | 120 |
| 4 | 6.07 | 1 | 1 | 0 | 1 | 80.7 | 4.37 | 120 |
| 5 | 6.54 | 1 | 1 | 0 | 1 | 34.7 | 0.02 | 320 |
| 6 | 6.99 | 1 | 1 | 0 | 1 | 33.5 | 0.01 | 320 |
| 7 | 7.44 | 1 | 1 | 0 | 1 | 33.3 | 0.01 | 320 |

Worst case: line_started 1, pairing_ok 1, truncated 0, direction_ok 1, start_lag_max_ns 8.43, ref_lag_max_ps 216.8, fb_lag_max_ps 217.1, pulse_ratio_min 1.027, railed_bands 3, railed_drop_max_mv 34.7, railed_rate_max_mv 0.016, period_margin_min_ps 175.

#### ff

| Band | Least delay (ns) | Line starts | Pairing | Truncated | Direction | vctrl drop at end (mV) | Fall, last 4 cycles (mV a cycle) | Run (ns) |
|---|---|---|---|---|---|---|---|---|
| 0 | 2.36 | 1 | 1 | 0 | 1 | 576.2 | 24.40 | 120 |
| 1 | 2.55 | 1 | 1 | 0 | 1 | 545.0 | 22.98 | 120 |
| 2 | 2.75 | 1 | 1 | 0 | 1 | 513.0 | 21.56 | 120 |
| 3 | 2.95 | 1 | 1 | 0 | 1 | 482.7 | 20.18 | 120 |
| 4 | 3.15 | 1 | 1 | 0 | 1 | 450.2 | 18.74 | 120 |
| 5 | 3.34 | 1 | 1 | 0 | 1 | 420.9 | 17.47 | 120 |
| 6 | 3.54 | 1 | 1 | 0 | 1 | 390.8 | 16.12 | 120 |
| 7 | 3.72 | 1 | 1 | 0 | 1 | 361.9 | 14.86 | 120 |

Worst case: line_started 1, pairing_ok 1, truncated 0, direction_ok 1, start_lag_max_ns 7.88, ref_lag_max_ps 143.0, fb_lag_max_ps 143.2, pulse_ratio_min 1.008, railed_bands 0, railed_drop_max_mv 0.0, railed_rate_max_mv 0.000, period_margin_min_ps 2526.


### At the crossings

The bench is declared in `dev/crossings.toml` as well, and was run at both crossing corners. Every flag holds. At ss_cold bands 4 to 7 have a first edge longer than a period (band 4 by only 78 ps) and settle 17 to 23 mV below the supply, 466 mV or more above the high comparator threshold.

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

- The pump current at `ff_hot_rchigh` is 21.6 uA, under the plan's 25 uA. It scales with the reference, which follows the resistor corner by about 14 %, so a reference on the kit's resistor cannot hold the pump inside 25 to 40 uA at both passive crossings while the pump is three times the reference.
- The bypassed detector's zero at the ss crossings (74 and 81 ps) and at ss (the `spe_bypass_ss` item) comes from the pump's UP against DN mismatch.
- The line's bias pole (21 to 29 MHz) lies within a factor of three of the 16 MHz bandwidth limit.

## CPU time

The runs on this page shared the machine with a CI run and with each other, so their wall times say little, and their CPU time was not taken. Single runs timed with `/usr/bin/time` on an otherwise lightly loaded machine gave, in CPU seconds: `range` 223 (three points), `line` at ff 505, `startup` at ff 107, `pdcp` at ff 303 for the nominal run and about 65 a mismatch sample, `noise` at ss 589, and the `loop` bench 2199 at ff and 2024 at ss.
