// sram_ctrl: the input registers of the sram16x16 macro.
// The rising edge of CLK registers the word address, the write data and the two controls. Each output
// comes straight from a flip-flop, so it changes once a cycle, one clock-to-output delay after CLK rises,
// and is steady through the high phase in which the decoder, the write drivers and the timing block read it.
//   RD = ME & !WE  (read word A_Q to Q)
//   WR = ME &  WE  (write D_Q to word A_Q)
// 22 flip-flops: A_Q 4, D_Q 16, RD, WR. There is no reset pin: A and D are registered on every edge and
// RD, WR are 0 whenever ME is 0, so after the first rising edge with ME low (and A, D driven) every output
// is known. No clock enable: an idle cycle registers A and D as well; the array ignores them when RD and
// WR are both 0.
module sram_ctrl (
    input  logic        CLK,
    input  logic        ME,
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic [3:0]  A_Q,
    output logic [15:0] D_Q,
    output logic        RD,
    output logic        WR
);

  always_ff @(posedge CLK) begin
    A_Q <= A;
    D_Q <= D;
    RD  <= ME & ~WE;
  end

  always_ff @(posedge CLK) begin
    WR  <= ME & WE;
  end

endmodule
