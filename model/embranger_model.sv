// ============================================================================
// embranger_model.sv  Real-number model of the converter
// ============================================================================

`timescale 1ns / 1ps

module embranger_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  real        vin,
    output logic [9:0] d,
    output logic       valid
);

  localparam int  UNITS = 9;
  localparam real NS    = 1.0e-9;

  // ---------------------------------------------------------------- parameters
  real tap   [4];
  real rtap  [4];
  real cunit;
  real weight[UNITS];
  real ctop;
  real cvb;
  real track_tau;
  real sample_offset;
  real vos;
  real vn;
  real ktc;

  integer noise_on;
  integer seed;

  // ---------------------------------------------------------------- conversion control
  logic       track;
  logic       az;
  logic       eq;
  logic       strobe_en;
  logic       ladder_on;
  logic [3:0] sel;
  logic [8:0] bit_on;
  logic       dout;

  sar_ctrl control (
      .clk      (clk),
      .rst_n    (rst_n),
      .en       (en),
      .dout     (dout),
      .track    (track),
      .az       (az),
      .eq       (eq),
      .strobe_en(strobe_en),
      .ladder_on(ladder_on),
      .sel      (sel),
      .bit_on   (bit_on),
      .d        (d),
      .valid    (valid)
  );

  // ---------------------------------------------------------------- parameter file
  function automatic void set_parameter(input string name, input real value);
    if (name == "tap0")                    tap[0]         = value;
    else if (name == "tap1")               tap[1]         = value;
    else if (name == "tap2")               tap[2]         = value;
    else if (name == "tap3")               tap[3]         = value;
    else if (name == "rtap0")              rtap[0]        = value;
    else if (name == "rtap1")              rtap[1]        = value;
    else if (name == "rtap2")              rtap[2]        = value;
    else if (name == "rtap3")              rtap[3]        = value;
    else if (name == "cunit")              cunit          = value;
    else if (name == "weight0")            weight[0]      = value;
    else if (name == "weight1")            weight[1]      = value;
    else if (name == "weight2")            weight[2]      = value;
    else if (name == "weight3")            weight[3]      = value;
    else if (name == "weight4")            weight[4]      = value;
    else if (name == "weight5")            weight[5]      = value;
    else if (name == "weight6")            weight[6]      = value;
    else if (name == "weight7")            weight[7]      = value;
    else if (name == "weight8")            weight[8]      = value;
    else if (name == "ctop")               ctop           = value;
    else if (name == "cvb")                cvb            = value;
    else if (name == "track_tau")          track_tau      = value;
    else if (name == "sample_offset")      sample_offset  = value;
    else if (name == "vos")                vos            = value;
    else if (name == "vn")                 vn             = value;
    else if (name == "ktc")                ktc            = value;
    else
      $fatal(1, "model: unknown parameter '%s'", name);
  endfunction

  // Every name must be given exactly once, so a short or repeated file
  // stops the run instead of leaving a parameter at zero. The noise pair
  // (vn, ktc) may be left out together where it has no estimate, and is
  // then refused with the noise on.
  localparam int NAMES       = 25;
  localparam int NOISE_NAMES = 2;

  bit noise_given;

  function automatic bit is_number(input string text);
    byte character;
    for (int i = 0; i < text.len(); i++) begin
      character = text[i];
      if (!((character >= "0" && character <= "9") || character == "." || character == "e" ||
            character == "E" || character == "+" || character == "-"))
        return 0;
    end
    return text.len() > 0;
  endfunction

  task automatic read_parameters(input string path);
    integer file;
    integer line_number;
    integer fields;
    integer given;
    integer cut;
    string  line;
    string  name;
    string  text;
    string  extra;
    string  seen;
    real    value;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model: cannot open parameter file '%s'", path);

    line_number = 0;
    given       = 0;
    seen        = " ";
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      line_number++;

      cut = line.len();
      for (int i = line.len() - 1; i >= 0; i--) if (line[i] == "#") cut = i;
      if (cut == 0) line = "";
      else line = line.substr(0, cut - 1);

      name   = "";
      text   = "";
      extra  = "";
      fields = $sscanf(line, "%s %s %s", name, text, extra);
      if (fields <= 0 || name == "") continue;

      if (fields != 2 || !is_number(text) || $sscanf(text, "%f", value) != 1)
        $fatal(1, "model: %s line %0d is not 'name value': %s", path, line_number, line);
      if (contains(seen, {" ", name, " "}))
        $fatal(1, "model: %s line %0d repeats '%s'", path, line_number, name);
      seen = {seen, name, " "};
      set_parameter(name, value);
      given++;
    end
    $fclose(file);

    noise_given = contains(seen, " vn ") && contains(seen, " ktc ");
    if (given != (noise_given ? NAMES : NAMES - NOISE_NAMES))
      $fatal(1, "model: %s gives %0d of the %0d parameters", path, given, NAMES);
  endtask

  function automatic bit contains(input string text, input string part);
    for (int i = 0; i + part.len() <= text.len(); i++)
      if (text.substr(i, i + part.len() - 1) == part) return 1;
    return 0;
  endfunction

  initial begin
    string path;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "model: no +params=FILE");
    read_parameters(path);
    if (!$value$plusargs("noise=%d", noise_on)) noise_on = 0;
    if (noise_on && !noise_given) $fatal(1, "model: %s has no vn and ktc for the noise", path);
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (cunit <= 0.0) $fatal(1, "model: cunit must be positive");
  end

  function automatic real gaussian();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // ---------------------------------------------------------------- capacitor DAC
  // C_total = Cu sum(w), attenuation a = C_total / (C_total + C_top)
  function automatic real c_total();
    real sum = 0.0;
    for (int i = 0; i < UNITS; i++) sum += weight[i];
    return cunit * sum;
  endfunction

  function automatic real c_on(input logic [8:0] bits);
    real sum = 0.0;
    for (int i = 0; i < UNITS; i++) if (bits[i]) sum += weight[i];
    return cunit * sum;
  endfunction

  function automatic real attenuation();
    return c_total() / (c_total() + ctop);
  endfunction

  // V_dac = V_B C_on / C_total
  function automatic real dac_level(input real vb, input logic [8:0] bits);
    return vb * c_on(bits) / c_total();
  endfunction

  // ---------------------------------------------------------------- reference ladder and VB
  // A tap drives V_B through R_tap into C_eff = C_vb + C_on (S - C_on) / S,
  // with S = C_total + C_top, so
  // V_B(t) = V_tap + (V_start - V_tap) exp(-(t - t_switch) / (R_tap C_eff)).
  real        vb_start;
  real        vb_target;
  real        vb_tau;
  real        vb_switched;
  logic [8:0] bits_before;

  function automatic real vb_now();
    real elapsed;
    elapsed = ($realtime - vb_switched) * NS;
    if (vb_tau <= 0.0) return vb_target;
    return vb_target + (vb_start - vb_target) * $exp(-elapsed / vb_tau);
  endfunction

  function automatic real c_eff(input logic [8:0] bits);
    real sum;
    sum = c_total() + ctop;
    return cvb + c_on(bits) * (sum - c_on(bits)) / sum;
  endfunction

  // Plates that switch share charge with V_B through TOP before the tap
  // can move it. With both nodes' charge kept,
  // V_after = V_before (C_vb + C_kept - C_on,after C_on,before / S) / C_eff,after.
  function automatic real vb_after_switching(input real level, input logic [8:0] old_bits,
                                             input logic [8:0] new_bits);
    real sum;
    sum = c_total() + ctop;
    if (c_eff(new_bits) <= 0.0) return level;
    return level * (cvb + c_on(old_bits & new_bits) - c_on(new_bits) * c_on(old_bits) / sum)
           / c_eff(new_bits);
  endfunction

  function automatic integer tap_index(input logic [3:0] one_hot);
    case (one_hot)
      4'b0001: return 0;
      4'b0010: return 1;
      4'b0100: return 2;
      4'b1000: return 3;
      default: return -1;
    endcase
  endfunction

  initial begin
    vb_start    = 0.0;
    vb_target   = 0.0;
    vb_tau      = 0.0;
    vb_switched = 0.0;
    bits_before = 9'h000;
  end

  // With SEL all off V_B floats and keeps its level. A tap of a ladder
  // that is switched off sits at VSS.
  always @(sel or bit_on or ladder_on) begin
    integer k;
    real    level;
    level       = vb_after_switching(vb_now(), bits_before, bit_on);
    bits_before = bit_on;
    k           = tap_index(sel);
    vb_switched = $realtime;
    vb_start    = level;
    if (k < 0) begin
      if (sel != 4'b0000) $fatal(1, "model: SEL %b is not one-hot", sel);
      vb_target = level;
      vb_tau    = 0.0;
    end else begin
      vb_target = ladder_on ? tap[k] : 0.0;
      vb_tau    = rtap[k] * c_eff(bit_on);
    end
  end

  // ---------------------------------------------------------------- sampler
  // Every bottom plate starts the track phase from VSS, so after a track
  // time t the plates hold V_IN (1 - exp(-t / tau)).
  real track_start;
  real v_sampled;
  real v_noise_sampled;

  always @(posedge track) track_start = $realtime;

  always @(negedge track) begin
    real t_track;
    t_track   = ($realtime - track_start) * NS;
    v_sampled = vin + sample_offset;
    if (track_tau > 0.0) v_sampled = vin * (1.0 - $exp(-t_track / track_tau)) + sample_offset;
    v_noise_sampled = noise_on ? ktc / attenuation() * gaussian() : 0.0;

    vb_start    = v_sampled;
    vb_target   = v_sampled;
    vb_tau      = 0.0;
    vb_switched = $realtime;
    bits_before = bit_on;
  end

  // ---------------------------------------------------------------- comparator
  // STROBE = STROBE_EN and not CLK. INP is TOPD and INN is TOP, so
  // INP - INN = a (V_sampled - V_dac), and DOUT rises above the trip point
  // V_os plus the decision noise.
  real v_difference;

  initial dout = 1'b0;

  always @(negedge clk) begin
    if (strobe_en) begin
      v_difference = attenuation() * (v_sampled + v_noise_sampled - dac_level(vb_now(), bit_on));
      if (noise_on) v_difference = v_difference - vn * gaussian();
      dout <= v_difference > vos;
    end
  end

endmodule
