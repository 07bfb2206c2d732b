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

Every figure below comes from the `signoff run` of both configurations that `.ci/run` made on a clean clone of commit dafade0 on 22 December 2026, in which `signoff/delay_line.toml` and `signoff/edge_comb.toml` both ended in SIGNOFF PASS. The run of 337ed43, before two commits that only move repeated lines of the model bench's deck writer into functions, gave the same figure in every row. `doc/datasheet.md`, which `make datasheet` generates from that run's outputs, lists every row with its limit, its figure at each corner and its source. Every bench that holds the delay line simulates its extracted layout (capacitance only), and the other blocks are schematics with estimated wire loads. The model figures come from the loop model on tables that the same transistor benches measured at the corner. The loop bench runs the specification's two runs (see Loop bench): the static phase errors come from its settling run, on a line fitted to the extracted line's tables, and its other figures from an all-transistor lock run. The corners are tt (1.8 V, 27 C), ss (1.71 V, 105 C, resistors and capacitors high) and ff (1.89 V, -40 C, low). Missed rows stand in `signoff/pending` with their reasons.

| Row | Limit | tt | ss | ff | Bench, source |
|---|---|---|---|---|---|
| Lock from preset (`lock_tt`, `lock`) | at most 1000 ns | 64.3 ns | 45.7 ns | 51.7 ns | loop (lock run), extracted line |
| Static phase error, reshaper on (`spe`) | at most 40 ps | 2.9 ps | 11.8 ps | 5.6 ps | loop (settling run), line fitted to the extracted line's tables |
| Static phase error, bypassed (`spe_bypass`, reported) | 40 ps | 0.56 ps | 48.7 ps, missed | 15.4 ps | loop (settling run), line fitted to the extracted line's tables |
| Detector-pump gain near zero, on over bypassed (`reshaper_gain`) | at least 1.5 | 2.23 | 3.08 | 1.81 | pdcp, schematic (no line) |
| Detector offset, worst of 10 mismatch samples (`spe_mismatch`) | at most 40 ps | 21.0 ps | 24.7 ps | 17.7 ps | pdcp, schematic (no line) |
| Duty at 640 MHz, worst cycle (`duty`) | 47 to 53 % | 49.7 % | 50.3 % | 49.1 % | loop (lock run), extracted line |
| Peak-to-peak period jitter at 640 MHz (`pp_jitter`) | at most 60 ps | 12.8 ps | 14.0 ps | 22.4 ps | loop (lock run), extracted line |
| Random jitter at 640 MHz, 10 kHz to 80 MHz (`random_jitter`) | at most 10 ps | | 6.42 ps | | noise, estimate on the schematic line |
| Output edges off ratio (`ratios`) | 0 | 0 | 0 | 0 | loop (lock run), extracted line |
| Power at 640 MHz into 100 fF (`power`) | at most 6 mW | 2.74 mW | | | loop (lock run), extracted line |
| Lock point in the selected band (`line_vctrl`) | 0.4 to 1.4 V | 0.898 V (band 3) | 1.018 V (band 0) | 0.767 V (band 7) | line, extracted line |
| Lock point of the drawn line alone (`line_vctrl_drawn`) | 0.4 to 1.4 V | 0.893 V (band 3) | 0.913 V (band 0) | 0.849 V (band 7) | line on `benches/line_alone.sp` (short band search), extracted line |
| Least overlap of adjacent bands (`band_overlap`) | at least 10 % | 92.2 % | 90.0 % | 93.7 % | line, extracted line |
| Worst tap spacing error, 10 mismatch samples (`spacing`) | at most 40 ps | 16.4 ps | 21.5 ps | 14.1 ps | spacing, extracted line |
| Loop bandwidth, higher mode (`bandwidth`) | at most 16 MHz | 6.73 MHz | 3.11 MHz | 14.46 MHz | model, extracted line tables |
| Lock from reset, band search included (`lock_time`) | at most 10 us | | 6.13 us | | model, extracted line tables |
| Output edges off count across every ratio change (`ratio_change`, reported) | 0 | 0 | 0 | 0 | model, extracted line tables |
| Settling, model against transistors (`model_agreement`) | at most 20 % | 14.5 % | 12.3 % | 2.9 % | loop (lock run), model and extracted line |
| Logic testbench failed checks (`logic_bench`), 36 cases | 0 | 0 | | | logic, RTL and model |
| Outputs unknown after reset (`logic_reset`) | 0 | 0 | | | logic, RTL in Icarus |
| Controller routed with no violation (`route`) | 0 | 0 | | | flow, routed netlist |
| Setup and hold slack at the kit's slow corner, 5 % derate (`setup_slow`, `hold_slow`) | at least 0 ns | 1.367 and 0.455 ns | | | flow, routed netlist |
| Setup and hold slack at the kit's fast corner, 5 % derate (`setup_fast`, `hold_fast`) | at least 0 ns | 1.801 and 0.097 ns | | | flow, routed netlist |
| Start-up: preset, line start, edge pairing, whole first pulse | project rows | met | met | met | startup, extracted line |
| Least margin of the selected band's lock point to the comparator thresholds at the range's ends (`range`) | project row, at least 100 mV | 186.6 mV (at ss, -40 C, 1.71 V to the high threshold) | | | range, extracted line |

