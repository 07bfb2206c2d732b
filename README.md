# libedge-comb

libedge-comb is a DLL-based clock multiplier for the PHY of a wide stacked-memory interface on SKY130 (1.8 V, -40 to 105 C). A delay-locked loop holds eight current-starved stages at one period of a 160 MHz reference. The edge combiner turns the rising edge of each selected tap into a short pulse and toggles a flip-flop on every pulse, so the output runs at 80, 160, 320 or 640 MHz with no oscillator to accumulate jitter. Feedback always comes from the last stage, so a ratio change never relocks the loop. A pulse reshaper between the phase-frequency detector and the charge pump raises the detector-pump gain near zero phase, which cuts the static phase error. A register bit bypasses it.

```
ref_in ─┬─► delay_line: gated input stage ─ ph0 ─ cell1 ─ ph1 … cell8 ─ ph8 ─ dummy cell
        │      ▲ vctrl  ▲ band[2:0]   two matched tap buffers on every node ph0..ph8
        │      │                       ├─► edge_combiner (sel[7:1]) ─► out_buffer ─► clk_out
        │   iref ─► cp ◄─ reshaper ◄─ pfd ◄─ startup ◄─ ph0 (ref), ph8 (fb)
        │      │    ├─ loop_cap (MIM)   ├─► lock_sampler: ph1 ph3 ph5 ph7 on ph0 ─► code[3:0]
        │      │    └─ vrep ─► vctrl_comp ─► vc_low vc_mid vc_high
        ├─► startup flip-flop clock (ungated reference)
        └─► clock_div ─► clk_div4 ─► edge_comb_ctrl (rtl/) ─► startb band[2:0] sel[7:1] bypass comp_en
                                        ▲ vc_low vc_mid vc_high code[3:0], registers, lock, cal_fail
```

## Results

Every figure below comes from the `signoff run` of both configurations that `.ci/run` made on a clean clone of commit 575e975 on 24 December 2026, on all eight cores, in which `signoff/delay_line.toml` ended in SIGNOFF PASS and `signoff/edge_comb.toml` in SIGNOFF OPEN, with every open item one of the ten feedback-6 rows that later issues build (`signoff/pending`). Every figure equals the one that the two-core run of 2f7d29f gave, and every figure but `powerup_vrep`, which 2f7d29f added, the one that the run of b3672d4 gave. `doc/datasheet.md`, which `make datasheet` generates from its outputs, lists every row with its limit, its figure at each corner and its source. Every bench that holds the delay line simulates its extracted layout (capacitance only), and the other blocks are schematics with estimated wire loads. The model figures come from the loop model on tables that the same transistor benches measured at the corner. The loop bench runs the specification's two runs (see Loop bench): the static phase error, the lock times, the output figures and the model comparison come from its all-transistor lock run, and `spe_bypass` and the lock flag from its settling runs on a line fitted to the extracted line's tables. The corners are tt (1.8 V, 27 C), ss (1.71 V, 105 C, resistors and capacitors high) and ff (1.89 V, -40 C, low). Missed rows stand in `signoff/pending` with their reasons.

| Row | Limit | tt | ss | ff | Bench, source |
|---|---|---|---|---|---|
| Lock from preset (`lock_tt`, `lock`) | at most 1000 ns | 108.0 ns | 101.9 ns | 76.7 ns | loop (lock run), extracted line |
| Static phase error, reshaper on (`spe`) | at most 40 ps | 0.9 ps | 0.2 ps | 2.7 ps | loop (lock run, last 20 pairs), extracted line |
| Four-cycle ripple of the locked phase error, comparators stopped (`ripple`) | project row, at most 2 ps | 0.06 ps | 0.05 ps | 0.09 ps | loop (lock run), extracted line |
| Static phase error, bypassed (`spe_bypass`, reported) | 40 ps | 2.9 ps | 0.7 ps | 7.0 ps | loop (bypassed settling run), line fitted to the extracted line's tables |
| Detector-pump gain near zero, on over bypassed (`reshaper_gain`) | at least 1.5 | 3.01 | 3.81 | 2.45 | pdcp, schematic (no line) |
| Detector offset, worst of 10 mismatch samples (`spe_mismatch`) | at most 40 ps | 12.5 ps | 22.4 ps | 15.3 ps | pdcp, schematic (no line) |
| Duty at 640 MHz, worst cycle (`duty`) | 47 to 53 % | 49.8 % | 50.3 % | 49.1 % | loop (lock run), extracted line |
| Peak-to-peak period jitter at 640 MHz (`pp_jitter`) | at most 60 ps | 11.2 ps | 5.6 ps | 13.4 ps | loop (lock run), extracted line |
| Random jitter at 640 MHz, 10 kHz to 80 MHz (`random_jitter`) | at most 10 ps | | 6.16 ps | | noise, estimate on the schematic line |
| Output edges off ratio (`ratios`) | 0 | 0 | 0 | 0 | loop (lock run), extracted line |
| Power at 640 MHz into 100 fF (`power`) | at most 6 mW | 2.83 mW | | | loop (lock run), extracted line |
| Lock point in the selected band (`line_vctrl`) | 0.4 to 1.4 V | 0.854 V (band 2) | 1.033 V (band 0) | 0.785 V (band 7) | line, extracted line |
| Lock point of the drawn line alone (`line_vctrl_drawn`) | 0.4 to 1.4 V | 0.846 V (band 2) | 0.931 V (band 0) | 0.866 V (band 7) | line on `benches/line_alone.sp` (short band search), extracted line |
| Least overlap of adjacent bands (`band_overlap`) | at least 10 % | 92.2 % | 90.0 % | 93.7 % | line, extracted line |
| Worst tap spacing error, 10 mismatch samples (`spacing`) | at most 40 ps | 14.7 ps | 18.5 ps | 13.4 ps | spacing, extracted line |
| Closed-loop bandwidth with the bias pole, worse mode (`bandwidth`) | at most 16 MHz | 7.79 MHz | 3.84 MHz | 13.93 MHz | model, extracted line tables |
| Lock from reset, band search included (`lock_time`) | at most 10 us | | 7.73 us | | model, extracted line tables |
| Output edges off count across every ratio change (`ratio_change`, reported) | 0 | 0 | 0 | 0 | model, extracted line tables |
| Select edge to the select latches' window (`select_window`) | project row, at least 0 ps | 710.5 ps | 691.8 ps | 685.4 ps | model, combiner and divider with a kit flop for the controller's |
| Phase error, model against transistors, worst of the first ten pairs (`model_agreement`) | at most 20 % | 6.1 % | 5.9 % | 6.3 % | loop (lock run) and the model on its tables |
| Logic testbench failed checks (`logic_bench`), 45 cases | 0 | 0 | | | logic, RTL and model |
| Outputs unknown after reset (`logic_reset`) | 0 | 0 | | | logic, RTL in Icarus |
| Controller routed with no violation (`route`) | 0 | 0 | | | flow, routed netlist |
| Setup and hold slack at the kit's slow corner, 5 % derate (`setup_slow`, `hold_slow`) | at least 0 ns | 1.371 and 0.314 ns | | | flow, routed netlist |
| Setup and hold slack at the kit's fast corner, 5 % derate (`setup_fast`, `hold_fast`) | at least 0 ns | 1.803 and 0.095 ns | | | flow, routed netlist |
| Start-up: preset, line start, edge pairing, whole first pulse | project rows | met | met | met | startup, extracted line |
| UP against DN over `vctrl` 0.4 to 1.4 V at 1.71 V (`pump_match`) | project row, at most 10 % | 6.7 % | 6.3 % | 7.0 % | cp_match, schematic |
| Least and largest pump current there (`pump_current_low`, `pump_current_high`) | project rows, 25 to 40 uA | 30.2 to 32.3 uA | 26.6 to 28.3 uA | 34.8 to 37.3 uA | cp_match, schematic |
| Source and sink margin over vdsat there (`pump_saturation`) | project row, at least 0 mV | 89.6 mV | 79.5 mV | 97.1 mV | cp_match, schematic |
| Bypassed detector-pump zero at `vctrl` 0.9 V (`bypass_zero`) | project row, at most 10 ps | 2.5 ps | 5.4 ps | 2.7 ps | pdcp, schematic |
| Least margin of the selected band's lock point to the comparator thresholds at the range's ends (`range`) | project row, at least 100 mV | 176.2 mV (at ss, -40 C, 1.71 V to the high threshold) | | | range, extracted line |
| Time from `vdd` at 1.71 V until `vrep` stays within 50 mV of `vctrl`, power-up from 0 V (`powerup_vrep`) | project row, at most 1500 ns | 744.3 ns | 1012.1 ns | 519.8 ns | powerup, extracted line |
| The ten feedback-6 rows (`lock_fb6` to `clock_stop`) | | not built | not built | not built | `signoff/pending` |

