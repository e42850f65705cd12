// Reset test: no output of the logic is unknown from reset through a whole search
`timescale 1ns / 1ps
module reset_bench;

  localparam int SearchCycles = 4000;

  logic clk = 1'b0;
  logic reset_n;
  logic start = 1'b0;
  logic [8:0] d;
  logic [3:0] code;
  logic [4:0] trim;
  logic done;

  bit code_unknown = 1'b0;
  bit trim_unknown = 1'b0;
  bit done_unknown = 1'b0;
  int checks = 0;

  converter_model converter (
      .clk(clk),
      .trim(trim),
      .d(d)
  );

  tdc_logic dut (
      .clk(clk),
      .reset_n(reset_n),
      .start(start),
      .d(d),
      .code(code),
      .trim(trim),
      .done(done)
  );

  task automatic check_outputs();
    checks++;
    if ($isunknown(code) && !code_unknown) begin
      code_unknown = 1'b1;
      $display("unknown output code = %b at %0t", code, $time);
    end
    if ($isunknown(trim) && !trim_unknown) begin
      trim_unknown = 1'b1;
      $display("unknown output trim = %b at %0t", trim, $time);
    end
    if ($isunknown(done) && !done_unknown) begin
      done_unknown = 1'b1;
      $display("unknown output done = %b at %0t", done, $time);
    end
  endtask

  // The clock starts only after the reset has been checked, so the first check
  // shows that the reset alone, with no clock edge, sets every output.
  initial begin
    $timeformat(-9, 0, " ns", 0);
    reset_n = 1'b0;
    #5 check_outputs();
    forever #10 clk = ~clk;
  end

  initial begin
    converter.configure(300.0, 2, 30.0, 9);
    #5;

    // held in reset
    repeat (4) begin
      @(negedge clk);
      check_outputs();
    end
    #3 reset_n = 1'b1;

    // idle, then a search and its result
    repeat (20) begin
      @(negedge clk);
      check_outputs();
    end
    start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (SearchCycles) begin
      @(negedge clk);
      check_outputs();
    end
    if (done !== 1'b1) $fatal(1, "search not finished after %0d cycles", SearchCycles);

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", int'(code_unknown) + int'(trim_unknown) + int'(done_unknown));
    $finish;
  end

endmodule