The drawn line measures 247.4 by 39.3 um (9730 um2) and carries 1371 fF of extracted wiring capacitance (`delay_line.area_um2` and `delay_line.wiring_fF`, same run). It has no DRC error in the kit's KLayout deck or in Magic's full rules, and its 308 devices and 26 ports match the schematic in netgen.

The faults were each caught: `tap_cut` by LVS in the delay line's configuration (tap1 cut from its tap buffer), `band_cap_unswitched` by `range` (at ss, -40 C band 0 then stays slower than a period up to 1.56 V, so the margin to the high threshold is at most -341 mV; `signoff sim` of the range bench on a patched copy), `comparator_swap` by `lock_time` at ss (calibration fails and `lock_us` prints the 60 us run length) and `early_band_sample` by the logic bench (50 failed checks).

The two `line` figures differ by up to 102 mV because the drawn line's own bench takes its floor current from a 10 uA bench source, while the loop's takes it from `iref`, which gives 8.5 uA at ss and 11.6 uA at ff. A row of the analog configuration can only be judged when every block in its bench is drawn, and `iref` is not.

The loop bench printed delay slopes of 3.84, 2.60 and 5.11 ns/V at its lock point. In the lock run the starting phase errors were 260, 157 and 303 ps and the settling times 51.7, 39.4 and 39.1 ns, against the model's 44.2, 44.2 and 38.0 ns at tt, ss and ff; at ff the lock run's mean over its last four x4 cycles (-0.5 ps) stands where the earlier 0.25 us run averaged 20 cycles (-2.8 ps), which moves the 10 % band and the settling time from 45.4 to 39.1 ns. The settling run's controller raised its lock flag at 188.5, 188.6 and 188.4 ns, kept it high, and its detector counted no wrong code. The bypassed settling run started from its own lock point, where the bypassed detector's charge crosses zero at -0.5, 41.7 and -14.5 ps. The line bench's slope at its lock point is 3.56, 2.60 and 4.92 ns/V and its largest band step 0.091, 0.156 and 0.068 V. At tt the lock point lies at 0.900 V, on mid-supply, so the search can end in band 2 or 3: the loop bench's search took band 3 and the model's coarse table band 2. In the model bench the line table's interpolation error was 2.7, 3.1 and 1.8 ps, and the cold start locked in 5.50, 6.13 and 3.78 us. The bypassed bandwidth is 2.19, 1.02 and 4.93 MHz. The range bench's least margin, 186.6 mV, lies at ss, -40 C and 1.71 V, where band 0 locks 187 mV under the high threshold, and at its other points the lock point keeps 240 and 280 mV to the low threshold (`doc/crossings.md`).