The drawn line measures 247.4 by 39.3 um (9730 um2) and carries 1371 fF of extracted wiring capacitance (`delay_line.area_um2` and `delay_line.wiring_fF`, same run). It has no DRC error in the kit's KLayout deck or in Magic's full rules, and its 308 devices and 26 ports match the schematic in netgen.

The faults were each caught in the same run: `tap_cut` by LVS in the delay line's configuration (tap1 cut from its tap buffer), `band_cap_unswitched` by `range` (at ss, -40 C band 0 then stays slower than a period up to the supply, so the margin to the high threshold is at most -341.2 mV; the range bench on a patched copy), `comparator_swap` by `lock_time` at ss (calibration fails and `lock_us` prints the 60 us run length), `early_band_sample` by the logic bench (67 failed checks), `lock_lost_two_codes`, `no_acquire_timeout`, `recal_keeps_cal_fail` and `lock_after_62_codes` by the logic bench (11, 17, 3 and 82 failed checks) and `pump_sink_narrow` by `pump_match` (25.1 % at ss).

The two `line` figures differ by up to 102 mV because the drawn line's own bench takes its floor current from a 10 uA bench source, while the loop's takes it from `iref`, which gives 8.5 uA at ss and 11.6 uA at ff. A row of the analog configuration can only be judged when every block in its bench is drawn, and `iref` is not.

The pump runs at 29.5, 26.8 and 34.4 uA in the pdcp bench's bypassed runs, inside the plan's 25 to 40 uA, and its bias comes from its own bandgap-derived core in `iref`, so that it spreads only with the resistors' sheet corner (26.4 to 37.9 uA over the corners and the crossings, `doc/crossings.md`). The loop capacitor holds five 30 x 30 um plates (9.2 pF at tt), so the loop gain stays where it was with a 12.5 uA pump and one plate. The model bench reads the loop gain at the steepest point within 40 ps of the detector's zero: 0.192, 0.114 and 0.300 a cycle with the reshaper on at tt, ss and ff (0.028, 0.011 and 0.043 bypassed), with the bias lag measured at the lock point (0.68, 0.70 and 0.61 of a `vctrl` step left on the first edge, 0.85, 0.89 and 0.79 referred to a step at the ph0 edge, time constant 6.7, 7.1 and 5.3 ns). That gives 7.79, 3.84 and 13.93 MHz with the reshaper on, 0.75, 0.28 and 1.18 MHz bypassed, and no peaking. At ss, -40 C and 1.71 V with resistors and capacitors low, a point of the range that no signoff corner covers, the same bench reads 20.8 MHz, over the row, because the reshaper's boosted region ends in a steep cliff 20 ps from zero there (`doc/crossings.md`, `signoff/pending`, `bandwidth_crossing`). The slower slew of `vctrl` (3.4 against 6.9 uA/pF) needs a settle count of 1.4 us in the band search (SETTLE 14), and the model locks from reset in 7.55, 7.73 and 5.73 us.

The loop bench found the lock point at 0.854, 1.033 and 0.785 V with slopes of 4.23, 2.68 and 5.05 ns/V, in the bands that the controller's search selects (2, 0 and 7), and the model bench's search took the same bands. The lock run started from phase errors of 251, 156 and 288 ps and settled (within 10 % of its first distance from the mean of its last 20 pairs) at 45.5, 58.2 and 45.4 ns, against the model's 44.2, 44.2 and 38.0 ns from the same preset. The model's first pair reads 266, 166 and 306 ps, and `model_agreement`, the worst difference over the first ten pairs, falls on pair 0 at every corner (`doc/lock_tt.png`). In the settling runs on the fitted line the controller raised its lock flag at 188.5, 188.6 and 188.4 ns, kept it high and counted no wrong code; they settle at 4.0, 3.5 and 0.2 ps against the lock run's 0.9, 0.2 and 2.7 ps. In the lock run the comparators stopped at 213.7, 213.8 and 213.5 ns and woke at 313.6, 313.8 and 313.5 ns for the window check, and lock held through the check; the four-cycle ripple reads 0.06, 0.05 and 0.09 ps on the quiet cycles and 0.18, 0.13 and 0.24 ps around the check.

`spe_bypass` is a reported row. The bypassed settling run starts at its own lock point, where the bypassed detector's charge crosses zero at -1.1, -4.3 and -0.9 ps, and after its 60 cycles it reads 2.9, 0.7 and 7.0 ps. Before the pump got its own reference, its 12.5 uA left the bypassed loop taking 2 % of the error a cycle at ss, and the sink MIM and the reshaper's lagging complement drives put the zero at 39 ps, so ss read 61.1 ps (`doc/failures.md`, DR-24).

The range bench's least margin, 176.2 mV, lies at ss, -40 C and 1.71 V, where band 0 locks at 1.041 V, 176 mV under the high threshold; at ff and 105 C band 7 locks at 0.728 V (1.71 V) and 0.735 V (1.89 V), 300 and 264 mV above the low threshold (`doc/crossings.md`).

The plots are drawn by `tools/plots.sh`: `doc/tuning_tt.png` (delay against `vctrl` for every band, extracted line) and `doc/lock_tt.png` (`vctrl` and the phase error of the lock run, with the model's pairs from the same preset beside the transistors'), each naming its run in its title. `doc/delay_line_layout.png` is drawn by `tools/layout_png.py` from the GDS of `make layout`. The start-up release in every band and the runs at the crossing corners are in `doc/crossings.md`. The range bench, the crossings with passives against transistors and the drift after calibration are there too.

