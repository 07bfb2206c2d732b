# Delay line layout

The block `delay_line` (schematic `blocks/delay_line.sp`) is drawn by the Magic script `delay_line.tcl`. `make layout` runs it in `build/layout/` and writes `build/layout/delay_line.gds` with the top cell `delay_line`. The PDK's Magic generators draw every transistor, MIM capacitor and the degeneration resistor, each in its own guard ring. The gated input stage is the PDK's `sky130_fd_sc_hd__and2_1` with a `sky130_fd_sc_hd__tapvpwrvgnd_1` beside it for its wells. Every wire is a straight segment placed by the script. The GDS is built and never committed.

The block measures 247.4 by 39.3 um (9730 um2). `signoff run signoff/delay_line.toml --only drc,lvs,pex` checks it against the PDK's KLayout deck and Magic's full rules, matches it to the schematic and extracts it.

![Layout of the delay line](../doc/delay_line_layout.png)

`doc/delay_line_layout.png` is drawn by `tools/layout_png.py` from the GDS.

## Floorplan

The chain runs left to right in ten columns of 20 um: the input stage `cell0`, `cell1` to `cell8` and the dummy. Each column holds one instance of the cell `delay_cell` over its tap buffer. The tap buffer is the cell `tap_input` (the 1.5/3 um inverter) with `tap_output` (the service and combiner inverters) to its left. The dummy column has `tap_input` alone. The `ph` and `cph` outputs leave the buffers at the bottom edge.

The cell `bias` fills the left end. It holds the vctrl branch, the floor mirror and both copies of the vbn and vbp diodes, with the degeneration resistor standing in its own ring at its left edge. Between the bias and the first column a spine of vertical wires carries, from left to right, the four bias buses, the vss strap, the and2 gate, the vdd strap and the three band joins.

Inside `delay_cell` the PMOS row lies over the NMOS row, with a channel of horizontal metal2 tracks between them. Source and drain strips run into the channel and drop onto their net's track. Gates leave the rows outward on metal1, either to the band and bias tracks above and below the cell, or back into the channel (in, out and mid) across a gap between two guard rings. The reader pair (`xrp` over `xrn`) and each band switch pair (`xs0` over `xw0` and so on) share a column, so their drains meet on one straight strip. Devices of equal width share a guard ring. Others stand 0.44 um apart, because Magic refuses guard rings that overlap in part. The rings of a row are joined on local interconnect along their outer edge and tied to vdd or vss at the left end of the row.

## Matching

- The ten stages are one subcell placed in one orientation at a 20 um pitch.
- Every tap runs the same way. The cell output drops at x = 19.65 um in its column on a metal1 wire to its own `tap_input`, and a metal2 jumper at the same point feeds the next cell's input track. The chain nodes carry the labels `tap0` to `tap8` in the top cell, where the line and spacing benches probe them.
- The eight 1.45 um unit capacitors of each band bank stand in one array of four columns and two rows, at 4.45 um by 3.0 um. The upper row holds the four band 2 units on one bottom plate. The lower row holds the two band 1 units, the band 0 unit and the fixed unit on vss. The top plates are joined on metal4 and brought to mid at one point above the array. The 4.45 um pitch keeps every plate 1.34 um from the capacitor of another plate.
- The sn capacitor lies over the NMOS row, outside the array.
- In `bias` the mirror devices of each branch (`xpf`, `xpfm`, `xpfm_end` and `xpv`, `xpvm`, `xpvm_end`) stand side by side with the same finger size and share guard rings.

## Layers

| Layer | Carries |
|---|---|
| li1 | guard rings and the strip that joins the rings of a row |
| metal1 | device strips and gate pads, vertical gate wires, feeds across the rows, tap wires, the spine and the supply straps |
| metal2 | horizontal tracks: channel nets, band0 to band2 above and below the cells, vbn, vbn_end, vbp, vbp_end, vdd and vss of the cells, buffers and bias, tap jumpers, the left-edge ports |
| metal3 | MIM bottom plates, the `ph` and `cph` outputs down to the bottom edge |
| metal4 | MIM top plates and their joins (mid, sn) |

Every stage but `cell0` and the dummy takes vbn and vbp. `cell0` and the dummy take vbn_end and vbp_end. A cell's bias gates cross both tracks of a pair, and a via in the top cell picks one.

## Ports

The ports are labelled in the top cell in the subcircuit's order.

| Port | Layer | Place |
|---|---|---|
| ref, line_en | metal2 | left edge, y = 24.92 and 25.63 um |
| vctrl, ifloor | metal2 | left edge, y = 13.96 and 14.56 um |
| band0, band1, band2 | metal2 | left edge, y = 36.77, 37.37 and 37.97 um |
| ph0 to ph8 | metal3 | bottom edge, x = 61.66 um + 20 um per stage |
| cph1 to cph8 | metal3 | bottom edge, x = 82.8 um + 20 um per stage |
| vdd | metal1 | strap at x = 44.6 um |
| vss | metal1 | strap at x = 40.0 um |