The current reference is now a Vgs/R source whose outputs fall 0 to 5 % from -40 to 105 C, where the beta multiplier before it rose about 2600 ppm/K. The loop's lock points moved up with it at ss and ff (1.02 and 0.77 V against 0.88 and 0.82 V), because the floor current at ss (105 C) and ff (-40 C) is now 8.5 and 11.6 uA against 10.5 uA for both, and `random_jitter` fell from 9.33 to 6.42 ps, almost all of it in the line bias's share (5.6 against 8.9 ps in a `signoff sim` of the noise bench at ss before the last change to the reference's follower). Which part of the new reference or bias point causes that was not separated. The pump runs at 28.0, 25.2 and 31.4 uA (pdcp bench, same run).

The drawn line's wiring roughly doubled the load on each cell's starved node, so the starving pair and the input switches were doubled (`doc/failures.md`). The wiring is a load that no band switches, so the bands span a narrower range: ss locks in band 0 and ff in band 7, and at ss the lock point lies above mid-supply, where the search ends in band 0 by clearing every bit. The bandwidth at ff has 10 % margin. `spe_bypass`, a reported row, is missed at ss, where the bypassed detector's own zero lies at 41.7 ps and the loop settles at 44.9 ps, while the reshaper holds 15.0 ps.

The plots are made by `tools/plots.sh`: `doc/tuning_tt.png` (delay against `vctrl` for every band) from a `signoff sim` of the line bench at tt on commit 9f18d39, and `doc/lock_tt.png` (`vctrl` and phase error from the preset) from the tt loop run of the CI run of commit f597cdb. Both show the schematic line and were not redrawn for the extracted one. `doc/delay_line_layout.png` is drawn by `tools/layout_png.py` from the GDS of `make layout`. The start-up release in every band and the runs at the crossing corners are in `doc/crossings.md`. The range bench, the crossings with passives against transistors and the drift after calibration are there too.

### CI time

The `.ci/run` of commit dafade0 on a clean clone, with nothing else on the machine, exited 0 after 2074 s and used 248 CPU-minutes (14749 s user and 130 s system time of every process, from `/usr/bin/time`). In the loop's configuration the rows took 1875 s of wall time and the three faults 165 s, and in the delay line's configuration the rows took 86 s. That of f77cce4, where `loopmeas` times the lock run's phase error, took 2130 s and 246 CPU-minutes with the same figures. The run of 337ed43 an hour earlier, equally alone on the machine and with the same figures, took 2588 s and 296 CPU-minutes. Both are still over the 200 CPU-minute budget on this machine, against 359 CPU-minutes for commit d13db0a and 405 for 161267f (`doc/failures.md`). CPU time on this machine grows with the load, and CI itself runs about 14 jobs at once: the lock run at ff took 1116 s of wall time in the CI run of 337ed43. Machines of this kind differ in speed by up to four times, and the benches' `minutes` keep at least four times their CPU time at ff.

This round took out work that no row reads. The loop bench runs the specification's two runs, a settling run on a fitted line and a short all-transistor lock run, in place of 0.44 us and 48 cycles of the whole transistor loop. The model bench sweeps only the bands that its band search can reach. The drawn line's bench runs the short band search. The `band_cap_unswitched` fault is caught by the range bench in one run instead of the line bench at three corners. The spacing samples start from the line's rest state, and the nominal `pdcp` sweeps span the 100 ps that the gain reads. Every deck built on the line bench's circuit starts its operating points from the line's rest state, so the line bench at ff needs no gmin stepping, and neither does the spacing bench, with the combiner's select latch nodes at 1 V.

| Bench | CPU seconds at ff (ss for `noise`) | Run | `minutes` |
|---|---|---|---|
| `line`, extracted | 505 | `signoff sim`, commit 30e425b | 45 |
| `line` of the drawn line's configuration | 56 to 67 | `signoff sim` of its deck on the work tree of 63391cb | 10 |
| `startup`, extracted | 107 | `signoff sim`, commit 30e425b | 10 |
| `comb` | 108 | `signoff sim`, commit 8c3bbbc | 10 |
| `support` | 130 | `signoff sim`, commit 8c3bbbc | 10 |
| `pdcp` | 108 for the nominal run and about 43 a mismatch sample | `signoff sim` of the deck of 337ed43 | 45 |
| `spacing`, one sample | about 92 | `signoff sim` of the deck of 337ed43, two samples | 50 |
| `model`, extracted | 910 to 968 | `signoff sim` of the script of 9f11052 | 80 |
| `loop`, extracted | 1628 | `signoff sim`, commit 4597318, beside the model bench | 110 |
| `range` | 223 (no corners) | `signoff sim`, commit 440a9d4 | 30 |
| `noise`, schematic line, at ss | 589 | `signoff sim`, commit 1e51a29 | 65 |
| `flow` | 322 with the flow on two threads | `signoff sim` of the flow bench | 65 |
| `logic` | 61 | `signoff sim` | 15 |

## Design

| Block | Circuit | MOSFETs |
|---|---|---|
| `delay_line` | AND-gated input cell, eight current-starved cells (starving pair 12/1 um P and 8/2 um N, sized for the drawn cell's wiring) with a 1, 2, 4 unit MIM band bank on the starved node, a full dummy cell with a tap buffer input on ph8, a V-to-I bias with a floor current and a separate bias copy for the input cell and the dummy, and on every node one 1.5/3 um input inverter that feeds a service and a combiner output inverter. The only block that is drawn (`layout/`) | 217 |
| `startup` | line enable set by the ungated reference's falling edge, reference enable set by the falling edge of ph0, matched NAND gates on ph0 and ph8, 8/0.5 um preset PMOS | 49 |
| `pfd` | NAND-based three-state detector with a slow-slew reset path, overlap 147, 196 and 103 ps at tt, ss and ff | 40 |
| `reshaper` | slow-slew NAND mask and NAND on each path, the bypass input holding the mask high | 26 |
| `cp` | current-steering pump with transmission-gate switches (LVT NMOS), about 30 uA at tt, and a two-stage `vrep` buffer (complementary folded cascode and an NMOS output stage, Miller compensated) that follows `vctrl` within 0.4 mV from 0.3 to 1.5 V | 33 |
| `loop_cap` | one `cap_mim_m3_1`, 30 x 30 um | 0 |
| `edge_combiner` | NAND pulse generators with a `res_high_po` RC delay, a NAND-NOR-NAND tree, a 9-MOSFET TSPC toggle, pulsed-latch select retiming | 149 |
| `out_buffer` | four tapered inverters into 100 fF | 8 |
| `iref` | Vgs/R source on about 80 kohm of `res_high_po`, its LVT 4/7 um device run above its zero-tempco point so the outputs fall only 0 to 5 % from -40 to 105 C, LVT 48/3 um mirrors, its own start-up, three 10 uA outputs | 10 |
| `vctrl_comp` | three clocked comparators on a `res_high_po` divider (about 0.45 V, vdd/2 and 1.29 V at tt), tails mirrored 1:1 from an 8/2 um bias diode that holds the bias pin near 0.75 V | 49 |
| `lock_sampler` | four TSPC flip-flops on ph1, ph3, ph5 and ph7, clocked by ph0 | 44 |
| `clock_div` | reference buffer and two TSPC toggle stages | 28 |

The top level `blocks/edge_comb.sp` adds estimated wire loads (0.2 fF/um) on the nets between blocks. The delay line's own wiring comes from its extraction. No top-level load stood for wiring inside the line, so the estimates from the line's ports to the other blocks all stay. The top level also buffers the sampler clock from ph0 and the select retime clock from ph8 with a dummy buffer on the other tap, so ph0 and ph8 carry equal loads into the detector. The whole loop holds 683 MOSFETs (`python3 tools/count_mosfets.py edge_comb blocks/*.sp`).

The PFD compares ph8 edge n with ph0 edge n+1. After `startb` rises, the start-up block lets one whole reference pulse into the line on the next falling reference edge, and opens the detector's reference input on the falling edge of the first ph0 pulse. The pairing is set by counting edges, so no band or corner can start the loop toward a harmonic.

## Drawn delay line

The delay line with its band bank is the only block that is drawn. `layout/delay_line.tcl` places the kit's Magic device generators and the kit's `and2_1` and writes every wire as a straight segment, and `make layout` runs it into `build/layout/delay_line.gds`, which is never committed. `layout/README.md` gives the floorplan, the matching, what each metal layer carries and where each port lies.

`signoff/delay_line.toml` (kind analog) checks the layout in the kit's KLayout deck and Magic's full rules, matches it to `blocks/delay_line.sp` in netgen, extracts its capacitance and runs the line bench on the extracted line at tt, ss and ff for `line_vctrl_drawn`. That bench is `benches/line_alone.sp`, the line bench's circuit with the floor current from a 10 uA bench source, because a row of the analog configuration is judged only when every block in its bench is drawn. Both line benches include the same circuit (`benches/line_circuit.inc`). Since its row reads only the lock point, the drawn line's bench runs the loop bench's short band search (`benches/lock_point.control`) in place of the sweep of every band (`benches/line.control`); in the same band at every corner it came within 4 mV of the sweep's lock point (`signoff sim` of both decks at tt, ss and ff: 0.893 against 0.889 V, 0.913 against 0.916 V, 0.849 against 0.849 V). The scripts that build decks from a bench's circuit write these includes out through `benches/circuit.awk`. The fault `tap_cut` (`tests/faults/tap_cut.patch`) stops the wire from cell 1 to its tap buffer at the next cell's input in the layout script, and LVS must fail.

In `signoff/edge_comb.toml` the line takes the same layout key, so the `line`, `spacing`, `startup`, `model` and `loop` benches simulate the extracted netlist. The chain nodes `tap0` to `tap8` are labelled in the layout's top cell, so the line and spacing benches can still probe them under a layout fault. The fault `band_cap_unswitched` patches the layout script as well as the schematic, and rebuilds the GDS before the range bench runs. A range point whose band search leaves the supply range with the delay still on one side of a period prints its last timed point in place of the lock point, when that point already lies past a threshold, so the margin printed bounds the true one; otherwise the point gives no figure and the bench fails.

## Controller

`edge_comb_ctrl` (SystemVerilog in `rtl/`, one module a file) runs on `clk_div4`, the reference divided by four (40 MHz). After reset it holds `startb` low, which presets the loop, and finds the band by a binary search from the most significant bit. Each trial presets the loop for 4 cycles, releases it and reads `vc_mid` after the settle count. A low reading keeps the bit at once, because `vctrl` only falls after a preset, and a high reading clears it only when the count has ended. After the last bit the loop is preset and released once more in the chosen band. Lock is declared after 64 consecutive cycles of code 1100 with `vctrl` inside the comparator window. Four consecutive wrong codes, or a window miss at the check every 256 cycles, clear lock and set the sticky loss-of-lock flag. Calibration fails when `vctrl` is outside the window after the final settle, or when lock is not reached within 256 cycles. The comparator outputs and the code pass through two-flop synchronisers, and the reset is asserted asynchronously and released through a synchroniser. `rtl/README.md` gives the ports, the sequence and every reset value.

| Register | Address | Fields | Reset |
|---|---|---|---|
| CTRL | 0 | ratio[1:0] (0: x0.5, 1: x1, 2: x2, 3: x4), bypass[2], band_manual[3], recal[4] (clears itself) | x4, reshaper on, search |
| BAND | 1 | manual band[2:0] | 0 |
| SETTLE | 2 | settle count per trial in units of 4 cycles | 10 (1 us) |
| STATUS | 3 | lock[0], cal_done[1], cal_fail[2], loss_of_lock[3] (write 1 to clear), band in use[6:4] | 0x40 |

The ratio selects enable tap 8 for x0.5, taps 4 and 8 for x1, taps 2, 4, 6 and 8 for x2, and every tap for x4. They are flops loaded by the CTRL write, and the combiner retimes them on ph8, so a ratio change never relocks the loop. Writes in the first two controller cycles after reset are lost in the reset synchroniser.

## Controller flow

`flow/run.sh` takes `edge_comb_ctrl` through the stock OpenROAD flow in `$FLOW_HOME` on sky130hd, with the RTL read by Yosys's `read_slang`, and is the `flow` bench of `signoff/edge_comb.toml` (no corners, since it times the kit's slow and fast Liberty corners itself). The clock is `clk_div4` at 25 ns with a 5 % derate, the register bus has 30 % of the period on each side, the outputs to the analog blocks must settle within half a period, and the comparator, code and reset inputs are bounded to 2 ns up to their first synchroniser stage. The flow repairs both corners at once, and sign-off timing then loads one corner's Liberty at a time with the flow's extracted parasitics. `flow/README.md` gives the settings, the traps met and the figures of its last run.

## Loop model

`model/` holds an event-driven C++ model of the loop around the Verilated controller (`build/model/loopmodel`, `model/README.md`). It steps one reference cycle at a time: the ph8 edge is the ph0 edge plus the line delay D(band, `vctrl`), and `vctrl` steps by Q(e, `vctrl`)/C each cycle, where e is the phase error at the detector. It models the start-up pairing by count, the lock sampler's code, the clocked comparators and the select retiming on ph8, so it counts output edges through a ratio change. Every analog quantity comes from tables that the `model` bench measures on the transistor blocks at the corner, in its own run folder:

| Table | Measured by |
|---|---|
| line delay for every band against `vctrl` | one short transient a point on the line bench's circuit: every band at vdd/2 and at the top of a 150 mV grid through vdd/2, the bands that the band search can reach (a lock point within 30 mV of vdd/2 or of the mid threshold counts both ways) on that grid from the top to one or two points past their lock points, and the selected band every 50 mV within 0.15 V of its lock point, checked at the points halfway between (`line_interp_error_ps`, at most 5 ps) |
| charge per cycle against phase error, both reshaper modes | the `pdcp` circuit at 0.4 V, at the lock point and at 1.4 V, 10 ps a cycle |
| comparator thresholds and sense | `vctrl_comp` clocked at 40 MHz on slow `vrep` ramps both ways |
| loop capacitance, preset level and time constant, pull-up at release | the loop capacitor node with every block that hangs on it |
| the first edges after an idle line starts, against the settled delay | one run of eight edges at the lock point |

The bench prints `bandwidth_mhz` (the higher of the two modes, from the decay of a 15 ps phase step inside the reshaper's boosted region), `lock_us` (cold start from reset, band search included), `ratio_glitches` (every change between the four ratios at 16 phases of the controller clock against ph8) and the band that the search chose beside the one that the table puts the lock point in. The `loop` bench runs the same script in a reduced form (the preset band's fine points, the reshaper-on charge at the lock point and the start-up node) beside its transistor loops, runs the model from the same preset, and prints `model_error_pct`, the difference of the two settling times (to within 10 % of the starting error) over the transistors'.

The line table is not taken on one `vctrl` staircase a band, as first planned. After a step the line needs several reference cycles before its delay settles (in a hand run of a 50 mV staircase in band 3 at tt, the second edge after a step was 14 ps short at mid-range and up to 84 ps short near 0.4 V), so a staircase that holds 5 ps needs about four cycles a level, and one with 25 mV levels took 36 CPU-minutes at tt (a `signoff sim` of that first form of the bench). Single-level runs start from a settled operating point and cost about 2 s a point at tt.

## Logic bench

The `logic` bench builds a Verilator testbench (`tests/logic/logic_tb.cpp`) from `rtl/` and `model/` inside its own run folder, so a patched copy of the RTL is what it tests, and closes the controller's loops around the model on the table sets in `tests/cases/model_tt`, `model_ss` and `model_ff`. Those tables are generated by `tests/cases/make_model_tables.py` from the line and detector figures that the schematic benches gave, and say so. Its cases cover lock at each shape, a reference beyond the slowest and the fastest band (calibration fails, `cal_fail` set, lock never declared), lock points at mid-supply and at every band edge, reset in a search, recalibration, manual band, loss of lock from line shifts that leave the window, from a stuck pump and from exactly four wrong codes (after which lock must wait for 64 clean codes again), a reference phase jump through which lock holds, the late crossing of DR-14 (the exact band, and no trial bit cleared before its count ends), and all 12 ratio changes at 8 clock phases. It prints `failures` (failed checks) and `cases`, then runs the Icarus reset test (`tests/logic/reset_tb.sv`), which asserts reset at seven points of a calibration and prints `reset_unknowns`.

## Loop bench

The `loop` bench (`benches/loop.sh`) first finds the band and the lock point on the line bench's circuit, through the cell netlist that signoff supplies. It times the line at vdd/2 from band 7 down, and the first band that is faster than one period there is the one that the band search selects (the highest band whose lock point lies below vdd/2, or band 0 when no band is, as at ss on the extracted line). In that band it brackets the lock point in 0.1 V steps and interpolates between two points 0.1 V apart around it, as the line bench does. This takes 8 or fewer short transients in place of the line bench's 49. `vctrl` is preset at the lock point.

The whole transistor loop took over 30 CPU-minutes a corner (a 0.44 us reshaper-on run and a 48-cycle bypassed run, about 1900 CPU-seconds at ff beside the tables), so the bench runs the specification's two runs in its place, and every figure names its run (`settling_run` and `lock_run` in its output):

| Run | Circuit | Length | Figures |
|---|---|---|---|
| settling | the line fitted to this corner's tables (`benches/fitted_line.sh`), every other block as transistors, controller in `d_cosim` | 0.25 us at x4 from the preset | `spe_ps`, `lock_flag_ns`, `settling_run_*` |
| settling, bypassed | as above, reshaper bypassed, fixed levels through kit buffers, x0.5 | 60 reference cycles from its own lock point: the lock point less the release pull-up of the tables' start-up run, moved by the bypassed detector's zero crossing over the delay slope | `spe_bypass_ps` |
| lock | every block as transistors, controller in `d_cosim` | from the preset, x4 to the first select edge (about 18 reference cycles), then one controller cycle each at x2 and x1 and six reference cycles at x0.5 | `lock_ns`, `settle_ns`, `first_error_ps`, the model comparison, duty, period jitter, taps, power, edge counts, and the correction |
| model tables | | the preset band every 50 mV within 0.1 V of the lock point with check points between, the reshaper-on charge at the lock point, the bypassed charge within 100 ps of zero there, the start-up node and the line's first edges | |

The fitted line keeps the schematic's bias section, so `vctrl` and `ifloor` carry their real loads, and replaces the nine stages by ramps whose rate follows the tables: the delay against `vctrl` (every fine and check point of the band, interpolated linearly) and, for the first pulses after an idle start, the line start table's offsets, counted on the ph0 edges. The ramps add 2.05 ps a stage, which the fit takes off; on the tt tables the fitted line then times within 1 ps of the table at its points. It holds the preset band alone, so the bench fails if the controller moves the band in the settling run. It leaves out the cells' switching kicks on the bias lines and the bias pole, both of which the lock run keeps. Those kicks move the static phase error by a few ps: `signoff sim` of the loop bench gave 2.9, 11.8 and 5.6 ps at tt, ss and ff from the settling run, where the last all-transistor loop (the CI run of d13db0a, 0.25 us at x4) gave 0.9, 15.0 and 2.8 ps, and at ss the lock run's last four x4 cycles read 12.8 ps, still rising. The combiner and the output buffer are left out of the settling runs.

In both reshaper-on runs the controller RTL drives `startb`, `band`, `sel`, `bypass` and `comp_en` through ngspice's `d_cosim` (Icarus), each through a kit buffer, and reads `clk_div4`, the comparator outputs and the sampler code back through bridges. A bench wrapper (`benches/ctrl_preset.sv`) starts it from preset codes with `rst_n` high from time zero: manual band (the one that the lock point search chose), x4, the sequencer released and the lock counter four counts short of its threshold (DR-11, DR-12). It also holds the lock count until 100 ns, because the sampler's first codes come from a line that holds no pulse yet. `startb` is then high from about 60 ps, and the start-up preset pulls `vctrl` up by about 35 mV while it rises (`doc/lock_tt.png`). In the lock run the ratio changes are CTRL writes four reference cycles before each nominal segment end, so the selects move at a controller clock edge, and the segments are taken from the select edges in the run. The settling run makes no writes. The bench prints when the controller's lock flag rises in the settling run (`lock_flag_ns`), how often it falls afterwards (`lock_flag_falls`, which must be 0, or the bench fails) and how many wrong codes the lock detector counted after the hold (`lock_wrong_codes`). The lock run must show the correction: its phase error over the last four x4 cycles (`lock_run_last_error_ps`) must be under half of the first (`lock_run_first_error_ps`), or the bench fails. ngspice lowers the transient tolerance `trtol` from 7 to 1 when a circuit holds XSPICE devices, so every deck sets `xtrtol=7`. The lock run and the model tables run side by side, one thread a run, and the two settling runs follow the tables, since the fit needs them.

The model then runs from the same preset and `model_error_pct` compares its settling time with the lock run's (`settle_ns`, the time from which the phase error stays within 10 % of its first distance from the settled mean). An idle line runs its first edges fast (the first edge about 200 ps short at tt), which sets most of the starting error, so the model takes those offsets from its line start table, as the fitted line does.

`loopmeas` reads the raw files. The phase error is the time from the ph8 edge of reference edge n to the ph0 edge of edge n+1. The static phase error is the magnitude of its mean over the last 20 cycles of the settling run (the signed mean is printed beside it). In the lock run `lock_ns` is the first time after which the phase error stays within 10 ps of its mean over the last four x4 cycles, which stands in for the settled mean, and `settle_ns` takes the same mean; both bands are much wider than the few ps that the error still moves there. A run that settles only inside the averaged cycles (20 in the settling run, 4 in the lock run) gives no figure and fails the bench, so both lengths are checked at every corner. A shorter run would need a shorter lock hold, and with a 60 ns hold the sampler's first code (0000, from a line that holds no pulse yet) reached the lock detector after the hold and the flag never rose at tt. Duty, period jitter and the four x4 periods by position are taken on both output edges over the last 8 x4 cycles of the lock run, and ratio errors count the output edges in every reference cycle from those 8 cycles on, the first cycle after each ratio change left out. Time steps are at most 16 ps, which agreed with 8 ps steps within 0.5 ps on the bypassed transistor run at tt.

## Detector bench

The `pdcp` bench drives the PFD, the reshaper and the pump with kit-buffered edges, with `vctrl` held through a small `res_high_po` from a source, and moves the feedback one 5 ps step a cycle, so one transient gives the net charge of every cycle against phase error. The nominal run sweeps -100 to 100 ps at vdd/2 in both modes, the span that the gain reads, and -60 to 60 ps at 0.4 and 1.4 V with the reshaper on. The pump current comes from four short bypassed runs at -400, -200, 200 and 400 ps, each after three cycles of sweep, which put them within 0.001 fC of a sweep from -400 ps at ff. Against the earlier -400 to 400 ps sweeps the gain ratio moved by at most 0.11 % and the offsets by at most 0.025 ps at tt, ss and ff, and the nominal run took 108 CPU-seconds at ff against 287 (`signoff sim` of both decks side by side). `offset_bypass_ps` is printed when the bypassed curve crosses zero within 100 ps. `offset_ps` is the worst zero crossing of the three reshaper-on curves. A mismatch sample runs only the three narrow reshaper-on sweeps (at 0.4 V, vdd/2 and 1.4 V), because `spe_mismatch` reads nothing else. An offset beyond 60 ps leaves a curve with no zero crossing, so the run prints no offset and the row fails. With sweeps of -100 to 100 ps the narrow sweep at vdd/2 put the zero crossing at -12.090 ps against -12.088 ps from the full sweep (hand runs of the bench deck with the tt header), and the narrower sweeps gave the same worst ss sample, 26.104 ps against 26.107 ps (`signoff sim` of the pdcp bench at ss). Time steps are at most 20 ps. On tt mismatch sample 1, 15 ps steps moved the three zero crossings by at most 1.3 ps and 50 ps steps by up to 9 ps, and 10 ps steps stopped with a time step too small in the pump at 151 ns, so 20 ps stays.

The PFD's reset overlap is 147, 196 and 103 ps at tt, ss and ff, and the reshaper's mask window about 0.7 of it at every corner (pdcp bench runs of the three corners on commit 4ea3f9a). The overlap at ff lies below the plan's 120 to 200 ps, because the reset path's ss to ff ratio stays near 1.9 with these stages, and ss was brought inside 200 ps first. The reshaper-on curve at ff shows no dead zone beyond the cycle-to-cycle noise of the sweep.

## Range bench

The `range` bench (`benches/range.sh`, no corners) checks that the band that the search selects holds lock with margin where the range is tightest: ff at 105 C and 1.89 V, ff at 105 C and 1.71 V, and ss at -40 C and 1.71 V, each with its process's resistor and capacitor corner. signoff gives a bench with no corners the typical header, so the script moves that header to each point (process, supply, temperature, passives) and fails if any corner line is left unchanged. At each point it measures the comparator thresholds on `benches/model_comp.sp`, finds the band and the lock point on the line bench's circuit with the loop bench's short search, reading the band rule at the measured mid threshold, and prints the band, the lock point and its margin to the low and high thresholds. The project row `range` holds the least of the six margins at 100 mV or more. A comparator with the wrong sense, or a point with no lock point, fails the bench.

`make range` runs the same points with 10 mismatch seeds each (`MC_MM_SWITCH` and the seed set in the header), and the drift runs: at tt, ss and ff and at 1.71 and 1.89 V, the band selected at one temperature end is held while the line moves to the other end, and the lock point and its margins are printed there.

## Noise bench

The `noise` bench (`benches/noise.sh`) estimates the random jitter of the 640 MHz output at ss from simulated impulse sensitivities and `.noise` device noise on the schematic. ngspice has no periodic noise analysis and its devices are silent in a transient, so `rj_ps` is an estimate of this kind, never the jitter of a noiseless transient. The line is the schematic (`blocks/delay_line.sp`, included by the script, which is why `delay_line` is left out of the bench's cell list), as the row reads, and every other block comes from signoff's netlist.

The bench finds the band and the lock point of the corner with the loop bench's short search, holds `vctrl` there by a source, takes the line's floor current from `iref`, runs the combiner at x4 with the output buffer into 100 fF and loads the taps as the top level does (`benches/noise_path.sp`). An unkicked run times every node of the two latest output edges: tap 8, which passes the input gate, the input cell and eight cells and gives the falling output edge, and tap 7, which gives the rising one. Cell 4 stands for every cell up to the tap, because every chain node carries the same gates, band bank and load. In one transient every kicked node takes 20 small charge kicks, one a reference edge, spread over its own transition, and its sensitivity is the change of its stage delay over the kick's charge. Each kick is sized to move its stage by about 1 ps. A half-size kick moved its stage by 0.48 to 0.55 of the full kick's shift on the line and 0.43 to 0.53 on most combiner and output nodes. Four toggle and output-buffer nodes, whose shifts lie closest to the floor of 0.06 ps, gave 0.21 to 0.62.

Device noise comes from `.noise` (Sparse solver, since KLU breaks `.noise`) at three bias points across each node's transition, with the node held by a source at its value in the unkicked run, from 10 kHz to 1 GHz. The value at 1 GHz is taken as white and the rest as flicker. White noise enters as (S/2) times the integral of the squared sensitivity, spread evenly from 0 to 80 MHz, and flicker as the square of the integral of the sensitivity times the root of S. The pump's noise with both switches on (for the 259 ps that both are on at zero phase), its share from `iref`, and the comparators' noise through `vrep` reach `vctrl` as charge each cycle and pass the loop's transfer, e[n+1] = (1 - beta) e[n] + K q[n] / C, with beta = K G / C from the line's slope K, the detector-pump gain G on the pdcp circuit at the lock point and the loop capacitance C. The noise of the line's bias lines moves every stage together and is counted through the line's slope over the gain from `vctrl` to the bias line, with no credit for the loop. Sources add as powers, and `rj_ps` is the worse of the two edges. `meas/noisemeas.md` gives the arithmetic.

The estimate leaves out the reference's own jitter, supply and substrate noise, the timing noise of the detector and the reshaper, the start-up block, the sampler and the clock divider, mismatch, the extracted line's wiring and every corner but ss. It takes the bias noise as fully correlated between the cells and reads the white level at 1 GHz, where the spectra are flat or rising, so both lean high.

| Source | ss |
|---|---|
| `rj_ps`, worst edge (tap 8, falling) | 6.42 ps |
| line: input gate and cells | 2.67 ps |
| tap buffer and combiner | 0.42 ps |
| output buffer | 0.17 ps |
| line bias (V-to-I stage, floor current from `iref`) | 5.81 ps |
| line bias after the loop's correction (not counted in `rj_ps`) | 5.39 ps |
| `vctrl`: pump | 0.35 ps |
| `vctrl`: reference through the pump | 0.02 ps |
| `vctrl`: comparators | 0.03 ps |
| tap 7 edge (rising), whole | 5.78 ps |

These figures come from the noise bench at ss in the CI run of commit ed13feb, on the schematic line. The lock point was 0.725 V in band 7 with K = 3.89 ns/V, G = 0.097 fC/ps and beta = 0.171. The line's bias still dominates, now with 36 % margin to the row: with the earlier reference it gave 8.92 of 9.33 ps (CI run of commit 161267f, lock point 0.563 V). Filtering the bias lines would lower its share, but a capacitor there also lowers the bias pole that the loop sees (`make bias-step`, `doc/crossings.md`), so none was added. `doc/phase_noise_ss.png` (drawn by `tools/phase_noise_plot.sh` from the noise bench's folder in the CI run of commit ed13feb) shows the phase noise at 640 MHz by source. The bench took 589 s of CPU in a `signoff sim` at ss shortly before that run. A kicked run that stops with a time step too small is retried once with every kick 0.1 ps later, which would double that.

## Use

`signoff` is a tool that the project needs: it is installed on the machine and judges every row. Only a run that ends in SIGNOFF PASS is signed off. While rows stay open, `signoff run` ends in SIGNOFF OPEN and the open rows stand in `signoff/pending` with their reasons.

Every command below does its own set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make loop` | builds the measurement code and the model, and runs the closed transistor loop at the typical corner, printing its figures |
| `make model` | the model bench at the typical corner: block tables, then the loop model |
| `make logic` | the controller's Verilator testbench around the model and the Icarus reset test |
| `make layout` | draws the delay line with Magic (`layout/delay_line.tcl`) into `build/layout/delay_line.gds` |
| `make datasheet` | writes `doc/datasheet.md` with `tools/datasheet.py` from the reports, tables and values that `make test` leaves in `build/signoff/`; the file must not be edited by hand |
| `make test` | builds everything, draws the line, runs the unit tests, runs `signoff run` on `signoff/delay_line.toml` and `signoff/edge_comb.toml` whole, side by side, makes the datasheet again from that run into `build/datasheet.md`, says whether the committed one holds the same figures, and prints `signoff/pending` |
| `make startup-bands` | the start-up release in every band at tt, ss and ff (outside CI, about 20 CPU-minutes) |
| `make crossings` | the block benches at the crossings, with passives against transistors, and at the range's fast end, and the reference at both temperature ends of tt, ss and ff (outside CI, about 40 CPU-minutes) |
| `make range` | the range bench's three points with 10 mismatch samples each, and the drift after calibration at either temperature end at tt, ss and ff and both supply ends (outside CI, about 110 CPU-minutes) |
| `make bias-step` | the line's delay after a 10 mV `vctrl` step at its lock point, at tt, ss, ff and ff at 105 C and 1.71 V (outside CI) |

`.ci/run` calls `make test`. ngspice, Magic, Verilator, Icarus, signoff and the SKY130 kit under `$PDK_ROOT` come with the machine. The Debian packages that the build uses (cmake, g++, make, gawk, patch) are installed by `tools/setup.sh` where they are missing.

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
