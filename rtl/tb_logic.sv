`timescale 1ns / 1ps

module tb_logic;

  localparam real CLOCK_NS = 500.0;
  localparam real BIT_NS = 2000.0;
  localparam real CARRIER_HZ = 2.44e9;
  localparam real LEVEL_DBM = -38.0;
  localparam real STRONG_DBM = -30.0;
  localparam int SLICE_LEVEL = 3;
  localparam int OFFSETS = 12;
  localparam int LEAD_BITS = 4;
  localparam int TRAIL_BITS = 4;
  localparam int TRIM_CLOCKS = 200;

  // the all-zero pattern is left out, because it matches the idle channel and wakes every 32 clocks
  localparam int PATTERNS = 10;
  localparam logic [8*PATTERNS-1:0] WAKE_PATTERNS = {
    8'b11110000, 8'b10110010, 8'b00000001, 8'b11111111, 8'b10000000,
    8'b10101010, 8'b01100110, 8'b11011011, 8'b00111100, 8'b01111111
  };

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic test_en = 1'b0;
  logic [4:0] null_code = 5'd0;
  logic [3:0] slice_level = 4'(SLICE_LEVEL);
  logic [7:0] pattern = 8'b11110000;
  logic dout;
  logic [30:0] therm;
  logic half, wake, test_out, test_valid;

  real rf_dbm = LEVEL_DBM;
  real rf_hz = CARRIER_HZ;
  logic rf_on = 1'b0;

  always #(CLOCK_NS / 2) clk = ~clk;

  bw_logic logic_block (
    .clk         (clk),
    .rst_n       (rst_n),
    .test_en     (test_en),
    .null_code   (null_code),
    .slice_level (slice_level),
    .pattern     (pattern),
    .dout        (dout),
    .therm       (therm),
    .half        (half),
    .wake        (wake),
    .test_out    (test_out),
    .test_valid  (test_valid)
  );

  bw_rx_model receiver (
    .rf_dbm (rf_dbm),
    .rf_hz  (rf_hz),
    .rf_on  (rf_on),
    .clk    (clk),
    .therm  (therm),
    .half   (half),
    .dout   (dout)
  );

  // misses
  int failures = 0;
  int cases = 0;

  task automatic miss(input string what);
    failures++;
    $display("miss: %s", what);
  endtask

  // wake pulses, counted on every clock
  int wakes = 0;
  int unknown_wakes = 0;

  always @(posedge clk) begin
    if (wake === 1'b1) wakes++;
    else if (wake !== 1'b0 && rst_n) unknown_wakes++;
  end

  function automatic int units(input logic [30:0] lines);
    int count = 0;
    for (int k = 0; k < 31; k++) count += (lines[k] === 1'b1);
    return count;
  endfunction

  function automatic logic [30:0] thermometer(input int count);
    logic [30:0] lines = '0;
    for (int k = 0; k < count; k++) lines[k] = 1'b1;
    return lines;
  endfunction

  // code adder and thermometer decoder
  task automatic check_decoder();
    int code, expected, saturated;
    saturated = 0;
    for (int null_value = -16; null_value < 16; null_value++) begin
      for (int level = 0; level < 16; level++) begin
        null_code = 5'(null_value);
        slice_level = 4'(level);
        repeat (2) @(posedge clk);
        #1;
        code = null_value + level;
        if (code > 15) begin
          code = 15;
          saturated++;
        end
        expected = code + 16;
        cases++;
        if (therm !== thermometer(expected) || half !== 1'b0)
          miss($sformatf("null_code %0d with slice_level %0d drives %0d units (therm %b, half %b), not %0d",
                         null_value, level, units(therm), therm, half, expected));
      end
    end
    $display("decoder: %0d codes checked, %0d of them saturated at +15", 32 * 16, saturated);
  endtask

  // trim in test mode, read from test_out while test_valid is high
  task automatic run_trim(output int code, output bit read);
    logic [4:0] shifted;
    int valid_clocks, clocks, first_wakes;

    first_wakes = wakes;
    shifted = '0;
    valid_clocks = 0;
    rf_on = 1'b0;
    test_en = 1'b1;
    for (clocks = 0; clocks < TRIM_CLOCKS; clocks++) begin
      @(negedge clk);
      if (test_valid === 1'b1) begin
        shifted = {shifted[3:0], test_out};
        valid_clocks++;
      end else if (valid_clocks > 0) begin
        break;
      end
    end
    code = $signed(shifted);
    read = (valid_clocks == 5);
    cases++;
    if (!read) miss($sformatf("test_valid was high for %0d clocks, not 5", valid_clocks));

    // the code stays on the dac with half high while test_en is high
    repeat (3) @(negedge clk);
    cases++;
    if (half !== 1'b1 || therm !== thermometer(code + 16))
      miss($sformatf("after the trim the dac holds %0d units with half %b, not %0d with half high",
                     units(therm), half, code + 16));
    cases++;
    if (wakes != first_wakes) miss($sformatf("%0d wakes in test mode", wakes - first_wakes));

    test_en = 1'b0;
    repeat (4) @(negedge clk);
  endtask

  // nearest code for the offset, against the normal threshold of (c + 2) steps
  task automatic check_nearest(input int code, input real offset_steps);
    real distance, nearest;
    string accepted;
    nearest = 1.0e9;
    for (int c = -16; c < 16; c++) begin
      distance = (c + 2.0) - offset_steps;
      if (distance < 0.0) distance = -distance;
      if (distance < nearest) nearest = distance;
    end

    // an offset half way between two thresholds leaves both codes nearest, and either passes
    accepted = "";
    for (int c = -16; c < 16; c++) begin
      distance = (c + 2.0) - offset_steps;
      if (distance < 0.0) distance = -distance;
      if (distance <= nearest + 1.0e-6) accepted = {accepted, (accepted == "") ? "" : " or ", $sformatf("%0d", c)};
    end

    distance = (code + 2.0) - offset_steps;
    if (distance < 0.0) distance = -distance;
    cases++;
    $display("trim: offset %.3f step, code %0d, nearest %s", offset_steps, code, accepted);
    if (distance > nearest + 1.0e-6)
      miss($sformatf("trim at an offset of %.3f step found code %0d, nearest is %s", offset_steps, code, accepted));
  endtask

  // one case: zero bits, the pattern's bits from an offset after a rising clock edge, zero bits
  task automatic send(input logic [7:0] bits, input real dbm, input real offset_ns, input int expected,
                      input string what);
    int first_wakes;
    first_wakes = wakes;
    rf_dbm = dbm;
    @(posedge clk);
    #(offset_ns);
    rf_on = 1'b0;
    #(LEAD_BITS * BIT_NS);
    for (int k = 7; k >= 0; k--) begin
      rf_on = bits[k];
      #(BIT_NS);
    end
    rf_on = 1'b0;
    #(TRAIL_BITS * BIT_NS - offset_ns);
    cases++;
    if (wakes - first_wakes != expected)
      miss($sformatf("%s: %0d wakes, not %0d", what, wakes - first_wakes, expected));
  endtask

  task automatic check_patterns();
    real offset_ns;
    for (int p = PATTERNS - 1; p >= 0; p--) begin
      pattern = WAKE_PATTERNS[8*p +: 8];
      for (int k = 0; k < OFFSETS; k++) begin
        offset_ns = k * BIT_NS / OFFSETS;
        send(pattern, LEVEL_DBM, offset_ns, 1,
             $sformatf("pattern %b at %.0f dBm, bits %.0f ns after a clock edge", pattern, LEVEL_DBM, offset_ns));
      end
    end

    pattern = 8'b11110000;
    for (int k = 0; k < OFFSETS; k++) begin
      offset_ns = k * BIT_NS / OFFSETS;
      send(8'b10100000, STRONG_DBM, offset_ns, 0,
           $sformatf("10100000 at %.0f dBm against pattern 11110000, bits %.0f ns after a clock edge", STRONG_DBM,
                     offset_ns));
    end
    $display("patterns: %0d patterns and 10100000 at %0d offsets of the bits to the clock", PATTERNS, OFFSETS);
  endtask

  // run
  initial begin
    real offset_steps;
    int code;
    bit read;

    #(3.3 * CLOCK_NS) rst_n = 1'b1;
    repeat (4) @(posedge clk);

    if ($test$plusargs("direct")) check_decoder();

    run_trim(code, read);
    #1;
    offset_steps = receiver.offset_uv / receiver.dac_step_uv;
    $display("die: offset %.1f uV, %.3f step of %.1f uV, noise %.0f and %.0f uV (0 is off), seed %0d", receiver.offset_uv,
             offset_steps, receiver.dac_step_uv, receiver.noise_low_uv, receiver.noise_high_uv, receiver.seed);
    if (receiver.noise_low_uv == 0.0 && receiver.noise_high_uv == 0.0) check_nearest(code, offset_steps);
    else $display("trim: code %0d, not judged with noise on", code);

    if ($test$plusargs("patterns")) begin
      if (!read) code = 0;
      null_code = 5'(code);
      slice_level = 4'(SLICE_LEVEL);
      repeat (4) @(posedge clk);
      cases++;
      if (half !== 1'b0 || therm !== thermometer((code + SLICE_LEVEL > 15 ? 15 : code + SLICE_LEVEL) + 16))
        miss($sformatf("normal mode drives %0d units with half %b for null_code %0d", units(therm), half, code));
      check_patterns();
    end

    cases++;
    if (unknown_wakes != 0) miss($sformatf("wake unknown on %0d clocks", unknown_wakes));
    $display("%0d cases, %0d misses", cases, failures);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
