`timescale 1ns / 1fs

module flash_quantizer (
  input  logic       clock,
  input  real        vin,
  output logic [2:0] thermometer
);

  import model_parameters::*;

  localparam int INDEX = STAGES + 1;

  real        sample;
  real        v;
  logic [2:0] above;
  int         noise_state;

  initial begin
    sample = 0.0;
    above = 3'b000;
    thermometer = 3'b000;
    wait (parameters_ready);
    noise_state = noise_seed(INDEX);
  end

  // sampling and comparators
  always @(posedge clock) begin
    sample = vin;
    v = sample;

    // $dist_normal returns an integer, so the draw is taken in millionths of the rms
    if (noise_on)
      v += flash_noise * 1.0e-6 * $dist_normal(noise_state, 0, 1000000);

    above = {v > flash_high, v > flash_mid, v > flash_low};
  end

  // digit window, reset word outside it
  always @(posedge clock) begin
    #(decide_ns);
    thermometer = above;
  end

  always @(negedge clock) begin
    #(reset_ns);
    thermometer = 3'b000;
  end

endmodule
