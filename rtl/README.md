# edge_comb_ctrl

The controller runs on `clk_div4` (40 MHz, the reference divided by four). After reset it holds the loop in preset, finds the delay line's band by a binary search on the mid-supply comparator, releases the loop in the chosen band and watches the lock sampler's code and the comparator window. It also holds the ratio selects and the reshaper bypass. The comparator outputs and the code pass through two-flop synchronisers, and `rst_n` is asserted asynchronously and released through a two-flop reset synchroniser.

| Module | Contents |
|---|---|
| `edge_comb_ctrl` | top level |
| `edge_comb_reset_sync` | reset synchroniser |
| `edge_comb_sync` | two-flop synchroniser, one for `vc_low vc_mid vc_high` and one for `code` |
| `edge_comb_regs` | register block, ratio decode, sticky loss-of-lock flag |
| `edge_comb_seq` | start-up sequencer and band search |
| `edge_comb_lock` | lock and loss-of-lock detector |

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| `clk` | in | 1 | `clk_div4` |
| `rst_n` | in | 1 | asynchronous reset, active low, held low for at least 3 us after `vdd` reaches 1.71 V with the reference running, because the comparators read 0 until `vrep` has started |
| `reg_wr` | in | 1 | register write, taken at the rising edge of `clk` |
| `reg_addr` | in | 3 | register address |
| `reg_wdata` | in | 8 | write data |
| `reg_rdata` | out | 8 | read data, combinational from `reg_addr` |
| `vc_low`, `vc_mid`, `vc_high` | in | 1 each | comparators, 1 when `vrep` is above the threshold |
| `code` | in | 4 | lock sampler, `code[0]` from ph1 up to `code[3]` from ph7 |
| `startb` | out | 1 | low holds the loop in preset |
| `band` | out | 3 | delay line band |
| `sel` | out | 7 (7:1) | combiner tap enables, tap 8 is always on |
| `bypass` | out | 1 | reshaper bypass |
| `comp_en` | out | 1 | comparator enable: high while the controller reads the comparators, low in lock between window checks |
| `lock` | out | 1 | lock flag |
| `cal_fail` | out | 1 | calibration failed |

## Registers

| Register | Address | Bits | Field | Reset | Access |
|---|---|---|---|---|---|
| CTRL | 0 | 1:0 | ratio (0: x0.5, 1: x1, 2: x2, 3: x4) | 3 | read/write |
| | | 2 | bypass | 0 | read/write |
| | | 3 | band_manual | 0 | read/write |
| | | 4 | recal | 0 | write 1, clears itself after one cycle |
| BAND | 1 | 2:0 | manual band | 0 | read/write |
| SETTLE | 2 | 7:0 | settle count per trial in units of 4 cycles | 14 (56 cycles, 1.4 us) | read/write |
| STATUS | 3 | 0 | lock | 0 | read |
| | | 1 | cal_done | 0 | read |
| | | 2 | cal_fail | 0 | read |
| | | 3 | loss_of_lock | 0 | read, write 1 to clear |
| | | 6:4 | band in use | 4 | read |

Unused bits and addresses 4 to 7 read 0, and writes to them are ignored. The ratio resets to x4 because the product runs at 640 MHz. `sel` and `bypass` are flops loaded by the CTRL write, so they change at the controller clock edge of the write and carry no decode glitch into the combiner's retime flops.

| Ratio | Taps | `sel[7:1]` |
|---|---|---|
| x0.5 | 8 | `0000000` |
| x1 | 4, 8 | `0001000` |
| x2 | 2, 4, 6, 8 | `0101010` |
| x4 | 1 to 8 | `1111111` |

`band_manual` and BAND are read when a calibration starts (reset release or `recal`), so a change takes effect through `recal`. A new loss of lock in the same cycle as a write that clears loss_of_lock leaves the flag set.

## Select launch

`sel` is launched on the rising edge of `clk`. The combiner retimes it in pulsed latches, which are transparent for a short window after every ph8 rising edge, and in lock ph8 lies at the ph0 edge of the next reference edge. A `sel` edge that reaches the combiner inside that window passes through the latches late and can cut or add an output pulse, so it must arrive before the window opens or after it closes. Both edges of `clk_div4` follow a rising reference edge by the divider's delay, so a launch on the falling edge lands at the same place against ph8 and gives no margin of its own.

