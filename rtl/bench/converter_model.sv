// Behavioural delta-sigma converter at zero input, for the logic benches
`timescale 1ns / 1ps
module converter_model (
    input  logic       clk,
    input  logic [4:0] trim,
    output logic [8:0] d
);

  real untrimmed_ps = 0.0;
  real step_ps = 60.0;
  real noise_ps = 0.0;
  int order = 2;
  int seed = 1;

  real error_last = 0.0;
  real error_before = 0.0;
  int pointer = 0;

  initial d = 9'b000001111;

  task automatic configure(input real offset_at_reset_ps, input int loop_order,
                           input real rms_noise_ps, input int noise_seed);
    untrimmed_ps = offset_at_reset_ps;
    order = loop_order;
    noise_ps = rms_noise_ps;
    seed = noise_seed;
  endtask

  function automatic real offset_ps(input logic [4:0] code);
    return untrimmed_ps + (real'(code) - 16.0) * step_ps;
  endfunction

  always @(posedge clk) begin
    real tin_ps, mean, wanted, error;
    int ones;
    logic [8:0] pattern;

    // mean code from the offset
    tin_ps = 0.0;
    if (noise_ps > 0.0) tin_ps = noise_ps * $dist_normal(seed, 0, 1000000) / 1.0e6;
    mean = 4.5 + 1.6 * (tin_ps - offset_ps(trim)) / 8000.0;

    // error feedback, NTF (1 - 1/z) or (1 - 1/z)^2
    wanted = order == 1 ? mean - error_last : mean - 2.0 * error_last + error_before;
    ones = $rtoi($floor(wanted + 0.5));
    if (ones < 0) ones = 0;
    if (ones > 9) ones = 9;

    // An overloaded quantizer error is clipped to one count, so the second-order
    // loop recovers instead of running away.
    error = real'(ones) - wanted;
    if (error > 1.0) error = 1.0;
    if (error < -1.0) error = -1.0;
    error_before = error_last;
    error_last = error;

    // ring rotation through the DAC cells
    pattern = '0;
    for (int i = 0; i < ones; i++) pattern[(pointer + i) % 9] = 1'b1;
    pointer = (pointer + ones) % 9;
    d <= #2 pattern;
  end

endmodule
