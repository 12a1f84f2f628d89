// tb_reset: the reset test of sram_ctrl. The macro has no reset pin: from power-up, with every flip-flop
// unknown, the reset sequence is two rising edges of CLK with ME low (A and D driven, WE left unknown, since
// ME low alone must make RD and WR 0). After it, every output bit of sram_ctrl is checked for x or z.
// Prints exactly one line on stdout, `unknown_outputs = N` (N output bits unknown); details go to stderr.
`timescale 1ns / 1ps

module tb_reset;
  localparam realtime T = 20.0;

  logic        CLK = 1'b0;
  logic        ME = 1'b0, WE = 1'bx;
  logic [3:0]  A = '0;
  logic [15:0] D = '0;
  logic [3:0]  A_Q;
  logic [15:0] D_Q;
  logic        RD, WR;

  sram_ctrl dut (.CLK, .ME, .WE, .A, .D, .A_Q, .D_Q, .RD, .WR);

  int unknown = 0;

  // True if any bit is x or z. (Icarus 13 returns a stale $isunknown of a concatenation; the reduction
  // XOR is used throughout instead.)
  function automatic logic unk(input logic [63:0] v);
    return (^v) === 1'bx;
  endfunction

  initial begin
    #(T / 4);
    // Power-up: the test means something only if the outputs start unknown.
    if (!unk({A_Q, D_Q, RD, WR}))
      $fdisplay(32'h8000_0002, "note: outputs known before any clock edge (initialised flip-flops?)");
    repeat (2) begin
      #(T / 4) CLK = 1'b1;
      #(T / 2) CLK = 1'b0;
      #(T / 4);
    end
    foreach (A_Q[i]) if (unk(A_Q[i])) unknown++;
    foreach (D_Q[i]) if (unk(D_Q[i])) unknown++;
    if (unk(RD)) unknown++;
    if (unk(WR)) unknown++;
    if (unknown) $fdisplay(32'h8000_0002, "unknown: A_Q=%b D_Q=%b RD=%b WR=%b", A_Q, D_Q, RD, WR);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end
endmodule
