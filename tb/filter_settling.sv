// Settling of the filter's BP amplitude after a wake-up, as the sequencer sees it.
`timescale 1ns/1ps

module filter_settling #(
  parameter real F0Hz   = 250.0e3,  // slowest code
  parameter real Q      = 1.0,
  parameter real BiasNs = 3000.0,   // bias up after PDA falls
  parameter real StepNs = 5.0
) (
  input  logic PDA,
  input  logic CLAMP,
  output real  error_pct            // BP amplitude against its settled value
);

  localparam real Pi    = 3.14159265358979;
  localparam real TauNs = Q / (Pi * F0Hz) * 1.0e9;  // envelope of a second-order BP, 1.27 us at 250 kHz

  realtime power_up_time = 0.0;
  realtime clamp_release_time = 0.0;

  always @(negedge PDA) power_up_time = $realtime;
  always @(negedge CLAMP) clamp_release_time = $realtime;

  // AMPLITUDE ERROR
  // A and B start towards their settled state once the clamp has let go and
  // the bias is up, whichever comes later. Until then the error is total.
  function automatic real error_at(realtime now);
    realtime start;
    start = power_up_time + BiasNs;
    if (clamp_release_time > start) start = clamp_release_time;
    if (PDA !== 1'b0 || CLAMP !== 1'b0 || now < start) return 100.0;
    return 100.0 * $exp(-(now - start) / TauNs);
  endfunction

  initial error_pct = 100.0;
  always #(StepNs) error_pct = error_at($realtime);

endmodule
