// Power-down and wake-up sequencer for the filter macro.
`timescale 1ns/1ps

module seq (
  input  logic CLK,
  input  logic PD,
  output logic PDA,
  output logic CLAMP,
  output logic READY
);

  // WAKE TIMING
  // Counted in CLK cycles from the first gated edge after PD falls, so the
  // release synchroniser takes the first SyncStages of them.
  localparam int SyncStages  = 2;
  localparam int ClampCycles = 32;  // 4 us at 8 MHz
  localparam int ReadyCycles = 96;  // 12 us at 8 MHz
  localparam int ClampLast   = ClampCycles - SyncStages - 1;
  localparam int ReadyLast   = ReadyCycles - SyncStages - 1;
  localparam int CountBits   = $clog2(ReadyLast + 1);

  logic                 gated_clock;
  logic [SyncStages-1:0] release_sync;
  logic                 released;
  logic                 reset;
  logic [CountBits-1:0] count;

  // CLOCK GATE
  // A plain gate is enough. PD rising with CLK high only cuts a pulse short
  // while every flop is reset, and PD falling with CLK high makes one early
  // edge, which the release synchroniser absorbs.
`ifdef SYNTHESIS
  // The gate is placed by hand because the cheaper nor2b puts CLK on an
  // internal inverter, which toggles in power-down (about 35 nA at ff_hot).
  sky130_fd_sc_hd__and2b_1 clock_gate (.A_N(PD), .B(CLK), .X(gated_clock));
`else
  assign gated_clock = CLK & ~PD;
`endif

  // RESET
`ifdef SYNTHESIS
  assign reset = PD;
`else
  // The cells reset on the level of PD, but a simulator only acts on its edge,
  // and a PD that is high from time zero has none (d_cosim applies its inputs
  // before the first process starts). The short delay supplies that edge.
  assign #1ps reset = PD;
`endif

  // RESET RELEASE
  always_ff @(posedge gated_clock or posedge reset) begin
    if (reset) release_sync <= '0;
    else       release_sync <= {release_sync[SyncStages-2:0], 1'b1};
  end

  assign released = release_sync[SyncStages-1];
  assign PDA      = ~released;

  // WAKE COUNTER
  // Every flop below leaves reset while its enable is still low, so the
  // asynchronous release of PD needs no recovery margin.
  always_ff @(posedge gated_clock or posedge reset) begin
    if (reset) begin
      count <= '0;
      CLAMP <= 1'b1;
      READY <= 1'b0;
    end else if (released) begin
      if (count != CountBits'(ReadyLast)) count <= count + 1'b1;
      if (count == CountBits'(ClampLast)) CLAMP <= 1'b0;
      if (count == CountBits'(ReadyLast)) READY <= 1'b1;
    end
  end

endmodule
