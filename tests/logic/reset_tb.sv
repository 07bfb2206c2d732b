`timescale 1ns/1ps

module reset_tb;

  localparam real VDD = 1.8;
  localparam real TH_LOW = 0.45;
  localparam real TH_MID = 0.9;
  localparam real TH_HIGH = 1.29;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       reg_wr = 1'b0;
  logic [2:0] reg_addr = 3'd0;
  logic [7:0] reg_wdata = 8'h00;
  logic [7:0] reg_rdata;
  logic       vc_low = 1'b0;
  logic       vc_mid = 1'b0;
  logic       vc_high = 1'b0;
  logic [3:0] code = 4'b0000;
  logic       startb;
  logic [2:0] band;
  logic [7:1] sel;
  logic       bypass;
  logic       comp_en;
  logic       lock;
  logic       cal_fail;

  int  unknowns = 0;
  int  wrong_values = 0;
  int  missed_points = 0;
  int  posedges = 0;
  int  seed = 17;
  int  releases = 0;
  real vctrl = VDD;
  real lock_offset = 0.0;

  edge_comb_ctrl dut (
    .clk(clk),
    .rst_n(rst_n),
    .reg_wr(reg_wr),
    .reg_addr(reg_addr),
    .reg_wdata(reg_wdata),
    .reg_rdata(reg_rdata),
    .vc_low(vc_low),
    .vc_mid(vc_mid),
    .vc_high(vc_high),
    .code(code),
    .startb(startb),
    .band(band),
    .sel(sel),
    .bypass(bypass),
    .comp_en(comp_en),
    .lock(lock),
    .cal_fail(cal_fail)
  );

  // the clock starts inside the first reset, so a flop without a reset stays unknown
  initial begin
    #40;
    forever #12.5 clk = ~clk;
  end

  // stand-in loop: the preset pulls vctrl up, a released loop relaxes toward
  // its band's lock point (0.81 V in band 3), and the code reads 1100 near it
  function automatic real lock_point(input logic [2:0] value);
    real point;
    point = 0.45 + 0.12 * value + lock_offset;
    return point < 0.05 ? 0.05 : point;
  endfunction

  always @(posedge clk) begin
    if (startb !== 1'b1)
      vctrl <= vctrl + 0.5 * (VDD - vctrl);
    else if (!$isunknown(band))
      vctrl <= vctrl + 0.1 * (lock_point(band) - vctrl);

    vc_low <= vctrl > TH_LOW;
    vc_mid <= vctrl > TH_MID;
    vc_high <= vctrl > TH_HIGH;

    if (startb === 1'b1 && !$isunknown(band) && vctrl - lock_point(band) < 0.05
        && lock_point(band) - vctrl < 0.05)
      code <= (lock && $unsigned($random(seed)) % 64 == 0) ? 4'b1110 : 4'b1100;
    else
      code <= 4'b1000;
  end

  always @(posedge startb) releases++;
  always @(posedge clk) posedges++;

  // reset values, as the tables of rtl/README.md give them
  function automatic logic [7:0] reset_rdata(input int address);
    case (address)
      0: return 8'h03;  // CTRL: x4
      1: return 8'h00;  // BAND
      2: return 8'h0e;  // SETTLE: 14
      3: return 8'h40;  // STATUS: band 4 in use
      default: return 8'h00;
    endcase
  endfunction

  task automatic expect_value(input string name, input logic [7:0] seen, input logic [7:0] expected);
    if (seen !== expected) begin
      wrong_values++;
      $display("reset miss: %s reads %b in reset at %0t, expected %b", name, seen, $time, expected);
    end
  endtask

  // each reset below is asserted at a point of the sequence that it names; a point not
  // reached makes the test fail rather than reset the controller somewhere else
  task automatic reached(input string name, input logic condition);
    if (condition !== 1'b1) begin
      missed_points++;
      $display("reset miss: reset point '%s' not reached at %0t", name, $time);
    end
  endtask

  // every output and reg_rdata at every address: never x or z, and in reset its reset value
  task automatic check_outputs(input bit in_reset = 1'b0);
    logic [2:0] saved;
    saved = reg_addr;
    for (int address = 0; address < 8; address++) begin
      reg_addr = address[2:0];
      #0.1;
      if ($isunknown(reg_rdata)) unknowns++;
      if (in_reset) expect_value($sformatf("reg_rdata at address %0d", address), reg_rdata, reset_rdata(address));
    end
    reg_addr = saved;
    if (in_reset) begin
      expect_value("startb", {7'b0, startb}, 8'd0);
      expect_value("band", {5'b0, band}, 8'd4);
      expect_value("sel", {1'b0, sel}, 8'b0111_1111);
      expect_value("bypass", {7'b0, bypass}, 8'd0);
      expect_value("comp_en", {7'b0, comp_en}, 8'd0);
      expect_value("lock", {7'b0, lock}, 8'd0);
      expect_value("cal_fail", {7'b0, cal_fail}, 8'd0);
    end
    if ($isunknown(startb)) unknowns++;
    if ($isunknown(band)) unknowns++;
    if ($isunknown(sel)) unknowns++;
    if ($isunknown(bypass)) unknowns++;
    if ($isunknown(comp_en)) unknowns++;
    if ($isunknown(lock)) unknowns++;
    if ($isunknown(cal_fail)) unknowns++;
  endtask

  // asserted and released between clock edges
  task automatic reset_and_check;
    #3.7 rst_n = 1'b0;
    #0.5 check_outputs(1'b1);
    repeat (3) @(posedge clk);
    #2 check_outputs(1'b1);
    #4.1 rst_n = 1'b1;
    repeat (4) @(posedge clk);
    #2 check_outputs();
  endtask

  task automatic write_register(input logic [2:0] address, input logic [7:0] data);
    @(negedge clk);
    reg_addr = address;
    reg_wdata = data;
    reg_wr = 1'b1;
    @(negedge clk);
    reg_wr = 1'b0;
  endtask

  // power-up reset, first checked before any clock edge
  initial begin
    #1 rst_n = 1'b0;
    #2 reached("before the first clock edge", posedges == 0);
    check_outputs(1'b1);
    repeat (3) @(posedge clk);
    #2 check_outputs(1'b1);
    #4.1 rst_n = 1'b1;
    repeat (4) @(posedge clk);
    #2 check_outputs();

    // in the first preset
    @(posedge clk);
    #1 reached("first preset", dut.sequencer.state === dut.sequencer.PRESET && dut.sequencer.trial === 3'b100
                               && startb === 1'b0);
    reset_and_check();

    // second trial of the search
    for (int i = 0; i < 1000 && !(startb === 1'b1 && band === 3'b010); i++) @(posedge clk);
    repeat (6) @(posedge clk);
    #1 reached("second trial of the search", dut.sequencer.state === dut.sequencer.RELEASE
                                             && dut.sequencer.trial === 3'b010 && startb === 1'b1);
    reset_and_check();

    // final settle, after the fourth release
    releases = 0;
    for (int i = 0; i < 1000 && releases < 4; i++) @(posedge clk);
    repeat (10) @(posedge clk);
    #1 reached("final settle", releases == 4 && dut.sequencer.state === dut.sequencer.RELEASE
                               && dut.sequencer.trial === 3'b000 && startb === 1'b1);
    reset_and_check();

    // locked
    for (int i = 0; i < 1000 && lock !== 1'b1; i++) @(posedge clk);
    repeat (40) @(posedge clk);
    #1 reached("locked", lock === 1'b1 && dut.sequencer.state === dut.sequencer.DONE);
    reset_and_check();

    // mid register write: x1, reshaper bypassed, recal
    for (int i = 0; i < 1000 && lock !== 1'b1; i++) @(posedge clk);
    @(negedge clk);
    reg_addr = 3'd0;
    reg_wdata = 8'b0001_0101;
    reg_wr = 1'b1;
    reached("register write in lock", lock === 1'b1 && reg_wr === 1'b1);
    reset_and_check();
    reg_wr = 1'b0;

    // manual band after a failed calibration, with every lock point below the window
    lock_offset = -0.9;
    for (int i = 0; i < 1000 && cal_fail !== 1'b1; i++) @(posedge clk);
    #1 reached("failed calibration", cal_fail === 1'b1 && dut.sequencer.state === dut.sequencer.FAIL);
    write_register(3'd1, 8'd2);
    write_register(3'd0, 8'b0001_1011);
    repeat (2) @(posedge clk);
    #1 reached("manual band preset after the failure", dut.sequencer.state === dut.sequencer.PRESET
                                                        && band === 3'd2 && startb === 1'b0 && cal_fail === 1'b0);
    reset_and_check();

    // one figure for the logic_reset row: outputs unknown after reset, outputs away from
    // their reset value in reset, and reset points not reached
    $display("reset_x_outputs = %0d", unknowns);
    $display("reset_wrong_values = %0d", wrong_values);
    $display("reset_points_missed = %0d", missed_points);
    $display("reset_unknowns = %0d", unknowns + wrong_values + missed_points);
    $finish(0);
  end

  initial begin
    #200us;
    $fatal(1, "reset test did not reach its end");
  end

endmodule
