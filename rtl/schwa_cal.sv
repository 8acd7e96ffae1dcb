// Offset calibration sequencer, trim register and gain decoder for Schwa.

module schwa_cal (
  input  logic       clk,
  input  logic       en,      // low resets asynchronously and clears the trim
  input  logic [2:0] gain,
  input  logic       dec,     // comparator: out above vcm at the last strobe
  output logic [5:0] trim,
  output logic [4:0] tap,     // one-hot, tap[0] gain 1 to tap[4] gain 16
  output logic       follow,
  output logic       cal,
  output logic       strobe,
  output logic       done
);

  // TIMING
  localparam int unsigned SYNC_STAGES = 2;
  localparam int unsigned STARTUP = 8;            // clocks from en, synchroniser included
  localparam int unsigned BIT_CLOCKS = 32;
  localparam int unsigned FOLLOWER_CLOCKS = 8;
  localparam int unsigned BITS = 6;

  logic [SYNC_STAGES-1:0] enable_sync;
  logic       run;            // en, released on a clock edge
  logic [2:0] bit_count;      // bits decided, MSB first
  logic [4:0] phase;          // clock within the bit or the start-up
  logic       searching;
  logic       open_loop;

  // ENABLE SYNCHRONISER
  // en clears every register at once, but its release reaches the sequencer
  // only through these two stages. Until run rises the sequencer reloads its
  // reset state on each edge, so a release of en inside a flip-flop's
  // recovery window cannot move it, and every register leaves reset on the
  // same edge.
  always_ff @(posedge clk or negedge en) begin
    if (!en)
      enable_sync <= '0;
    else
      enable_sync <= {enable_sync[SYNC_STAGES-2:0], 1'b1};
  end

  assign run = enable_sync[SYNC_STAGES-1];

  // SEQUENCER
  // Every register and every output resets to zero. The co-simulation sees
  // no negedge of en when en is already low at time zero, so a clock edge
  // with en low resets as well.
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      {bit_count, phase, searching, open_loop, strobe, done, trim} <= '0;
    end else if (!run) begin
      {bit_count, phase, searching, open_loop, strobe, done, trim} <= '0;
    end else if (!done) begin
      phase  <= phase + 5'd1;
      strobe <= 1'b0;

      if (!searching) begin
        if (phase == 5'(STARTUP - SYNC_STAGES - 1)) begin
          searching      <= 1'b1;
          phase          <= '0;
          trim[BITS - 1] <= 1'b1;
        end
      end else begin
        if (phase == 5'(FOLLOWER_CLOCKS - 1))
          open_loop <= 1'b1;

        if (phase == 5'(BIT_CLOCKS - 2))
          strobe <= 1'b1;

        // Decide the trial bit on the edge that ends the strobe clock
        if (phase == 5'(BIT_CLOCKS - 1)) begin
          trim[3'(BITS - 1) - bit_count] <= dec;
          open_loop <= 1'b0;
          bit_count <= bit_count + 3'd1;
          if (bit_count == 3'(BITS - 1))
            done <= 1'b1;
          else
            trim[3'(BITS - 2) - bit_count] <= 1'b1;
        end
      end
    end
  end

  // OUTPUTS
  // The follower configuration (tap[0] closed, follow high) is gated by en
  // so that it holds from the rising en, before the first clock. The gain
  // pins reach the taps without a register, so a new gain acts at once after
  // done.
  assign follow = en && !done;
  assign cal    = open_loop;

  always_comb begin
    tap = '0;
    if (done) begin
      case (gain)
        3'd0:    tap[0] = 1'b1;
        3'd1:    tap[1] = 1'b1;
        3'd2:    tap[2] = 1'b1;
        3'd3:    tap[3] = 1'b1;
        default: tap[4] = 1'b1;
      endcase
    end else begin
      tap[0] = en && !open_loop;
    end
  end

endmodule
