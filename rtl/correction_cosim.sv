// vlnggen orders the ports of the top module by name, so they are packed
// into one input and one output vector (element 0 of each d_cosim port list is the msb)
module correction_cosim (
  input  logic [16:0] in,
  output logic [7:0]  out
);

  correction core (
    .clk   (in[15]),
    .rst_n (in[16]),
    .d     (in[14:0]),
    .dout  (out)
  );

endmodule