### CI time

The `.ci/run` of commit 2f7d29f on a clean clone, pinned to two cores of an 8-core machine of this kind (`taskset -c 0,1`) with an empty HOME and nothing else on the machine, exited 0 after 7546 s (2 h 6 min) and used 249 CPU-minutes (14844 s user and 93 s system time, `/usr/bin/time`). Its spec check took 6845 s and its faults 677 s of wall time. That is past CI's 120-minute stop, and two and a half times the 50 minutes that a two-core run may take, so CI on a two-core machine of this kind would be stopped. The `powerup` bench added about 9 of those CPU-minutes. Cutting the run to 50 minutes on two cores needs about 100 CPU-minutes, so most of the loop bench's and the model bench's transistor runs (about 120 CPU-minutes together in the run of b3672d4) would have to leave CI or shrink. This is not done yet, and the row `ci_two_core_time` of `signoff/pending` holds it.

The `.ci/run` of commit 575e975 on a clean clone, on all eight cores of a slower machine of this kind with an empty HOME and nothing else on the machine, exited 0 after 4639 s (1 h 17 min) and used 539 CPU-minutes (32162 s user and 192 s system time, `/usr/bin/time`). Its spec check took 4037 s and its faults 566 s of wall time, and the drawn line's spec check 488 s. On that machine a two-core run would take at least 270 minutes. The run of f545473 on the same machine failed on two bench time-outs (`doc/failures.md`).

The `.ci/run` of commit b3672d4 on a clean clone, on all eight cores with an empty HOME and nothing else on the machine, exited 0 after 1963 s and used 225 CPU-minutes (13342 s user and 142 s system time, `/usr/bin/time`). Its lock runs took 834, 809 and 770 s at tt, ss and ff, its settling runs 303, 294 and 244 s and their bypassed twins 310, 283 and 216 s, and the model bench's tables 863, 934 and 1321 CPU-seconds. The eight faults took 300 s of wall time. The run of 830d044, before the select timing and the search check points, exited 0 after 2219 s and used 216 CPU-minutes with other simulations on the machine. The last run with nothing else on the machine, that of e010eae with the 12.5 uA pump and one plate, exited 0 after 1483 s and used 166 CPU-minutes (9830 s user and 112 s system time), and its lock runs took 708 s at tt. That of 1b18001, with the first attempt at DR-24, used 218 CPU-minutes and was taken back (`doc/failures.md`). The 31 uA pump's blocks, the four new logic faults and the model's search check points account for the growth since e010eae, and dropping the reshaper-on settling run, whose lock flag and wrong-code count the lock run could give, would save about 14 CPU-minutes. CPU time on this machine grows with the load, and CI itself runs about 14 jobs at once. Machines of this kind differ in speed by up to four times, and the benches' `minutes` keep at least four times their CPU time at ff. On the machine of the CI run of f545473 the `line` bench at ff took 786 CPU-seconds against 367 on the machine of de7e527, the drawn line's 198 against 56 to 67 and `powerup` at tt 372 against 187, while `startup` took the same; the `loop` and `model` rows were not measured again, and their `minutes` hold four times their figures above scaled by the `line` bench's 2.14.

| Bench | CPU seconds at ff (ss for `noise`) | Run | `minutes` |
|---|---|---|---|
| `line`, extracted | 786 | `signoff sim` on a fresh clone of f545473, beside other simulations in its last minutes only | 90 |
| `line` of the drawn line's configuration | 198 | `signoff sim` on a fresh clone of f545473, beside two other benches | 30 |
| `startup`, extracted | 108 | `signoff sim` on a fresh clone of f545473, beside two other benches | 10 |
| `comb` | 108 | `signoff sim`, commit 8c3bbbc | 10 |
| `support` | 130 | `signoff sim`, commit 8c3bbbc | 10 |
| `pdcp` | 305 with its 10 mismatch samples | `signoff sim`, commit de7e527 | 45 |
| `cp_match` | 5.3 | `signoff sim` of the tree that went back to the 12.5 uA pump after 1b18001 | 10 |
| `spacing`, one sample | about 92 | `signoff sim` of the deck of 337ed43, two samples | 50 |
| `model`, extracted | 1175 (tables) | `signoff sim` of the tree of 8cd8bc3, beside other benches | 170 |
| `loop`, extracted | 1036 | `signoff sim`, commit de7e527, beside other benches | 150 |
| `range` | 190 (no corners) | `signoff sim`, commit de7e527 | 30 |
| `noise`, schematic line, at ss | 290 | `signoff sim`, commit de7e527 | 65 |
| `bias_step`, extracted (outside CI) | 123 | `signoff sim`, commit de7e527 | 20 |
| `flow` | 322 with the flow on two threads | `signoff sim` of the flow bench | 65 |
| `logic` | 61 | `signoff sim` | 15 |
| `powerup`, extracted | 372 at tt (ss and ff not timed on this machine; within 15 % of tt in the run of 7c5891c) | `signoff sim` on a fresh clone of f545473, beside two other benches | 40 |

## Design

