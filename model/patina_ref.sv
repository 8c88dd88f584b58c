// PATINA-REF real-number model
`timescale 1ns/1ps

module patina_ref #(
  parameter string       ParamFile  = "model/params/tt.txt",
  parameter int unsigned WakeCycles = 64,
  parameter real         StepNs     = 1.0
) (
  input  real        vdda,
  input  real        vddd,
  input  real        temp_c,
  input  logic       clk,
  input  logic       pd,
  input  logic [7:0] code,
  output logic       ready,
  output real        vout,
  output real        vref
);

  localparam int unsigned Units = 255;
  localparam real VddaMinV = 3.0;
  localparam real VdddMinV = 1.08;
  // Below these levels nothing is powered. Between them and the ranges the
  // circuit is outside its specification, so the model gives no value.
  localparam real VddaOffV = 0.5;
  localparam real VdddOffV = 0.5;

  // Parameters of one corner
  real vref_c0_v, vref_c1_v, vref_c2_v, vref_c3_v;
  real gain;
  real unit_sigma;
  real vref_tau_ns, vout_tau_ns;
  int  mismatch_seed;

  real bit_weight [8];
  bit  loaded = 1'b0;

  // Names in the parameter file
  localparam int unsigned Params = 9;

  function automatic string param_name(input int unsigned index);
    case (index)
      0: return "vref_c0_v";
      1: return "vref_c1_v_per_c";
      2: return "vref_c2_v_per_c2";
      3: return "vref_c3_v_per_c3";
      4: return "gain";
      5: return "unit_sigma";
      6: return "mismatch_seed";
      7: return "vref_tau_ns";
      8: return "vout_tau_ns";
      default: return "";
    endcase
  endfunction

  // Read one `name value` a line; anything else stops the run
  task automatic read_params(input string path);
    int          fd, count, line_number, index;
    string       line, name, extra;
    real         value;
    real         values [Params];
    bit [Params-1:0] seen;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "patina_ref: cannot open parameter file %s", path);
    seen = '0;
    line_number = 0;
    while ($fgets(line, fd) != 0) begin
      line_number++;
      count = $sscanf(line, "%s %f %s", name, value, extra);
      if (count <= 0 || name.substr(0, 0) == "#") continue;
      if (count != 2) $fatal(1, "patina_ref: %s:%0d: expected `name value`", path, line_number);
      if (value != value) $fatal(1, "patina_ref: %s:%0d: %s is not a number", path, line_number, name);
      index = -1;
      for (int candidate = 0; candidate < Params; candidate++) begin
        if (name == param_name(candidate)) index = candidate;
      end
      if (index < 0) $fatal(1, "patina_ref: %s:%0d: unknown parameter %s", path, line_number, name);
      if (seen[index]) $fatal(1, "patina_ref: %s:%0d: %s given twice", path, line_number, name);
      seen[index]   = 1'b1;
      values[index] = value;
    end
    $fclose(fd);

    for (int index_missing = 0; index_missing < Params; index_missing++) begin
      if (!seen[index_missing])
        $fatal(1, "patina_ref: %s: no value for %s", path, param_name(index_missing));
    end
    vref_c0_v     = values[0];
    vref_c1_v     = values[1];
    vref_c2_v     = values[2];
    vref_c3_v     = values[3];
    gain          = values[4];
    unit_sigma    = values[5];
    mismatch_seed = int'(values[6]);
    vref_tau_ns   = values[7];
    vout_tau_ns   = values[8];
    if (values[6] != real'(mismatch_seed))
      $fatal(1, "patina_ref: %s: mismatch_seed %g is not a whole number", path, values[6]);
    if (vref_c0_v <= 0.0 || gain <= 0.0 || unit_sigma < 0.0 || vref_tau_ns <= 0.0 || vout_tau_ns <= 0.0)
      $fatal(1, "patina_ref: %s: vref_c0_v, gain and both time constants must be positive, unit_sigma at least 0",
             path);
  endtask

  // Draw each unit's relative error and sum the units of each bit
  task automatic draw_units();
    int  seed;
    real error;

    seed = mismatch_seed;
    for (int bit_index = 0; bit_index < 8; bit_index++) begin
      bit_weight[bit_index] = 0.0;
      for (int unit_index = 0; unit_index < (1 << bit_index); unit_index++) begin
        error = unit_sigma * real'($dist_normal(seed, 0, 1000000)) / 1.0e6;
        bit_weight[bit_index] += 1.0 + error;
      end
    end
  endtask

  initial begin
    string path;

    if (!$value$plusargs("params=%s", path)) path = ParamFile;
    read_params(path);
    draw_units();
    loaded = 1'b1;
    $display("patina_ref: parameters from %s, unit sigma %.4f %%, seed %0d", path, 100.0 * unit_sigma,
             mismatch_seed);
  end

  // Supply states
  logic vddd_up, vddd_off, vdda_up, vdda_off;

  always_comb begin
    vddd_up  = vddd >= VdddMinV;
    vddd_off = vddd < VdddOffV;
    vdda_up  = vdda >= VddaMinV;
    vdda_off = vdda < VddaOffV;
  end

  // The sequencer, as written
  logic en_seq, ready_seq;

  sequencer #(
    .WakeCycles(WakeCycles)
  ) u_sequencer (
    .clk  (clk),
    .pd   (pd),
    .en   (en_seq),
    .ready(ready_seq)
  );

  // The flops lose their state whenever VDDD leaves its range, and only PD
  // clears them again. Mark the state unknown until then, as at power-up.
  logic state_known = 1'b0;

  always @(vddd_up or pd) begin
    if (!vddd_up) begin
      state_known = 1'b0;
    end else if (pd === 1'b1) begin
      state_known = 1'b1;
    end
  end

  logic en;

  always_comb begin
    en    = state_known ? en_seq : 1'bx;
    ready = (vddd_up && state_known) ? ready_seq : 1'bx;
  end

  // Power-down level in the analog domain, with the weak pull of the PD
  // shifter taking over once VDDD is gone
  logic pd_hv;

  always_comb begin
    if (vddd_up) begin
      pd_hv = pd;
    end else if (vddd_off) begin
      pd_hv = 1'b1;
    end else begin
      pd_hv = 1'bx;
    end
  end

  // VREF against temperature
  function automatic real vref_settled(input real temperature);
    real offset;
    offset = temperature - 27.0;
    return vref_c0_v + offset * (vref_c1_v + offset * (vref_c2_v + offset * vref_c3_v));
  endfunction

  // Output share of the full scale at this code, with each unit's error
  function automatic real code_share(input logic [7:0] value);
    real share;
    share = 0.0;
    for (int bit_index = 0; bit_index < 8; bit_index++) begin
      if (value[bit_index]) share += bit_weight[bit_index];
    end
    return share / real'(Units);
  endfunction

  // Settle VREF and VOUT in steps, and on every input that moves them
  event step;
  real  vref_state = 0.0;
  real  vout_state = 0.0;
  real  vout_target = 0.0;
  real  last_ns = 0.0;

  always begin
    #(StepNs);
    ->step;
  end

  always @(step or pd_hv or en or code or vdda or temp_c) begin
    real now_ns, elapsed_ns;
    bit  off, unknown_vref, unknown_vout;

    now_ns     = $realtime;
    elapsed_ns = now_ns - last_ns;
    last_ns    = now_ns;

    // Classify the analog state
    off          = vdda_off || pd_hv === 1'b1;
    unknown_vref = !loaded || (!off && (pd_hv !== 1'b0 || !vdda_up));
    unknown_vout = unknown_vref || (!off && (en !== 1'b0 && (en !== 1'b1 || $isunknown(code))));

    // Advance both states over the step that ended now. An unknown state
    // holds its last value, and the outputs read NaN meanwhile.
    if (off) begin
      vref_state  = 0.0;
      vout_state  = 0.0;
      vout_target = 0.0;
    end else if (!unknown_vref) begin
      vref_state += (vref_settled(temp_c) - vref_state) * (1.0 - $exp(-elapsed_ns / vref_tau_ns));
      if (!unknown_vout) begin
        vout_state += (vout_target - vout_state) * (1.0 - $exp(-elapsed_ns / vout_tau_ns));
        vout_target = en ? vref_state * gain * code_share(code) : 0.0;
      end
    end

    vref = unknown_vref ? 0.0 / 0.0 : vref_state;
    vout = unknown_vout ? 0.0 / 0.0 : vout_state;
  end

endmodule
