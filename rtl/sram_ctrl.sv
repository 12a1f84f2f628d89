// ---------------------------------------------------------------------------------------------------------
// sram_ctrl.sv: input latches of the sram16x16 macro
// ---------------------------------------------------------------------------------------------------------
// Transparent while OPEN is high (the low phase, once the access has ended); OPEN falls from CLK rising,
// so each output holds through the access. OPEN comes from sram_timing.
module sram_ctrl (
    input  logic        OPEN,
    input  logic        ME,
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic [3:0]  A_L,
    output logic [15:0] D_L,
    output logic        RD,
    output logic        WR
);

  // address
  always_latch begin
    if (OPEN) A_L = A;
  end

  // write data
  always_latch begin
    if (OPEN) D_L = D;
  end

  // access request
  always_latch begin
    if (OPEN) begin
      RD = ME & ~WE;
      WR = ME & WE;
    end
  end

endmodule