| Block | Circuit | MOSFETs |
|---|---|---|
| `delay_line` | AND-gated input cell, eight current-starved cells (starving pair 12/1 um P and 8/2 um N, sized for the drawn cell's wiring) with a 1, 2, 4 unit MIM band bank on the starved node, a full dummy cell with a tap buffer input on ph8, a V-to-I bias with a floor current and a separate bias copy for the input cell and the dummy, and on every node one 1.5/3 um input inverter that feeds a service and a combiner output inverter. The only block that is drawn (`layout/`) | 217 |
| `startup` | line enable set by the ungated reference's falling edge, reference enable set by the falling edge of ph0, matched NAND gates on ph0 and ph8, 8/0.5 um preset PMOS | 49 |
| `pfd` | NAND-based three-state detector with a slow-slew reset path, overlap 147, 196 and 103 ps at tt, ss and ff | 40 |
| `reshaper` | slow-slew NAND mask and NAND on each path, the bypass input holding the mask high, each NAND into three inverters to the true output and two to the complement, timed to cross together | 38 |
| `cp` | current-steering pump with transmission-gate switches (LVT NMOS) scaled with its current, 31 uA at tt, and a two-stage `vrep` buffer (complementary folded cascode and an NMOS output stage, Miller compensated) that follows `vctrl` within 0.4 mV from 0.3 to 1.5 V | 33 |
| `loop_cap` | five `cap_mim_m3_1`, 30 x 30 um each (about 9 pF) | 0 |
| `edge_combiner` | NAND pulse generators with a `res_high_po` RC delay, a NAND-NOR-NAND tree, a 9-MOSFET TSPC toggle, pulsed-latch select retiming | 149 |
| `out_buffer` | four tapered inverters into 100 fF | 8 |
| `iref` | Vgs/R source on about 80 kohm of `res_high_po`, its LVT 4/7 um device run above its zero-tempco point so the floor and comparator outputs fall only 0 to 5 % from -40 to 105 C, LVT 48/3 um mirrors and its own start-up; the pump output from a bandgap-derived core of its own (a 1:8 pair of vertical PNPs, Vbe/R plus VT ln 8/R on `res_high_po`, an NMOS-input amplifier and a start-up that compares its current with the first core's), flat with temperature so that only the resistors' sheet spread is left; three 10 uA outputs | 24 and 9 PNPs |
| `vctrl_comp` | three clocked comparators on a `res_high_po` divider (about 0.45 V, vdd/2 and 1.29 V at tt), tails mirrored 1:1 from an 8/2 um bias diode that holds the bias pin near 0.75 V; stopped by `comp_en`, which steers the bias current into a matched dummy diode so that the reference's outputs see no step | 53 |
| `lock_sampler` | four TSPC flip-flops on ph1, ph3, ph5 and ph7, clocked by ph0 | 44 |
| `clock_div` | reference buffer and two TSPC toggle stages | 28 |

The top level `blocks/edge_comb.sp` adds estimated wire loads (0.2 fF/um) on the nets between blocks. The delay line's own wiring comes from its extraction. No top-level load stood for wiring inside the line, so the estimates from the line's ports to the other blocks all stay. The top level also buffers the sampler clock from ph0 and the select retime clock from ph8 with a dummy buffer on the other tap, so ph0 and ph8 carry equal loads into the detector. The whole loop holds 687 MOSFETs (`python3 tools/count_mosfets.py edge_comb blocks/*.sp`).

The PFD compares ph8 edge n with ph0 edge n+1. After `startb` rises, the start-up block lets one whole reference pulse into the line on the next falling reference edge, and opens the detector's reference input on the falling edge of the first ph0 pulse. The pairing is set by counting edges, so no band or corner can start the loop toward a harmonic.

## Drawn delay line

The delay line with its band bank is the only block that is drawn. `layout/delay_line.tcl` places the kit's Magic device generators and the kit's `and2_1` and writes every wire as a straight segment, and `make layout` runs it into `build/layout/delay_line.gds`, which is never committed. `layout/README.md` gives the floorplan, the matching, what each metal layer carries and where each port lies.

`signoff/delay_line.toml` (kind analog) checks the layout in the kit's KLayout deck and Magic's full rules, matches it to `blocks/delay_line.sp` in netgen, extracts its capacitance and runs the line bench on the extracted line at tt, ss and ff for `line_vctrl_drawn`. That bench is `benches/line_alone.sp`, the line bench's circuit with the floor current from a 10 uA bench source, because a row of the analog configuration is judged only when every block in its bench is drawn. Both line benches include the same circuit (`benches/line_circuit.inc`). Since its row reads only the lock point, the drawn line's bench runs the loop bench's short band search (`benches/lock_point.control`) in place of the sweep of every band (`benches/line.control`); in the same band at every corner it came within 4 mV of the sweep's lock point (`signoff sim` of both decks at tt, ss and ff: 0.893 against 0.889 V, 0.913 against 0.916 V, 0.849 against 0.849 V). The scripts that build decks from a bench's circuit write these includes out through `benches/circuit.awk`. The fault `tap_cut` (`tests/faults/tap_cut.patch`) stops the wire from cell 1 to its tap buffer at the next cell's input in the layout script, and LVS must fail.

In `signoff/edge_comb.toml` the line takes the same layout key, so the `line`, `spacing`, `startup`, `model` and `loop` benches simulate the extracted netlist. The chain nodes `tap0` to `tap8` are labelled in the layout's top cell, so the line and spacing benches can still probe them under a layout fault. The fault `band_cap_unswitched` patches the layout script as well as the schematic, and rebuilds the GDS before the range bench runs. A range point whose band search leaves the supply range with the delay still on one side of a period prints its last timed point in place of the lock point, when that point already lies past a threshold, so the margin printed bounds the true one; otherwise the point gives no figure and the bench fails.

## Controller

`edge_comb_ctrl` (SystemVerilog in `rtl/`, one module a file) runs on `clk_div4`, the reference divided by four (40 MHz). After reset it holds `startb` low, which presets the loop, and finds the band by a binary search from the most significant bit. Each trial presets the loop for 4 cycles, releases it and reads `vc_mid` after the settle count. A low reading keeps the bit at once, because `vctrl` only falls after a preset, and a high reading clears it only when the count has ended. After the last bit the loop is preset and released once more in the chosen band. Lock is declared after 64 consecutive cycles of code 1100 with `vctrl` inside the comparator window. Four consecutive wrong codes, or a window miss at the check every 256 cycles, clear lock and set the sticky loss-of-lock flag. Calibration fails when `vctrl` is outside the window after the final settle, or when lock is not reached within 256 cycles. The comparators run (`comp_en`) while the controller reads them: in the search, and while lock is low with detection enabled; in lock they stop, because each latch kicks `vrep` and so the loop, and start again four cycles before each window check (DR-18). The comparator outputs and the code pass through two-flop synchronisers, and the reset is asserted asynchronously and released through a synchroniser. `rtl/README.md` gives the ports, the sequence and every reset value.

| Register | Address | Fields | Reset |
|---|---|---|---|
| CTRL | 0 | ratio[1:0] (0: x0.5, 1: x1, 2: x2, 3: x4), bypass[2], band_manual[3], recal[4] (clears itself) | x4, reshaper on, search |
| BAND | 1 | manual band[2:0] | 0 |
| SETTLE | 2 | settle count per trial in units of 4 cycles | 14 (1.4 us) |
| STATUS | 3 | lock[0], cal_done[1], cal_fail[2], loss_of_lock[3] (write 1 to clear), band in use[6:4] | 0x40 |

The ratio selects enable tap 8 for x0.5, taps 4 and 8 for x1, taps 2, 4, 6 and 8 for x2, and every tap for x4. They are flops loaded by the CTRL write and launched on the rising edge of `clk_div4`, and the combiner retimes them in pulsed latches after ph8, so a ratio change never relocks the loop. A select edge must reach the combiner outside the latches' transparent window. With a kit flop in place of the controller's own, it arrives 710.5, 691.8 and 685.4 ps before the window at tt, ss and ff (project row `select_window`, model bench), and the routed clock tree must stay inside that margin. Both edges of `clk_div4` follow a rising reference edge, so a launch on the falling edge would give about the same margin (`rtl/README.md`). Writes in the first two controller cycles after reset are lost in the reset synchroniser.

## Controller flow

`flow/run.sh` takes `edge_comb_ctrl` through the stock OpenROAD flow in `$FLOW_HOME` on sky130hd, with the RTL read by Yosys's `read_slang`, and is the `flow` bench of `signoff/edge_comb.toml` (no corners, since it times the kit's slow and fast Liberty corners itself). The clock is `clk_div4` at 25 ns with a 5 % derate, the register bus has 30 % of the period on each side, the outputs to the analog blocks must settle within half a period, and the comparator, code and reset inputs are bounded to 2 ns up to their first synchroniser stage. The flow repairs both corners at once, and sign-off timing then loads one corner's Liberty at a time with the flow's extracted parasitics. `flow/README.md` gives the settings, the traps met and the figures of its last run.

## Loop model

`model/` holds an event-driven C++ model of the loop around the Verilated controller (`build/model/loopmodel`, `model/README.md`). It steps one reference cycle at a time: the ph8 edge is the ph0 edge plus the line delay D(band, `vctrl`), and `vctrl` steps by Q(e, `vctrl`)/C each cycle, where e is the phase error at the detector. It models the start-up pairing by count, the lock sampler's code, the clocked comparators, and the controller's select launch and the select latches' transparent window after ph8, so it counts output edges through a ratio change. Every analog quantity comes from tables that the `model` bench measures on the transistor blocks at the corner, in its own run folder:

| Table | Measured by |
|---|---|
| line delay for every band against `vctrl` | one short transient a point on the line bench's circuit, timed on the eighth edge after the idle start, where the delay has settled, so that the start offsets are counted once (DR-26): every band at vdd/2 and at the top of a 150 mV grid through vdd/2, the bands that the band search can reach (a lock point within 30 mV of vdd/2 or of the mid threshold counts both ways) on that grid from the top to one or two points past their lock points, and the selected band every 50 mV within 0.15 V of its lock point, and every other band that the search can reach every 25 mV within 50 mV of its coarse lock point (or the mid threshold), each checked at points halfway between (`line_interp_error_ps` over every check point, and `line_interp_search_ps` where the search reads each band that the model's cold start released, both at most 5 ps) |
| charge per cycle against phase error, both reshaper modes | the `pdcp` circuit at 0.4 V, at the lock point and at 1.4 V, 10 ps a cycle, and at the lock point 2.5 ps a cycle within 50 ps of zero |
| comparator thresholds and sense | `vctrl_comp` clocked at 40 MHz on slow `vrep` ramps both ways |
| loop capacitance, preset level and time constant, pull-up at release | the loop capacitor node with every block that hangs on it |
| the first edges after an idle line starts, against the settled delay | one run of eight edges at the lock point |
| select latch window and delay, controller clock and select launch against ph0 (`retime.tbl`) | a short run of the combiner, the clock divider and a kit flop for the controller's (`benches/model_retime.sp`), with the reference's delay to ph0 from the line start run |
| the lag of the line's bias lines behind `vctrl` (`bias.tbl`) | a 10 mV `vctrl` step at the lock point: the share of the step left on the first edge after it, referred to a step at that edge's ph0, and the time constant of the rest |

