`timescale 1ns / 1ps

module bw_rx_model (
  input  real         rf_dbm,   // carrier power while keyed on, dBm available from 50 ohm
  input  real         rf_hz,    // carrier frequency
  input  logic        rf_on,    // OOK envelope
  input  logic        clk,      // 2 MHz sample clock, the latch decides on its rising edge
  input  logic [30:0] therm,
  input  logic        half,
  output logic        dout
);

  localparam real PI = 3.14159265358979;
  localparam real SOURCE_OHM = 50.0;
  localparam int MAX_POINTS = 64;

  // time step of the baseband integration, ns
  real step_ns = 20.0;

  // design values at tt with the extracted core, replaced by +params=FILE and then by single plusargs
  real detector_gain = 1.186;     // V per V^2 of peak differential gate voltage
  real detector_pole_hz = 2.47e6;
  real stage1_gain = 6.97;
  real stage1_pole_hz = 2.68e6;
  real stage2_gain = 7.56;
  real stage2_pole_hz = 10.6e6;
  real dac_step_uv = 171.8;
  real dac_midscale = 2.0;        // threshold at code 0 with half low, in steps
  real half_shift = 0.504;        // threshold lowered by half high, in steps
  real latch_delay_ns = 2.0;
  real offset_uv = 0.0;
  real offset_v = 0.0;
  // .noise estimate referred to the detector output, split at the trim search's decision window
  real noise_low_uv = 25.4;
  real noise_high_uv = 105.8;
  int low_band_clocks = 19;
  integer seed = 1;

  // gate voltage over the band, peak differential per volt of matched port peak
  int  gate_points = 13;
  real gate_hz   [MAX_POINTS];
  real gate_gain [MAX_POINTS];

  task default_gate_table();
    gate_hz[0]  = 2.300e9; gate_gain[0]  = 9.754;
    gate_hz[1]  = 2.325e9; gate_gain[1]  = 9.867;
    gate_hz[2]  = 2.350e9; gate_gain[2]  = 9.899;
    gate_hz[3]  = 2.375e9; gate_gain[3]  = 9.849;
    gate_hz[4]  = 2.400e9; gate_gain[4]  = 9.724;
    gate_hz[5]  = 2.425e9; gate_gain[5]  = 9.535;
    gate_hz[6]  = 2.450e9; gate_gain[6]  = 9.293;
    gate_hz[7]  = 2.475e9; gate_gain[7]  = 9.013;
    gate_hz[8]  = 2.500e9; gate_gain[8]  = 8.709;
    gate_hz[9]  = 2.525e9; gate_gain[9]  = 8.391;
    gate_hz[10] = 2.550e9; gate_gain[10] = 8.069;
    gate_hz[11] = 2.575e9; gate_gain[11] = 7.749;
    gate_hz[12] = 2.600e9; gate_gain[12] = 7.438;
  endtask

  // states, differential and referred to their own nodes
  real detector_v = 0.0;
  real stage1_v = 0.0;
  real stage2_v = 0.0;
  real last_ns = 0.0;
  real held_gate = 0.0;
  real held_threshold = 0.0;
  real decision_noise_v = 0.0;
  // the last decision's input before noise, referred to the detector output
  real decision_uv = 0.0;
  real low_noise_v = 0.0;
  int low_band_count = 0;

  // parameter file
  task automatic read_params(input string path);
    integer file, count, line_number, points;
    string line;
    reg [8*40:1] name, extra;
    real value, frequency;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "bw_rx_model: cannot open the parameter file %s", path);
    line_number = 0;
    points = 0;
    while (!$feof(file)) begin
      line = "";
      count = $fgets(line, file);
      line_number = line_number + 1;
      if (count == 0 || line.len() == 0 || line[0] == "#" || line == "\n") continue;
      count = $sscanf(line, "%s %g %s", name, value, extra);
      if (name == "gate") begin
        count = $sscanf(line, "%s %g %g %s", name, frequency, value, extra);
        if (count != 3) $fatal(1, "bw_rx_model: %s line %0d: gate needs a frequency and a gain", path, line_number);
        if (points >= MAX_POINTS) $fatal(1, "bw_rx_model: %s: more than %0d gate points", path, MAX_POINTS);
        if (points > 0 && frequency <= gate_hz[points - 1]) $fatal(1, "bw_rx_model: %s line %0d: gate frequencies must rise", path, line_number);
        gate_hz[points] = frequency;
        gate_gain[points] = value;
        points = points + 1;
      end else begin
        if (count != 2) $fatal(1, "bw_rx_model: %s line %0d is not 'name value': %s", path, line_number, line);
        case (name)
          "detector_gain":    detector_gain = value;
          "detector_pole_hz": detector_pole_hz = value;
          "stage1_gain":      stage1_gain = value;
          "stage1_pole_hz":   stage1_pole_hz = value;
          "stage2_gain":      stage2_gain = value;
          "stage2_pole_hz":   stage2_pole_hz = value;
          "dac_step_uv":      dac_step_uv = value;
          "dac_midscale":     dac_midscale = value;
          "half_shift":       half_shift = value;
          "latch_delay_ns":   latch_delay_ns = value;
          "noise_low_uv":     noise_low_uv = value;
          "noise_high_uv":    noise_high_uv = value;
          "low_band_clocks":  low_band_clocks = int'(value);
          default: $fatal(1, "bw_rx_model: %s line %0d: unknown parameter %0s", path, line_number, name);
        endcase
      end
    end
    $fclose(file);
    if (points > 0 && points < 2) $fatal(1, "bw_rx_model: %s: the gate table needs two or more points", path);
    if (points > 0) gate_points = points;
  endtask

  initial begin
    string path;
    real value;
    dout = 1'b0;
    default_gate_table();
    if ($value$plusargs("params=%s", path)) read_params(path);
    if ($value$plusargs("offset_uv=%f", value)) offset_uv = value;
    if ($value$plusargs("noise_low_uv=%f", value)) noise_low_uv = value;
    if ($value$plusargs("noise_high_uv=%f", value)) noise_high_uv = value;
    if ($value$plusargs("step_ns=%f", value)) step_ns = value;
    void'($value$plusargs("seed=%d", seed));
    if (noise_low_uv < 0.0 || noise_high_uv < 0.0 || low_band_clocks < 1 || step_ns <= 0.0 || detector_pole_hz <= 0.0 || stage1_pole_hz <= 0.0 || stage2_pole_hz <= 0.0)
      $fatal(1, "bw_rx_model: a noise, time step, pole or low-band window is not positive");
  end

  // gate voltage, linear between table points
  function real gate_gain_at(input real hz);
    int k;
    if (hz < gate_hz[0] || hz > gate_hz[gate_points - 1])
      $fatal(1, "bw_rx_model: carrier %g Hz is outside the gate table, %g to %g Hz", hz, gate_hz[0], gate_hz[gate_points - 1]);
    for (k = 1; k < gate_points - 1 && hz > gate_hz[k]; k++) ;
    return gate_gain[k - 1] + (gate_gain[k] - gate_gain[k - 1]) * (hz - gate_hz[k - 1]) / (gate_hz[k] - gate_hz[k - 1]);
  endfunction

  function real gate_voltage();
    real port_peak;
    if (rf_on !== 1'b1) return 0.0;
    port_peak = $sqrt(2.0 * SOURCE_OHM * 1.0e-3 * 10.0 ** (rf_dbm / 10.0));
    return gate_gain_at(rf_hz) * port_peak;
  endfunction

  // dac threshold at the detector output
  function real threshold();
    return dac_step_uv * 1.0e-6 * (($countones(therm) - 16) + dac_midscale - (half === 1'b1 ? half_shift : 0.0));
  endfunction

  // one-pole decay over a step, exact for an input held over it
  function real decay(input real pole_hz, input real dt_ns);
    return $exp(-2.0 * PI * pole_hz * dt_ns * 1.0e-9);
  endfunction

  // advance the chain to now on the inputs held since the last input change
  // the stage inputs are taken as their mean over the step
  // the arithmetic is written out and the decays of the fixed step are kept, because Icarus spends
  // several microseconds on every function call, and automatic ones also build a frame
  real now_ns, dt, detector_old, stage1_old, target;
  real detector_decay, stage1_decay, stage2_decay;
  real step_detector_decay, step_stage1_decay, step_stage2_decay;

  task advance();
    now_ns = $realtime;
    dt = now_ns - last_ns;
    if (dt > 0.0) begin
      if (dt == step_ns) begin
        detector_decay = step_detector_decay;
        stage1_decay = step_stage1_decay;
        stage2_decay = step_stage2_decay;
      end else begin
        detector_decay = decay(detector_pole_hz, dt);
        stage1_decay = decay(stage1_pole_hz, dt);
        stage2_decay = decay(stage2_pole_hz, dt);
      end
      detector_old = detector_v;
      stage1_old = stage1_v;
      target = detector_gain * held_gate * held_gate;
      detector_v = target + (detector_v - target) * detector_decay;
      target = stage1_gain * ((detector_old + detector_v) * 0.5 + offset_v - held_threshold);
      stage1_v = target + (stage1_v - target) * stage1_decay;
      target = stage2_gain * (stage1_old + stage1_v) * 0.5;
      stage2_v = target + (stage2_v - target) * stage2_decay;
      last_ns = now_ns;
    end
  endtask

  task take_inputs();
    advance();
    held_gate = gate_voltage();
    held_threshold = threshold();
  endtask

  initial begin
    #0;
    offset_v = offset_uv * 1.0e-6;
    step_detector_decay = decay(detector_pole_hz, step_ns);
    step_stage1_decay = decay(stage1_pole_hz, step_ns);
    step_stage2_decay = decay(stage2_pole_hz, step_ns);
    take_inputs();
    forever begin
      #(step_ns);
      advance();
    end
  end

  always @(rf_on or rf_dbm or rf_hz or therm or half) take_inputs();

  always @(offset_uv) begin
    advance();
    offset_v = offset_uv * 1.0e-6;
  end

  // noise at the latch input, the high band drawn at every decision and the low band held for low_band_clocks
  // decisions, so that the votes of one window share it
  // the first hold has a random length, so the holds fall anywhere against the search's windows
  initial begin
    #0;
    if (noise_low_uv > 0.0) low_band_count = $dist_uniform(seed, 0, low_band_clocks - 1);
  end

  always @(posedge clk) begin
    advance();
    if (low_band_count == 0) low_noise_v = (noise_low_uv > 0.0) ? $dist_normal(seed, 0, 1000000) * 1.0e-12 * noise_low_uv : 0.0;
    low_band_count = (low_band_count + 1) % low_band_clocks;
    decision_noise_v = low_noise_v + ((noise_high_uv > 0.0) ? $dist_normal(seed, 0, 1000000) * 1.0e-12 * noise_high_uv : 0.0);
    decision_uv = stage2_v / (stage1_gain * stage2_gain) * 1.0e6;
    dout <= #(latch_delay_ns) (stage2_v + decision_noise_v * stage1_gain * stage2_gain > 0.0);
  end

endmodule
