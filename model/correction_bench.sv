`timescale 1ns / 1fs

module correction_bench;

  import model_parameters::*;

  localparam real PI = 3.141592653589793;
  localparam real FIRST_FALL_NS = 50.25;
  localparam real PERIOD_NS = 100.0;

  // stimulus, levels as fractions of vref
  localparam int  RAMP_SAMPLES = 4096;
  localparam real RAMP_FROM = -1.0246;
  localparam real RAMP_TO = 1.0238;
  localparam int  SINE_SAMPLES = 1024;
  localparam real SINE_AMPLITUDE = 0.99;
  localparam real SINE_FREQUENCY = 1.1e6;
  localparam int  SAMPLES = RAMP_SAMPLES + SINE_SAMPLES;

  localparam int DEPTH = 16;
  localparam int REPORTED = 10;

  logic        CLK = 1'b0;
  logic        RST_N = 1'b0;
  real         VIN = 0.0;
  wire  [14:0] D;
  wire  [7:0]  DOUT;

  strapipe8_model model (.CLK, .RST_N, .VIN, .D, .DOUT);

  // clock and reset
  initial begin
    #0.25;
    forever begin
      CLK = 1'b1;
      #(PERIOD_NS / 2);
      CLK = 1'b0;
      #(PERIOD_NS / 2);
    end
  end

  initial #20.25 RST_N = 1'b1;

  // the reference must also equal the ideal code of the sampled input, which holds only for the
  // ideal transfer with its comparator levels anywhere inside the redundancy
  initial begin
    @(posedge CLK);
    if (noise_on)
      $fatal(1, "correction_bench: the bench runs without noise");
    for (int k = 1; k <= STAGES; k++)
      if (gain[k] != 2.0 || offset[k] != 0.0 || cubic[k] != 0.0 || dac_high[k] != vref
          || dac_low[k] != -vref || swing[k] < vref)
        $fatal(1, "correction_bench: stage %0d of %s does not have the ideal transfer", k,
               parameter_file);
    if (flash_high != vref / 2 || flash_mid != 0.0 || flash_low != -vref / 2)
      $fatal(1, "correction_bench: the flash levels of %s are not ideal", parameter_file);
    if (sample_lag_linear_ns != 0.0 || sample_lag_square_ns != 0.0 || sample_cubic != 0.0)
      $fatal(1, "correction_bench: %s gives a level-dependent sampling lag or compression",
             parameter_file);
  end

  // input at the sampling instant of falling edge number index
  function automatic real input_at(int index);
    real t;
    if (index < 0)
      return RAMP_FROM * vref;
    if (index < RAMP_SAMPLES)
      return (RAMP_FROM + (RAMP_TO - RAMP_FROM) * index / (RAMP_SAMPLES - 1)) * vref;
    t = (FIRST_FALL_NS + PERIOD_NS * index + sample_delay_ns) * 1.0e-9;
    return SINE_AMPLITUDE * vref * $sin(2.0 * PI * SINE_FREQUENCY * t);
  endfunction

  function automatic int stage_digit(int stage);
    case (stage)
      1:       return model.stage1.digit;
      2:       return model.stage2.digit;
      3:       return model.stage3.digit;
      4:       return model.stage4.digit;
      5:       return model.stage5.digit;
      default: return model.stage6.digit;
    endcase
  endfunction

  function automatic int flash_digit(real residue);
    return (residue > flash_low) + (residue > flash_mid) + (residue > flash_high);
  endfunction

  function automatic int ideal_code(real v);
    real code = $floor(128.0 * (v / vref + 1.0));
    return code < 0.0 ? 0 : code > 255.0 ? 255 : int'(code);
  endfunction

  // stage k holds the digit of sample n steady at CLK edge 2n + k, counted from the first falling
  // edge, and the flash samples the stage-6 residue at 2n + 6; DOUT of sample n is read at 2n + 10,
  // half a cycle after the 4.5-cycle latency
  int  edge_index = -2;
  int  reference [DEPTH];
  real sampled [DEPTH];
  bit  seen [256];
  int  failures = 0;
  int  reported = 0;
  int  number;
  int  missing;

  always @(CLK) begin
    edge_index++;
    if (CLK)
      VIN = input_at((edge_index + 1) / 2);

    for (int k = 1; k <= STAGES; k++)
      if (edge_index >= k && (edge_index - k) % 2 == 0) begin
        number = (edge_index - k) / 2;
        if (k == 1) begin
          reference[number % DEPTH] = 0;
          sampled[number % DEPTH] = model.stage1.sample;
        end
        reference[number % DEPTH] += stage_digit(k) << (7 - k);
        if (k == STAGES)
          reference[number % DEPTH] += flash_digit(model.stage6.residue);
      end

    number = (edge_index - 10) / 2;
    if (edge_index >= 10 && edge_index % 2 == 0 && number < SAMPLES) begin
      check(number);
      if (number == SAMPLES - 1)
        report();
    end
  end

  task automatic check(int sample);
    int expected = reference[sample % DEPTH];
    int ideal = ideal_code(sampled[sample % DEPTH]);

    if ($isunknown(DOUT) || DOUT != expected || expected != ideal) begin
      failures++;
      if (reported < REPORTED)
        $display("correction_bench: sample %0d (%s) at %.6e V, DOUT %0d, reference %0d, ideal %0d",
                 sample, sample < RAMP_SAMPLES ? "ramp" : "sine", sampled[sample % DEPTH], DOUT,
                 expected, ideal);
      reported++;
    end
    if (sample < RAMP_SAMPLES && !$isunknown(DOUT))
      seen[DOUT] = 1'b1;
  endtask

  // a code that the ramp never produced counts as one failure
  task automatic report();
    missing = 0;
    foreach (seen[code])
      if (!seen[code]) begin
        if (missing < REPORTED)
          $display("correction_bench: code %0d never appears in the ramp", code);
        missing++;
      end
    $display("correction_bench: %0d ramp and %0d sine samples, %0d of 256 codes in the ramp",
             RAMP_SAMPLES, SINE_SAMPLES, 256 - missing);
    $display("failures = %0d", failures + missing);
    $finish(0);
  endtask

endmodule
