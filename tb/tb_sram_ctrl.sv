// ---------------------------------------------------------------------------------------------------------
// tb_sram_ctrl.sv: sram_ctrl around a behavioural array and timing block
// ---------------------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_sram_ctrl;

  // =======================================================================================================
  // Timing
  // =======================================================================================================
  localparam realtime T          = 20.0;  // 50 MHz
  localparam realtime T_CLOSE    = 0.35;  // CLK rise to OPEN fall, ss 1.4 V
  localparam realtime T_END_MIN  = 1.5;   // CLK fall to OPEN rise, ff 1.98 V
  localparam realtime T_END_MAX  = 4.0;   // CLK fall to OPEN rise, ss 1.4 V
  localparam realtime T_ACCESS   = 2.0;   // CLK rise to the array's access
  localparam realtime T_HOLD     = 1.0;   // datasheet hold, rounded up
  localparam realtime T_SETUP    = 2.0;   // datasheet setup
  localparam realtime T_AFTER    = 0.1;   // change after CLK falls
  localparam int      N_RANDOM   = 400;
  localparam int      SEED       = 1601;

  logic        CLK  = 1'b0;
  logic        OPEN = 1'b1;
  logic        ME, WE;
  logic [3:0]  A;
  logic [15:0] D;
  logic [3:0]  A_L;
  logic [15:0] D_L;
  logic        RD, WR;

  sram_ctrl dut (.OPEN, .ME, .WE, .A, .D, .A_L, .D_L, .RD, .WR);

  int failures = 0;
  int seed     = SEED;
  int cycles   = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= 20) $fdisplay(32'h8000_0002, "FAIL t=%0t cycle %0d: %s", $realtime, cycles, what);
  endtask

  // Use the reduction XOR: Icarus 13 returns a stale $isunknown of a concatenation
  function automatic logic unknown(input logic [63:0] v);
    return (^v) === 1'bx;
  endfunction

  // =======================================================================================================
  // Clock and timing block
  // =======================================================================================================
  always #(T / 2) CLK = ~CLK;

  // OPEN low from CLK rising until the access has ended, through an ME-low cycle too
  always @(posedge CLK) #(T_CLOSE) OPEN = 1'b0;

  always @(negedge CLK) begin
    realtime t_end;
    t_end = T_END_MIN + ($urandom(seed) % 1000) / 1000.0 * (T_END_MAX - T_END_MIN);
    #(t_end) OPEN = 1'b1;
  end

  // =======================================================================================================
  // Array and reference
  // =======================================================================================================
  logic [15:0] mem [16];
  logic [15:0] Q;

  logic [15:0] ref_mem [16];
  logic [15:0] ref_q;
  logic        s_me, s_we;
  logic [3:0]  s_a;
  logic [15:0] s_d;
  logic        started = 1'b0;
  logic        access  = 1'b0;

  initial begin
    for (int i = 0; i < 16; i++) begin
      mem[i]     = $random(seed);
      ref_mem[i] = mem[i];
    end
    Q     = 'x;
    ref_q = 'x;
  end

  // Sample the pins at the edge
  always @(posedge CLK) begin
    s_me = ME;
    s_we = WE;
    s_a  = A;
    s_d  = D;
    if (ME === 1'b1 && WE === 1'b1) ref_mem[A] = D;
    if (ME === 1'b1 && WE === 1'b0) ref_q = ref_mem[A];
    if (!unknown({ME, WE, A, D})) started = 1'b1;
  end

  // The array uses only the latch outputs
  always @(posedge CLK) begin
    #(T_ACCESS);
    if (WR === 1'b1) mem[A_L] = D_L;
    if (RD === 1'b1) Q = mem[A_L];
  end

  // Read data just before the next edge
  always @(posedge CLK) begin
    #(T - 0.5);
    if (started && Q !== ref_q) fail($sformatf("Q=%h, reference %h", Q, ref_q));
  end

  // =======================================================================================================
  // Checks
  // =======================================================================================================
  // Latched access: what the pins held at the edge
  always @(negedge OPEN) begin
    if (started) begin
      access = 1'b1;
      cycles++;
      if (unknown({A_L, D_L, RD, WR})) fail($sformatf("unknown at OPEN fall: A_L=%b D_L=%h RD=%b WR=%b", A_L, D_L, RD, WR));
      if (A_L !== s_a) fail($sformatf("A_L=%h, pins had A=%h", A_L, s_a));
      if (D_L !== s_d) fail($sformatf("D_L=%h, pins had D=%h", D_L, s_d));
      if (RD !== (s_me & ~s_we)) fail($sformatf("RD=%b, pins had ME=%b WE=%b", RD, s_me, s_we));
      if (WR !== (s_me & s_we)) fail($sformatf("WR=%b, pins had ME=%b WE=%b", WR, s_me, s_we));
      if (RD === 1'b1 && WR === 1'b1) fail("RD and WR both high at OPEN fall");
    end
  end

  always @(posedge OPEN) access = 1'b0;

  // Nothing moves while the latches are closed. Check RD and WR together only here: the two gates may
  // overlap while the latches are open, when sram_timing holds its enables low (T6)
  always @(A_L, D_L, RD, WR) begin
    if (access) begin
      fail($sformatf("moved while OPEN low: A_L=%h D_L=%h RD=%b WR=%b", A_L, D_L, RD, WR));
      if (unknown({A_L, D_L, RD, WR})) fail("unknown during the access");
      if (RD === 1'b1 && WR === 1'b1) fail("RD and WR both high during the access");
    end
  end

  // =======================================================================================================
  // Stimulus
  // =======================================================================================================
  function automatic realtime between(input realtime lo, input realtime hi);
    return lo + ($urandom(seed) % 1000) / 1000.0 * (hi - lo);
  endfunction

  task automatic drive(input logic me, input logic we, input logic [3:0] a, input logic [15:0] d);
    ME = me;
    WE = we;
    A  = a;
    D  = d;
  endtask

  task automatic junk();
    drive(1'($urandom(seed)), 1'($urandom(seed)), 4'($urandom(seed)), 16'($urandom(seed)));
  endtask

  // Change the pins once or twice between the hold and the setup time
  task automatic cycle(input logic me, input logic we, input logic [3:0] a, input logic [15:0] d);
    realtime now, t_final;
    @(posedge CLK);
    now = 0.0;
    case ($urandom(seed) % 6)
      0: t_final = T_HOLD;
      1: t_final = T / 2 + T_AFTER;
      2: t_final = T - T_SETUP;
      3: begin
        #(T_HOLD) junk();
        now     = T_HOLD;
        t_final = between(T_HOLD, T - T_SETUP);
      end
      4: begin
        #(T / 2 + T_AFTER) junk();
        now     = T / 2 + T_AFTER;
        t_final = between(T / 2 + T_AFTER, T - T_SETUP);
      end
      default: t_final = between(T_HOLD, T - T_SETUP);
    endcase
    #(t_final - now) drive(me, we, a, d);
  endtask

  task automatic write(input logic [3:0] a, input logic [15:0] d); cycle(1'b1, 1'b1, a, d); endtask
  task automatic read(input logic [3:0] a);  cycle(1'b1, 1'b0, a, 16'($urandom(seed))); endtask
  task automatic idle();                     cycle(1'b0, 1'($urandom(seed)), 4'($urandom(seed)), 16'($urandom(seed))); endtask

  initial begin
    // power-up
    drive(1'bx, 1'bx, 'x, 'x);
    #(T / 4);
    drive(1'b0, 1'b0, '0, '0);
    idle();

    // every address
    for (int i = 0; i < 16; i++) read(4'(i));
    for (int i = 0; i < 16; i++) write(4'(i), 16'hA500 ^ 16'(i * 16'h0111));
    for (int i = 0; i < 16; i++) read(4'(i));

    // walking ones and zeros
    for (int b = 0; b < 16; b++) begin
      write(4'h0, 16'(1) << b);
      read(4'h0);
      write(4'hF, ~(16'(1) << b));
      read(4'hF);
    end

    // ME low: no write, Q holds
    write(4'h3, 16'h1234);
    read(4'h3);
    cycle(1'b0, 1'b1, 4'h3, 16'hDEAD);
    cycle(1'b0, 1'b0, 4'h3, 16'hBEEF);
    cycle(1'b0, 1'b1, 4'h7, 16'hFFFF);
    idle();
    idle();
    read(4'h3);
    read(4'h7);

    // back to back
    write(4'h5, 16'h5A5A);
    read(4'h5);
    read(4'h5);
    write(4'h5, 16'hA5A5);
    read(4'h5);
    for (int i = 0; i < 8; i++) begin
      write(4'(2 * i), 16'($urandom(seed)));
      read(4'(2 * i));
    end
    for (int i = 0; i < 6; i++) write(4'(i + 8), 16'($urandom(seed)));
    for (int i = 0; i < 6; i++) read(4'(i + 8));

    // random
    for (int n = 0; n < N_RANDOM; n++) begin
      case ($urandom(seed) % 3)
        0:       read(4'($urandom(seed)));
        1:       write(4'($urandom(seed)), 16'($urandom(seed)));
        default: idle();
      endcase
    end
    idle();
    idle();
    @(posedge CLK);

    for (int i = 0; i < 16; i++)
      if (mem[i] !== ref_mem[i]) fail($sformatf("word %0d = %h, reference %h", i, mem[i], ref_mem[i]));
    if (cycles < N_RANDOM) fail($sformatf("only %0d cycles checked", cycles));
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
