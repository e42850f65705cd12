// Ones count of the quantizer bits, taken on the rising CLK edge
module code_register (
    input  logic       clk,
    input  logic       reset_n,
    input  logic [8:0] d,
    output logic [3:0] code
);

  logic [3:0] ones;

  always_comb begin
    ones = '0;
    for (int i = 0; i < 9; i++) ones = ones + 4'(d[i]);
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) code <= '0;
    else code <= ones;
  end

endmodule
