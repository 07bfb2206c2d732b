`timescale 1ns/1ps

module edge_comb_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       band_manual,
  input  logic [2:0] manual_band,
  input  logic [7:0] settle,
  input  logic       vc_mid_sync,
  input  logic       in_window,
  input  logic       lock,
  input  logic       lock_set,
  input  logic       check_soon,
  output logic       startb,
  output logic [2:0] band,
  output logic       comp_en,
  output logic       detect_enable,
  output logic       detect_stop,
  output logic       cal_done,
  output logic       cal_fail
);

  localparam logic [2:0] PRESET = 3'd0;
  localparam logic [2:0] RELEASE = 3'd1;
  localparam logic [2:0] ACQUIRE = 3'd2;
  localparam logic [2:0] DONE = 3'd3;
  localparam logic [2:0] FAIL = 3'd4;

  localparam logic [9:0] PRESET_CYCLES = 10'd4;
  localparam logic [9:0] ACQUIRE_CYCLES = 10'd256;

  // a reading taken in the first cycles after release was sampled during the
  // preset, through the comparator latch and the two synchroniser flops
  localparam logic [9:0] BLANK_CYCLES = 10'd3;

  logic [2:0] state;
  logic [2:0] trial;
  logic [9:0] count;
  logic [9:0] settle_cycles;
  logic [9:0] settle_end;
  logic       early_keep;
  logic       acquire_timeout;

  assign settle_cycles = {settle, 2'b00};
  assign settle_end = (settle_cycles < BLANK_CYCLES) ? BLANK_CYCLES : settle_cycles;
  assign early_keep = count >= BLANK_CYCLES && !vc_mid_sync;
  assign detect_enable = state == ACQUIRE || state == DONE;
  // the lock detector's own lock-set condition wins over the last acquire cycle (DR-21)
  assign acquire_timeout = state == ACQUIRE && !lock_set && count == ACQUIRE_CYCLES - 1'b1;
  // detection ends on this edge: the lock detector clears lock on it, with startb low
  // after recal and cal_fail high after a time-out never beside lock (DR-21)
  assign detect_stop = detect_enable && (start || acquire_timeout);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= PRESET;
      trial <= 3'b100;
      band <= 3'b100;
      count <= '0;
      startb <= 1'b0;
      comp_en <= 1'b0;
      cal_done <= 1'b0;
      cal_fail <= 1'b0;
    end else begin
      // the comparators kick the loop through vrep each time they latch, so they run only
      // while their reading is used: in the band search, while lock is low with detection
      // enabled, and in lock from a few cycles before each window check (DR-18)
      comp_en <= state == PRESET || state == RELEASE || (detect_enable && (!lock || check_soon));

      if (start) begin
        state <= PRESET;
        trial <= band_manual ? 3'b000 : 3'b100;
        band <= band_manual ? manual_band : 3'b100;
        count <= '0;
        startb <= 1'b0;
        cal_done <= 1'b0;
        cal_fail <= 1'b0;
      end else begin
        case (state)
          PRESET: begin
            count <= count + 1'b1;
            if (count == PRESET_CYCLES - 1'b1) begin
              state <= RELEASE;
              count <= '0;
              startb <= 1'b1;
            end
          end

          // trial bits: a low reading is final at once, a high one only at the end of the count
          RELEASE: begin
            count <= count + 1'b1;
            if (trial != 3'b000) begin
              if (early_keep || count >= settle_end) begin
                band <= (early_keep ? band : band & ~trial) | (trial >> 1);
                trial <= trial >> 1;
                state <= PRESET;
                count <= '0;
                startb <= 1'b0;
              end
            end else if (count >= settle_end) begin
              count <= '0;
              if (in_window) begin
                state <= ACQUIRE;
              end else begin
                state <= FAIL;
                cal_done <= 1'b1;
                cal_fail <= 1'b1;
              end
            end
          end

          ACQUIRE: begin
            count <= count + 1'b1;
            if (lock_set) begin
              state <= DONE;
              cal_done <= 1'b1;
            end else if (acquire_timeout) begin
              state <= FAIL;
              cal_done <= 1'b1;
              cal_fail <= 1'b1;
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule
