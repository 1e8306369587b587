`timescale 1ns / 1ps

module bw_rx_model_bench;

  localparam real BIT_NS = 2000.0;
  localparam real FIRST_EDGE_NS = 450.0;
  localparam real READ_DELAY_NS = 20.0;
  localparam int TRIM_CLOCKS = 200;

  real rf_dbm = -38.0;
  real rf_hz = 2.44e9;
  logic rf_on = 1'b0;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic test_en = 1'b0;
  logic [4:0] null_code = 5'd0;
  logic [3:0] slice_level = 4'd3;
  logic [7:0] pattern = 8'b10110010;
  logic [30:0] therm;
  logic half, dout, wake, test_out, test_valid;

  bw_rx_model receiver (
    .rf_dbm(rf_dbm), .rf_hz(rf_hz), .rf_on(rf_on), .clk(clk),
    .therm(therm), .half(half), .dout(dout)
  );

  bw_logic logic_block (
    .clk(clk), .rst_n(rst_n), .test_en(test_en), .null_code(null_code), .slice_level(slice_level),
    .pattern(pattern), .dout(dout), .therm(therm), .half(half), .wake(wake),
    .test_out(test_out), .test_valid(test_valid)
  );

  // sample clock, rising at 0.45 us and every 0.5 us after, high for 0.25 us
  initial begin
    #(FIRST_EDGE_NS);
    forever begin
      clk = 1'b1;
      #250 clk = 1'b0;
      #250;
    end
  end

  int wakes = 0;
  always @(posedge clk) if (wake === 1'b1) wakes++;

  // trim in test mode with the rf input terminated, the code read from test_out while test_valid is high
  task automatic trim(output int code);
    int bits, count, clocks;
    rf_on = 1'b0;
    #100 test_en = 1'b1;
    bits = 0;
    count = 0;
    clocks = 0;
    while (count < 5) begin
      @(posedge clk);
      if (test_valid === 1'b1) begin
        bits = (bits << 1) | (test_out === 1'b1);
        count++;
      end
      if (++clocks > TRIM_CLOCKS) $fatal(1, "bench: no code came out of test mode in %0d clocks", TRIM_CLOCKS);
    end
    code = (bits >= 16) ? bits - 32 : bits;
    @(negedge clk) test_en = 1'b0;
    repeat (4) @(posedge clk);
  endtask

  task automatic reset_logic();
    @(negedge clk) rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
  endtask

  // wait for the start of a bit, which the clock edges follow at 0.45, 0.95, 1.45 and 1.95 us
  task automatic align();
    real now;
    now = $realtime;
    #(BIT_NS * $ceil(now / BIT_NS + 1.0e-9) - now);
  endtask

  // one bit; a bit is wrong when either of its last two samples is, the slice bench's rule
  // margin_uv is the nearer of those two decisions to the threshold before noise, positive on the bit's side
  task automatic send_bit(input logic value, output logic wrong, output real margin_uv);
    logic third, fourth;
    real third_uv;
    rf_on = value;
    #(FIRST_EDGE_NS + 2.0 * BIT_NS / 4.0 + READ_DELAY_NS) third = dout;
    third_uv = receiver.decision_uv;
    #(BIT_NS / 4.0) fourth = dout;
    wrong = (third !== value) || (fourth !== value);
    margin_uv = value ? ((third_uv < receiver.decision_uv) ? third_uv : receiver.decision_uv)
                      : -((third_uv > receiver.decision_uv) ? third_uv : receiver.decision_uv);
    #(BIT_NS - FIRST_EDGE_NS - 3.0 * BIT_NS / 4.0 - READ_DELAY_NS);
  endtask

  task automatic send_zeros(input int count);
    logic wrong;
    real margin_uv;
    repeat (count) send_bit(1'b0, wrong, margin_uv);
  endtask

  // modes
  string mode, path;
  int code, file, line_count, die, bits, errors, bit_seed, count, frame_wakes, level, ones, one_errors;
  real value, hz, dbm, margin_uv, margin_one_uv, margin_zero_uv, before_ns, on_ns, read_ns;
  logic wrong, bit_value;

  initial begin
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "bench: give +mode=step, pattern, ber or trim");
    if (!$value$plusargs("bit_seed=%d", bit_seed)) bit_seed = 1;
    reset_logic();

    // null_code -5 with slice level 3 puts code -2 on the dac, whose threshold is zero
    // the reads and the keying are timed from the start of a bit as the transistor burst's are from its start
    if (mode == "step") begin
      if (!$value$plusargs("before_ns=%f", before_ns) || !$value$plusargs("on_ns=%f", on_ns)
          || !$value$plusargs("read_ns=%f", read_ns))
        $fatal(1, "bench: give +before_ns, +on_ns and +read_ns");
      if (!(before_ns < on_ns && on_ns < read_ns)) $fatal(1, "bench: the step's times must rise");
      null_code = 5'b11011;
      slice_level = 4'd3;
      repeat (4) @(posedge clk);
      align();
      #(before_ns) receiver.advance();
      $display("model_before_uv = %.3f", receiver.stage2_v * 1.0e6);
      $display("model_detector_before_uv = %.4f", receiver.detector_v * 1.0e6);
      #(on_ns - before_ns) rf_on = 1'b1;
      #(read_ns - on_ns) receiver.advance();
      $display("model_latch_step_uv = %.3f", receiver.stage2_v * 1.0e6);
      $display("model_detector_step_uv = %.4f", receiver.detector_v * 1.0e6);

    end else if (mode == "pattern") begin
      trim(code);
      $display("null_code = %0d", code);
      null_code = code[4:0];
      slice_level = 4'd3;
      repeat (4) @(posedge clk);
      align();
      send_zeros(8);
      count = wakes;
      for (int k = 7; k >= 0; k--) send_bit(pattern[k], wrong, margin_uv);
      send_zeros(8);
      $display("pattern_wakes = %0d", wakes - count);
      $display("idle_wakes = %0d", count);

    // one point a line, each at its own slicing level; +null_code=N takes the code of an earlier run's search
    end else if (mode == "ber") begin
      if (!$value$plusargs("points=%s", path)) $fatal(1, "bench: give +points=FILE");
      if ($value$plusargs("null_code=%d", code)) begin
        if (code < -16 || code > 15) $fatal(1, "bench: null code %0d is outside -16 to 15", code);
      end else trim(code);
      $display("null_code = %0d", code);
      null_code = code[4:0];
      file = $fopen(path, "r");
      if (file == 0) $fatal(1, "bench: cannot open %s", path);
      line_count = 0;
      while ($fscanf(file, "%f %f %d %d\n", dbm, hz, bits, level) == 4) begin
        line_count++;
        if (level < 0 || level > 15 || bits < 1) $fatal(1, "bench: %s line %0d: level %0d or %0d bits", path, line_count, level, bits);
        slice_level = level[3:0];
        rf_dbm = dbm;
        rf_hz = hz;
        align();
        send_zeros(2);
        errors = 0;
        ones = 0;
        one_errors = 0;
        margin_one_uv = 1.0e9;
        margin_zero_uv = 1.0e9;
        for (int k = 0; k < bits; k++) begin
          bit_value = $random(bit_seed);
          send_bit(bit_value, wrong, margin_uv);
          errors += wrong;
          if (bit_value) begin
            ones++;
            one_errors += wrong;
            if (margin_uv < margin_one_uv) margin_one_uv = margin_uv;
          end else if (margin_uv < margin_zero_uv) margin_zero_uv = margin_uv;
        end
        $display("ber_point %.3f %.6e %0d %0d %0d %0d %0d %.3f %.3f", dbm, hz, level, errors, bits, one_errors, ones,
                 margin_one_uv, margin_zero_uv);
      end
      if (!$feof(file)) $fatal(1, "bench: %s line %0d is not 'dBm Hz bits level'", path, line_count + 1);
      $fclose(file);

    // one die a line, its offset in uV at the detector output
    end else if (mode == "trim") begin
      if (!$value$plusargs("offsets=%s", path)) $fatal(1, "bench: give +offsets=FILE");
      file = $fopen(path, "r");
      if (file == 0) $fatal(1, "bench: cannot open %s", path);
      die = 0;
      while ($fscanf(file, "%f\n", value) == 1) begin
        receiver.offset_uv = value;
        reset_logic();
        trim(code);
        $display("trim_die %0d %.3f %0d", die, value, code);
        die++;
      end
      if (!$feof(file)) $fatal(1, "bench: %s line %0d is not an offset", path, die + 1);
      $fclose(file);

    end else begin
      $fatal(1, "bench: unknown mode %s", mode);
    end
    $display("bench_done = 1");
    $finish;
  end

endmodule
