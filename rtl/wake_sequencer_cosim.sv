// Sequencer wrapper for d_cosim
`timescale 1ns/1ps

module wake_sequencer_cosim #(
  parameter int COPIES = 1
) (
  input  logic [2*COPIES-1:0] digital_in,
  output logic [4*COPIES-1:0] digital_out
);

  // Repeat the sequencer inside one instance
  // ngspice loads libvvp once a process, so a deck can hold only one
  // Icarus d_cosim instance. A bench with several macros builds its own
  // image with COPIES set (iverilog -P wake_sequencer_cosim.COPIES=2).
  // Copy k takes digital_in[2k+1:2k] = {PD, CLK} and drives
  // digital_out[4k+3:4k] = {READY, TRACK_FORCE, BIAS_EN, CLK_GATED}.
  for (genvar k = 0; k < COPIES; k++) begin : copy
    wake_sequencer sequencer (
      .CLK         (digital_in[2*k]),
      .PD          (digital_in[2*k+1]),
      .CLK_GATED   (digital_out[4*k]),
      .BIAS_EN     (digital_out[4*k+1]),
      .TRACK_FORCE (digital_out[4*k+2]),
      .READY       (digital_out[4*k+3])
    );
  end

endmodule
