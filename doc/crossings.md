# Start-up in every band and the crossing corners

These runs are longer sweeps outside CI, made with `make startup-bands` and `make crossings`. Every figure below comes from `signoff sim` on the schematic, run one bench and one corner at a time. The start-up bands, `line`, `pdcp` and `comb` runs used the blocks of commit 08887cf, which holds the toggle mend below. The first start-up bands runs, made with the earlier line and pump, gave the same flags, with bands 6 and 7 railed at ss and settling 108 to 111 mV below the supply.

## Start-up release in every band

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

## Crossings

The two crossing corners are in `dev/crossings.toml`, a configuration of kind models with kit sky130, the project's `[library]` and `[spice]`, and the deck benches `support`, `startup`, `comb`, `line`, `pdcp` and `startup_bands`, with no rows. CI runs `signoff run` only on the configurations in `signoff/`, so it never sees this file. `signoff validate dev/crossings.toml` accepts it.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| `ss_cold` | ss | 1.71 V | -40 C | high |
| `ff_hot` | ff | 1.71 V | 105 C | low |

`make crossings` (`tools/crossings.sh`) runs `support`, `startup`, `comb`, `line` and `pdcp` at both corners (or the benches named on its command line, such as `startup_bands`) with `signoff sim dev/crossings.toml BENCH --corner CORNER --samples 0 --out build/signoff/cross-BENCH-CORNER`, keeps each output in `build/signoff/cross-BENCH-CORNER.txt`, and exits non-zero if any run failed.

The five benches take about 15 CPU-minutes, and `startup_bands` about 17 more. The figures are judged by hand against the rows and the plan's budgets below.

### support

| Figure | Limit or budget | ss_cold | ff_hot |
|---|---|---|---|
| `icp_ua` | 10 uA within 30 % | 7.29, -27 % | 15.15, +51 %, missed |
| `ifloor_ua` | 10 uA within 30 % | 7.29 | 15.12, missed |
| `icomp_ua` | 10 uA within 30 % | 5.87, missed | 14.86, missed |
| `vth_low_v`, `vth_mid_v`, `vth_high_v` | window edges inside 0.4 to 1.4 V | 0.427, 0.860, 1.220 | 0.430, 0.860, 1.220 |
| `comp_offset_mv` | under 30 mV | 5.2 | 4.9 |
| `code_ok` | 1 | 1 | 1 |
| `div_mhz` | 40 | 40.0 | 40.0 |

At ss_cold the comparator bias input sits at 1.64 V (the enable switch and the 2/2 um diode at a high threshold), which leaves the `icomp` output of `iref` about 70 mV of headroom, so it delivers 5.87 uA where `icp` delivers 7.29 uA. The comparators still resolve within 5.2 mV at the 40 MHz clock.

### startup

| Figure | Limit | ss_cold | ff_hot |
|---|---|---|---|
| `preset_mv` | at most 10 | 0 | 0 |
| `line_started` | 1 | 1 | 1 |
| `pairing_ok` | 1 | 1 | 1 |
| `truncated` | 0 | 0 | 0 |

### comb

The first runs at the crossings put the toggle skew at 10.6 ps (ss_cold) against 8 ps. The toggle was mended (`blocks/edge_combiner.sp`, see below) and the bench was run again at all five corners. The signed skews (rise minus fall) come from a copy of the bench deck with three more print lines.

