// Sequencer wrapper for d_cosim
`timescale 1ns/1ps

module wake_sequencer_cosim (
  input  logic [1:0] digital_in,
  output logic [3:0] digital_out
);

  // One sequencer an instance
  // ngspice loads libvvp once a process, so a deck holds one Icarus d_cosim
  // instance, and a bench with two macros runs one deck each.
  // digital_in = {PD, CLK}, digital_out = {READY, TRACK_FORCE, BIAS_EN, CLK_GATED}
  wake_sequencer sequencer (
    .CLK         (digital_in[0]),
    .PD          (digital_in[1]),
    .CLK_GATED   (digital_out[0]),
    .BIAS_EN     (digital_out[1]),
    .TRACK_FORCE (digital_out[2]),
    .READY       (digital_out[3])
  );

endmodule
