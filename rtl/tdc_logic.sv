// Logic of the TDC macro: the CODE register and the trim engine
module tdc_logic (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       start,
    input  logic [8:0] d,
    output logic [3:0] code,
    output logic [4:0] trim,
    output logic       done
);

  code_register code_register (
      .clk(clk),
      .reset_n(reset_n),
      .d(d),
      .code(code)
  );

  trim_engine trim_engine (
      .clk(clk),
      .reset_n(reset_n),
      .start(start),
      .code(code),
      .trim(trim),
      .done(done)
  );

endmodule
