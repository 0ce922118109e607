`timescale 1ps/1fs

// Reset test of the order monitor: READY must be known once EN has been low
module ctrl_reset;

  logic       enable;
  logic [2:0] band = 3'd0;
  real        vctrl = 0.2;

  logic [7:0] pulses;
  logic       ck, late, ready;

  octophase_model #(.START_MODE(1)) ring (
    .EN(enable), .BAND(band), .VCTRL(vctrl), .P(pulses), .CK(ck), .LATE(late));
  octophase_ctrl monitor (.EN(enable), .CK(ck), .LATE(late), .READY(ready));

  int unknown_outputs = 0;
  int looks = 0;
  int ck_edges = 0;
  bit armed = 1'b0;
  bit ready_seen = 1'b0;

  task automatic look(input string when);
    looks++;
    if ($isunknown(ready)) begin
      unknown_outputs++;
      $display("ctrl_reset: READY is %b at %t, %s", ready, $realtime, when);
    end
    if (ready === 1'b1) ready_seen = 1'b1;
  endtask

  // every CK edge once armed, just after it
  always @(ck) if (armed) begin
    ck_edges++;
    #1 look("after a CK edge");
  end

  initial begin
    $timeformat(-12, 1, " ps", 0);

    // EN unknown from power-up, then low with CK still
    #100 enable = 1'b0;
    #1 armed = 1'b1;
    repeat (40) #50 look("EN low, CK still");
    if (ck_edges != 0) $fatal(1, "ctrl_reset: CK moved while EN was low");

    // ring starts, runs until well after READY rose
    enable = 1'b1;
    repeat (3000) #25 look("ring running");

    // EN low again, CK stops
    enable = 1'b0;
    repeat (40) #50 look("EN low again");

    if (ck_edges < 20 || !ready_seen)
      $fatal(1, "ctrl_reset: the ring gave %0d CK edges and READY rose %0s", ck_edges, ready_seen ? "" : "never");
    $display("ctrl_reset: %0d looks, %0d CK edges", looks, ck_edges);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
