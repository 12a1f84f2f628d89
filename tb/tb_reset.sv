// ---------------------------------------------------------------------------------------------------------
// tb_reset.sv: sram_ctrl outputs known after two ME-low cycles
// ---------------------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_reset;

  localparam realtime T       = 20.0;  // 50 MHz
  localparam realtime T_CLOSE = 0.35;  // CLK rise to OPEN fall, ss 1.4 V
  localparam realtime T_END   = 4.0;   // CLK fall to OPEN rise, ss 1.4 V

  // Leave WE unknown: ME low alone must clear RD and WR
  logic        CLK  = 1'b0;
  logic        OPEN = 1'bx;
  logic        ME   = 1'b0;
  logic        WE   = 1'bx;
  logic [3:0]  A    = '0;
  logic [15:0] D    = '0;
  logic [3:0]  A_L;
  logic [15:0] D_L;
  logic        RD, WR;

  sram_ctrl dut (.OPEN, .ME, .WE, .A, .D, .A_L, .D_L, .RD, .WR);

  int unknown = 0;

  // Use the reduction XOR: Icarus 13 returns a stale $isunknown of a concatenation
  function automatic logic unk(input logic [63:0] v);
    return (^v) === 1'bx;
  endfunction

  // Timing block from power-up: OPEN unknown until its first access has ended
  always @(posedge CLK) #(T_CLOSE) OPEN = 1'b0;
  always @(negedge CLK) #(T_END) OPEN = 1'b1;

  initial begin
    #(T / 4);
    if (!unk({A_L, D_L, RD, WR}))
      $fdisplay(32'h8000_0002, "note: outputs known before any clock edge (initialised latches?)");

    repeat (2) begin
      #(T / 4) CLK = 1'b1;
      #(T / 2) CLK = 1'b0;
      #(T / 4);
    end
    #(T_END);

    foreach (A_L[i]) if (unk(A_L[i])) unknown++;
    foreach (D_L[i]) if (unk(D_L[i])) unknown++;
    if (unk(RD)) unknown++;
    if (unk(WR)) unknown++;
    if (unknown) $fdisplay(32'h8000_0002, "unknown: A_L=%b D_L=%b RD=%b WR=%b", A_L, D_L, RD, WR);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