| Figure | Budget | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| Toggle skew, before (signed) | within 8 ps | 2.8 | -4.5 | 5.4 | 10.6, missed | -2.7 |
| Toggle skew, after (signed) | within 8 ps | 3.4 | -5.7 | 6.2 | 5.1 | 3.5 |
| Buffer skew, after (signed) | within 8 ps | -1.8 | 0.4 | 4.1 | -3.2 | 2.2 |
| `total_skew_ps`, before | | 0.8 | 8.7 | 9.2 | 9.1 | 3.7 |
| `total_skew_ps`, after | | 1.6 | 5.3 | 10.3 | 1.9 | 5.7 |
| `pulse_min_ps` to `pulse_max_ps` | 150 to 300 ps | 196.6 to 196.8 | 233.8 to 234.3 | 162.1 to 162.2 | 280.7 to 281.0 | 150.4 to 150.6 |
| `path_skew_ps` | 10 ps | 2.3 | 2.6 | 2.0 | 3.0 | 2.3 |
| `duty_pct`, after | 47 to 53 % | 49.8 | 49.6 | 49.2 | 50.3 | 50.5 |
| `pp_jitter_ps`, after | | 4.3 | 5.2 | 3.6 | 5.6 | 4.0 |
| `clk_to_out_ps` | under 400 ps | 160 | 215 | 121 | 214 | 158 |
| `clk_to_toggle_ps`, before and after | | 73.3, 86.1 | 101.1, 122.6 | 53.8, 61.6 | 86.9, 96.1 | 72.9, 87.7 |
| `power_mw`, after | | 0.600 | 0.552 | 0.650 | 0.528 | 0.559 |
| `glitches`, edge counts | 0, 24 12 6 3 24 | met | met | met | met | met |

The pulse at ff_hot is 150.4 ps, 0.4 ps above the plan's 150 ps minimum. The total skew at ff (10.3 ps) is the toggle and buffer skews added with the same sign, each within its own 8 ps budget.

### line

| Figure | Row or budget | ss_cold | ff_hot |
|---|---|---|---|
| Selected band, `vctrl_v` (`line_vctrl`) | 0.4 to 1.4 V | band 0, 0.893 V | band 7, 0.642 V |
| `overlap_pct` (`band_overlap`) | at least 10 % | 66.2 | 87.5 |
| `band_step_v` | at most 0.35 V | 0.190 | 0.096 |
| `k_ns_per_v` | 2.5 to 5.5 ns/V | 5.20 | 3.63 |
| `band0_full_ns` | under 6.25 ns at the slow corner | 4.07 | 3.03 |
| Points dropped (ph8 loses edges) | | 10 | 0 |

Both crossings meet the line rows. At ss_cold only bands 0 to 2 reach 6.25 ns inside 0.4 to 1.4 V, and even band 0 locks above mid-supply, so the search clears every trial bit and ends in band 0 at 0.893 V, inside the comparator window. At ff_hot the search ends in band 7, the slowest band, at 0.642 V, so no band is left above it. The dropped points are bands 2 to 7 at low `vctrl` where the line is slower than 160 MHz can pass, as at the signoff corners.

### pdcp

| Figure | Row or budget | ss_cold | ff_hot |
|---|---|---|---|
| `gain_ratio` (`reshaper_gain`) | at least 1.5 (plan 1.5 to 2) | 3.54 | 2.41 |
| `overlap_ps` | 120 to 200 ps | 169.3 | 153.7 |
| `mask_ps` | | 108.5 | 91.6 |
| `icp_ua` | 25 to 40 uA | 22.4, missed | 42.8, missed |
| `icp_up_ua`, `icp_dn_ua` | mismatch under 10 % | 22.8, 22.0 | 43.0, 42.5 |
| `offset_ps` (nominal) | at most 40 ps | 13.5 | 6.5 |
| `offset_bypass_ps` (nominal) | 40 ps for `spe_bypass` | 72.0 | 8.4 |

The pump current follows `iref` out of its 25 to 40 uA budget at both crossings. The loop gain stays inside the plan's range all the same: with the line's K, the pump current, the gain ratio and the capacitor corner, beta is 0.20 at ss_cold (0.057 bypassed) and 0.23 at ff_hot, against 0.031 to 0.27, so the bandwidth is at most 6.7 MHz. The bypassed detector offset at ss_cold is 72 ps, which points to a bypassed static phase error well over the 40 ps `spe_bypass` limit there (the loop was not run at the crossings). At ss the latest pdcp run in the tree (`build/signoff/pdcpfix-r2`) gives 39.2 ps. The reshaper's gain exceeds the plan's 1.5 to 2 at ss_cold, as it does at ss.


