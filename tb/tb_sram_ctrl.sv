// tb_sram_ctrl: self-checking bench of sram_ctrl around a behavioural model of the 16x16 array.
//
// Path under test: pins -> sram_ctrl -> array model -> Q. The array model uses only what the macro's array
// gets: A_Q, D_Q, RD and WR, read T_ACCESS into the high phase (WLEN rises on the delayed clock, after T1).
// A write stores D_Q at A_Q; a read loads the word at A_Q into the Q register, which holds through writes
// and idle cycles. Reference: a memory and a Q register driven straight from the pins at the rising edge.
// Checks, each mismatch one failure:
//   - every cycle, after the access: the registers hold what the pins had at the last rising edge
//     (A_Q = A, D_Q = D, RD = ME & !WE, WR = ME & WE), RD and WR never both 1, none unknown;
//   - every cycle, before the next edge: Q equals the reference Q;
//   - at the end: all 16 words of the array equal the reference memory.
// Inputs change at a random offset after each rising edge (1 ns hold to 3 ns setup), so both the early
// (before CLK falls) and the late (after CLK falls) launch are exercised.
// Stimulus: directed cases (every address, ME low does nothing, back-to-back read/write), then N_RANDOM
// random cycles from a fixed seed. Prints exactly one line on stdout, `failures = N`; details go to stderr.
`timescale 1ns / 1ps

module tb_sram_ctrl;
  localparam realtime T        = 20.0;  // clock period, 50 MHz
  localparam realtime T_ACCESS = 4.0;   // array access time into the high phase
  localparam realtime T_HOLD   = 1.0;   // earliest input change after the rising edge
  localparam realtime T_SETUP  = 3.0;   // latest input change before the next rising edge
  localparam int      N_RANDOM = 400;
  localparam int      SEED     = 1601;

  logic        CLK = 1'b0;
  logic        ME, WE;
  logic [3:0]  A;
  logic [15:0] D;
  logic [3:0]  A_Q;
  logic [15:0] D_Q;
  logic        RD, WR;

  sram_ctrl dut (.CLK, .ME, .WE, .A, .D, .A_Q, .D_Q, .RD, .WR);

  always #(T / 2) CLK = ~CLK;

  int failures = 0;
  int seed = SEED;
  int cycles = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= 20) $fdisplay(32'h8000_0002, "FAIL t=%0t cycle %0d: %s", $realtime, cycles, what);
  endtask

  // True if any bit is x or z. (Icarus 13 returns a stale $isunknown of a concatenation, so the
  // reduction XOR is used instead.)
  function automatic logic unknown(input logic [63:0] v);
    return (^v) === 1'bx;
  endfunction

  // Behavioural array: 16 words of 16 bits and the read-data register Q.
  logic [15:0] mem [16];
  logic [15:0] Q;

  // Reference from the pins.
  logic [15:0] ref_mem [16];
  logic [15:0] ref_q;
  logic        s_me, s_we;      // pins sampled at the last rising edge
  logic [3:0]  s_a;
  logic [15:0] s_d;
  logic        started = 1'b0;  // a rising edge has registered known inputs

  // Power-up: both memories hold the same arbitrary words; Q is unknown until the first read.
  initial begin
    for (int i = 0; i < 16; i++) begin
      mem[i] = $random(seed);
      ref_mem[i] = mem[i];
    end
    Q = 'x;
    ref_q = 'x;
  end

  always @(posedge CLK) begin
    s_me = ME; s_we = WE; s_a = A; s_d = D;
    if (ME === 1'b1 && WE === 1'b1) ref_mem[A] = D;
    if (ME === 1'b1 && WE === 1'b0) ref_q = ref_mem[A];
    if (!unknown({ME, WE, A, D})) started <= 1'b1;
  end

  // The array reads the registered signals during the high phase, and the registers are checked there.
  always @(posedge CLK) begin
    #(T_ACCESS);
    if (started) begin
      cycles++;
      if (unknown({A_Q, D_Q, RD, WR})) fail($sformatf("unknown register output A_Q=%b D_Q=%h RD=%b WR=%b", A_Q, D_Q, RD, WR));
      if (A_Q !== s_a) fail($sformatf("A_Q=%h, pins had A=%h", A_Q, s_a));
      if (D_Q !== s_d) fail($sformatf("D_Q=%h, pins had D=%h", D_Q, s_d));
      if (RD !== (s_me & ~s_we)) fail($sformatf("RD=%b, pins had ME=%b WE=%b", RD, s_me, s_we));
      if (WR !== (s_me & s_we)) fail($sformatf("WR=%b, pins had ME=%b WE=%b", WR, s_me, s_we));
      if (RD === 1'b1 && WR === 1'b1) fail("RD and WR both high");
    end
    if (WR === 1'b1) mem[A_Q] = D_Q;
    if (RD === 1'b1) Q = mem[A_Q];
  end

  // Q is compared just before the next rising edge.
  always @(posedge CLK) begin
    #(T - 0.5);
    if (started && Q !== ref_q) fail($sformatf("Q=%h, reference %h", Q, ref_q));
  end

  // One cycle of stimulus: wait for the rising edge, then change the pins at a random legal offset.
  task automatic cycle(input logic me, input logic we, input logic [3:0] a, input logic [15:0] d);
    realtime offset;
    @(posedge CLK);
    offset = T_HOLD + ($urandom(seed) % 1000) / 1000.0 * (T - T_HOLD - T_SETUP);
    #(offset);
    ME = me; WE = we; A = a; D = d;
  endtask

  task automatic write(input logic [3:0] a, input logic [15:0] d); cycle(1'b1, 1'b1, a, d); endtask
  task automatic read(input logic [3:0] a);  cycle(1'b1, 1'b0, a, 16'($urandom(seed))); endtask
  task automatic idle();                     cycle(1'b0, 1'($urandom(seed)), 4'($urandom(seed)), 16'($urandom(seed))); endtask

  initial begin
    // Pins start unknown; the first edges register ME low (the reset sequence).
    ME = 1'bx; WE = 1'bx; A = 'x; D = 'x;
    #(T / 4);
    ME = 1'b0; WE = 1'b0; A = '0; D = '0;
    idle();

    // Every address: read the power-up word, write a distinct word, then read all back.
    for (int i = 0; i < 16; i++) read(4'(i));
    for (int i = 0; i < 16; i++) write(4'(i), 16'hA500 ^ 16'(i * 16'h0111));
    for (int i = 0; i < 16; i++) read(4'(i));
    // Walking ones and zeros in the data, at the two extreme addresses.
    for (int b = 0; b < 16; b++) begin
      write(4'h0, 16'(1) << b);  read(4'h0);
      write(4'hF, ~(16'(1) << b)); read(4'hF);
    end

    // ME low does nothing: with WE high (no write), with WE low (no read: Q holds).
    write(4'h3, 16'h1234);
    read(4'h3);
    cycle(1'b0, 1'b1, 4'h3, 16'hDEAD);
    cycle(1'b0, 1'b0, 4'h3, 16'hBEEF);
    cycle(1'b0, 1'b1, 4'h7, 16'hFFFF);
    idle(); idle();
    read(4'h3);
    read(4'h7);

    // Back-to-back: write then read the same word, read then write it, alternating words,
    // writes in a row (Q holds), reads in a row.
    write(4'h5, 16'h5A5A); read(4'h5);
    read(4'h5); write(4'h5, 16'hA5A5); read(4'h5);
    for (int i = 0; i < 8; i++) begin
      write(4'(2 * i), 16'($urandom(seed)));
      read(4'(2 * i));
    end
    for (int i = 0; i < 6; i++) write(4'(i + 8), 16'($urandom(seed)));
    for (int i = 0; i < 6; i++) read(4'(i + 8));

    // Random cycles: read, write or idle, any address and data.
    for (int n = 0; n < N_RANDOM; n++) begin
      case ($urandom(seed) % 3)
        0: read(4'($urandom(seed)));
        1: write(4'($urandom(seed)), 16'($urandom(seed)));
        default: idle();
      endcase
    end
    idle(); idle();
    @(posedge CLK);

    for (int i = 0; i < 16; i++)
      if (mem[i] !== ref_mem[i]) fail($sformatf("word %0d = %h, reference %h", i, mem[i], ref_mem[i]));
    if (cycles < N_RANDOM) fail($sformatf("only %0d cycles checked", cycles));
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
