// Wake-up sequencer
`timescale 1ns/1ps

module sequencer #(
  parameter int unsigned WakeCycles = 64
) (
  input  logic clk,
  input  logic pd,
  output logic en,
  output logic ready
);

  localparam int unsigned CountWidth = $clog2(WakeCycles + 1);

  logic [1:0]            sync_q;
  logic                  released;
  logic [CountWidth-1:0] count_d, count_q;
  logic                  en_d, en_q;
  logic                  ready_q;

  // Release PD through two flops
  assign released = sync_q[1];

  // Count wake cycles, then enable
  always_comb begin
    count_d = count_q;
    en_d    = en_q;
    if (released && !en_q) begin
      count_d = count_q + 1'b1;
      if (count_d == CountWidth'(WakeCycles)) begin
        en_d = 1'b1;
      end
    end
  end

  // PD clears every flop at once, with no clock
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      sync_q  <= 2'b00;
      count_q <= '0;
      en_q    <= 1'b0;
      ready_q <= 1'b0;
    end else begin
      sync_q  <= {sync_q[0], 1'b1};
      count_q <= count_d;
      en_q    <= en_d;
      ready_q <= en_q;
    end
  end

  assign en    = en_q;
  assign ready = ready_q;

endmodule
