// Wake-up sequencer testbench
`timescale 1ns/1ps

module wake_sequencer_tb;

  localparam real PERIOD = 10000.0;
  localparam real HIGH = 5000.0;
  localparam real SETTLE = 0.001;

  // A release at most this long before a rising edge may miss that edge, so
  // READY may rise one edge late (the 66th). It covers the kit flip-flop's
  // reset recovery and the clock gate's setup at the slow corner with slow
  // edges, both under 0.85 ns in the kit's Liberty.
  localparam real WINDOW = 1.0;

  logic CLK = 1'b0;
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

  int    failures = 0;
  int    ready_on[65:66] = '{0, 0};
  string case_name = "power-up";
  int    seed = 12345;

  // Reference model
  // edges counts the rising CLK edges at or after the release, PD low. The
  // model allows two alignments where the release lies inside the window:
  // the design counts from the first edge (alive[0]) or from the second
  // (alive[1]), and the outputs must match one that has not yet failed.
  logic       pd_model = 1'b1;
  logic       clk_model = 1'b0;
  real        release_time = -1.0;
  real        rise_time = -1.0;
  real        fall_time = -1.0;
  real        pd_rise_time = -1.0;
  real        first_edge_time = -1.0;
  int         edges = 0;
  bit         in_window = 1'b0;
  bit         gated = 1'b0;
  bit         gated_either = 1'b0;
  bit   [1:0] alive = 2'b01;
  bit         reported = 1'b0;
  int         track_fall_edge = -1;
  int         release_at_edge = 0;

  // Events and outputs since the last check
  bit pending_rise = 1'b0;
  bit pending_pd_rise = 1'b0;
  logic last_track = 1'b0;
  logic last_ready = 1'b0;
  logic last_gated = 1'b0;

  task automatic failure(input string message);
    failures++;
    $display("failure %0d at %0.3f ns (%s): %s", failures, $realtime, case_name, message);
  endtask

  // Start the first count at an edge
  task automatic first_edge;
    edges = 1;
    first_edge_time = $realtime;
    in_window = ($realtime - release_time) <= WINDOW;
    gated_either = in_window;
    if (!in_window)
      alive[1] = 1'b0;
  endtask

  // Drive the clock and update the model
  task automatic drive_clock(input logic level);
    if (level) begin
      rise_time = $realtime;
      pending_rise = 1'b1;
      gated = !pd_model;
      gated_either = 1'b0;
      if (!pd_model) begin
        if (edges == 0)
          first_edge();
        else
          edges++;
      end
    end else begin
      fall_time = $realtime;
      gated = 1'b0;
      gated_either = 1'b0;
    end
    clk_model = level;
    CLK = level;
  endtask

  // Drive PD and update the model
  // A release in the same time step as a rising edge counts that edge as
  // the first, whichever of the two changes the simulator takes first.
  task automatic drive_pd(input logic level);
    if (level === pd_model) begin
      PD = level;
      return;
    end
    pd_model = level;
    edges = 0;
    track_fall_edge = -1;
    reported = 1'b0;
    if (level) begin
      pd_rise_time = $realtime;
      pending_pd_rise = 1'b1;
      alive = 2'b01;
    end else begin
      release_time = $realtime;
      alive = 2'b11;
      if (rise_time == $realtime) begin
        first_edge();
        gated_either = 1'b1;
      end
    end
    PD = level;
  endtask

  // Compare the outputs with one alignment
  function automatic bit agrees(input int late);
    int   count;
    logic bias, track, ready;
    count = edges - late;
    bias  = !pd_model && count >= 2;
    track = !pd_model && count >= 2 && count <= 63;
    ready = !pd_model && count >= 65;
    if (BIAS_EN !== bias || TRACK_FORCE !== track || READY !== ready)
      return 1'b0;
    if (gated_either)
      return CLK_GATED === 1'b0 || CLK_GATED === 1'b1;
    return CLK_GATED === (clk_model && gated);
  endfunction

  // Check every output after each event
  task automatic check;
    for (int late = 0; late < 2; late++)
      if (alive[late] && !agrees(late))
        alive[late] = 1'b0;
    if (alive == 2'b00 && !reported) begin
      reported = 1'b1;
      failure($sformatf("BIAS_EN %b TRACK_FORCE %b READY %b CLK_GATED %b on edge %0d after the release, model %b %b %b %b",
                        BIAS_EN, TRACK_FORCE, READY, CLK_GATED, edges,
                        !pd_model && edges >= 2, !pd_model && edges >= 2 && edges <= 63,
                        !pd_model && edges >= 65, clk_model && gated));
    end

    // Power-down clears the outputs at once
    if (pending_pd_rise && (BIAS_EN !== 1'b0 || TRACK_FORCE !== 1'b0 || READY !== 1'b0))
      failure($sformatf("PD rose but BIAS_EN %b TRACK_FORCE %b READY %b", BIAS_EN, TRACK_FORCE, READY));

    // TRACK_FORCE falls one edge before READY rises
    if (pending_rise && !pd_model && last_track === 1'b1 && TRACK_FORCE === 1'b0)
      track_fall_edge = edges;
    if (last_ready === 1'b0 && READY === 1'b1) begin
      if (!pending_rise || pd_model)
        failure("READY rose away from a rising CLK edge");
      else if (edges == 65 || (edges == 66 && in_window))
        ready_on[edges]++;
      else
        failure($sformatf("READY rose on edge %0d after a release %0.3f ns before the first edge",
                          edges, first_edge_time - release_time));
      if (track_fall_edge != edges - 1)
        failure($sformatf("TRACK_FORCE fell on edge %0d and READY rose on edge %0d", track_fall_edge, edges));
    end

    last_track = TRACK_FORCE;
    last_ready = READY;
    pending_rise = 1'b0;
    pending_pd_rise = 1'b0;
  endtask

  always @(CLK or PD) begin
    #SETTLE;
    check();
  end

  // Outputs change only at a rising edge or when PD rises
  always @(BIAS_EN or TRACK_FORCE or READY)
    if ($realtime > 0.0 && $realtime != rise_time && $realtime != pd_rise_time)
      failure($sformatf("BIAS_EN %b TRACK_FORCE %b READY %b changed between events", BIAS_EN, TRACK_FORCE, READY));

  // CLK_GATED follows whole CLK pulses only
  always @(CLK_GATED) begin
    if (CLK_GATED === 1'b1 && !(clk_model && $realtime == rise_time))
      failure("CLK_GATED rose away from a rising CLK edge");
    else if (CLK_GATED === 1'b0 && last_gated === 1'b1 && $realtime != fall_time)
      failure($sformatf("CLK_GATED fell %0.3f ns after CLK rose, a shortened pulse", $realtime - rise_time));
    else if (CLK_GATED !== 1'b0 && CLK_GATED !== 1'b1 && $realtime > 0.0)
      failure($sformatf("CLK_GATED is %b", CLK_GATED));
    last_gated = CLK_GATED;
  end

  // Free-running clock
  // release_at_edge puts a release in the same time step as the next rising
  // edge, before (1) or after (2) the edge in the order of events.
  bit running = 1'b1;

  initial begin
    while (running) begin
      #(PERIOD - HIGH);
      if (release_at_edge == 1)
        drive_pd(1'b0);
      drive_clock(1'b1);
      if (release_at_edge == 2)
        drive_pd(1'b0);
      release_at_edge = 0;
      #HIGH;
      drive_clock(1'b0);
    end
  end

  // Wait for rising edges
  task automatic wait_edges(input int count);
    repeat (count) @(posedge CLK);
  endtask

  // Stay in power-down for a few clocks
  task automatic power_down(input real offset);
    wait_edges(1);
    #(offset);
    drive_pd(1'b1);
    wait_edges(3);
  endtask

  // Release at an offset from a rising edge, negative before it
  task automatic release_near_edge(input real offset, input int order);
    wait_edges(1);
    if (offset == 0.0) begin
      release_at_edge = order;
      wait_edges(1);
    end else begin
      #(PERIOD + offset);
      drive_pd(1'b0);
    end
  endtask

  // Expect READY within the count and keep the outputs a while
  task automatic run_released(input int count);
    wait_edges(count);
    if (READY !== 1'b1)
      failure($sformatf("READY is %b %0d edges after the release", READY, count));
  endtask

  real offsets[] = '{-7500.0, -5000.0, -2500.0, -1.5, -1.0, -0.9, -0.5, -0.2, -0.05, -0.01,
                     0.01, 0.05, 0.2, 0.5, 0.9, 1.0, 1.5, 2500.0, 4999.99};
  real widths[] = '{0.05, 3.0, 2500.0, 5000.0, 9999.0};
  real phases[] = '{0.01, 2500.0, 7500.0, 9999.99};
  int  glitch_counts[] = '{1, 2, 63, 64, 80};

  initial begin
    drive_pd(1'b1);
    wait_edges(3);

    // Releases around a rising edge
    $display("sequencer bench: releases around a rising edge");
    foreach (offsets[index]) begin
      case_name = $sformatf("release %0.3f ns from a rising edge", offsets[index]);
      release_near_edge(offsets[index], 0);
      run_released(67);
      power_down(7500.0);
    end
    for (int order = 1; order <= 2; order++) begin
      case_name = $sformatf("release on an edge, order %0d", order);
      release_near_edge(0.0, order);
      run_released(67);
      power_down(7500.0);
    end

    // Long release past the counter's range
    $display("sequencer bench: 300 clocks released");
    case_name = "long release";
    release_near_edge(-2500.0, 0);
    run_released(300);
    power_down(2500.0);

    // PD rising at every count
    $display("sequencer bench: PD rising after 0 to 70 edges");
    for (int count = 0; count <= 70; count++) begin
      case_name = $sformatf("PD rising after %0d edges", count);
      release_near_edge(-2500.0, 0);
      if (count == 0) begin
        #1000.0;
      end else begin
        wait_edges(count);
        #(phases[count % 4]);
      end
      drive_pd(1'b1);
      wait_edges(3);
    end

    // Short power-down pulses
    $display("sequencer bench: PD high for less than a clock");
    foreach (widths[width]) begin
      foreach (phases[phase]) begin
        foreach (glitch_counts[glitch]) begin
          case_name = $sformatf("PD high for %0.2f ns after %0d edges, %0.2f ns past the edge",
                                widths[width], glitch_counts[glitch], phases[phase]);
          release_near_edge(-2500.0, 0);
          wait_edges(glitch_counts[glitch]);
          #(phases[phase]);
          drive_pd(1'b1);
          #(widths[width]);
          drive_pd(1'b0);
          run_released(67);
          power_down(7500.0);
        end
      end
    end

    // Short releases
    $display("sequencer bench: PD low for less than a clock");
    foreach (widths[width]) begin
      foreach (offsets[index]) begin
        // Leave out a PD rise in the same time step as a rising edge
        // The order of the two events then decides whether the gate's latch
        // passes a pulse of zero width, which the zero-delay models cannot
        // judge.
        case_name = $sformatf("PD low for %0.2f ns from %0.3f ns off a rising edge", widths[width], offsets[index]);
        if (offsets[index] == 0.0 || offsets[index] + widths[width] == 0.0 || offsets[index] + widths[width] == PERIOD)
          continue;
        release_near_edge(offsets[index], 0);
        #(widths[width]);
        drive_pd(1'b1);
        wait_edges(3);
      end
    end

    // Random PD changes
    $display("sequencer bench: random PD changes, seed %0d", seed);
    for (int step = 0; step < 60; step++) begin
      case_name = $sformatf("random step %0d", step);
      #($unsigned($random(seed)) % 800000000 * 0.001);
      drive_pd(1'b0);
      #($unsigned($random(seed)) % 30000000 * 0.001);
      drive_pd(1'b1);
    end
    wait_edges(3);

    running = 1'b0;
    #PERIOD;
    $display("sequencer bench: READY rose on edge 65 after %0d releases and on edge 66 after %0d",
             ready_on[65], ready_on[66]);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
