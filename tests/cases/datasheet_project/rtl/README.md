# edge_comb_ctrl

The controller runs on `clk_div4`.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| `clk` | in | 1 | `clk_div4` |
| `rst_n` | in | 1 | asynchronous reset, active low |
| `vc_mid` | in | 1 | mid-supply comparator |
| `code` | in | 2 | lock sampler code |
| `startb` | out | 1 | low holds the loop in preset |
| `band` | out | 3 | delay line band |

## Registers

| Register | Address | Bits | Field | Reset | Access |
|---|---|---|---|---|---|
| CTRL | 0 | 1:0 | ratio | 3 | read/write |
| BAND | 1 | 2:0 | manual band | 0 | read/write |

Unused addresses read 0.

## Calibration

Not part of the registers.
