// Order monitor of the ring. We sample LATE (the complement of phase 2) on
// every rising edge of CK (the complement of phase 0). When phase 2 lags
// phase 0 by 90 degrees, LATE falls a quarter period before that edge and rises
// a quarter period after it, so a low sample means correct order and a high one
// the third-harmonic mode. Eight low samples in a row set READY, a high sample
// clears it, and EN low resets it.
module octophase_ctrl (
  input  logic EN,
  input  logic CK,
  input  logic LATE,
  output logic READY
);

  logic       sample;
  logic       primed;
  logic [7:0] run;

  // One flop on LATE, then a saturating thermometer with one gate between
  // stages, since CK runs up to 2.4 GHz. primed blocks the sample flop's
  // reset value, so run[k] counts only samples taken after EN rose.
  always_ff @(posedge CK or negedge EN) begin
    if (!EN) begin
      sample <= 1'b0;
      primed <= 1'b0;
      run    <= '0;
    end else begin
      sample <= LATE;
      primed <= 1'b1;
      run    <= {run[6:0], primed} & {8{~sample}};
    end
  end

  assign READY = run[7];

endmodule
