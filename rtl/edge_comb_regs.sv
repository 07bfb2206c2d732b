`timescale 1ns/1ps

module edge_comb_regs (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       reg_wr,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  input  logic       lock,
  input  logic       lost,
  input  logic       cal_done,
  input  logic       cal_fail,
  input  logic [2:0] band_in_use,
  output logic [7:1] sel,
  output logic       bypass,
  output logic       band_manual,
  output logic [2:0] manual_band,
  output logic [7:0] settle,
  output logic       recal
);

  localparam logic [2:0] CTRL = 3'd0;
  localparam logic [2:0] BAND = 3'd1;
  localparam logic [2:0] SETTLE = 3'd2;
  localparam logic [2:0] STATUS = 3'd3;

  localparam logic [1:0] RATIO_X4 = 2'd3;
  localparam logic [7:0] SETTLE_DEFAULT = 8'd14;

  logic [1:0] ratio;
  logic       loss_of_lock;

  function automatic logic [7:1] ratio_select(input logic [1:0] value);
    case (value)
      2'd0: return 7'b0000000;
      2'd1: return 7'b0001000;
      2'd2: return 7'b0101010;
      default: return 7'b1111111;
    endcase
  endfunction

  // writes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ratio <= RATIO_X4;
      sel <= ratio_select(RATIO_X4);
      bypass <= 1'b0;
      band_manual <= 1'b0;
      recal <= 1'b0;
      manual_band <= 3'd0;
      settle <= SETTLE_DEFAULT;
    end else begin
      recal <= 1'b0;
      if (reg_wr) begin
        case (reg_addr)
          CTRL: begin
            ratio <= reg_wdata[1:0];
            sel <= ratio_select(reg_wdata[1:0]);
            bypass <= reg_wdata[2];
            band_manual <= reg_wdata[3];
            recal <= reg_wdata[4];
          end
          BAND: manual_band <= reg_wdata[2:0];
          SETTLE: settle <= reg_wdata;
          default: ;
        endcase
      end
    end
  end

  // sticky loss of lock, a new loss wins over a clear in the same cycle
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      loss_of_lock <= 1'b0;
    else if (lost)
      loss_of_lock <= 1'b1;
    else if (reg_wr && reg_addr == STATUS && reg_wdata[3])
      loss_of_lock <= 1'b0;
  end

  // reads
  always_comb begin
    case (reg_addr)
      CTRL: reg_rdata = {3'b000, recal, band_manual, bypass, ratio};
      BAND: reg_rdata = {5'b00000, manual_band};
      SETTLE: reg_rdata = settle;
      STATUS: reg_rdata = {1'b0, band_in_use, loss_of_lock, cal_fail, cal_done, lock};
      default: reg_rdata = 8'h00;
    endcase
  end

endmodule
