`timescale 1ns/1ps

`ifndef PRESET_BAND
`define PRESET_BAND 3
`endif

`ifndef LOCK_SHORT
`define LOCK_SHORT 4
`endif

`ifndef LOCK_HOLD_NS
`define LOCK_HOLD_NS 0
`endif

// controller edges from the edge on which lock first rises to the window check; 0 keeps
// the controller's own count of 256
`ifndef CHECK_AFTER
`define CHECK_AFTER 0
`endif

// one vector each way, because d_cosim maps ports by position (first node is the top bit)
module ctrl_preset (
  input  logic [7:0]  bench_in,   // clk vc_low vc_mid vc_high code[3:0]
  output logic [18:0] bench_out   // startb band[2:0] sel[7:1] bypass comp_en lock cal_fail wrong_codes[3:0]
);

  localparam logic [2:0] BAND = 3'(`PRESET_BAND);
  localparam int LOCK_CODES = 64;

  localparam logic [5:0] CLEAN_START = 6'(LOCK_CODES - `LOCK_SHORT);

  logic       clk;
  logic       reg_wr = 1'b0;
  logic [2:0] reg_addr = 3'd0;
  logic [7:0] reg_wdata = 8'h00;
  logic [7:0] reg_rdata;
  logic       startb;
  logic [2:0] band;
  logic [7:1] sel;
  logic       bypass;
  logic       comp_en;
  logic       lock;
  logic       cal_fail;
  logic [3:0] wrong_codes = 4'd0;

  assign clk = bench_in[7];
  assign bench_out = {startb, band, sel, bypass, comp_en, lock, cal_fail, wrong_codes};

  edge_comb_ctrl dut (
    .clk(clk),
    .rst_n(1'b1),
    .reg_wr(reg_wr),
    .reg_addr(reg_addr),
    .reg_wdata(reg_wdata),
    .reg_rdata(reg_rdata),
    .vc_low(bench_in[6]),
    .vc_mid(bench_in[5]),
    .vc_high(bench_in[4]),
    .code(bench_in[3:0]),
    .startb(startb),
    .band(band),
    .sel(sel),
    .bypass(bypass),
    .comp_en(comp_en),
    .lock(lock),
    .cal_fail(cal_fail)
  );

  // preset codes: manual band, x4, loop released and the lock detector counting
  initial begin
    if (`PRESET_BAND < 0 || `PRESET_BAND > 7 || `LOCK_SHORT < 1 || `LOCK_SHORT > LOCK_CODES - 1
        || `CHECK_AFTER < 0 || `CHECK_AFTER > 256)
      $fatal(1, "ctrl_preset: PRESET_BAND %0d, LOCK_SHORT %0d or CHECK_AFTER %0d out of range",
             `PRESET_BAND, `LOCK_SHORT, `CHECK_AFTER);

    dut.reset_sync.stage = 1'b1;
    dut.reset_sync.rst_sync_n = 1'b1;

    // lock readings: inside the window, below mid-supply
    dut.comp_synchroniser.stage = 3'b100;
    dut.comp_synchroniser.out = 3'b100;
    dut.code_synchroniser.stage = 4'b1100;
    dut.code_synchroniser.out = 4'b1100;

    dut.regs.ratio = 2'd3;
    dut.regs.sel = 7'b1111111;
    dut.regs.bypass = 1'b0;
    dut.regs.band_manual = 1'b1;
    dut.regs.recal = 1'b0;
    dut.regs.manual_band = BAND;
    dut.regs.settle = 8'd14;
    dut.regs.loss_of_lock = 1'b0;

    dut.sequencer.state = dut.sequencer.ACQUIRE;
    dut.sequencer.trial = 3'b000;
    dut.sequencer.band = BAND;
    dut.sequencer.count = 10'd0;
    dut.sequencer.startb = 1'b1;
    dut.sequencer.comp_en = 1'b1;
    dut.sequencer.cal_done = 1'b0;
    dut.sequencer.cal_fail = 1'b0;

    dut.lock_detect.lock = 1'b0;
    dut.lock_detect.clean_count = CLEAN_START;
    dut.lock_detect.wrong_count = 2'd0;
    dut.lock_detect.check_count = 8'd0;
  end

  // the sampler's first codes come from a line that holds no pulse yet, so the
  // bench can hold the count until they have left the synchroniser
  initial begin
    if (`LOCK_HOLD_NS > 0) begin
      force dut.lock_detect.clean_count = CLEAN_START;
      #(`LOCK_HOLD_NS);
      release dut.lock_detect.clean_count;
    end
  end

  // one window check inside a short run: the check counter, which stays at 0 on the edge on
  // which lock rises and counts from the next, is preset there so that the check reads the
  // window CHECK_AFTER edges later, and the comparators wake four edges before it (DR-18)
  initial begin
    if (`CHECK_AFTER > 0) begin
      @(posedge dut.lock_detect.lock);
      dut.lock_detect.check_count = 8'(256 - `CHECK_AFTER);
    end
  end

  // wrong codes seen by the lock detector after the hold, saturating
  always @(posedge clk) begin
    if ($realtime > `LOCK_HOLD_NS && dut.lock_detect.enable && !dut.lock_detect.code_clean
        && wrong_codes != 4'hf)
      wrong_codes <= wrong_codes + 4'd1;
  end

  // ratio change: a CTRL write at the first controller edge after the given time
  task automatic write_ratio(input real at_ns, input logic [1:0] ratio);
    if ($realtime < at_ns)
      #(at_ns - $realtime);
    reg_addr = 3'd0;
    reg_wdata = {4'b0000, 1'b1, 1'b0, ratio};
    reg_wr = 1'b1;
    @(posedge clk);
    reg_wr <= 1'b0;
  endtask

  initial begin
`ifdef RATIO2_NS
    write_ratio(`RATIO2_NS, 2'd2);
`endif
`ifdef RATIO1_NS
    write_ratio(`RATIO1_NS, 2'd1);
`endif
`ifdef RATIO0_NS
    write_ratio(`RATIO0_NS, 2'd0);
`endif
  end

endmodule
