`timescale 1ns / 1fs

module strapipe8_model (
  input  logic        CLK,
  input  logic        RST_N,
  input  real         VIN,
  output wire  [14:0] D,
  output wire  [7:0]  DOUT
);

  import model_parameters::*;

  wire clock_low;
  real residue1;
  real residue2;
  real residue3;
  real residue4;
  real residue5;
  real residue6;

  initial begin : setup
    string path;
    int    noise_flag;

    if (!$value$plusargs("params=%s", path))
      $fatal(1, "strapipe8_model: no parameter file, give +params=FILE");
    noise_flag = int_option("noise", 0);
    if (noise_flag != 0 && noise_flag != 1)
      $fatal(1, "strapipe8_model: +noise takes 0 or 1");
    noise_on = noise_flag;
    seed = int_option("seed", 1);
    read_parameters(path);
    parameters_ready = 1'b1;
  end

  // odd stages and the flash sample while CLK falls, even stages while it rises
  assign clock_low = ~CLK;

  pipeline_stage #(.INDEX(1)) stage1 (
    .clock(clock_low), .vin(VIN), .residue(residue1), .low(D[0]), .high(D[1]));
  pipeline_stage #(.INDEX(2)) stage2 (
    .clock(CLK), .vin(residue1), .residue(residue2), .low(D[2]), .high(D[3]));
  pipeline_stage #(.INDEX(3)) stage3 (
    .clock(clock_low), .vin(residue2), .residue(residue3), .low(D[4]), .high(D[5]));
  pipeline_stage #(.INDEX(4)) stage4 (
    .clock(CLK), .vin(residue3), .residue(residue4), .low(D[6]), .high(D[7]));
  pipeline_stage #(.INDEX(5)) stage5 (
    .clock(clock_low), .vin(residue4), .residue(residue5), .low(D[8]), .high(D[9]));
  pipeline_stage #(.INDEX(6)) stage6 (
    .clock(CLK), .vin(residue5), .residue(residue6), .low(D[10]), .high(D[11]));

  flash_quantizer flash (.clock(clock_low), .vin(residue6), .thermometer(D[14:12]));

  correction correction_logic (.clk(CLK), .rst_n(RST_N), .d(D), .dout(DOUT));

endmodule
