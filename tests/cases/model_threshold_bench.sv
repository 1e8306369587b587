`timescale 1ns / 1ps

module model_threshold_bench;

  real rf_dbm = -38.0;
  real rf_hz = 2.44e9;
  logic rf_on = 1'b0;
  logic clk = 1'b0;
  logic [30:0] therm = 31'd0;
  logic half = 1'b0;
  logic dout;
  int ones;

  bw_rx_model receiver (
    .rf_dbm(rf_dbm), .rf_hz(rf_hz), .rf_on(rf_on), .clk(clk),
    .therm(therm), .half(half), .dout(dout)
  );

  always #250 clk = ~clk;

  // code c turns on c + 16 units; each code is held for 20 clocks and its last decision printed
  task automatic decide(input int code, input logic half_on);
    therm = (31'h7fffffff >> (15 - code));
    half = half_on;
    repeat (20) @(posedge clk);
    #10 $display("decision %0d %0d %0d", code, half_on, dout);
  endtask

  // with +flips the offset sits on the threshold of code 0, and every decision is the sign of the noise
  task automatic noise_signs();
    therm = 31'h7fffffff >> 15;
    half = 1'b0;
    receiver.offset_uv = receiver.dac_step_uv * receiver.dac_midscale;
    repeat (20) @(posedge clk);
    for (int k = 0; k < 2000; k++) begin
      @(posedge clk);
      #10 $display("sign %0d %0d", k, dout);
    end
    $finish;
  endtask

  initial begin
    if ($test$plusargs("flips")) noise_signs();
    for (int code = -16; code <= 15; code++) decide(code, 1'b0);
    for (int code = -16; code <= 15; code++) decide(code, 1'b1);

    // share of ones with the offset one noise sigma above the threshold of code 0
    therm = 31'h7fffffff >> 15;
    half = 1'b0;
    receiver.offset_uv = receiver.dac_step_uv * receiver.dac_midscale + $sqrt(receiver.noise_low_uv ** 2 + receiver.noise_high_uv ** 2);
    repeat (20) @(posedge clk);
    ones = 0;
    repeat (4000) begin
      @(posedge clk);
      #10 ones += dout;
    end
    $display("ones_of_4000 %0d", ones);

    // step of -38 dBm at code 0, settled
    $display("latch_before_uv %.3f", receiver.stage2_v * 1.0e6);
    rf_on = 1'b1;
    repeat (20) @(posedge clk);
    $display("latch_after_uv %.3f", receiver.stage2_v * 1.0e6);
    $finish;
  end

endmodule
