`timescale 1ns / 1fs

module pipeline_stage #(
  parameter int INDEX = 1
) (
  input  logic clock,
  input  real  vin,
  output real  residue,
  output logic low,
  output logic high
);

  import model_parameters::*;

  real  sample;
  real  v;
  real  w;
  real  dac;
  real  u;
  int   digit;
  logic above_lower;
  logic above_upper;
  int   noise_state;

  initial begin
    sample = 0.0;
    residue = 0.0;
    {above_upper, above_lower} = 2'b00;
    {high, low} = 2'b00;
    wait (parameters_ready);
    noise_state = noise_seed(INDEX);
  end

  // sampling, comparators and residue
  always @(posedge clock) begin
    // stage 1 samples when its own early phase falls. VIN already holds the input of that
    // instant, so an instant ahead of the CLK edge, as a moving input has, is read at the edge
    if (INDEX == 1 && sample_delay_ns > 0.0)
      #(sample_delay_ns);
    // the sampling network of stage 1 compresses a moving input by sample_cubic v^3
    sample = INDEX == 1 ? vin + sample_cubic * vin ** 3 : vin;
    v = sample;

    // $dist_normal returns an integer, so the draw is taken in millionths of the rms
    if (noise_on)
      v += noise[INDEX] * 1.0e-6 * $dist_normal(noise_state, 0, 1000000);

    above_lower = v > lower[INDEX];
    above_upper = v > upper[INDEX];
    digit = above_lower + above_upper;

    case (digit)
      2:       dac = dac_high[INDEX];
      1:       dac = 0.0;
      default: dac = dac_low[INDEX];
    endcase
    w = 2.0 * v - (digit - 1) * vref;
    u = offset[INDEX] + gain[INDEX] * v + cubic[INDEX] * w ** 3 - dac;

    if (u > swing[INDEX])
      residue = swing[INDEX];
    else if (u < -swing[INDEX])
      residue = -swing[INDEX];
    else
      residue = u;
  end

  // digit window, reset word outside it
  always @(posedge clock) begin
    #(decide_ns);
    {high, low} = {above_upper, above_lower};
  end

  always @(negedge clock) begin
    #(reset_ns);
    {high, low} = 2'b00;
  end

endmodule