The bench prints `bandwidth_mhz`, the closed-loop -3 dB frequency of the sampled loop with the bias lag, at the steepest small-signal gain within 40 ps of the detector's zero, the higher of the two modes (DR-17, DR-25), with `peaking_db` and the loop gains `beta_on` and `beta_bypass` beside it; `lock_us` (cold start from reset, band search included); `ratio_glitches` (every change between the four ratios at the controller clock phase measured at the corner, with a select inside the latches' window or past ph1 counted as a glitch; `ratio_glitch_phases` gives how many of 16 clock phases over a reference period would glitch); and the band that the search chose beside the one that the table puts the lock point in. The `loop` bench runs the same script in a reduced form (the preset band's fine points, the charge at the lock point, the start-up node, the line's first edges and the bias step) beside its lock run, runs the model from the same preset and compares the two pair by pair (`model_error_pct`, see Loop bench). `model/README.md` gives the model's equations, its bandwidth and its tests. `make model-crossings` runs the bench at the five crossing corners (`doc/crossings.md`).

In the CI run of b3672d4 `line_interp_error_ps` reads 2.56, 4.82 and 1.79 ps at tt, ss and ff and `line_interp_search_ps` 1.67, 2.16 and 0.23 ps. The ss figure, 0.18 ps under the bench's 5 ps limit, rose from 1.58 ps when check points were added in the bands that the search only tries, and it is the least margin of the bench's own checks.

The line table is not taken on one `vctrl` staircase a band, as first planned. After a step the line needs several reference cycles before its delay settles (in a hand run of a 50 mV staircase in band 3 at tt, the second edge after a step was 14 ps short at mid-range and up to 84 ps short near 0.4 V), so a staircase that holds 5 ps needs about four cycles a level, and one with 25 mV levels took 36 CPU-minutes at tt (a `signoff sim` of that first form of the bench). Single-level runs start from a settled operating point and cost about 2 s a point at tt.

## Logic bench

The `logic` bench builds a Verilator testbench (`tests/logic/logic_tb.cpp`) from `rtl/` and `model/` inside its own run folder, so a patched copy of the RTL is what it tests, and closes the controller's loops around the model on the table sets in `tests/cases/model_tt`, `model_ss` and `model_ff`. Those tables are generated by `tests/cases/make_model_tables.py` from the line and detector figures that the schematic benches gave, and say so. Its cases cover lock at each shape, a reference beyond the slowest and the fastest band (calibration fails, `cal_fail` set, lock never declared), lock points at mid-supply and at every band edge, reset in a search, recalibration, manual band, loss of lock from line shifts that leave the window, from a stuck pump and from exactly four wrong codes (after which lock must wait for 64 clean codes again), a reference phase jump through which lock holds, the late crossing of DR-14 (the exact band, and no trial bit cleared before its count ends), all 12 ratio changes at 8 clock phases, a line shift out of the window with clean codes that the first window check after it must see (`window_check_wake`), a loss on wrong codes after such a shift, after which lock must not return on the stale window (`loss_codes_stale_window`), a lock on the last acquire cycle across a sweep of the wrong-code length (`lock_at_acquire_end`), one to three wrong codes and split wrong codes that keep lock against four that drop it, an acquire time-out in a manual band with the code held wrong, `recal` after a failure and in mid-search, lock exactly at the 64th clean code as the detector saw it, and a loss on the edge of a write-1-to-clear. In every case the bench checks at each controller edge that the comparators run whenever their reading is used, are stopped in lock away from a check, and have run four cycles before each check, that `lock` and `cal_fail` are never high together, and that `lock` is never high with `startb` low. It prints `failures` (failed checks) and `cases`, then runs the Icarus reset test (`tests/logic/reset_tb.sv`), which asserts reset at seven points of a calibration, checks each output's reset value and that each reset point was reached, and prints `reset_unknowns`. The faults `lock_lost_two_codes`, `no_acquire_timeout`, `recal_keeps_cal_fail` and `lock_after_62_codes` plant the four mutations of DR-22 in a copy of the RTL, and `logic_bench` must fail on each.

## Loop bench

The `loop` bench (`benches/loop.sh`) first measures the comparator thresholds at the corner (`benches/model_comp.sp`), because the controller's band search reads the mid comparator, not vdd/2. It then finds the band and the lock point on the line bench's circuit, through the cell netlist that signoff supplies, with the short search of `benches/lock_point.control`: the band bits are tried from the most significant down, at the measured mid threshold, as the controller tries them, and the last points around the lock point are timed on the seventh edge after the line starts, where the delay has settled, with time steps of at most 10 ps (DR-28). This takes a few short transients in place of the line bench's sweep of every band. `vctrl` is preset at the lock point.

