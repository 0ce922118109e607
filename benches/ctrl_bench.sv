`timescale 1ps/1fs

// Self-checking testbench of the order monitor around the ring model
module ctrl_bench;

  localparam int READY_EDGE = 9;    // READY rises on the CK edge after the eighth low sample
  localparam int EDGE_LIMIT = 60;
  localparam real VDD = 1.2;

  logic       enable;
  logic [2:0] band = 3'd0;
  real        vctrl = 0.2;

  // ring in order, and one held in the third-harmonic mode, each with its own monitor
  logic [7:0] pulses, pulses_h3;
  logic       ck, ring_late, late, ready;
  logic       ck_h3, late_h3, ready_h3;

  octophase_model #(.START_MODE(1)) ring (
    .EN(enable), .BAND(band), .VCTRL(vctrl), .P(pulses), .CK(ck), .LATE(ring_late));
  octophase_ctrl monitor (.EN(enable), .CK(ck), .LATE(late), .READY(ready));

  // wrong samples, as a disturbed ring would give, held high from one CK fall to the next
  bit wrong = 1'b0;
  assign late = wrong ? 1'b1 : ring_late;

  octophase_model #(.START_MODE(3)) ring_h3 (
    .EN(enable), .BAND(band), .VCTRL(vctrl), .P(pulses_h3), .CK(ck_h3), .LATE(late_h3));
  octophase_ctrl monitor_h3 (.EN(enable), .CK(ck_h3), .LATE(late_h3), .READY(ready_h3));

  int failures = 0;

  task automatic fail(input string what);
    failures++;
    $display("ctrl_bench: FAIL at %t: %s", $realtime, what);
  endtask

  // reference count of low samples in a row, taken at every rising CK edge
  int low_samples = 0;
  int edges = 0;
  realtime last_rise = -1.0, last_fall = -1.0;

  int earlier_low_samples;
  logic expected;

  always @(posedge ck) begin
    last_rise = $realtime;
    if (enable === 1'b1) begin
      edges++;
      earlier_low_samples = low_samples;
      expected = earlier_low_samples >= 8;
      low_samples = (late === 1'b0) ? ((low_samples < 1000) ? low_samples + 1 : low_samples) : 0;
      #1;
      if (ready !== expected)
        fail($sformatf("READY is %b after %0d low samples in a row, expected %b", ready, earlier_low_samples, expected));
    end
  end

  always @(negedge enable) begin
    last_fall = $realtime;
    low_samples = 0;
    #1;
    if (ready !== 1'b0) fail($sformatf("READY is %b 1 ps after EN fell", ready));
  end

  // READY moves only at a CK edge or as EN falls
  always @(ready) if ($realtime > 200.0 && $realtime - last_rise > 1.0 && $realtime - last_fall > 1.0)
    fail($sformatf("READY went to %b away from a CK edge or EN falling", ready));

  // third-harmonic mode never sets READY
  int samples_h3 = 0, high_samples_h3 = 0;
  always @(posedge ck_h3) if (enable === 1'b1) begin
    samples_h3++;
    if (late_h3 === 1'b1) high_samples_h3++;
  end
  always @(ready_h3) if (ready_h3 !== 1'b0 && enable === 1'b1)
    fail($sformatf("READY of the third-harmonic ring is %b", ready_h3));

  // start-up and restart
  task automatic start(input string name, input int expected_edge);
    int first;
    enable = 1'b1;
    edges = 0;
    first = 0;
    for (int count = 0; count < EDGE_LIMIT && first == 0; count++) begin
      @(posedge ck);
      #2;
      if (ready === 1'b1) first = edges;
    end
    if (first != expected_edge)
      fail($sformatf("%s: READY rose on CK edge %0d after EN, expected %0d", name, first, expected_edge));
    else
      $display("ctrl_bench: %s: READY rose on CK edge %0d at %t", name, first, $realtime);
  endtask

  task automatic stop(input realtime low_time);
    enable = 1'b0;
    #1;
    if (ready !== 1'b0) fail("READY did not fall at once with EN");
    #(low_time - 1.0);
  endtask

  task automatic wrong_samples(input string name, input int count);
    int first;
    @(negedge ck) wrong = 1'b1;
    repeat (count) @(negedge ck);
    wrong = 1'b0;
    edges = 0;
    first = 0;
    for (int edge_count = 0; edge_count < EDGE_LIMIT && first == 0; edge_count++) begin
      @(posedge ck);
      #2;
      if (edges == 1 && ready !== 1'b0)
        fail($sformatf("%s: READY is %b on the CK edge after the last high sample", name, ready));
      if (ready === 1'b1) first = edges;
    end
    if (first != READY_EDGE)
      fail($sformatf("%s: READY rose again on CK edge %0d after the last high sample, expected %0d",
                     name, first, READY_EDGE));
    else
      $display("ctrl_bench: %s: READY rose again on CK edge %0d after the last high sample", name, first);
  endtask

  task automatic hold_running(input int count);
    repeat (count) @(posedge ck);
    #2;
    if (ready !== 1'b1) fail($sformatf("READY is %b while the ring runs in order", ready));
  endtask

  // stalled ring
  // The monitor changes only on CK edges, so READY holds its last value while
  // the ring is stopped. It does not detect a stopped ring, and only EN clears it.
  // Icarus refuses a force on the model's continuously assigned variable from
  // inside a task, so the task flips a flag and this block forces it.
  bit stalled = 1'b0;
  always @(stalled)
    if (stalled) force ring.ring_stalled = 1'b1;
    else release ring.ring_stalled;

  task automatic stall(input realtime stall_time, input logic level, input bit drop_enable);
    int ck_edges;
    ck_edges = 0;
    stalled = 1'b1;
    fork
      begin : count_edges
        forever @(posedge ck) ck_edges++;
      end
      begin
        #(stall_time / 2.0);
        if (ready !== level) fail($sformatf("READY is %b in a stalled ring, expected it held at %b", ready, level));
        if (drop_enable) stop(stall_time / 2.0);
        else #(stall_time / 2.0);
        disable count_edges;
      end
    join
    if (ck_edges > 0) fail($sformatf("the forced stall let %0d CK edges through", ck_edges));
    if (ready !== (drop_enable ? 1'b0 : level))
      fail($sformatf("READY is %b at the end of the stall", ready));
    stalled = 1'b0;
  endtask

  initial begin
    $timeformat(-12, 1, " ps", 0);
    #100 enable = 1'b0;
    #2000;

    // bottom of the range, band 0 at 0.2 V
    start("band 0 at 0.2 V", READY_EDGE);
    hold_running(20);
    stop(2000.0);

    // top of the range, band 7 at VDD - 0.2 V
    band = 3'd7;
    vctrl = VDD - 0.2;
    start("band 7 at VDD - 0.2 V", READY_EDGE);
    hold_running(20);

    // high samples with READY high, and in the middle of the count
    wrong_samples("one high sample", 1);
    hold_running(4);
    wrong_samples("two high samples", 2);
    @(negedge ck) wrong = 1'b1;
    @(negedge ck) wrong = 1'b0;
    repeat (4) @(posedge ck);
    wrong_samples("high sample in the count", 1);
    hold_running(4);

    // EN toggled while running, then while counting
    stop(1500.0);
    start("restart after EN low", READY_EDGE);
    stop(1500.0);
    enable = 1'b1;
    repeat (4) @(posedge ck);
    #50 stop(200.0);
    start("restart in the middle of the count", READY_EDGE);

    // ring stops with READY high, runs on, then stops before READY rises
    stall(20000.0, 1'b1, 1'b0);
    hold_running(12);
    stall(20000.0, 1'b1, 1'b1);
    stop(1000.0);
    enable = 1'b1;
    repeat (4) @(posedge ck);
    #50 stall(20000.0, 1'b0, 1'b0);
    hold_running(12);
    stop(1000.0);

    // the third-harmonic ring must have run and shown high samples
    if (samples_h3 < 100 || high_samples_h3 != samples_h3)
      fail($sformatf("third-harmonic ring gave %0d high samples of %0d", high_samples_h3, samples_h3));
    $display("ctrl_bench: third-harmonic ring, %0d samples, %0d high", samples_h3, high_samples_h3);

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #5_000_000;
    $fatal(1, "ctrl_bench: time-out at %t", $realtime);
  end

endmodule
