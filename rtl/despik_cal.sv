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
  // Votes 3 cycles apart, the first 6 cycles after the trial code with the
  // synchroniser inside them: five on the MSB and the LSB, three on the rest
  localparam int FIRST_VOTE = 5;
  localparam int VOTE_SPACING = 3;
  localparam int WIDE_CYCLES = 18;
  localparam int NARROW_CYCLES = 12;

  typedef enum logic [1:0] {IDLE, WAIT, SEARCH, DONE} state_t;

  state_t     state;
  logic [4:0] count;
  logic [4:0] trial;
  logic [2:0] votes;
  logic       wide;
  logic       vote_now;
  logic       last_vote;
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

  // Majority of the stored votes and the current one
  assign wide      = trial[4] | trial[0];
  assign last_vote = count == 5'(wide ? WIDE_CYCLES - 1 : NARROW_CYCLES - 1);
  assign vote_now  = count == 5'(FIRST_VOTE) || count == 5'(FIRST_VOTE + VOTE_SPACING)
                  || count == 5'(FIRST_VOTE + 2 * VOTE_SPACING) || count == 5'(FIRST_VOTE + 3 * VOTE_SPACING);
  assign keep      = (3'(votes) + 3'(hit_sync)) >= (wide ? 3'd3 : 3'd2);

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
          if (count == 5'(WAIT_CYCLES - 1)) begin
            count <= '0;
            if (enable_sync) begin
              // Votes left by an aborted trial must not count
              state <= SEARCH;
              votes <= '0;
              trial <= 5'b10000;
              trim  <= 5'b10000;
              half  <= 1'b1;
            end else begin
              state <= IDLE;
              trim  <= MID_CODE;
            end
          end else begin
            count <= count + 5'd1;
          end

        SEARCH:
          if (!enable_sync) begin
            // Abort to mid-code so that no trial code stays on the pins
            state <= IDLE;
            count <= '0;
            trim  <= MID_CODE;
            half  <= 1'b0;
          end else if (last_vote) begin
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
            count <= count + 5'd1;
            if (vote_now)
              votes <= votes + 3'(hit_sync);
          end

        default:
          state <= IDLE;
      endcase
    end

endmodule
