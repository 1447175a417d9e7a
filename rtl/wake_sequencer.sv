// Wake-up sequencer
`timescale 1ns/1ps

module wake_sequencer (
  input  logic CLK,
  input  logic PD,
  output logic CLK_GATED,
  output logic BIAS_EN,
  output logic TRACK_FORCE,
  output logic READY
);

  // Gate the clock in power-down
  // The kit's latch-based gate passes a release that arrives while CLK is
  // high only from the next rising edge, so no shortened pulse reaches the
  // level shifter or the flip-flops. In the macro this gate sits in the
  // always-on row of the supply cell, on DVDD, and only the registers go
  // through the stock flow.
  sg13g2_lgcp_1 clock_gate (
    .GCLK (CLK_GATED),
    .CLK  (CLK),
    .GATE (~PD)
  );

  wake_sequencer_core core (
    .CLK         (CLK_GATED),
    .PDL         (PD),
    .BIAS_EN     (BIAS_EN),
    .TRACK_FORCE (TRACK_FORCE),
    .READY       (READY)
  );

endmodule
