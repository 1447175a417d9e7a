// Wake-up sequencer registers
`timescale 1ns/1ps

module wake_sequencer_core (
  input  logic CLK,
  input  logic PDL,
  output logic BIAS_EN,
  output logic TRACK_FORCE,
  output logic READY
);

  logic       release_meta;
  logic       released;
  logic [5:0] count;
  logic       track;
  logic       ready;

  // Synchronise the release
  always_ff @(posedge CLK or posedge PDL) begin
    if (PDL) begin
      release_meta <= 1'b0;
      released     <= 1'b0;
    end else begin
      release_meta <= 1'b1;
      released     <= release_meta;
    end
  end

  // Count once released, saturating at 63
  always_ff @(posedge CLK or posedge PDL) begin
    if (PDL)
      count <= 6'd0;
    else if (released && count != 6'd63)
      count <= count + 6'd1;
  end

  // Hold track until the 64th edge, ready from the 65th
  // After edge k (k of 2 or more) count holds k - 2, so the checks below
  // read 61 at edge 64 and 62 at edge 65.
  always_ff @(posedge CLK or posedge PDL) begin
    if (PDL) begin
      track <= 1'b0;
      ready <= 1'b0;
    end else begin
      track <= release_meta && count < 6'd61;
      ready <= released && count >= 6'd62;
    end
  end

  assign BIAS_EN     = released;
  assign TRACK_FORCE = track;
  assign READY       = ready;

endmodule
