// Self-checking bench of the trim engine around the converter model
`timescale 1ns / 1ps
module trim_bench;

  localparam logic [4:0] ResetTrim = 5'b10000;
  localparam int SettleSamples = 32;
  localparam int BitSamples = 256;
  localparam int FinalSamples = 1024;
  localparam int BenchLimitNs = 3_000_000;

  logic clk = 1'b0;
  logic reset_n;
  logic start = 1'b0;
  logic [8:0] d;
  logic [3:0] code;
  logic [4:0] trim;
  logic done;

  int failures = 0;
  int cases = 0;

  always #10 clk = ~clk;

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

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0t: %s", $time, message);
  endtask

  // CODE register against the ones count
  always @(posedge clk) begin
    int ones;
    logic was_running;
    ones = $countones(d);
    was_running = reset_n;
    #1;
    if (was_running && reset_n && code !== 4'(ones))
      fail($sformatf("CODE reads %0d for %0d ones", code, ones));
  end

  // One window of the engine, summed from the CODE that it sees at each edge
  task automatic window(input int samples, output int sum);
    repeat (SettleSamples) @(posedge clk);
    sum = 0;
    repeat (samples) begin
      @(posedge clk);
      sum += 2 * int'(code) - 9;
    end
    #1;
  endtask

  // Reference search, run edge for edge beside the engine from its launch edge, so
  // that each trial code and each decision can be checked where the engine makes it.
  task automatic follow_search(input string name, output logic [4:0] result, output int cycles,
                               output bit compared);
    logic [4:0] candidate;
    int sum, lower, upper;
    int launched;
    launched = $time;
    candidate = ResetTrim;

    // bit decisions
    for (int b = 4; b >= 0; b--) begin
      candidate[b] = 1'b1;
      #1;
      if (trim !== candidate) fail($sformatf("%s: trial %b, expected %b", name, trim, candidate));
      window(BitSamples, sum);
      if (sum <= 0) candidate[b] = 1'b0;
      if (b == 0 && trim !== candidate)
        fail($sformatf("%s: search result %b, expected %b", name, trim, candidate));
    end

    // final comparison
    compared = candidate != 5'd31;
    if (compared) begin
      window(FinalSamples, lower);
      if (trim !== candidate + 5'd1)
        fail($sformatf("%s: upper code %b, expected %b", name, trim, candidate + 5'd1));
      window(FinalSamples, upper);
      $display("case %s: sums %0d at %0d and %0d at %0d", name, lower, candidate, upper, candidate + 5'd1);
      if ((upper < 0 ? -upper : upper) < (lower < 0 ? -lower : lower)) candidate = candidate + 5'd1;
    end

    result = candidate;
    cycles = ($time - launched) / 20;
  endtask

  task automatic launch();
    @(negedge clk) start = 1'b1;
    @(posedge clk);
    @(negedge clk) start = 1'b0;
  endtask

  task automatic run_search(input string name, input real untrimmed_ps, input int order,
                            input real noise_ps, input int seed, input logic [4:0] expected,
                            input bit second_start = 1'b0);
    logic [4:0] reference, result;
    int cycles, wanted_cycles;
    bit compared;
    cases++;
    converter.configure(untrimmed_ps, order, noise_ps, seed);

    @(negedge clk) start = 1'b1;
    @(posedge clk);
    fork
      begin
        @(negedge clk) start = 1'b0;
        if (second_start) begin
          repeat (500) @(negedge clk);
          start = 1'b1;
          repeat (3) @(negedge clk);
          start = 1'b0;
        end
      end
      follow_search(name, reference, cycles, compared);
    join

    // result, flag and length
    wanted_cycles = 5 * (SettleSamples + BitSamples);
    if (compared) wanted_cycles += 2 * (SettleSamples + FinalSamples);
    if (done !== 1'b1) fail($sformatf("%s: done is %b after the search", name, done));
    if (trim !== reference) fail($sformatf("%s: result %0d, reference %0d", name, trim, reference));
    if (reference !== expected)
      fail($sformatf("%s: reference %0d, the model's best code is %0d", name, reference, expected));
    if (cycles != wanted_cycles) fail($sformatf("%s: %0d cycles, expected %0d", name, cycles, wanted_cycles));

    // result holds
    result = trim;
    repeat (100) @(negedge clk);
    if (done !== 1'b1 || trim !== result) fail($sformatf("%s: result did not hold", name));
    $display("case %s: untrimmed %0.1f ps, trim %0d, expected %0d", name, untrimmed_ps, trim, expected);
  endtask

  task automatic reset_during_search();
    int waited;
    cases++;
    converter.configure(-300.0, 2, 0.0, 1);
    launch();
    repeat (1000) @(negedge clk);

    // The reset falls and rises between clock edges, to check it acts asynchronously.
    #3 reset_n = 1'b0;
    #1;
    if (trim !== ResetTrim || done !== 1'b0 || code !== 4'd0)
      fail($sformatf("reset: trim %b, done %b, code %0d while reset is low", trim, done, code));
    repeat (3) @(negedge clk);
    #2 reset_n = 1'b1;

    // no search without a start
    waited = 0;
    repeat (4000) begin
      @(negedge clk);
      if (trim !== ResetTrim || done !== 1'b0) waited++;
    end
    if (waited != 0) fail($sformatf("reset: engine moved for %0d cycles with no start", waited));
    $display("case reset_during_search: trim %b, done %b after reset", trim, done);

    run_search("after_reset", 648.0, 2, 0.0, 5, 5'd5);
  endtask

  // The reset is driven from X at time zero, so that its falling edge reaches the registers.
  initial begin
    $timeformat(-9, 0, " ns", 0);
    reset_n = 1'b0;
    #1;
    if (trim !== ResetTrim || done !== 1'b0) fail("reset values");
    repeat (3) @(negedge clk);
    reset_n = 1'b1;
    repeat (40) @(negedge clk);
    if (trim !== ResetTrim || done !== 1'b0) fail("values before the first start");

    // name, untrimmed offset, loop order, noise, seed, the model's best code
    run_search("near_reset_code", -18.0, 2, 0.0, 1, 5'd16);
    run_search("above_boundary_takes_upper", 378.0, 2, 0.0, 1, 5'd10);
    run_search("below_boundary_keeps_lower", 402.0, 2, 0.0, 1, 5'd9);
    run_search("marginal_sign", -242.4, 2, 0.0, 1, 5'd20);
    run_search("first_order_noisy", 744.0, 1, 40.0, 7, 5'd4);
    run_search("first_order", -681.0, 1, 0.0, 1, 5'd27);
    run_search("saturated_low", 1200.0, 2, 0.0, 1, 5'd0);
    run_search("saturated_high", -1200.0, 2, 0.0, 1, 5'd31);
    run_search("top_by_comparison", -888.0, 2, 0.0, 1, 5'd31);
    run_search("bottom_by_comparison", 936.0, 2, 20.0, 11, 5'd0);
    run_search("second_start_ignored", 204.0, 2, 60.0, 3, 5'd13, 1'b1);
    reset_during_search();

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(BenchLimitNs);
    $fatal(1, "bench did not finish in %0d ns", BenchLimitNs);
  end

endmodule
