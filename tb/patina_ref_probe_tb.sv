// PATINA-REF model probe
`timescale 1ns/1ps

module patina_ref_probe_tb;

  real        vdda = 3.3;
  real        vddd = 1.2;
  real        temp_c = 27.0;
  logic       clk = 1'b0;
  logic       pd = 1'bx;
  logic [7:0] code = 8'd255;
  logic       ready;
  real        vout, vref;

  patina_ref u_dut (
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

  // Print the settled outputs at a few codes and temperatures
  initial begin
    #1.0;
    pd = 1'b1;
    #1000.0;
    pd = 1'b0;
    wait (ready === 1'b1);
    #5000.0;
    $display("probe: vref_27 %.9f", vref);
    $display("probe: vout_255 %.9f", vout);
    for (int bit_index = 0; bit_index < 8; bit_index++) begin
      code = 8'(1 << bit_index);
      #1000.0;
      $display("probe: vout_%0d %.9f", code, vout);
    end
    temp_c = -40.0;
    #10000.0;
    $display("probe: vref_-40 %.9f", vref);
    temp_c = 125.0;
    #10000.0;
    $display("probe: vref_125 %.9f", vref);
    pd = 1'b1;
    #2.0;
    $display("probe: vout_pd %.9f", vout);
    $display("probe: vref_pd %.9f", vref);
    $finish;
  end

endmodule
