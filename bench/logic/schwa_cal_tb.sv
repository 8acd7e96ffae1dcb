// Self-checking testbench of schwa_cal around a behavioural amplifier and comparator.

`timescale 1ns / 1ps

module schwa_cal_tb;

  // TIMING
  localparam int HALF_PERIOD_NS = 5000;     // 100 kHz clock
  localparam int DONE_EDGE = 200;
  localparam int STARTUP_EDGES = 8;
  localparam int BIT_CLOCKS = 32;
  localparam int FOLLOWER_CLOCKS = 8;
  localparam int AFTER_DONE = 4;            // clocks checked after done in each search

  // PINS
  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic [2:0] gain = 3'd4;
  logic       dec;
  logic [5:0] trim;
  logic [4:0] tap;
  logic       follow;
  logic       cal;
  logic       strobe;
  logic       done;

  schwa_cal dut (.*);

  // AMPLIFIER MODEL
  // out - vcm in mV. With tap[0] closed it follows the residual offset,
  // which falls as the code rises (about +13 mV at code 0 and -13 mV at 63)
  // and gains half a step while follow is high, as the trim bench measures.
  // With cal high the loop is open and out runs toward open-loop gain times
  // the residual, clamped at the rails.
  localparam real TICK_NS = 500.0;
  localparam real OPEN_LOOP_GAIN = 2500.0;
  localparam real OPEN_LOOP_TAU_NS = 500000.0;
  localparam real FOLLOWER_TAU_NS = 2000.0;
  localparam real RAIL_LOW_MV = -400.0;
  localparam real RAIL_HIGH_MV = 800.0;

  real offset_mv = 0.0;       // residual offset at mid code, follow low
  real step_mv = 0.4;
  real out_mv;

  function automatic real residual_mv(input logic [5:0] code, input logic half_step);
    residual_mv = offset_mv + step_mv * (31.5 - real'(code)) + (half_step ? step_mv / 2.0 : 0.0);
  endfunction

  function automatic real closed_loop_gain(input logic [4:0] taps);
    case (taps)
      5'b00010: closed_loop_gain = 2.0;
      5'b00100: closed_loop_gain = 4.0;
      5'b01000: closed_loop_gain = 8.0;
      5'b10000: closed_loop_gain = 16.0;
      default:  closed_loop_gain = 1.0;
    endcase
  endfunction

  initial begin
    real target_mv;
    real tau_ns;

    out_mv = RAIL_LOW_MV;
    forever begin
      #(TICK_NS);
      if (!en) begin
        target_mv = RAIL_LOW_MV;
        tau_ns = FOLLOWER_TAU_NS;
      end else if (cal || tap == 5'd0) begin
        target_mv = OPEN_LOOP_GAIN * residual_mv(trim, follow);
        tau_ns = OPEN_LOOP_TAU_NS;
      end else begin
        target_mv = closed_loop_gain(tap) * residual_mv(trim, follow);
        tau_ns = FOLLOWER_TAU_NS * closed_loop_gain(tap);
      end
      out_mv = out_mv + (target_mv - out_mv) * (1.0 - $exp(-TICK_NS / tau_ns));
      if (out_mv < RAIL_LOW_MV) out_mv = RAIL_LOW_MV;
      if (out_mv > RAIL_HIGH_MV) out_mv = RAIL_HIGH_MV;
    end
  end

  // COMPARATOR MODEL
  // StrongARM with an SR latch: decides on the rising strobe and holds
  initial begin
    dec = 1'b0;
    forever begin
      @(posedge strobe);
      #200;
      dec = out_mv > 0.0;
    end
  end

  // RANDOM NUMBERS
  // xorshift32 with a fixed seed, so every run draws the same cases
  int unsigned random_state = 32'h5c41_7e2d;

  function automatic int unsigned next_random();
    random_state = random_state ^ (random_state << 13);
    random_state = random_state ^ (random_state >> 17);
    random_state = random_state ^ (random_state << 5);
    next_random = random_state;
  endfunction

  function automatic real random_between(input real low, input real high);
    random_between = low + (high - low) * real'(next_random()) / 4294967296.0;
  endfunction

  // CHECKS
  int failures = 0;
  int checks = 0;
  int searches = 0;

  function automatic void check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0d us: %s", $time / 1000, what);
    end
  endfunction

  function automatic logic [4:0] tap_for_gain(input logic [2:0] code);
    tap_for_gain = (code >= 3'd4) ? 5'b10000 : 5'(1 << code);
  endfunction

  function automatic real magnitude(input real value);
    magnitude = (value < 0.0) ? -value : value;
  endfunction

  // the code whose residual, follow low, is smallest; ties take either
  function automatic bit is_nearest(input logic [5:0] code);
    real best;
    best = 1.0e9;
    for (int candidate = 0; candidate < 64; candidate++)
      if (magnitude(residual_mv(6'(candidate), 1'b0)) < best)
        best = magnitude(residual_mv(6'(candidate), 1'b0));
    is_nearest = magnitude(residual_mv(code, 1'b0)) <= best + 1.0e-6;
  endfunction

  function automatic bit outputs_in_reset();
    outputs_in_reset = trim == 6'd0 && tap == 5'd0 && !follow && !cal && !strobe && !done;
  endfunction

  // CLOCK AND SEQUENCE
  // Each cycle raises clk, checks the outputs 2.5 us later against the
  // expected sequence for the edge count since en rose, and drops clk.
  int          edges = 0;                   // rising edges since en rose
  int          done_edge = 0;               // edge after which done was first seen
  bit          sequence_checked = 1'b1;
  bit          stir_gain = 1'b0;
  string       sequence_error = "";
  logic [5:0]  last_trim = 6'd0;

  function automatic void sequence_fault(input string what);
    if (sequence_error == "")
      sequence_error = $sformatf("edge %0d: %s", edges, what);
  endfunction

  function automatic void check_cycle();
    int bit_index;
    int clock;
    int position;
    logic [5:0] below;
    logic [5:0] stable;

    if (done && done_edge == 0)
      done_edge = edges;
    if (!sequence_checked)
      return;

    if (edges < DONE_EDGE) begin
      if (done) sequence_fault("done before the last decision");
      if (!follow) sequence_fault("follow low during the search");

      if (edges < STARTUP_EDGES) begin
        if (trim != 6'd0) sequence_fault($sformatf("trim %0d during start-up", trim));
        if (cal || strobe) sequence_fault("cal or strobe during start-up");
        if (tap != 5'b00001) sequence_fault($sformatf("tap %b during start-up", tap));
      end else begin
        bit_index = (edges - STARTUP_EDGES) / BIT_CLOCKS;
        clock = (edges - STARTUP_EDGES) % BIT_CLOCKS;
        position = 5 - bit_index;
        below = 6'((2 << position) - 1);

        if ((trim & below) != 6'(1 << position))
          sequence_fault($sformatf("trim %b, trial bit %0d not alone below the kept bits", trim, position));
        stable = (clock == 0) ? ~6'((4 << position) - 1) : 6'h3f;
        if ((trim & stable) != (last_trim & stable))
          sequence_fault($sformatf("kept bits moved, trim %b after %b", trim, last_trim));
        if (cal != (clock >= FOLLOWER_CLOCKS))
          sequence_fault($sformatf("cal %b at clock %0d of bit %0d", cal, clock, position));
        if (strobe != (clock == BIT_CLOCKS - 1))
          sequence_fault($sformatf("strobe %b at clock %0d of bit %0d", strobe, clock, position));
        if (tap != (cal ? 5'b00000 : 5'b00001))
          sequence_fault($sformatf("tap %b with cal %b before done", tap, cal));
      end
    end else begin
      if (!done) sequence_fault("done low after the last decision");
      if (follow || cal || strobe) sequence_fault("follow, cal or strobe high after done");
      if (tap != tap_for_gain(gain))
        sequence_fault($sformatf("tap %b for gain code %0d after done", tap, gain));
      stable = (edges == DONE_EDGE) ? 6'b111110 : 6'h3f;
      if ((trim & stable) != (last_trim & stable))
        sequence_fault($sformatf("trim moved after the search, %b after %b", trim, last_trim));
    end

    last_trim = trim;
  endfunction

  task automatic cycle();
    clk = 1'b1;
    if (en) edges++;
    #(HALF_PERIOD_NS / 5);
    if (stir_gain && !done) gain = 3'(next_random());
    #(HALF_PERIOD_NS / 5);
    if (en) check_cycle();
    #(HALF_PERIOD_NS * 3 / 5);
    clk = 1'b0;
    #(HALF_PERIOD_NS);
  endtask

  task automatic cycles(input int count);
    repeat (count) cycle();
  endtask

  // ENABLE
  // en moves 2 us after the falling clock edge, away from either edge,
  // except in the case that releases it on a rising edge.
  task automatic raise_en(input real offset, input real step);
    offset_mv = offset;
    step_mv = step;
    #(HALF_PERIOD_NS * 2 / 5);
    en = 1'b1;
    edges = 0;
    done_edge = 0;
    last_trim = 6'd0;
    sequence_error = "";
    #1;
    check(follow && tap == 5'b00001 && !done && trim == 6'd0 && !cal && !strobe,
          $sformatf("follower configuration not set by the rising en before a clock (tap %b, follow %b)",
                    tap, follow));
    #(HALF_PERIOD_NS * 3 / 5 - 1);
  endtask

  task automatic drop_en(input string where);
    #(HALF_PERIOD_NS / 10);
    en = 1'b0;
    #1;
    check(outputs_in_reset(), $sformatf("outputs not cleared at once by en falling %s", where));
    #(HALF_PERIOD_NS * 9 / 10 - 1);
    cycle();
    check(outputs_in_reset(), $sformatf("outputs not in reset after a clock with en low %s", where));
  endtask

  // the search after raise_en, and the checks on its result
  task automatic finish_search(input string name);
    while (edges < DONE_EDGE + AFTER_DONE) cycle();
    searches++;

    if (sequence_checked)
      check(sequence_error == "", $sformatf("%s: sequence broken at %s", name, sequence_error));
    check(done_edge == DONE_EDGE, $sformatf("%s: done after edge %0d, not %0d", name, done_edge, DONE_EDGE));
    check(is_nearest(trim),
          $sformatf("%s: offset %0.4f mV, step %0.3f mV kept code %0d, residual %0.4f mV, not the nearest",
                    name, offset_mv, step_mv, trim, residual_mv(trim, 1'b0)));
  endtask

  task automatic search(input string name, input real offset, input real step);
    raise_en(offset, step);
    finish_search(name);
    drop_en({"after ", name});
  endtask

  // REGISTER SCRAMBLE
  // Every register of schwa_cal by name, set as silicon could power up
  task automatic scramble();
    dut.enable_sync = 2'(next_random());
    dut.bit_count   = 3'(next_random());
    dut.phase       = 5'(next_random());
    dut.searching   = 1'(next_random());
    dut.open_loop   = 1'(next_random());
    dut.strobe      = 1'(next_random());
    dut.done        = 1'(next_random());
    dut.trim        = 6'(next_random());
  endtask

  // CASES
  real edge_offsets[] = '{-30.0, -20.0, -15.0, -13.0, -12.8, -12.6, -12.5, -12.4, -12.2, -10.0,
                          -6.3, -3.0, -1.0, -0.4, -0.2, -0.1, 0.0, 0.05, 0.1, 0.2, 0.4, 1.0, 3.0,
                          6.3, 10.0, 12.2, 12.4, 12.5, 12.6, 12.8, 13.0, 15.0, 20.0, 30.0};
  real steps[] = '{0.4, 0.44, 0.476};
  int drop_edges[] = '{0, 1, 2, 5, 7, 8, 9, 15, 16, 38, 39, 40, 41, 100, 150, 199, 200, 203};

  initial begin
    real offset;
    real step;
    logic [5:0] kept;

    // power-up with every register random, en low for one clock
    cycle();
    check(outputs_in_reset(), "outputs not in reset after one clock with en low from power-up");
    search("power-up", 1.234, 0.4);

    // edge values across and beyond the trim range
    foreach (edge_offsets[index])
      search($sformatf("edge value %0.2f mV", edge_offsets[index]), edge_offsets[index], 0.4);

    // fixed-seed draws beyond both ends, at the three trim steps of the corners
    for (int draw = 0; draw < 180; draw++) begin
      step = steps[draw % 3];
      offset = random_between(-31.5 * step - 4.0, 31.5 * step + 4.0);
      search($sformatf("draw %0d", draw), offset, step);
    end

    // every gain code after done, and the trim held through it
    raise_en(-4.321, 0.4);
    finish_search("gain sweep");
    kept = trim;
    for (int code = 0; code < 8; code++) begin
      gain = 3'(code);
      #1;
      check(tap == tap_for_gain(3'(code)), $sformatf("tap %b for gain code %0d after done", tap, code));
      cycles(2);
      check(tap == tap_for_gain(3'(code)) && done && trim == kept,
            $sformatf("gain code %0d: tap %b, done %b, trim %0d after two clocks", code, tap, done, trim));
    end
    drop_en("after the gain sweep");

    // gain pins toggled at every clock of the search
    stir_gain = 1'b1;
    for (int run = 0; run < 6; run++)
      search($sformatf("gain toggled, run %0d", run), random_between(-14.0, 14.0), 0.4);
    stir_gain = 1'b0;
    gain = 3'd4;

    // en dropped at each stage of the search, then a whole search
    foreach (drop_edges[index]) begin
      raise_en(random_between(-14.0, 14.0), 0.4);
      while (edges < drop_edges[index]) cycle();
      drop_en($sformatf("at edge %0d", drop_edges[index]));
      search($sformatf("search after en dropped at edge %0d", drop_edges[index]),
             random_between(-14.0, 14.0), 0.4);
    end

    // en low for a single clock between searches
    for (int run = 0; run < 4; run++) begin
      raise_en(random_between(-14.0, 14.0), 0.4);
      cycles(60 + 40 * run);
      #(HALF_PERIOD_NS / 10);
      en = 1'b0;
      #(HALF_PERIOD_NS * 9 / 10);
      cycle();
      check(outputs_in_reset(), $sformatf("outputs not in reset after one clock with en low, run %0d", run));
      search($sformatf("search after one low clock, run %0d", run), random_between(-14.0, 14.0), 0.4);
    end

    // clk stopped: from the rising en, and in the middle of the search
    raise_en(7.7, 0.4);
    #3000000;
    check(!done && follow && tap == 5'b00001 && trim == 6'd0,
          $sformatf("no clock for 3 ms after en: done %b, tap %b, trim %0d", done, tap, trim));
    finish_search("clock resumed after 3 ms from en");
    drop_en("after the stopped clock from en");

    raise_en(-9.9, 0.4);
    cycles(120);
    kept = trim;
    #3000000;
    check(!done && trim == kept, $sformatf("clock stopped at edge 120: done %b, trim %0d after 3 ms", done, trim));
    finish_search("clock stopped at edge 120 for 3 ms");
    drop_en("after the stopped clock mid-search");

    // registers scrambled with en low, then en low for one clock
    for (int run = 0; run < 24; run++) begin
      scramble();
      #(HALF_PERIOD_NS);
      cycle();
      check(outputs_in_reset(), $sformatf("outputs not in reset one clock after scramble %0d", run));
      search($sformatf("search after scramble %0d", run), random_between(-14.0, 14.0), 0.4);
    end

    // en released on a rising clock edge, done within one clock of edge 200
    sequence_checked = 1'b0;
    for (int run = 0; run < 4; run++) begin
      offset_mv = random_between(-14.0, 14.0);
      step_mv = 0.4;
      #(HALF_PERIOD_NS);
      edges = 0;
      done_edge = 0;
      if (run % 2 == 0) begin
        en = 1'b1;
        cycle();
      end else begin
        clk = 1'b1;
        en = 1'b1;
        edges++;
        #(HALF_PERIOD_NS);
        clk = 1'b0;
        #(HALF_PERIOD_NS);
      end
      while (edges < DONE_EDGE + 2) cycle();
      searches++;
      check(done_edge == DONE_EDGE || done_edge == DONE_EDGE + 1,
            $sformatf("en on a clock edge, run %0d: done after edge %0d", run, done_edge));
      check(is_nearest(trim), $sformatf("en on a clock edge, run %0d: offset %0.4f mV kept code %0d",
                                         run, offset_mv, trim));
      drop_en($sformatf("after en on a clock edge, run %0d", run));
    end

    $display("schwa_cal_tb: %0d checks in %0d searches", checks, searches);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