`blocks/edge_combiner.sp`, TSPC toggle output stage: the pull-up `xpt3` changed from `pfet_01v8` 4/0.15 um to `pfet_01v8_lvt` 4/0.35 um, and the falling stack `xnt3`, `xnt3c` from 0.75/0.15 um to 0.66/0.15 um (junction areas scaled). The MOSFET count does not change. Five variants were tried on a copy of the block across the five corners before this one (the falling stack at 0.65 um alone, the lvt pull-up at 4 and 7 um, the lvt pull-up with the stack that discharges the precharged node at 2 um, and the lvt pull-up with a 0.65 um falling stack). The loop bench, which reads duty and period jitter through this block, was not run.

## Drawn line at the crossings

After the line was drawn and its cell resized, `dev/crossings.toml` takes the line's layout key, and `bash tools/crossings.sh line startup` was run again on the extracted line. The start-up bands, `pdcp`, `comb` and `support` runs above were not repeated.

| Figure | ss_cold | ff_hot |
|---|---|---|
| Selected band | 0 | 7 |
| Lock point | 1.120 V | 0.465 V |
| Delay slope at the lock point | 3.86 ns/V | 2.58 ns/V |
| Band 0 at full `vctrl` | 4.93 ns | 3.80 ns |
| Least band overlap | 90.3 % | 89.3 % |
| Largest band step | 0.131 V | 0.036 V |
| Start-up flags (line starts, pairing, truncated) | 1, 1, 0 | 1, 1, 0 |

Both lock points lie inside 0.4 to 1.4 V, but the drawn line leaves the crossings near the ends of the band range. At ff_hot band 7 locks 65 mV above 0.4 V and about 37 mV above the low comparator threshold (a quarter of the 1.71 V supply), and bands 0 to 4 are faster than a period even at 0.4 V. At ss_cold band 0 locks at 1.12 V, about 0.10 V under the high comparator threshold (20/28 of the supply). The wiring that the extraction adds to the starved node is not switched by any band, which narrows the range that the bands span (`doc/failures.md`).

## Not mended

`blocks/iref.sp` misses its 30 % budget at both crossings (7.29 uA and 15.15 uA per unit). The cause and a possible fix are in the design failures (`doc/failures.md`). The current reference's output is what moves the pump current out of its budget at both crossings.

The `iref` output into the pump's bias diode (16/4 um), swept over temperature at each corner's process, supply and resistor corner with a probe deck outside the project:

| Corner | -40 C | 27 C | 105 C |
|---|---|---|---|
| tt (1.8 V) | 8.54 uA | 10.44 uA | 12.43 uA |
| ss (1.71 V, high) | 7.30 uA | | 10.52 uA |
| ff (1.89 V, low) | 10.50 uA | | 15.56 uA |
| ff at 1.71 V, low | 10.18 uA | | 15.17 uA |

## CPU time

| Run | CPU seconds |
|---|---|
| `startup_bands` at tt, ss, ff | 307, 522, 388 |
| `startup_bands` at ss_cold, ff_hot | 737, 281 |
| `support` at ss_cold, ff_hot | 71, 71 |
| `startup` at ss_cold, ff_hot | 30, 42 |
| `comb` at tt, ss, ff, ss_cold, ff_hot (after the mend) | 47, 48, 57, 43, 45 |
| `line` at ss_cold, ff_hot | 67, 48 |
| `pdcp` at ss_cold, ff_hot (nominal) | 147, 126 |
| Toggle variants, seven sweeps of the comb deck over five corners | about 1600 (45 s a run) |
| Rail probe (band 7, ss, 500 ns) | 149 |
| `iref` temperature probe (five short runs) | not timed |
