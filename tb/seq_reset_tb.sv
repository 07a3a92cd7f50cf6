// Reset test of the sequencer with PD held high from time zero.
`timescale 1ns/1ps

module seq_reset_tb;

  localparam real HalfPeriod = 62.5;  // CLK at 8 MHz
  localparam int  Cycles     = 64;

  logic CLK;
  logic PD;
  wire  PDA, CLAMP, READY;

  int unknown_outputs = 0;
  int samples = 0;

  seq dut (.CLK, .PD, .PDA, .CLAMP, .READY);

  // CLOCK
  initial CLK = 1'b0;
  always #(HalfPeriod) CLK = ~CLK;

  // SAMPLING
  // Every output is sampled 1 ns after each CLK edge, from the first edge on.
  always @(CLK) begin
    if ($realtime > 0.0) begin
      #1;
      samples++;
      if ($isunknown(PDA))   unknown_outputs++;
      if ($isunknown(CLAMP)) unknown_outputs++;
      if ($isunknown(READY)) unknown_outputs++;
    end
  end

  initial begin
    PD = 1'b1;
    repeat (Cycles) @(negedge CLK);
    #(HalfPeriod / 2.0);

    // A run that took no sample has shown nothing, so all three outputs count.
    if (samples == 0) unknown_outputs = 3;
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