The whole transistor loop took over 30 CPU-minutes a corner, so the bench runs the specification's two runs in its place, and every figure names its run (`settling_run` and `lock_run` in its output):

| Run | Circuit | Length | Figures |
|---|---|---|---|
| lock | every block as transistors, controller in `d_cosim` | from the lock point preset, x4 to 0.3 us, then one controller cycle each at x2 and x1 and 19 reference cycles at x0.5 (73 compared pairs), with one window check | `spe_ps` (last 20 pairs), `lock_ns`, `settle_ns`, `first_error_ps`, the model comparison, duty, period jitter, taps, power, edge counts, the correction, and the comparators' ripple |
| settling | the line fitted to this corner's tables (`benches/fitted_line.sh`) with the bias lag, every other block as transistors, controller in `d_cosim` | 0.4 us at x4 from the preset | `lock_flag_ns`, `lock_flag_falls`, `lock_wrong_codes`, `settling_run_*` |
| settling, bypassed | as above, reshaper bypassed, fixed levels through kit buffers, x0.5 | 60 reference cycles from its own lock point: the lock point less the release pull-up of the tables' start-up run, moved by the bypassed detector's zero crossing over the delay slope | `spe_bypass_ps` |
| model tables | | the preset band every 50 mV within 0.1 V of the lock point with check points between, on a settled edge, the reshaper-on charge at the lock point, the bypassed charge within 100 ps of zero there, the start-up node, the line's first edges and the bias step | |

The static phase error is the magnitude of the mean phase error over the lock run's last 20 pairs (DR-27). The feedback is always ph8, so those pairs count whatever ratio the output has by then. `lock_ns` is the first time after which the phase error stays within 10 ps of that mean, and `settle_ns` the first from which it stays within 10 % of its first distance from it. `loopmeas` refuses a run that is still settling inside its last 20 pairs, and the bench prints how many pairs lie between `lock_ns` and those 20 (`lock_run_margin_pairs`) and how long after `lock_ns` the output figures' eight x4 cycles begin (`lock_run_output_margin_ns`); it fails when the output cycles begin before lock. The run must also show the correction: the settled error must be under half of the first (`first_error_ps`).

The lock run also holds one window check, so that the comparators' kick on the loop can be seen (DR-18). The wrapper presets the lock detector's check counter on the edge on which lock rises, so that the check reads the window nine controller edges later instead of 256. The comparators then stop one edge after lock (about 213 ns), wake four edges before the check (about 313 ns) and stop again one edge after it (about 438 ns). `ripple_ps` is the peak-to-peak of the four-cycle pattern of the phase error over the quiet cycles from the first stop to the wake: the pairs are cut to whole controller cycles, a straight line fitted to them is taken out because the loop may still be settling (at ss it still falls about 0.3 ps a pair there), and the pattern is the mean over the cycles of each of the four positions. `ripple_check_ps` is the same over the cycles from the wake to one controller cycle past the second stop. The project row `ripple` holds `ripple_ps` under 2 ps at every corner. The bench fails if lock does not rise once and hold through the check, or if the comparators do not stop, wake and stop again inside the run. The lock run of the CI run of 301b318, before the comparators were stopped in lock, gives 0.14, 0.04 and 0.15 ps at tt, ss and ff by the same measure over its cycles after 214 ns, so the comparators' kick was already small on this loop, against the 5.8 ps of the design review.

The model then runs from the same preset on the tables of this corner, with the bias lag that the tables' step measured, and `loopmodel --compare` sets its pairs beside the lock run's. `model_error_pct` is the worst difference of the two phase errors over the first ten pairs, over the transistors' first error, and both first errors are printed beside it (`transistor_first_error_ps`, `model_first_error_ps`). The bench writes both series to `lock_compare.txt` in its run folder, from which `doc/lock_tt.png` is drawn. An idle line runs its first edges fast (the first edge about 200 ps short at tt), which sets most of the starting error; the model takes those offsets from its line start table, and they set the worst pair, pair 0, at every corner.

The fitted line keeps the schematic's bias section, so `vctrl` and `ifloor` carry their real loads, and replaces the nine stages by ramps whose rate follows the tables: the delay against `vctrl`, read through the same lag of the bias lines behind `vctrl` that the model applies (DR-26), and, for the first pulses after an idle start, the line start table's offsets, counted on the ph0 edges. The ramps add 2.05 ps a stage, which the fit takes off. It holds the preset band alone, so the bench fails if the controller moves the band in the settling run. It leaves out the cells' switching kicks on the bias lines, which the lock run keeps; they move the static phase error by a few ps (0.3, 16.2 and 2.9 ps in the settling run against 3.2, 21.5 and 1.1 ps in the lock run of the CI run of 6b15582). The combiner and the output buffer are left out of the settling runs.

In both reshaper-on runs the controller RTL drives `startb`, `band`, `sel`, `bypass` and `comp_en` through ngspice's `d_cosim` (Icarus), each through a kit buffer, and reads `clk_div4`, the comparator outputs and the sampler code back through bridges. A bench wrapper (`benches/ctrl_preset.sv`) starts it from preset codes with `rst_n` high from time zero: manual band (the one that the lock point search chose), x4, the sequencer released and the lock counter four counts short of its threshold (DR-11, DR-12). It also holds the lock count until 100 ns, because the sampler's first codes come from a line that holds no pulse yet. `startb` is then high from about 60 ps, and the start-up preset pulls `vctrl` up by about 35 mV while it rises. In the lock run the ratio changes are CTRL writes four reference cycles before each nominal segment end, so the selects move at a controller clock edge, and the segments are taken from the select edges in the run. The settling run makes no writes. The bench prints when the controller's lock flag rises in the settling run (`lock_flag_ns`), how often it falls afterwards (`lock_flag_falls`, which must be 0, or the bench fails) and how many wrong codes the lock detector counted after the hold (`lock_wrong_codes`). ngspice lowers the transient tolerance `trtol` from 7 to 1 when a circuit holds XSPICE devices, so every deck sets `xtrtol=7`. The lock run and the model tables run side by side, one thread a run, and the two settling runs follow the tables, since the fit needs them.

`loopmeas` reads the raw files. The phase error is the time from the ph8 edge of reference edge n to the ph0 edge of edge n+1. Duty, period jitter and the four x4 periods by position are taken on both output edges over the last 8 x4 cycles of the lock run, and ratio errors count the output edges in every reference cycle from those 8 cycles on, the cycle that holds each select edge against the nearer of the old and the new ratio. Time steps are at most 16 ps, which agreed with 8 ps steps within 0.5 ps on the bypassed transistor run at tt.

## Detector bench

