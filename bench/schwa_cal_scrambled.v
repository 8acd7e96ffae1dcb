// Testbench-only wrapper of schwa_cal_cosim whose registers power up away from their reset state.

module schwa_cal_scrambled (
  input  wire [5:0]  pins_in,   // en clk gain[2:0] dec
  output wire [14:0] pins_out   // trim[5:0] tap[4:0] follow cal strobe done
);

  schwa_cal_cosim wrapped (
    .pins_in  (pins_in),
    .pins_out (pins_out)
  );

  // POWER-UP STATE
  // Every register starts away from zero, in the middle of a search with en
  // already through the synchroniser, so only a reset taken while en is low
  // brings the search back to its first bit.
  // Without one, done at 1 would hold trim code 19 after en rises.
  initial begin
    wrapped.calibration.enable_sync = 2'b11;
    wrapped.calibration.bit_count   = 3'd4;
    wrapped.calibration.phase       = 5'd21;
    wrapped.calibration.searching   = 1'b1;
    wrapped.calibration.open_loop   = 1'b1;
    wrapped.calibration.strobe      = 1'b1;
    wrapped.calibration.done        = 1'b1;
    wrapped.calibration.trim        = 6'd19;
  end

endmodule
