// Wake-up sequencer reset test
`timescale 1ns/1ps

module wake_sequencer_reset_tb;

  localparam real PERIOD = 10000.0;
  localparam int  SAMPLES = 10;

  // Inputs and state start unknown
  logic CLK;
  logic PD;
  wire  CLK_GATED, BIAS_EN, TRACK_FORCE, READY;

  wake_sequencer dut (
    .CLK         (CLK),
    .PD          (PD),
    .CLK_GATED   (CLK_GATED),
    .BIAS_EN     (BIAS_EN),
    .TRACK_FORCE (TRACK_FORCE),
    .READY       (READY)
  );

  bit running = 1'b1;
  bit [3:0] unknown = 4'b0000;
  string names[4] = '{"CLK_GATED", "BIAS_EN", "TRACK_FORCE", "READY"};

  // Note an unknown output once
  task automatic sample;
    logic [3:0] outputs;
    outputs = {READY, TRACK_FORCE, BIAS_EN, CLK_GATED};
    for (int index = 0; index < 4; index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
        if (!unknown[index])
          $display("unknown: %s is %b at %0.3f ns", names[index], outputs[index], $realtime);
        unknown[index] = 1'b1;
      end
  endtask

  // Clock from 0.5 us, while PD is still unknown
  initial begin
    #500.0;
    while (running) begin
      CLK = 1'b1;
      #(PERIOD / 2);
      CLK = 1'b0;
      #(PERIOD / 2);
    end
  end

  initial begin
    $display("reset test: CLK and PD unknown, clock from 0.5 us");
    #25000.0;
    PD = 1'b1;
    $display("reset test: PD asserted at %0.1f us", $realtime / 1000.0);

    // Sample in both clock phases after one whole period
    #PERIOD;
    for (int index = 0; index < SAMPLES; index++) begin
      #(PERIOD * 0.37);
      sample();
    end
    $display("reset test: %0d samples up to %0.1f us", SAMPLES, $realtime / 1000.0);

    running = 1'b0;
    #PERIOD;
    $display("reset_unknowns = %0d", $countones(unknown));
    $finish(0);
  end

endmodule