The `pdcp` bench drives the PFD, the reshaper and the pump with kit-buffered edges, with `vctrl` held through a small `res_high_po` from a source (an RC of about 0.9 ns with the loop capacitor, so each cycle's charge has passed before the next cycle's window), and moves the feedback one 5 ps step a cycle, so one transient gives the net charge of every cycle against phase error. The nominal run sweeps -100 to 100 ps at vdd/2 in both modes, the span that the gain reads, and -60 to 60 ps at 0.4 and 1.4 V with the reshaper on. The pump current comes from four short bypassed runs at -400, -200, 200 and 400 ps, each after three cycles of sweep, which put them within 0.001 fC of a sweep from -400 ps at ff. Against the earlier -400 to 400 ps sweeps the gain ratio moved by at most 0.11 % and the offsets by at most 0.025 ps at tt, ss and ff, and the nominal run took 108 CPU-seconds at ff against 287 (`signoff sim` of both decks side by side). `offset_bypass_ps` is printed when the bypassed curve crosses zero within 100 ps. `offset_ps` is the worst zero crossing of the three reshaper-on curves. A mismatch sample runs only the three narrow reshaper-on sweeps (at 0.4 V, vdd/2 and 1.4 V), because `spe_mismatch` reads nothing else. An offset beyond 60 ps leaves a curve with no zero crossing, so the run prints no offset and the row fails. With sweeps of -100 to 100 ps the narrow sweep at vdd/2 put the zero crossing at -12.090 ps against -12.088 ps from the full sweep (hand runs of the bench deck with the tt header), and the narrower sweeps gave the same worst ss sample, 26.104 ps against 26.107 ps (`signoff sim` of the pdcp bench at ss). Time steps are at most 20 ps. On tt mismatch sample 1, 15 ps steps moved the three zero crossings by at most 1.3 ps and 50 ps steps by up to 9 ps, and 10 ps steps stopped with a time step too small in the pump at 151 ns, so 20 ps stays.

The PFD's reset overlap is 147, 196 and 103 ps at tt, ss and ff, and the reshaper's mask window about 0.7 of it at every corner (pdcp bench runs of the three corners on commit 4ea3f9a). The overlap at ff lies below the plan's 120 to 200 ps, because the reset path's ss to ff ratio stays near 1.9 with these stages, and ss was brought inside 200 ps first. The reshaper-on curve at ff shows no dead zone beyond the cycle-to-cycle noise of the sweep.

## Pump bench

The `cp_match` bench holds UP or DN on through kit buffers and sweeps `vctrl` from 0.4 to 1.4 V in 50 mV steps (DC) at 1.71 V, the lowest supply, with the pump biased from `iref`. It prints the worst difference of UP and DN over their mean (`up_dn_mismatch_pct`), the least and largest current (`icp_min_ua`, `icp_max_ua`), each current's change over the sweep, and the least margin of the source and sink devices' drain-source voltage over their vdsat at the operating point (`sat_margin_mv`). The project rows `pump_match` (at most 10 %), `pump_current_low` and `pump_current_high` (25 to 40 uA) and `pump_saturation` (at least 0 mV) hold them at every corner, and `bypass_zero` holds the pdcp bench's bypassed zero crossing within 10 ps (DR-24). The fault `pump_sink_narrow` draws the sink mirror 40 um wide instead of 50 um, so DN carries about a fifth less than UP, and is caught by `pump_match` at every corner. Every row is met at tt, ss and ff, and `make crossings` runs the bench at the five crossings (`doc/crossings.md`).

## Power-up bench

The `powerup` bench (`benches/powerup.sp`) ramps the supply of the whole macro from 0 V to the corner's supply in 20 ns, with the 160 MHz reference running from time zero through a kit `clkbuf_4` and `clk_out` into 100 fF. A kit tie cell holds the controller's outputs at their reset values (`startb` low, so the loop is preset, band 4, x4, reshaper on), except `comp_en`, which is high as after the controller's first edge, so `clk_div4` clocks the comparators throughout. `vrep_start_ns` is the time from `vdd` reaching 1.71 V after which `vrep` stays within 50 mV of `vctrl`, and `vc_mid_ns` the time after which the mid comparator reads 1 for good. The project row `powerup_vrep` holds `vrep_start_ns` at 1500 ns or less at every corner, half the time that `rst_n` must stay low after power-up (`rtl/README.md`, Calibration). The run lasts 1.6 us, so a `vrep` that never comes within 50 mV fails the row.

With `vctrl` preset at the supply, the output stage of the `vrep` buffer tops out 43.7, 47.3 and 42.1 mV below it at tt, ss and ff (`vrep_error_end_mv`), outside the 0.3 to 1.5 V over which it follows within 0.4 mV. The error ripples by 2.4 to 3.1 mV while the comparators are clocked, so near that ceiling the figure is set by the last ripple peak that crosses 50 mV, and the mid comparator reads 1 for good well before it, from 533, 651 and 409 ns. In an earlier form of the bench deck (band 1 in place of 4, steps of at most 50 ps) run by hand to 3 us at tt and ss, which gave the same figures within 0.2 ns, the pump's bias started between 300 and 500 ns, and from 1.2 us to the end the error stayed between 43.4 and 46.5 mV at tt and between 45.8 and 48.2 mV at ss, so at ss the kicks come within 1.8 mV of the 50 mV.

## Range bench

The `range` bench (`benches/range.sh`, no corners) checks that the band that the search selects holds lock with margin where the range is tightest: ff at 105 C and 1.89 V, ff at 105 C and 1.71 V, and ss at -40 C and 1.71 V, each with its process's resistor and capacitor corner. signoff gives a bench with no corners the typical header, so the script moves that header to each point (process, supply, temperature, passives) and fails if any corner line is left unchanged. At each point it measures the comparator thresholds on `benches/model_comp.sp`, finds the band and the lock point on the line bench's circuit with the loop bench's short search, reading the band rule at the measured mid threshold, and prints the band, the lock point and its margin to the low and high thresholds. The project row `range` holds the least of the six margins at 100 mV or more. A comparator with the wrong sense, or a point with no lock point, fails the bench.

`make range` runs the same points with 10 mismatch seeds each (`MC_MM_SWITCH` and the seed set in the header), and the drift runs: at tt, ss and ff and at 1.71 and 1.89 V, the band selected at one temperature end is held while the line moves to the other end, and the lock point and its margins are printed there.

## Noise bench

