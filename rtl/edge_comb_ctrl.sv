`timescale 1ns/1ps

module edge_comb_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       reg_wr,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  input  logic       vc_low,
  input  logic       vc_mid,
  input  logic       vc_high,
  input  logic [3:0] code,
  output logic       startb,
  output logic [2:0] band,
  output logic [7:1] sel,
  output logic       bypass,
  output logic       comp_en,
  output logic       lock,
  output logic       cal_fail
);

  logic       rst_sync_n;
  logic       vc_low_sync;
  logic       vc_mid_sync;
  logic       vc_high_sync;
  logic [3:0] code_sync;
  logic       in_window;
  logic       band_manual;
  logic [2:0] manual_band;
  logic [7:0] settle;
  logic       recal;
  logic       detect_enable;
  logic       detect_stop;
  logic       lock_set;
  logic       cal_done;
  logic       lost;
  logic       check_soon;

  edge_comb_reset_sync reset_sync (
    .clk(clk),
    .rst_n(rst_n),
    .rst_sync_n(rst_sync_n)
  );

  edge_comb_sync #(.WIDTH(3)) comp_synchroniser (
    .clk(clk),
    .rst_n(rst_sync_n),
    .in({vc_low, vc_mid, vc_high}),
    .out({vc_low_sync, vc_mid_sync, vc_high_sync})
  );

  edge_comb_sync #(.WIDTH(4)) code_synchroniser (
    .clk(clk),
    .rst_n(rst_sync_n),
    .in(code),
    .out(code_sync)
  );

  // comparators read 1 with vrep above their threshold
  assign in_window = vc_low_sync && !vc_high_sync;

  edge_comb_regs regs (
    .clk(clk),
    .rst_n(rst_sync_n),
    .reg_wr(reg_wr),
    .reg_addr(reg_addr),
    .reg_wdata(reg_wdata),
    .reg_rdata(reg_rdata),
    .lock(lock),
    .lost(lost),
    .cal_done(cal_done),
    .cal_fail(cal_fail),
    .band_in_use(band),
    .sel(sel),
    .bypass(bypass),
    .band_manual(band_manual),
    .manual_band(manual_band),
    .settle(settle),
    .recal(recal)
  );

  edge_comb_seq sequencer (
    .clk(clk),
    .rst_n(rst_sync_n),
    .start(recal),
    .band_manual(band_manual),
    .manual_band(manual_band),
    .settle(settle),
    .vc_mid_sync(vc_mid_sync),
    .in_window(in_window),
    .lock(lock),
    .lock_set(lock_set),
    .check_soon(check_soon),
    .startb(startb),
    .band(band),
    .comp_en(comp_en),
    .detect_enable(detect_enable),
    .detect_stop(detect_stop),
    .cal_done(cal_done),
    .cal_fail(cal_fail)
  );

  edge_comb_lock lock_detect (
    .clk(clk),
    .rst_n(rst_sync_n),
    .enable(detect_enable),
    .stop(detect_stop),
    .code_sync(code_sync),
    .in_window(in_window),
    .lock(lock),
    .lock_set(lock_set),
    .lost(lost),
    .check_soon(check_soon)
  );

endmodule
