module correction (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [14:0] d,
  output logic [7:0]  dout
);

  // even stages hold their digits while CLK is high, so they are taken on the falling edge
  logic [1:0] stage2_fall, stage4_fall, stage6_fall;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stage2_fall <= '0;
      stage4_fall <= '0;
      stage6_fall <= '0;
    end else begin
      stage2_fall <= d[3:2];
      stage4_fall <= d[7:6];
      stage6_fall <= d[11:10];
    end
  end

  // alignment to the flash sample, two bits a clock cycle
  logic [7:0] stage1_delay;
  logic [5:0] stage2_delay, stage3_delay;
  logic [3:0] stage4_delay, stage5_delay;
  logic [1:0] stage6_delay;
  logic [2:0] flash;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stage1_delay <= '0;
      stage2_delay <= '0;
      stage3_delay <= '0;
      stage4_delay <= '0;
      stage5_delay <= '0;
      stage6_delay <= '0;
      flash        <= '0;
    end else begin
      stage1_delay <= {stage1_delay[5:0], d[1:0]};
      stage2_delay <= {stage2_delay[3:0], stage2_fall};
      stage3_delay <= {stage3_delay[3:0], d[5:4]};
      stage4_delay <= {stage4_delay[1:0], stage4_fall};
      stage5_delay <= {stage5_delay[1:0], d[9:8]};
      stage6_delay <= stage6_fall;
      flash        <= d[14:12];
    end
  end

  // digit values
  function automatic logic [1:0] pair_count(input logic [1:0] pair);
    return {1'b0, pair[0]} + {1'b0, pair[1]};
  endfunction

  logic [1:0] digit1, digit2, digit3, digit4, digit5, digit6, digit_flash;

  assign digit1      = pair_count(stage1_delay[7:6]);
  assign digit2      = pair_count(stage2_delay[5:4]);
  assign digit3      = pair_count(stage3_delay[5:4]);
  assign digit4      = pair_count(stage4_delay[3:2]);
  assign digit5      = pair_count(stage5_delay[3:2]);
  assign digit6      = pair_count(stage6_delay);
  assign digit_flash = {1'b0, flash[0]} + {1'b0, flash[1]} + {1'b0, flash[2]};

  // overlapping sum
  logic [7:0] code;

  assign code = {digit1, 6'b0} + {1'b0, digit2, 5'b0} + {2'b0, digit3, 4'b0}
              + {3'b0, digit4, 3'b0} + {4'b0, digit5, 2'b0} + {5'b0, digit6, 1'b0}
              + {6'b0, digit_flash};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      dout <= '0;
    else
      dout <= code;
  end

endmodule
