`timescale 1ns / 1fs

module reset_test;

  localparam real PERIOD_NS = 100.0;
  localparam int  CHECKED_CYCLES = 12;

  logic        clk = 1'b0;
  logic        rst_n = 1'bx;
  logic [14:0] d = 'x;
  wire  [7:0]  dout;

  correction dut (.clk, .rst_n, .d, .dout);

  initial begin
    #0.25;
    forever begin
      clk = 1'b1;
      #(PERIOD_NS / 2);
      clk = 1'b0;
      #(PERIOD_NS / 2);
    end
  end

  int unknown_outputs = 0;

  function automatic int unknown_bits(logic [7:0] value);
    int count = 0;
    foreach (value[i])
      if ($isunknown(value[i]))
        count++;
    return count;
  endfunction

  // checks start once reset is asserted, with the digits still unknown; after the release the
  // digits are known, so an unknown output comes from a register that reset missed
  initial begin
    #(3 * PERIOD_NS);
    rst_n = 1'b0;
    #(PERIOD_NS / 4);
    repeat (3) begin
      unknown_outputs += unknown_bits(dout);
      #PERIOD_NS;
    end

    @(posedge clk);
    #20;
    rst_n = 1'b1;
    d = 15'b011_11_01_00_01_11_01;
    unknown_outputs += unknown_bits(dout);
    repeat (2 * CHECKED_CYCLES) begin
      @(clk);
      #1;
      unknown_outputs += unknown_bits(dout);
    end

    $display("reset_test: 3 checks in reset, %0d over %0d cycles after its release",
             2 * CHECKED_CYCLES + 1, CHECKED_CYCLES);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
