`timescale 1ns / 1fs

module model_run;

  import model_parameters::*;

  localparam real PI = 3.141592653589793;
  localparam real FIRST_FALL_NS = 50.25;
  localparam real PERIOD_NS = 100.0;

  // DOUT is registered 4.5 cycles after the sampling edge and read at the falling edge after that
  localparam int LATENCY = 5;
  localparam int DEPTH = 16;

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

  // options
  string record;
  string out_path;
  int    samples;
  int    first;
  real   amplitude;
  real   frequency;
  real   phase;
  real   ramp_from;
  real   ramp_to;
  int    out;

  initial begin
    if (!$value$plusargs("record=%s", record) || (record != "sine" && record != "ramp"))
      $fatal(1, "model_run: give +record=sine or +record=ramp");
    samples = int_option("samples", 0);
    if (samples < 1)
      $fatal(1, "model_run: give +samples=N with N of at least 1");
    first = int_option("first", 8);
    if (first < 0)
      $fatal(1, "model_run: +first must not be negative");

    if (record == "sine") begin
      if (!has_option("amplitude") || !has_option("frequency"))
        $fatal(1, "model_run: a sine needs +amplitude=V and +frequency=HZ");
      amplitude = real_option("amplitude", 0.0);
      frequency = real_option("frequency", 0.0);
      phase = real_option("phase", 0.0);
    end else begin
      if (!has_option("from") || !has_option("to"))
        $fatal(1, "model_run: a ramp needs +from=V and +to=V");
      ramp_from = real_option("from", 0.0);
      ramp_to = real_option("to", 0.0);
    end

    if (!$value$plusargs("out=%s", out_path))
      $fatal(1, "model_run: give +out=FILE");
    out = $fopen(out_path, "w");
    if (out == 0)
      $fatal(1, "model_run: cannot write %s", out_path);
  end

  // input at the sampling instant of falling edge number index
  function automatic real input_at(int index);
    real edge_ns, level;
    if (record == "sine") begin
      edge_ns = FIRST_FALL_NS + PERIOD_NS * index;
      level = 0.0;
      repeat (4)
        level = amplitude * $sin(2.0 * PI * frequency * sampling_instant_ns(edge_ns, level) * 1.0e-9
                                 + phase * PI / 180.0);
      return level;
    end
    if (index <= first || samples == 1)
      return ramp_from;
    if (index >= first + samples - 1)
      return ramp_to;
    return ramp_from + (ramp_to - ramp_from) * (index - first) / (samples - 1);
  endfunction

  // stimulus and record
  int  falls = 0;
  real sampled [DEPTH];
  int  index;

  // stage 1 reads VIN only at its sampling instant, so VIN is set half a period ahead to its value
  // there, which spares the sine a dense time grid
  always @(posedge CLK) begin
    VIN = input_at(falls);
    if (falls > 0)
      sampled[(falls - 1) % DEPTH] = model.stage1.sample;
  end

  always @(negedge CLK) begin
    index = falls - LATENCY;
    falls++;
    if (index >= first) begin
      if ($isunknown(DOUT))
        $fatal(1, "model_run: DOUT of sample %0d is unknown", index - first);
      $fdisplay(out, "%0d %.9e %0d", index - first, sampled[index % DEPTH], DOUT);
      if (index == first + samples - 1) begin
        $fclose(out);
        $display("model_run: %0d samples written to %s", samples, out_path);
        $finish(0);
      end
    end
  end

endmodule
