// Reset test of schwa_cal: registers start unknown and en is low for one clock.

`timescale 1ns / 1ps

module schwa_cal_reset_tb;

  localparam int HALF_PERIOD_NS = 5000;

  // PINS
  // en is low from its declaration, so no negedge reaches the logic and the
  // reset must come from the clock edge, as in the co-simulation.
  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic [2:0] gain = 3'd0;
  logic       dec = 1'b0;
  logic [5:0] trim;
  logic [4:0] tap;
  logic       follow;
  logic       cal;
  logic       strobe;
  logic       done;

  schwa_cal dut (.*);

  // UNKNOWN OUTPUT BITS
  int unknown_bits = 0;

  task automatic count_unknown(input string where);
    logic [14:0] outputs;
    int found;

    outputs = {trim, tap, follow, cal, strobe, done};
    found = 0;
    for (int index = 0; index < 15; index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
        found++;
    if (found > 0)
      $display("unknown: %0d output bits %b %s", found, outputs, where);
    unknown_bits += found;
  endtask

  task automatic cycle();
    clk = 1'b1;
    #(HALF_PERIOD_NS);
    clk = 1'b0;
    #(HALF_PERIOD_NS);
  endtask

  // RESET, THEN A SEARCH AND EVERY GAIN CODE
  // Unknowns left behind by the reset can surface later, so the outputs are
  // also read at each clock of the search that follows.
  initial begin
    #(HALF_PERIOD_NS);
    cycle();
    count_unknown("after one clock with en low");

    en = 1'b1;
    #1;
    count_unknown("at the rising en");
    for (int edge_count = 1; edge_count <= 204; edge_count++) begin
      cycle();
      dec = !dec;
      count_unknown($sformatf("after clock %0d of the search", edge_count));
    end

    for (int code = 0; code < 8; code++) begin
      gain = 3'(code);
      #1;
      count_unknown($sformatf("at gain code %0d", code));
    end

    $display("x_after_reset = %0d", unknown_bits);
    $finish;
  end

endmodule
