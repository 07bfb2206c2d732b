* edge_comb
.subckt edge_comb ref_in startb band0 band1 band2 clk_out clk_div4 vc_mid
+ code0 code1 vdd vss
.ends
