`timescale 1ps/1fs

// Icarus testbench of the real-number model: settings from +settings=FILE, one
// "band vctrl" line each, held for +edges=N rising edges of CK. It prints
// "ck SETTING TIME_PS" at every rising edge of CK and, with +pulses, "rise
// SETTING K TIME_PS" and "fall SETTING K TIME_PS" at every edge of P.
module model_probe;

  logic EN;
  logic [2:0] BAND;
  real VCTRL;
  wire [7:0] P;
  wire CK, LATE;

  octophase_model dut (.EN(EN), .BAND(BAND), .VCTRL(VCTRL), .P(P), .CK(CK), .LATE(LATE));

  localparam int MAX_SETTINGS = 256;

  int setting = 0;
  int settings = 0;
  int held_edges = 12;
  int band_of [MAX_SETTINGS];
  real vctrl_of [MAX_SETTINGS];
  bit pulses = 0;

  // settings file
  task automatic read_settings;
    string path, line;
    int file, band, fields;
    real vctrl;
    if (!$value$plusargs("settings=%s", path)) $fatal(1, "model_probe: no +settings=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model_probe: cannot open %s", path);
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      fields = $sscanf(line, "%d %f", band, vctrl);
      if (fields != 2 || band < 0 || band > 7 || settings == MAX_SETTINGS)
        $fatal(1, "model_probe: %s: not a setting: %s", path, line);
      band_of[settings] = band;
      vctrl_of[settings] = vctrl;
      settings++;
    end
    $fclose(file);
    if (settings == 0) $fatal(1, "model_probe: %s holds no setting", path);
  endtask

  initial begin
    read_settings();
    void'($value$plusargs("edges=%d", held_edges));
    pulses = $test$plusargs("pulses");
    EN = 1'b0;
    BAND = band_of[0][2:0];
    VCTRL = vctrl_of[0];
    #1000 EN = 1'b1;
    for (setting = 0; setting < settings; setting++) begin
      BAND = band_of[setting][2:0];
      VCTRL = vctrl_of[setting];
      repeat (held_edges) begin
        @(posedge CK);
        $display("ck %0d %.3f", setting, $realtime);
      end
    end
    $finish;
  end

  for (genvar k = 0; k < 8; k++) begin : edge_print
    always @(P[k]) if (pulses) $display("%s %0d %0d %.3f", P[k] ? "rise" : "fall", setting, k, $realtime);
  end

endmodule
