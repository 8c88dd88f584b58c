// PATINA-REF reset test
`timescale 1ns/1ps

module patina_ref_reset_tb #(
  // 0 breaks the power-up rule: PD stays low while the supplies ramp.
  parameter bit PdAtPowerUp = 1'b1
);

  localparam real ClockNs = 250.0;
  localparam int  Outputs = 4;

  // Pins, unknown until the supplies ramp
  real        vdda = 0.0;
  real        vddd = 0.0;
  real        temp_c = 27.0;
  logic       clk;
  logic       pd;
  logic [7:0] code;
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

  // Clock, unknown until started and held low while stopped
  bit clock_on = 1'b0;

  initial begin
    clk = 1'bx;
    wait (clock_on);
    clk = 1'b0;
    forever begin
      #(ClockNs / 2.0);
      clk = clock_on ? ~clk : 1'b0;
    end
  end

  // Sample every output each nanosecond while watching, and note each one
  // that was ever unknown. EN is the sequencer's own output.
  bit           watching = 1'b0;
  bit [Outputs-1:0] unknown_seen = '0;
  int           samples = 0;

  always begin
    #1.0;
    if (watching) begin
      samples++;
      if ($isunknown(u_dut.en) && !unknown_seen[0]) note_unknown(0, "EN");
      if ($isunknown(ready) && !unknown_seen[1]) note_unknown(1, "READY");
      if (vout != vout && !unknown_seen[2]) note_unknown(2, "VOUT");
      if (vref != vref && !unknown_seen[3]) note_unknown(3, "VREF");
    end
  end

  task automatic note_unknown(input int index, input string name);
    unknown_seen[index] = 1'b1;
    $display("reset: %s unknown at %.3f us", name, $realtime / 1000.0);
  endtask

  function automatic int count_unknown();
    int count;
    count = 0;
    for (int index = 0; index < Outputs; index++) count += unknown_seen[index];
    return count;
  endfunction

  // Release PD between clock edges and wait for READY
  task automatic wake(input logic [7:0] value, output bit rose);
    code = value;
    #(ClockNs - ($realtime - ClockNs * $floor($realtime / ClockNs)));
    pd = 1'b0;
    rose = 1'b0;
    repeat (30000) begin
      #1.0;
      if (ready === 1'b1) begin
        rose = 1'b1;
        break;
      end
    end
  endtask

  // The sequence watched after PD: PD held with the code unknown, a wake-up,
  // code changes, PD again with the clock stopped and the code unknown, and a
  // wake-up after the clock restarts.
  task automatic run_after_pd(output int wakeups);
    bit rose;

    wakeups = 0;
    #3000.0;
    wake(8'hA5, rose);
    wakeups += rose;
    for (int change = 0; change < 8; change++) begin
      #500.0;
      code = 8'(change * 31);
    end
    #500.0;
    clock_on = 1'b0;
    #1000.0;
    pd = 1'b1;
    code = 8'bx;
    #3000.0;
    clock_on = 1'b1;
    #1000.0;
    wake(8'hFF, rose);
    wakeups += rose;
    #2000.0;
  endtask

  initial begin
    int wakeups, before_pd;

    if (PdAtPowerUp) begin
      $display("reset: power-up with PD high while the supplies ramp");
    end else begin
      $display("reset: power-up with PD low while the supplies ramp, against the power-up rule");
    end
    pd = 1'bx;
    code = 8'bx;

    // Ramp VDDD then VDDA, with PD driven from the first step
    #100.0;
    pd = PdAtPowerUp;
    for (int step = 1; step <= 100; step++) begin
      #10.0;
      vddd = 1.2 * step / 100.0;
    end
    for (int step = 1; step <= 100; step++) begin
      #10.0;
      vdda = 3.3 * step / 100.0;
    end

    // Start the clock with no PD pulse before its first edge
    #500.0;
    clock_on = 1'b1;

    if (!PdAtPowerUp) begin
      // Watch the breach of the power-up rule for 30 us, then assert PD
      watching = 1'b1;
      #1000.0;
      code = 8'h3C;
      #29000.0;
      before_pd = count_unknown();
      $display("reset: %0d outputs unknown with PD low since power-up, over %0d samples", before_pd,
               samples);
      watching = 1'b0;
      unknown_seen = '0;
      samples = 0;
      pd = 1'b1;
      #2.0;
    end

    // Watch everything from here on, as the supplies are up and PD is asserted
    watching = 1'b1;
    run_after_pd(wakeups);
    watching = 1'b0;
    $display("reset: %0d outputs unknown after PD was asserted, over %0d samples", count_unknown(), samples);

    // A sequence cut short still counts what it saw unknown, but gives no
    // figure if it saw nothing, since most of it did not run.
    if (wakeups != 2) begin
      $display("reset: READY rose in %0d of 2 wake-ups", wakeups);
      if (count_unknown() == 0) $fatal(1, "reset: the watched sequence did not run, no figure");
    end

    if (!PdAtPowerUp) $display("powerup_unknown_outputs = %0d", before_pd);
    $display("unknown_outputs = %0d", count_unknown());
    $finish;
  end

  // Stop a test that hangs, with no figure
  initial begin
    #1.0e6;
    $fatal(1, "reset: test still running after 1 ms");
  end

endmodule
