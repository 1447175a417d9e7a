// Louvik macro, logic view
`timescale 1ns/1ps

// Analog pins and supplies are plain wires here. The view gives the digital
// side of the chip the macro's pins and its READY, from the sequencer's RTL.
module louvik (
  inout  wire INP,
  inout  wire INN,
  inout  wire OUTP,
  inout  wire OUTN,
  inout  wire IBIAS,
  input  wire CLK,
  input  wire PD,
  output wire READY,
  inout  wire AVDD,
  inout  wire DVDD,
  inout  wire VSS
);

  wire clk_gated;
  wire bias_en;
  wire track_force;

  wake_sequencer sequencer (
    .CLK         (CLK),
    .PD          (PD),
    .CLK_GATED   (clk_gated),
    .BIAS_EN     (bias_en),
    .TRACK_FORCE (track_force),
    .READY       (READY)
  );

endmodule