| Figure (model bench) | tt | ss | ff |
|---|---|---|---|
| latches transparent after ph8 | 0.276 to 0.705 ns | 0.353 to 0.888 ns | 0.239 to 0.570 ns |
| reference to ph0 | 1.094 ns | 1.230 ns | 1.019 ns |
| reference to `clk_div4`, rising and falling edge | 0.329 and 0.281 ns | 0.433 and 0.376 ns | 0.260 and 0.220 ns |
| `clk_div4` to `sel` at the combiner, kit flop and output buffer, rising launch | 0.330 ns | 0.457 ns | 0.312 ns |
| `sel` edge to the window (`select_window_margin_ps`), rising launch | 710.5 ps | 691.8 ps | 685.4 ps |
| the same, falling launch (`select_window_margin_fall_ps`) | 769.0 ps | 740.4 ps | 793.8 ps |

At every corner `sel` arrives before the window opens. The kit flop stands in for the controller's own, and the routed clock tree is not included, so the clock insertion delay and the output path of the routed block must stay inside the margin. The project row `select_window` holds the margin of the rising launch at 0 ps or more at every corner.

## Calibration

After reset `startb` is low and `band` holds the first trial code (4). Every trial and the final release follow the same steps: `startb` low for 4 cycles (the preset), `startb` high, then the settle count of SETTLE x 4 cycles.

1. The search tries bits 2, 1 and 0 in turn, each trial code being the bits kept so far plus the bit under trial.
2. A synchronised `vc_mid` of 0 (`vctrl` below mid-supply) keeps the bit at once, because after a preset `vctrl` only falls. Readings in the first 3 cycles after release are ignored, since they were sampled during the preset.
3. A `vc_mid` of 1 clears the bit only when the settle count has ended. With SETTLE = 14, `band` drops the bit at the 57th controller edge after the edge that raised `startb`.
4. After bit 0 the loop is preset and released once more in the chosen band and the settle count is waited.
5. If `vctrl` is then outside the window (`vc_low` = 0 or `vc_high` = 1), calibration fails. Otherwise lock detection starts, and the acquire count runs from 0 to 255, one count a cycle. The sequencer acts on the lock detector's lock-set condition (the 64th clean code, below), not on `lock`: at the edge on which it holds, `lock` and cal_done rise together, at acquire count 255 too. If it has not held by count 255, that edge sets cal_fail and cal_done and ends lock detection, so a lock on the last acquire cycle is never a failure and `lock` and cal_fail are never high together (DR-21).

`rst_n` must stay low for at least 3 us after `vdd` reaches 1.71 V with the reference running. Until the pump's bias and its `vrep` buffer have started, `vrep` lies far below `vctrl`, so every comparator reads 0 although the preset holds `vctrl` at the supply, and a 0 keeps the trial bit (step 2). A search released earlier can end in a band that cannot lock, and calibration then fails. The project row `powerup_vrep` of the power-up bench holds the time until `vrep` stays within 50 mV of `vctrl` to half of it at every corner.

With `band_manual` set the search is skipped and the calibration starts at step 4 in the BAND register's band. A SETTLE of 0 still waits the 3 ignored cycles. `recal` restarts the calibration from the beginning, from any state (in the search, in lock, after a failure), and clears cal_done and cal_fail. The edge on which the sequencer takes `recal` lowers `startb` and ends lock detection, and the lock detector clears `lock` on that same edge, so `lock` is never high with `startb` low (DR-21). `comp_en` rises at the first clock edge after reset and stays high through the search, the final settle and lock detection while `lock` is low, so a reading is never stale while it is used. Each time the comparators latch they kick `vrep`, where the pump's idle branch sits, so in lock `comp_en` is low except from four cycles before each window check (one for the comparator bias to start, one for the latch, two for the synchroniser) to the edge after it: it is high while the check count reads 252 to 255 and 0. A loss of lock raises it again at the next edge. After a failed calibration it is low (DR-18).

On a failure cal_fail and cal_done are set, `lock` stays low, and the loop is left released in the chosen band. The controller does not retry, even when the code turns clean later; `recal` after a failure clears cal_fail and calibrates again. A failure is expected when the reference lies beyond the range of every band.

## Lock and loss of lock

A code is clean when the synchronised `code` reads `1100`. The window holds when `vc_low` is 1 and `vc_high` is 0. The detector sees a code at the second controller edge after the edge that took it at the `code` pins (the two synchroniser flops), and counts only at edges that find the sequencer in lock detection; the counts below are of codes as the detector sees them.

| Rule | Value |
|---|---|
| Lock declared | 64 consecutive cycles with a clean code and the window held: `lock` rises at the edge on which the detector sees the 64th, and a wrong code as the 64th starts the count again |
| Lock lost by codes | 4 consecutive wrong codes, at the edge on which the detector sees the fourth |
| Lock lost by the window | window missed at a check, every 256 cycles while locked |
| Calibration timeout | 256 cycles from the start of lock detection (acquire counts 0 to 255); a lock declared at count 255 wins |
| Lock cleared without a loss | at the edge on which lock detection ends (`recal`) |

