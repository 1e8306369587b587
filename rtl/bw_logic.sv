module bw_logic (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        test_en,
  input  logic [4:0]  null_code,
  input  logic [3:0]  slice_level,
  input  logic [7:0]  pattern,
  input  logic        dout,
  output logic [30:0] therm,
  output logic        half,
  output logic        wake,
  output logic        test_out,
  output logic        test_valid
);

  // The search holds its first trial code for READY clocks, because the start-up leaves the bias lines above
  // their level for a while after power-up and after a supply dip.
  // Four coarse steps of 8, 4, 2 and 1 codes take few votes, because a redundant step of one code takes back
  // a miss. That step and the final choice between the code and the one below set the residual, so they
  // take most of the votes.
  localparam int READY = 48;
  localparam int COARSE_VOTES = 3;
  localparam int FINE_VOTES = 15;
  localparam int FINAL_VOTES = 19;
  localparam int LATENCY = 3;
  localparam int REARM = 32;

  typedef enum logic [2:0] {IDLE, WAIT, SEARCH, SHIFT, DONE} state_t;

  // synchronisers and the sample before
  logic dout_meta, dout_sync, dout_last;
  logic test_meta, test_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dout_meta <= 1'b0;
      dout_sync <= 1'b0;
      dout_last <= 1'b0;
      test_meta <= 1'b0;
      test_sync <= 1'b0;
    end else begin
      dout_meta <= dout;
      dout_sync <= dout_meta;
      dout_last <= dout_sync;
      test_meta <= test_en;
      test_sync <= test_meta;
    end
  end

  // code adder, saturated at +15
  logic signed [5:0] level_sum;
  logic [4:0] normal_code;

  assign level_sum = $signed({null_code[4], null_code}) + $signed({2'b00, slice_level});
  assign normal_code = (level_sum > 6'sd15) ? 5'b01111 : level_sum[4:0];

  // trim search on a signed trial code, which the redundant step can carry one code past either end
  state_t state;
  logic signed [5:0] trial;
  logic [2:0] step;
  logic [5:0] timer;
  logic [4:0] ones;

  logic [4:0] votes, window_end;
  logic signed [5:0] weight;
  logic sampling, deciding, keep;
  logic [4:0] ones_now;
  logic [4:0] trial_code;

  always_comb begin
    case (step)
      3'd0: weight = 6'sd8;
      3'd1: weight = 6'sd4;
      3'd2: weight = 6'sd2;
      default: weight = 6'sd1;
    endcase
    case (step)
      3'd4: votes = 5'(FINE_VOTES);
      3'd5: votes = 5'(FINAL_VOTES);
      default: votes = 5'(COARSE_VOTES);
    endcase
  end

  // the first vote is the latch's decision one clock after the code moved, delivered LATENCY clocks later
  assign window_end = votes + 5'(LATENCY - 1);
  assign sampling = (state == SEARCH) && (timer >= 6'(LATENCY));
  assign deciding = (state == SEARCH) && (timer == {1'b0, window_end});
  assign ones_now = ones + {4'b0000, sampling & dout_sync};
  assign keep = ones_now > (votes >> 1);
  assign trial_code = (trial > 6'sd15) ? 5'b01111 : (trial < -6'sd16) ? 5'b10000 : trial[4:0];

  // the sequencer and the re-arm count rest while listening, so they share one gated clock
  logic rest_clk, waking;

  bw_clock_gate rest_gate (
    .clk       (clk),
    .enable    (test_sync || state != IDLE || waking),
    .gated_clk (rest_clk)
  );

  always_ff @(posedge rest_clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      trial <= 6'sd0;
      step <= 3'd0;
      timer <= 6'd0;
      ones <= 5'd0;
      half <= 1'b0;
      test_out <= 1'b0;
      test_valid <= 1'b0;
    end else if (!test_sync) begin
      state <= IDLE;
      trial <= 6'sd0;
      step <= 3'd0;
      timer <= 6'd0;
      ones <= 5'd0;
      half <= 1'b0;
      test_out <= 1'b0;
      test_valid <= 1'b0;
    end else begin
      half <= 1'b1;
      case (state)
        IDLE: begin
          state <= WAIT;
          timer <= 6'd0;
        end

        WAIT: begin
          timer <= timer + 6'd1;
          if (timer == 6'(READY - 1)) begin
            state <= SEARCH;
            timer <= 6'd0;
            ones <= 5'd0;
          end
        end

        SEARCH: begin
          ones <= ones_now;
          timer <= timer + 6'd1;
          if (deciding) begin
            ones <= 5'd0;
            timer <= 6'd0;
            step <= step + 3'd1;
            if (step == 3'd5) begin
              if (!keep) trial <= trial - 6'sd1;
              state <= SHIFT;
            end else begin
              trial <= keep ? trial + weight : trial - weight;
            end
          end
        end

        // code out msb first, two's complement, counted by the timer
        SHIFT: begin
          test_valid <= 1'b1;
          test_out <= trial_code[3'd4 - timer[2:0]];
          timer <= timer + 6'd1;
          if (timer == 6'd4) state <= DONE;
        end

        DONE: begin
          test_valid <= 1'b0;
          test_out <= 1'b0;
        end

        default: state <= IDLE;
      endcase
    end
  end

  // thermometer decoder
  // therm has no register of its own. In normal mode it follows the static code pins, and in test mode the
  // trial code moves only on clock edges, so a decoder glitch settles long before the latch decides.
  logic [4:0] code;
  logic [5:0] units_on;

  assign code = half ? trial_code : normal_code;
  assign units_on = {1'b0, ~code[4], code[3:0]};

  always_comb begin
    for (int k = 0; k < 31; k++) therm[k] = units_on > 6'(k);
  end

  // pattern matcher, on the clocks two after the latest rise of dout, modulo four
  // the phase counts in Gray code (00, 01, 11, 10), so one of its flip-flops toggles a clock
  logic [1:0] phase;
  logic bit_due, match;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) phase <= 2'b00;
    else if (dout_sync && !dout_last) phase <= 2'b00;
    else phase <= {phase[0], ~phase[1]};
  end

  assign bit_due = (phase == 2'b11);

  // seven bits taken on earlier compare clocks, the eighth is the sample due now
  logic [6:0] bits;
  logic bit_clk;

  bw_clock_gate bit_gate (
    .clk       (clk),
    .enable    (bit_due),
    .gated_clk (bit_clk)
  );

  always_ff @(posedge bit_clk or negedge rst_n) begin
    if (!rst_n) bits <= 7'd0;
    else bits <= {bits[5:0], dout_last};
  end

  // re-arm count, on the resting clock
  // test mode also loads it, because the bit register still holds test-mode decisions when test_en falls
  logic [4:0] blank;

  assign match = bit_due && (blank == 5'd0) && !test_sync && ({bits, dout_last} == pattern);
  assign waking = match || (blank != 5'd0);

  always_ff @(posedge rest_clk or negedge rst_n) begin
    if (!rst_n) begin
      blank <= 5'd0;
      wake <= 1'b0;
    end else begin
      wake <= match;
      if (match || test_sync) blank <= 5'(REARM - 1);
      else if (blank != 5'd0) blank <= blank - 5'd1;
    end
  end

endmodule

// integrated clock gate, the enable latched while clk is low
// Synthesis takes the kit's cell, so the flow times it as a clock gate. Simulators take the same latch and AND.
module bw_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 gate (
    .CLK  (clk),
    .GATE (enable),
    .GCLK (gated_clk)
  );
`else
  logic enable_latched;

  // blocking, because Verilator takes a nonblocking latch assignment as an error
  always_latch begin
    if (!clk) enable_latched = enable;
  end

  assign gated_clk = clk & enable_latched;
`endif

endmodule