The `noise` bench (`benches/noise.sh`) estimates the random jitter of the 640 MHz output at ss from simulated impulse sensitivities and `.noise` device noise on the schematic. `rj_ps` is the absolute jitter of an output edge against a noiseless reference edge, one sample a reference cycle, integrated from 10 kHz to 80 MHz, for the worse of the two output edges; period jitter and the phase noise of the whole clock are smaller. ngspice has no periodic noise analysis and its devices are silent in a transient, so `rj_ps` is an estimate of this kind, never the jitter of a noiseless transient. The line is the schematic (`blocks/delay_line.sp`, included by the script, which is why `delay_line` is left out of the bench's cell list), as the row reads, and every other block comes from signoff's netlist.

The bench finds the band and the lock point of the corner with the loop bench's short search, holds `vctrl` there by a source, takes the line's floor current from `iref`, runs the combiner at x4 with the output buffer into 100 fF and loads the taps as the top level does (`benches/noise_path.sp`). An unkicked run times every node of the two latest output edges: tap 8, which passes the input gate, the input cell and eight cells and gives the falling output edge, and tap 7, which passes the input cell and seven cells and its own tap buffer, pulse generator and tree and gives the rising one. Cell 4 stands for every cell up to the tap, because every chain node carries the same gates, band bank and load. In one transient every kicked node takes 20 small charge kicks, one a reference edge, spread over its own transition, and its sensitivity is the change of its stage delay over the kick's charge. Each kick is sized to move its stage by about 1 ps.

Device noise comes from `.noise` (Sparse solver, since KLU breaks `.noise`) at three bias points across each node's transition, with the node held by a source at its value in the unkicked run, from 10 kHz to 1 GHz. The value at 1 GHz is taken as white and the rest as flicker. The loop enters with its measured bias lag: beta = K G / C from the line's slope K, the detector-pump gain G on the pdcp circuit at the lock point and the loop capacitance C, and the share and time constant of a `vctrl` step on the line. A cell's own noise passes the loop's high-pass, with its peaking; the noise of the bias lines, which the input cell shares with the cells, passes the loop's correction of both; the pump's noise with both switches on, its share from `iref` and the comparators' noise through `vrep` reach `vctrl` as charge each cycle; nodes outside the loop count whole. Sources add as powers. `meas/noisemeas.md` gives the transfers and the arithmetic.

The estimate leaves out the reference's own jitter, supply and substrate noise, the timing noise of the detector and the reshaper, the start-up block, the sampler and the clock divider, mismatch, the extracted line's wiring and every corner but ss. It takes the bias noise as fully correlated between the cells and reads the white level at 1 GHz, where the spectra are flat or rising, so both lean high.

| Source | ss |
|---|---|
| `rj_ps`, worst edge (tap 8, falling) | 6.16 ps |
| input gate and input cell | 0.77 ps |
| cells | 2.52 ps |
| tap buffer and combiner | 0.43 ps |
| output buffer | 0.17 ps |
| line bias (V-to-I stage, floor current from `iref`), in the loop | 5.55 ps |
| line bias without the loop (not counted in `rj_ps`) | 5.62 ps |
| `vctrl`: pump | 0.10 ps |
| `vctrl`: reference through the pump | 0.01 ps |
| `vctrl`: comparators | 0.004 ps |
| tap 7 edge (rising), whole | 5.54 ps |

These figures come from the noise bench at ss in the CI run of commit 830d044, on the schematic line, with beta = 0.050 (G = 0.132 fC/ps with the 31 uA pump and the five-plate capacitor) and 0.71 of a bias step left on the first edge. The loop corrects little of the bias noise at this beta, so the line's bias dominates, with 39 % margin to the row. An RC filter on the floor mirror's gate would lower `rj_ps` to about 4.6 ps (hand runs of the bench's bias deck at ss, which gave 6.34 ps without it); it is not built (`signoff/pending`, `noise_bias_filter`). `doc/phase_noise_ss.png` (drawn by `tools/phase_noise_plot.sh` from the noise bench's folder in the CI run of commit 6b15582) shows the phase noise at 640 MHz by source. A kicked run that stops with a time step too small is retried once with every kick 0.1 ps later, which doubles the bench's time.

## Use

`signoff` is a tool that the project needs: it is installed on the machine and judges every row. Only a run that ends in SIGNOFF PASS is signed off. While rows stay open, `signoff run` ends in SIGNOFF OPEN and the open rows stand in `signoff/pending` with their reasons.

Every command below does its own set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make loop` | builds the measurement code and the model, draws the line, and runs the loop bench at the typical corner, printing its figures |
| `make model` | builds the model, draws the line, and runs the model bench at the typical corner: block tables, then the loop model |
| `make logic` | the controller's Verilator testbench around the model and the Icarus reset test |
| `make layout` | draws the delay line with Magic (`layout/delay_line.tcl`) into `build/layout/delay_line.gds` |
| `make datasheet` | writes `doc/datasheet.md` with `tools/datasheet.py` from the reports, tables and values that `make test` leaves in `build/signoff/`; the file must not be edited by hand |
| `make test` | builds everything, draws the line, runs the unit tests, runs `signoff run` on `signoff/delay_line.toml` and `signoff/edge_comb.toml` whole, side by side, makes the datasheet again from that run into `build/datasheet.md`, says whether the committed one holds the same figures, and prints `signoff/pending` |
| `make startup-bands` | the start-up release in every band at tt, ss and ff (outside CI, about 33 CPU-minutes) |
| `make crossings` | the block benches at the crossings, with passives against transistors, and at the range's fast end, and the reference at both temperature ends of tt, ss and ff (outside CI, about 47 CPU-minutes) |
| `make range` | the range bench's three points with 10 mismatch samples each, and the drift after calibration at either temperature end at tt, ss and ff and both supply ends (outside CI, about 50 CPU-minutes) |
| `make bias-step` | the line's delay after a 10 mV `vctrl` step at its lock point, at tt, ss, ff and ff at 105 C and 1.71 V (outside CI, about 12 CPU-minutes) |
| `make model-crossings` | the model bench at the five crossing corners of `dev/crossings.toml`, for the bandwidth with the bias pole (outside CI, about 70 CPU-minutes; it stops at `ff_hot_high` today, `signoff/pending`) |
| `make plots` | runs the line bench at tt and draws `doc/tuning_tt.png` from it and `doc/lock_tt.png` from the last `make loop` (installs gnuplot where it is missing) |

`make loop` and `make model` print every figure and row of their bench and fail as `signoff sim` does (make exits with 2) while any of the bench's rows is not met; today that is the feedback-6 rows, which give no figure because they are not built yet (`signoff/pending`). `make datasheet` needs the outputs of `make test` and stops with an error without them. `make plots` takes the line bench's points whatever the status of its rows.

`.ci/run` calls `make test`. ngspice, Magic, Verilator, Icarus, signoff and the SKY130 kit under `$PDK_ROOT` come with the machine. The Debian packages that the build uses (cmake, g++, make, gawk, patch, python3, time, and gnuplot for the plots) are installed by `tools/setup.sh` where they are missing.

## Repository

| Path | Contents |
|---|---|
| `blocks/` | one SPICE subcircuit a block, and the top level `edge_comb.sp` with estimated wire loads |
| `layout/` | the Magic script that draws the delay line, and its notes |
| `benches/` | ngspice testbenches named as the rows use them, and the loop bench script |
| `rtl/` | the controller `edge_comb_ctrl`, one SystemVerilog module a file, and its reference |
| `flow/` | the controller's OpenROAD flow script, its configuration, constraints and sign-off timing |
| `model/` | the C++ loop model around the Verilated controller (`loopmodel`) |
| `meas/` | C++ measurement code that reads ngspice binary raw files (`loopmeas`), and the noise estimate's arithmetic (`noisemeas`) |
| `tests/` | unit test inputs and the model's case tables (`tests/cases/`), the logic testbench and reset test (`tests/logic/`) and planted faults (`tests/faults/`) |
| `signoff/` | the two configurations, their locked limits and the pending list |
| `tools/` | machine set-up, the plots, the crossing runs, the layout picture and the MOSFET count |
| `dev/` | a behavioural loop used while the loop was first closed, and the configuration of the crossing corners. The product never includes them. |
| `doc/` | design review, design failures, the start-up and crossing runs, and plots |
