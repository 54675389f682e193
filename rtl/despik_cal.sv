// Despik threshold calibration
`timescale 1ns/1ps

module despik_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cal_en,
  input  logic       hit,
  output logic [4:0] trim,
  output logic       half,
  output logic       cal_done
);

  localparam logic [4:0] MID_CODE = 5'b10000;
  localparam int WAIT_CYCLES = 16;
  localparam int BIT_CYCLES = 12;
  localparam int FIRST_SAMPLE = 5;
  localparam int SECOND_SAMPLE = 8;

  typedef enum logic [1:0] {IDLE, WAIT, SEARCH, DONE} state_t;

  state_t     state;
  logic [3:0] count;
  logic [4:0] trial;
  logic [1:0] votes;
  logic       reset_meta, reset_sync;
  logic       hit_meta, hit_sync;
  logic       enable_meta, enable_sync, enable_last;
  logic       keep;

  // Release reset synchronously
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      reset_meta <= 1'b0;
      reset_sync <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_sync <= reset_meta;
    end

  // Synchronise the comparator and the enable
  always_ff @(posedge clk or negedge reset_sync)
    if (!reset_sync) begin
      hit_meta    <= 1'b0;
      hit_sync    <= 1'b0;
      enable_meta <= 1'b0;
      enable_sync <= 1'b0;
      enable_last <= 1'b0;
    end else begin
      hit_meta    <= hit;
      hit_sync    <= hit_meta;
      enable_meta <= cal_en;
      enable_sync <= enable_meta;
      enable_last <= enable_sync;
    end

  // Majority of the two stored samples and the current one
  assign keep = (votes[0] & votes[1]) | (hit_sync & (votes[0] | votes[1]));

  // Sequence the search
  always_ff @(posedge clk or negedge reset_sync)
    if (!reset_sync) begin
      state    <= WAIT;
      count    <= '0;
      trial    <= '0;
      votes    <= '0;
      trim     <= MID_CODE;
      half     <= 1'b0;
      cal_done <= 1'b0;
    end else begin
      case (state)
        IDLE, DONE:
          if (enable_sync && !enable_last) begin
            state    <= WAIT;
            count    <= '0;
            cal_done <= 1'b0;
          end

        // Wait for the preamplifier reset to settle
        WAIT:
          if (count == 4'(WAIT_CYCLES - 1)) begin
            count <= '0;
            if (enable_sync) begin
              state <= SEARCH;
              trial <= 5'b10000;
              trim  <= 5'b10000;
              half  <= 1'b1;
            end else begin
              state <= IDLE;
              trim  <= MID_CODE;
            end
          end else begin
            count <= count + 4'd1;
          end

        SEARCH:
          if (!enable_sync) begin
            // Abort to mid-code so that no trial code stays on the pins
            state <= IDLE;
            count <= '0;
            trim  <= MID_CODE;
            half  <= 1'b0;
          end else if (count == 4'(BIT_CYCLES - 1)) begin
            count <= '0;
            votes <= '0;
            trial <= trial >> 1;
            trim  <= (keep ? trim : trim & ~trial) | (trial >> 1);
            if (trial[0]) begin
              state    <= DONE;
              half     <= 1'b0;
              cal_done <= 1'b1;
            end
          end else begin
            count <= count + 4'd1;
            if (count == 4'(FIRST_SAMPLE))
              votes[0] <= hit_sync;
            if (count == 4'(SECOND_SAMPLE))
              votes[1] <= hit_sync;
          end

        default:
          state <= IDLE;
      endcase
    end

endmodule
