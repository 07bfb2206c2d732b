`timescale 1ns/1ps

module edge_comb_lock (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       stop,
  input  logic [3:0] code_sync,
  input  logic       in_window,
  output logic       lock,
  output logic       lock_set,
  output logic       lost,
  output logic       check_soon
);

  localparam logic [3:0] LOCK_CODE = 4'b1100;

  // the comparators, stopped in lock, run from four cycles before each window check: one
  // cycle for their bias to start, one for the latch and two for the synchroniser, so the
  // check reads the window as it is (DR-18)
  localparam logic [7:0] WAKE_CYCLES = 8'd4;

  logic       code_clean;
  logic [5:0] clean_count;
  logic [1:0] wrong_count;
  logic [7:0] check_count;

  assign code_clean = code_sync == LOCK_CODE;
  // the 64th clean code inside the window: lock rises at this edge, and the sequencer
  // acts on the same condition, so a lock on the last acquire cycle is no time-out (DR-21)
  assign lock_set = enable && !lock && code_clean && in_window && clean_count == 6'd63;
  assign check_soon = lock && check_count >= 8'd255 - WAKE_CYCLES;
  assign lost = enable && lock
      && ((!code_clean && wrong_count == 2'd3) || (check_count == 8'd255 && !in_window));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lock <= 1'b0;
      clean_count <= '0;
      wrong_count <= '0;
      check_count <= '0;
    end else if (!enable || stop) begin
      // detection ends on this edge (recal or time-out), so lock falls with startb (DR-21)
      lock <= 1'b0;
      clean_count <= '0;
      wrong_count <= '0;
      check_count <= '0;
    end else if (!lock) begin
      // acquire: 64 consecutive clean codes inside the window
      if (code_clean && in_window) begin
        clean_count <= clean_count + 1'b1;
        if (lock_set)
          lock <= 1'b1;
      end else begin
        clean_count <= '0;
      end
    end else begin
      // track: four wrong codes in a row, or the window missed at a check
      check_count <= check_count + 1'b1;
      wrong_count <= code_clean ? 2'd0 : wrong_count + 1'b1;
      if (lost) begin
        lock <= 1'b0;
        wrong_count <= '0;
        check_count <= '0;
      end
    end
  end

endmodule
