# Controller flow

`run.sh` takes `edge_comb_ctrl` through the stock OpenROAD-flow-scripts flow in `$FLOW_HOME` on sky130hd, then times the routed block at the kit's slow and fast Liberty corners. It is the `flow` bench of `signoff/edge_comb.toml`, and it writes only into the bench's run folder:

    signoff sim signoff/edge_comb.toml flow

Yosys reads the RTL through `read_slang` (`SYNTH_HDL_FRONTEND = slang`). The floorplan is sized for 40 % utilisation with a 4 um core margin, and the flow repairs both corners at once (`CORNERS = slow fast`) with margins of 0.2 ns for setup and 0.1 ns for hold. Timing repair after clock tree synthesis is done in `post_cts.tcl`, after `constraint.sdc` has been read again with `::clock_tree_built` set, because the port delays count from the mean clock arrival at the registers. `tie_padding.tcl` keeps a free site on each side of every `conb_1` before each legalisation. The 5 % derate is set in `constraint.sdc`, so the flow repairs against it too.

`timing.tcl` does the sign-off timing in one OpenROAD session for each corner. A session loads one Liberty file (`ss_100C_1v60` or `ff_n40C_1v95`), `6_final.odb` and the OpenRCX SPEF of the flow's final report, reads `constraint.sdc`, and prints the worst setup and hold slack over every path group, recovery and removal included. Its path reports are left in `timing/` in the run folder. `route_violations` is the detailed router's count, which must equal the entries of `5_route_drc.rpt`.

## Traps

- With the stock 1 um core margin the last met4 stripe's via stack sat against the met3 pins on the right edge (VSS against `startb` and `band[0]`), and the detailed router spent 30 iterations on one or two violations (868 s of wall time). A 4 um margin routes clean by the fourth pass.
- The flow finds ABC's period by searching the SDC for a literal period, and `-period $period` gives it the text `$period`, so `ABC_CLOCK_PERIOD_IN_PS` is set in `config.mk`.
- The final report's extraction writes `edge_comb_ctrl.totCap` into the working directory, so `run.sh` calls the flow's Makefile from the run folder rather than with `make -C $FLOW_HOME`.
- The final report's images and KLayout keep state under `XDG_RUNTIME_DIR` and the home folder, so both are pointed into the run folder.
- `set_max_delay -from` an input port with no input delay is timed, but `check_setup` then reports the port as unconstrained. A zero input delay gives the bound its start.

## Results

The figures below come from the last `signoff sim signoff/edge_comb.toml flow` run of these files, on the extracted layout of the routed block. The run took 322 s of CPU (user and system time from `/usr/bin/time`) and 243 s of wall time, with the flow on two threads. About half of the CPU time goes to the router's pin access, which runs once in global and once in detailed routing.

| Figure | Value | Row |
|---|---|---|
| `route_violations` | 0 | `route`, at most 0 |
| `setup_slack_slow_ns` | 1.367 | `setup_slow`, at least 0 |
| `hold_slack_slow_ns` | 0.455 | `hold_slow`, at least 0 |
| `setup_slack_fast_ns` | 1.801 | `setup_fast`, at least 0 |
| `hold_slack_fast_ns` | 0.097 | `hold_fast`, at least 0 |
| `cells` (taps and fillers left out) | 477 | |
| `core_area_um2` | 8848.5 | |
| `utilisation_pct` (cells and taps over the core) | 51.7 | |
| `flow_setup_slack_ns` (the flow's own, both corners in one session) | 1.367 | |
| `flow_hold_slack_ns` | 0.094 | |

At both corners the worst setup slack lies on the 2 ns bound from `vc_mid` to its first synchroniser stage. The worst path on `clk` runs from `reg_addr` to `reg_rdata` and keeps 7.31 ns at the slow corner and 8.93 ns at the fast one. The worst hold slack at the fast corner is on the write from `reg_wdata[5]` into SETTLE.

The platform has a single OpenRCX corner, so the slow corner is not timed with maximum RC nor the fast one with minimum RC. The bench runs no DRC or LVS on the GDS, and the flow's own `make lvs` fails as installed.
