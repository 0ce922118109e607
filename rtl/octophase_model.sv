`timescale 1ps/1fs

// Real-number model of octophase. The starving current is the bias block's sum
// (floor, PMOS leg, clipped NMOS leg and residual leg) times the band gain, and
// sets the ring frequency through the ring's series law. Eight ring phases step
// an eighth of a period at a time, and P, CK and LATE are made from them by the
// same gates as in the circuit, so the third-harmonic mode needs no outputs of
// its own. One corner's parameters are read at time 0 from the file given by
// +octophase_params=FILE, which meas/model_bench.py writes.
module octophase_model #(parameter int START_MODE = 1) (   // 1: fundamental; 3: third-harmonic mode, as a failed preset would leave it
  input  logic       EN,
  input  logic [2:0] BAND,
  input  real        VCTRL,    // volts
  output logic [7:0] P,
  output logic       CK,
  output logic       LATE
);

  // preset: phases 0, 5, 6 and 7 high, an eighth of a period before phase 1 rises
  // START_MODE = 3 stands for a preset that fails every time, so the ring holds
  // a third-harmonic state while EN is low and restarts in that mode.
  localparam logic [7:0] PRESET = (START_MODE == 3) ? 8'b1010_0101 : 8'b1110_0001;
  localparam real H3_SPEEDUP = 3.0;   // assumed, not fitted

  // Defaults: the tt fit of the model bench, signoff sim ... model --corner tt
  // on commit 94d0201 (model.f_err_pct 1.805 there)
  real vctrl_min_v = 0.0;
  real vctrl_max_v = 1.2;
  real floor_ua = 45.2937;
  real pmos_threshold_v = -0.00436913;
  real pmos_slope_ua_per_v = 64.9035;
  real pmos_max_ua = 59.608;
  real pmos_knee_v = 0.0129327;
  real nmos_threshold_v = 0.273756;
  real nmos_slope_ua_per_v = 190.569;
  real nmos_max_ua = 60.7323;
  real nmos_knee_v = 0.0368805;
  real residual_threshold_v = 0.60224;
  real residual_slope_ua_per_v = 38.2742;
  real residual_knee_v = 8.46954e-07;
  real band_gain [0:7] = '{1.0, 1.43179, 1.84735, 2.25122, 2.64474, 3.03073, 3.40919, 3.78112};
  real gain_slope_per_ua = 0.000134983;
  real ring_fullon_mhz = 2144.94;
  real ring_k_mhz_per_ua = 4.30016;
  real ring_order = 1.61;
  real pulse_delay_ps = 72.2235;
  real pulse_period_ps = 1073.75;
  real start_delay_ps = 4282.87;
  real rise_offset_ps [0:7] = '{0.0, 1.45918, 1.53972, 1.57917, -1.00498, 0.671702, -0.150601, 1.0813};
  real width_ps [0:7] = '{147.229, 146.046, 146.637, 145.792, 148.704, 147.666, 147.763, 145.559};

  // driven, not initialised, so that a release after a force returns it to 0
  logic ring_stalled;
  assign ring_stalled = 1'b0;
  logic [7:0] phase = PRESET;
  logic [7:0] rise_input = PRESET;
  logic [7:0] fall_input = {PRESET[4:0], PRESET[7:5]};
  int position = 0;

  // bias equations

  function automatic real soft_ramp(input real x, input real knee);
    real k;
    k = (knee < 0.0) ? -knee : knee;
    if (k < 1e-9) k = 1e-9;
    if (x / k > 40.0) return x;
    if (x / k < -40.0) return 0.0;
    return k * $ln(1.0 + $exp(x / k));
  endfunction

  function automatic real clipped_leg(input real v, input real threshold, input real slope,
                                      input real maximum, input real knee);
    real drive;
    drive = slope * (v - threshold);
    return soft_ramp(drive, slope * knee) - soft_ramp(drive - maximum, slope * knee);
  endfunction

  function automatic real control_current(input real vctrl, input int code);
    real v, sum, mirrored;
    v = (vctrl < vctrl_min_v) ? vctrl_min_v : (vctrl > vctrl_max_v) ? vctrl_max_v : vctrl;
    sum = floor_ua
        + clipped_leg(v, pmos_threshold_v, pmos_slope_ua_per_v, pmos_max_ua, pmos_knee_v)
        + clipped_leg(v, nmos_threshold_v, nmos_slope_ua_per_v, nmos_max_ua, nmos_knee_v)
        + soft_ramp(residual_slope_ua_per_v * (v - residual_threshold_v),
                    residual_slope_ua_per_v * residual_knee_v);
    mirrored = band_gain[code] * sum;
    return mirrored * (1.0 + gain_slope_per_ua * mirrored);
  endfunction

  // series law of order n: 1/f^n = 1/F^n + 1/(k I)^n
  // The plain law (n = 1) missed the extracted ring by up to 8 % at tt, since
  // the ring slows more sharply near F. The fit picks n for each corner. An
  // unknown band code runs as band 0.
  function automatic real ring_period_ps(input real vctrl, input logic [2:0] code);
    real drive, f_mhz;
    drive = ring_k_mhz_per_ua * control_current(vctrl, $isunknown(code) ? 0 : int'(code));
    f_mhz = ($pow(ring_fullon_mhz, -ring_order) + $pow(drive, -ring_order)) ** (-1.0 / ring_order);
    return 1.0e6 / f_mhz;
  endfunction

  function automatic real at_least_zero(input real x);
    return (x > 0.0) ? x : 0.0;
  endfunction

  // phase k is high while the ring position, in eighths, is within half a
  // period after phase k's rise at mode * k eighths
  function automatic logic [7:0] phases_at(input int at);
    logic [7:0] result;
    for (int k = 0; k < 8; k++)
      result[k] = (((at - START_MODE * k) % 8 + 8) % 8) < 4;
    return result;
  endfunction

  // parameter file

  function automatic int set_parameter(input string name, input real value);
    if (name == "vctrl_min_v") begin vctrl_min_v = value; return 0; end
    if (name == "vctrl_max_v") begin vctrl_max_v = value; return 1; end
    if (name == "floor_ua") begin floor_ua = value; return 2; end
    if (name == "pmos_threshold_v") begin pmos_threshold_v = value; return 3; end
    if (name == "pmos_slope_ua_per_v") begin pmos_slope_ua_per_v = value; return 4; end
    if (name == "pmos_max_ua") begin pmos_max_ua = value; return 5; end
    if (name == "pmos_knee_v") begin pmos_knee_v = value; return 6; end
    if (name == "nmos_threshold_v") begin nmos_threshold_v = value; return 7; end
    if (name == "nmos_slope_ua_per_v") begin nmos_slope_ua_per_v = value; return 8; end
    if (name == "nmos_max_ua") begin nmos_max_ua = value; return 9; end
    if (name == "nmos_knee_v") begin nmos_knee_v = value; return 10; end
    if (name == "residual_threshold_v") begin residual_threshold_v = value; return 11; end
    if (name == "residual_slope_ua_per_v") begin residual_slope_ua_per_v = value; return 12; end
    if (name == "residual_knee_v") begin residual_knee_v = value; return 13; end
    if (name == "gain_slope_per_ua") begin gain_slope_per_ua = value; return 14; end
    if (name == "ring_fullon_mhz") begin ring_fullon_mhz = value; return 15; end
    if (name == "ring_k_mhz_per_ua") begin ring_k_mhz_per_ua = value; return 16; end
    if (name == "ring_order") begin ring_order = value; return 17; end
    if (name == "pulse_delay_ps") begin pulse_delay_ps = value; return 18; end
    if (name == "pulse_period_ps") begin pulse_period_ps = value; return 19; end
    if (name == "start_delay_ps") begin start_delay_ps = value; return 20; end
    for (int k = 1; k < 8; k++)
      if (name == $sformatf("band_gain_%0d", k)) begin band_gain[k] = value; return 20 + k; end
    for (int k = 0; k < 8; k++) begin
      if (name == $sformatf("rise_offset_ps_%0d", k)) begin rise_offset_ps[k] = value; return 28 + k; end
      if (name == $sformatf("width_ps_%0d", k)) begin width_ps[k] = value; return 36 + k; end
    end
    return -1;
  endfunction

  localparam int PARAMETER_COUNT = 44;

  task automatic load_parameters;
    string path, line, name, rest;
    real value;
    int file, index, fields;
    logic [PARAMETER_COUNT-1:0] seen;
    if (!$value$plusargs("octophase_params=%s", path)) return;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "octophase_model: cannot open parameter file %s", path);
    seen = '0;
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      fields = $sscanf(line, "%s %f %s", name, value, rest);
      index = (fields == 2) ? set_parameter(name, value) : -1;
      if (index < 0 || seen[index])
        $fatal(1, "octophase_model: %s: not a new parameter and its value: %s", path, line);
      seen[index] = 1'b1;
    end
    $fclose(file);
    if (!(&seen)) $fatal(1, "octophase_model: %s lacks %0d parameters", path, PARAMETER_COUNT - $countones(seen));
  endtask

  // ring

  initial begin
    load_parameters();
    forever begin
      wait (EN === 1'b1);
      begin : running
        #(start_delay_ps);
        forever begin
          wait (ring_stalled !== 1'b1);
          position = (position + 1) % 8;
          phase = phases_at(position);
          #(ring_period_ps(VCTRL, BAND) / (START_MODE == 3 ? 8.0 * H3_SPEEDUP : 8.0));
        end
      end
    end
  end

  // EN low stops the ring in its preset state at once
  always @(EN) if (EN !== 1'b1) begin
    disable running;
    position = 0;
    phase = PRESET;
  end

  // pulse gates and taps
  // Each gate sees phase k through its rising path and phase k + 5 through its
  // falling path, whose delays carry the fitted offsets and widths. The falling
  // path's delay holds the width's departure from an eighth of the period fixed.
  for (genvar k = 0; k < 8; k++) begin : gate
    always @(phase[k])
      rise_input[k] <= #(at_least_zero(pulse_delay_ps + rise_offset_ps[k])) phase[k];
    always @(phase[(k + 5) % 8])
      fall_input[k] <= #(at_least_zero(pulse_delay_ps + rise_offset_ps[k] + width_ps[k] - pulse_period_ps / 8.0))
        phase[(k + 5) % 8];
  end

  assign P = rise_input & fall_input;
  assign CK = ~phase[0];
  assign LATE = ~phase[2];

endmodule
