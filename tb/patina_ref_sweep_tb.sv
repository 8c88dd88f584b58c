// PATINA-REF model sweeps
`timescale 1ns/1ps

module patina_ref_sweep_tb;

  real        vdda = 3.3;
  real        vddd = 1.2;
  real        temp_c = 27.0;
  logic       clk = 1'b0;
  logic       pd = 1'b1;
  logic [7:0] code = 8'd0;
  logic       ready;
  real        vout, vref;

  patina_ref #(
    .StepNs(5.0)
  ) u_dut (
    .vdda  (vdda),
    .vddd  (vddd),
    .temp_c(temp_c),
    .clk   (clk),
    .pd    (pd),
    .code  (code),
    .ready (ready),
    .vout  (vout),
    .vref  (vref)
  );

  always #125.0 clk = ~clk;

  // Wake up, then walk every code at 27 C and every 5 C at code 255
  initial begin
    #1000.0;
    pd = 1'b0;
    wait (ready === 1'b1);
    #5000.0;
    for (int value = 0; value < 256; value++) begin
      code = 8'(value);
      #200.0;
      $display("code %0d %.9f %.9f", value, vout, vref);
    end
    code = 8'd255;
    for (int step = 0; step <= 33; step++) begin
      temp_c = -40.0 + 5.0 * real'(step);
      #5000.0;
      $display("temp %.1f %.9f %.9f", temp_c, vout, vref);
    end
    $finish;
  end

endmodule
