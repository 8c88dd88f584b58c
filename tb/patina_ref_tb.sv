// PATINA-REF model bench
`timescale 1ns/1ps

module patina_ref_tb;

  localparam real ClockNs    = 250.0;
  localparam int  WakeCycles = 64;
  // Two synchroniser flops come before the count, and READY follows EN by one cycle.
  localparam int  EnEdge     = WakeCycles + 2;
  localparam int  ReadyEdge  = EnEdge + 1;
  localparam real HoldNs     = 5000.0;
  localparam real WakeMaxNs  = 25000.0;
  localparam real TimeoutNs  = 3.0e6;
  localparam int  Cases      = 5;

  // Pins
  real        vdda = 0.0;
  real        vddd = 0.0;
  real        temp_c = 27.0;
  logic       clk;
  logic       pd;
  logic [7:0] code = 8'd255;
  logic       ready;
  real        vout, vref;

  patina_ref #(
    .WakeCycles(WakeCycles)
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

  // Clock, held low while stopped
  bit clock_on = 1'b0;

  initial begin
    clk = 1'b0;
    forever begin
      #(ClockNs / 2.0);
      clk = clock_on ? ~clk : 1'b0;
    end
  end

  // Count rising clock edges, and the edge count at EN and READY
  int  edges = 0;
  int  release_edges = 0;
  int  en_edge = -1;
  int  ready_edge = -1;
  real release_ns = 0.0;
  real ready_ns = -1.0;

  always @(posedge clk) edges++;

  always @(posedge u_dut.en) en_edge = edges - release_edges;

  always @(posedge ready) begin
    ready_edge = edges - release_edges;
    ready_ns   = $realtime;
  end

  // Record VOUT every nanosecond for the settling checks
  real record_ns [$];
  real record_v [$];

  always begin
    #1.0;
    record_ns.push_back($realtime);
    record_v.push_back(vout);
  end

  // Check bookkeeping
  int    checks = 0;
  int    failures = 0;
  int    cases_run = 0;
  int    case_checks = 0;
  int    case_failures = 0;
  string case_name = "power-up";
  real   full_scale_v = 0.0;

  task automatic check(input bit condition, input string message);
    checks++;
    case_checks++;
    if (!condition) begin
      failures++;
      case_failures++;
      $display("FAIL %s: %s", case_name, message);
    end
  endtask

  task automatic begin_case(input string name);
    case_name     = name;
    case_checks   = 0;
    case_failures = 0;
    $display("logic: case %s at %.3f us", name, $realtime / 1000.0);
  endtask

  // A case that made no check counts as a failure
  task automatic end_case();
    if (case_checks == 0) begin
      failures++;
      $display("FAIL %s: no check was made", case_name);
    end
    cases_run++;
    $display("logic: case %s done, %0d checks, %0d failed", case_name, case_checks, case_failures);
  endtask

  // Wait for the next falling clock time, half a period from any rising edge
  task automatic to_mid_period();
    real phase;
    phase = $realtime - ClockNs * $floor($realtime / ClockNs);
    #(ClockNs - phase);
  endtask

  // Wait for a number of rising edges, at mid-period after the last
  task automatic wait_edges(input int count);
    repeat (count) @(posedge clk);
    #(ClockNs / 2.0);
  endtask

  // Release PD and clear the edge bookkeeping
  task automatic release_now();
    en_edge       = -1;
    ready_edge    = -1;
    ready_ns      = -1.0;
    release_edges = edges;
    release_ns    = $realtime;
    pd            = 1'b0;
  endtask

  // Release PD between clock edges
  task automatic release_pd();
    to_mid_period();
    release_now();
  endtask

  // Assert PD and check that every output clears without a clock edge
  task automatic assert_pd(input string when);
    pd = 1'b1;
    #2.0;
    check(u_dut.en === 1'b0, $sformatf("EN not cleared by PD %s", when));
    check(ready === 1'b0, $sformatf("READY not cleared by PD %s", when));
    check(vout == 0.0, $sformatf("VOUT %.4f V, not 0 V, in power-down %s", vout, when));
    check(vref == 0.0, $sformatf("VREF %.4f V, not 0 V, in power-down %s", vref, when));
  endtask

  // Wait for READY or EN up to a limit in nanoseconds; 1 if it rose
  task automatic wait_high(input bit for_ready, input real limit_ns, output bit rose);
    real start_ns;
    start_ns = $realtime;
    rose = 1'b0;
    while ($realtime - start_ns < limit_ns) begin
      if ((for_ready ? ready : u_dut.en) === 1'b1) begin
        rose = 1'b1;
        break;
      end
      #1.0;
    end
  endtask

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // Largest VOUT magnitude recorded from a time on
  function automatic real largest_vout(input real from_ns, input real to_ns);
    real largest;
    largest = 0.0;
    foreach (record_ns[index]) begin
      if (record_ns[index] >= from_ns && record_ns[index] <= to_ns && magnitude(record_v[index]) > largest)
        largest = magnitude(record_v[index]);
    end
    return largest;
  endfunction

  // Last recorded time in a span at which VOUT lay outside a band about a value
  function automatic real last_outside(input real from_ns, input real to_ns, input real value, input real band);
    real last;
    last = -1.0;
    foreach (record_ns[index]) begin
      if (record_ns[index] >= from_ns && record_ns[index] <= to_ns && magnitude(record_v[index] - value) > band)
        last = record_ns[index];
    end
    return last;
  endfunction

  // The wake-up checks after a release: EN and READY on their edges, VOUT at
  // 0 V until EN, READY only once VOUT lies within 0.5 LSB of its final value,
  // which is read after a hold with the code unchanged. The 25 us limit
  // holds only for a clock that ran from the release on.
  task automatic check_wakeup(input string what, input bit clock_ran = 1'b1);
    bit  rose;
    real final_v, later_v, lsb_v, settled_ns;

    wait_high(1'b1, WakeMaxNs + 2.0 * ClockNs, rose);
    check(rose, $sformatf("READY did not rise within %.1f us %s", WakeMaxNs / 1000.0, what));
    if (!rose) return;
    check(en_edge == EnEdge, $sformatf("EN rose on edge %0d, expected %0d, %s", en_edge, EnEdge, what));
    check(ready_edge == ReadyEdge,
          $sformatf("READY rose on edge %0d, expected %0d, %s", ready_edge, ReadyEdge, what));

    #(HoldNs);
    final_v = vout;
    #(ClockNs);
    later_v = vout;
    check(ready === 1'b1, $sformatf("READY fell during the hold %s", what));
    lsb_v = full_scale_v > 0.0 ? full_scale_v / 255.0 : final_v / 255.0;
    check(magnitude(later_v - final_v) < 0.01 * lsb_v, $sformatf("VOUT still moves after the hold %s", what));
    check(largest_vout(release_ns, ready_ns - (ReadyEdge - EnEdge) * ClockNs) == 0.0,
          $sformatf("VOUT left 0 V before EN %s", what));

    settled_ns = last_outside(release_ns, ready_ns + HoldNs, final_v, 0.5 * lsb_v);
    check(settled_ns < ready_ns,
          $sformatf("READY rose %.3f us after release, VOUT within 0.5 LSB only after %.3f us, %s",
                    (ready_ns - release_ns) / 1000.0, (settled_ns - release_ns) / 1000.0, what));
    if (clock_ran) begin
      check(settled_ns - release_ns <= WakeMaxNs,
            $sformatf("wake-up took %.3f us %s", (settled_ns - release_ns) / 1000.0, what));
    end
    $display("logic: %s, READY %.3f us and VOUT within 0.5 LSB %.3f us after release, final %.5f V",
             what, (ready_ns - release_ns) / 1000.0, (settled_ns - release_ns) / 1000.0, final_v);
    record_ns.delete();
    record_v.delete();
  endtask

  // Check that nothing rises for a while, as when PD or a stopped clock holds the count
  task automatic check_quiet(input real span_ns, input string what);
    repeat (int'(span_ns / 10.0)) begin
      #10.0;
      if (u_dut.en !== 1'b0 || ready !== 1'b0) break;
    end
    check(u_dut.en === 1'b0, $sformatf("EN rose %s", what));
    check(ready === 1'b0, $sformatf("READY rose %s", what));
  endtask

  // Cases
  initial begin
    bit rose;

    // Supplies ramp with PD high, as the power-up rule asks
    pd = 1'bx;
    #1.0;
    pd = 1'b1;
    for (int step = 1; step <= 100; step++) begin
      #10.0;
      vddd = 1.2 * step / 100.0;
      vdda = 3.3 * step / 100.0;
    end
    clock_on = 1'b1;
    #2000.0;

    // Normal wake-up at code 255, which also gives the full scale
    begin_case("release");
    check(u_dut.en === 1'b0 && ready === 1'b0, "EN or READY high with PD held");
    check(vout == 0.0 && vref == 0.0, "VOUT or VREF above 0 V with PD held");
    code = 8'd255;
    release_pd();
    check_wakeup("at code 255");
    full_scale_v = vout;
    check(full_scale_v >= 0.96 && full_scale_v <= 1.04,
          $sformatf("full scale %.4f V outside 0.96 to 1.04 V", full_scale_v));
    end_case();

    // PD asserted during the count restarts it from zero
    begin_case("pd_during_count");
    assert_pd("while active");
    #2000.0;
    release_pd();
    wait_edges(30);
    assert_pd("during the count");
    check_quiet(3000.0, "with PD held during the count");
    release_pd();
    check_wakeup("after PD during the count");
    end_case();

    // PD pulses shorter than a clock period
    begin_case("pd_short_pulse");
    to_mid_period();
    pd = 1'b1;
    #2.0;
    check(u_dut.en === 1'b0 && ready === 1'b0, "a 100 ns PD pulse did not clear EN and READY at once");
    check(vout == 0.0 && vref == 0.0, "a 100 ns PD pulse did not take VOUT and VREF to 0 V");
    #98.0;
    release_now();
    check_wakeup("after a 100 ns PD pulse while active");
    assert_pd("before the pulse during the count");
    #1000.0;
    release_pd();
    wait_edges(40);
    pd = 1'b1;
    #20.0;
    release_now();
    check_wakeup("after a 20 ns PD pulse during the count");
    // This pulse spans a rising edge, which must not count.
    assert_pd("before the pulse across an edge");
    #1000.0;
    release_pd();
    wait_edges(20);
    @(negedge clk);
    #(ClockNs / 2.0 - 50.0);
    pd = 1'b1;
    #100.0;
    release_now();
    check_wakeup("after a 100 ns PD pulse across a clock edge");
    end_case();

    // Clock stopped before, during and after the count
    begin_case("clock_stopped");
    assert_pd("before the stopped clock");
    #1000.0;
    clock_on = 1'b0;
    #(ClockNs);
    release_pd();
    check_quiet(20000.0, "with the clock stopped from before the release");
    check(vref > 1.0, $sformatf("VREF %.4f V did not come up with the clock stopped", vref));
    clock_on = 1'b1;
    check_wakeup("with the clock started 20 us after release", 1'b0);

    assert_pd("before the stop during the count");
    #1000.0;
    release_pd();
    wait_edges(30);
    clock_on = 1'b0;
    check_quiet(20000.0, "with the clock stopped during the count");
    clock_on = 1'b1;
    check_wakeup("with the clock stopped for 20 us during the count", 1'b0);

    clock_on = 1'b0;
    #20000.0;
    check(ready === 1'b1, "READY fell with the clock stopped while active");
    check(magnitude(vout - full_scale_v) < 0.5 * full_scale_v / 255.0,
          $sformatf("VOUT %.5f V moved with the clock stopped while active", vout));
    assert_pd("with the clock stopped");
    #1000.0;
    release_pd();
    check_quiet(5000.0, "after a release with the clock stopped");
    clock_on = 1'b1;
    check_wakeup("after PD and release with the clock stopped", 1'b0);
    end_case();

    // Codes changed during the wake-up leave VOUT at 0 V until EN
    begin_case("code_during_wakeup");
    assert_pd("before the code changes");
    code = 8'd0;
    #1000.0;
    release_pd();
    for (int change = 0; change < 12; change++) begin
      #1300.0;
      code = 8'(37 * change + 11);
    end
    wait_high(1'b0, WakeMaxNs, rose);
    check(rose, "EN did not rise with codes changing during the count");
    #10.0;
    code = 8'd128;
    check_wakeup("with codes changed during the count and 10 ns after EN");
    check(magnitude(vout - 128.0 * full_scale_v / 255.0) < full_scale_v / 255.0,
          $sformatf("VOUT %.5f V at code 128 is more than 1 LSB from 128 LSB", vout));
    for (int change = 0; change < 8; change++) begin
      code = 8'(1 << change);
      #300.0;
      check(ready === 1'b1, $sformatf("READY fell on a code change to %0d", code));
      check(magnitude(vout - code * full_scale_v / 255.0) < 0.5 * full_scale_v / 255.0,
            $sformatf("VOUT %.5f V not within 0.5 LSB of code %0d 300 ns after the change", vout, code));
    end
    end_case();

    // Report
    if (cases_run != Cases) begin
      $fatal(1, "logic: %0d of %0d cases ran", cases_run, Cases);
    end
    $display("logic: %0d cases, %0d checks, %0d failed", cases_run, checks, failures);
    $display("failures = %0d", failures);
    $finish;
  end

  // Stop a bench that hangs, with no figure
  initial begin
    #(TimeoutNs);
    $fatal(1, "logic: bench still running after %.0f us, in case %s", TimeoutNs / 1000.0, case_name);
  end

endmodule