One, two or three wrong codes in a row, such as a reference phase jump gives, do not drop lock, and neither do wrong codes split by a clean one (wrong, clean, wrong). A loss clears `lock` and sets loss_of_lock in the same cycle. The detector then counts clean codes again under the same rule as the first lock, with the window required in every counted cycle, so lock cannot return while the window is missed. There is no timeout after a loss, the band is kept, and cal_done stays set. Software that wants a new band writes `recal`.

## Reset values

| Output | In reset |
|---|---|
| `startb` | 0 |
| `band` | 4 |
| `sel` | `1111111` (x4) |
| `bypass` | 0 |
| `comp_en` | 0 |
| `lock` | 0 |
| `cal_fail` | 0 |
| `reg_rdata` | CTRL 0x03, BAND 0x00, SETTLE 0x0e, STATUS 0x40, addresses 4 to 7 0x00 |

The reset test `tests/logic/reset_tb.sv` drives the controller from a behavioural loop stand-in. It asserts reset before the first clock edge, in the first preset, in the second trial of the search, in the final settle, while locked, during a register write in lock and in the preset of a manual-band calibration started after a failed one. Before each it asserts that the point was reached (sequencer state, trial and outputs), and at each it checks every output and `reg_rdata` at every address for x or z, and, while reset is held, for the reset value of the table above. It prints the three counts (`reset_x_outputs`, `reset_wrong_values`, `reset_points_missed`, with a `reset miss:` line for each miss) and their sum as `reset_unknowns = N`, the figure of the logic_reset row.

    iverilog -g2012 -o reset.vvp rtl/*.sv tests/logic/reset_tb.sv && vvp -n reset.vvp

## Preset start

The transistor loop bench runs the controller in ngspice through `d_cosim` with Icarus, wrapped in `benches/ctrl_preset.sv`. The wrapper keeps `rst_n` high and loads the state below before the first clock edge, so `startb` is high from time zero and the preset pull-up does not disturb the `.ic` on `vctrl`. The model's preset start loads the same state, and both refer to these internal names.

| Register | Value |
|---|---|
| `reset_sync.stage`, `reset_sync.rst_sync_n` | 1 |
| `comp_synchroniser` both stages (`vc_low vc_mid vc_high`) | `100` |
| `code_synchroniser` both stages | `1100` |
| `regs`: ratio, sel, bypass, band_manual, manual_band, settle | 3, `1111111`, 0, 1, band, 14 |
| `regs`: recal, loss_of_lock | 0 |
| `sequencer`: state, trial, band, count | ACQUIRE, 0, band, 0 |
| `sequencer`: startb, comp_en, cal_done, cal_fail | 1, 1, 0, 0 |
| `lock_detect`: lock, wrong_count, check_count | 0 |
| `lock_detect.clean_count` | 64 - LOCK_SHORT |

The first two of the LOCK_SHORT clean codes that lock still needs are the preset contents of the code synchroniser, so with the default of 4 `lock` rises at the fourth controller edge after two clean codes from the circuit. The sampler's first codes, taken before the first pulse has crossed the line, are wrong and would restart the count. Setting LOCK_HOLD_NS holds the count at its preset value up to that time, which must lie after the controller edge that reads the last wrong code. Lock then needs LOCK_SHORT clean codes from the circuit.

| Define | Default | Meaning |
|---|---|---|
| `PRESET_BAND` | 3 | band |
| `LOCK_SHORT` | 4 | counts that the lock detector starts short of 64 |
| `LOCK_HOLD_NS` | 0 (no hold) | end of the hold on the lock count |
| `RATIO2_NS`, `RATIO1_NS`, `RATIO0_NS` | not set (no write) | CTRL write to x2, x1 and x0.5 at the first controller edge after this time |

The wrapper has one input and one output vector, and `d_cosim` takes the first node of each list as the top bit.

| Vector | Bits, from the top |
|---|---|
| `bench_in[7:0]` | `clk vc_low vc_mid vc_high code[3] code[2] code[1] code[0]` |
| `bench_out[18:0]` | `startb band[2:0] sel[7:1] bypass comp_en lock cal_fail wrong_codes[3:0]` |

`wrong_codes` counts the cycles after the hold in which the lock detector saw a wrong code, and saturates at 15. `clk` must be low at time zero, and the `d_cosim` model needs a small `delay` (the default is 1 ns).

    iverilog -g2012 -DPRESET_BAND=3 -DRATIO2_NS=300 -DRATIO1_NS=362.5 -DRATIO0_NS=425 \
      -o ctrl_preset.vvp rtl/*.sv benches/ctrl_preset.sv
