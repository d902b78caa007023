`timescale 1ps / 1ps

module loop_model (
  input  logic       bias_en,
  input  logic       ldo_en,
  input  logic       vco_en,
  input  logic       gmc_en,
  input  logic       pump_en,
  input  logic       preset_en,
  input  logic [1:0] preset_sel,
  input  logic [5:0] band,
  input  logic [5:0] vbcode,
  input  logic [2:0] wcode,
  input  logic       range,
  input  logic       nsel,
  input  logic       rstb,
  output logic       clk100,
  output logic       fbq,
  output logic       zclk,
  output logic       win_lo,
  output logic       win_hi
);

  import loop_models::*;

  // the analog state moves in fixed steps, 20 to a reference period, with the filter
  // discretised exactly and the detector's edges placed inside each step
  localparam int STEPS_PER_REFERENCE = 20;

  parameter_set first_parameters;
  parameter_set last_parameters;
  parameter_set parameters;
  oscillator vco;
  feedback_divider divider;
  detector_pump pump;
  loop_filter filter;
  replica_oscillator replica;
  window_comparators window;

  real icp_table [64];
  real gm_table [64];
  real zclk_table [64];
  real preset_voltage [3];

  real blend_fraction = 0.0;
  bit reload = 1'b1;
  int configured_vbcode = -1;
  int configured_wcode = -1;
  bit configured_range = 1'b0;

  real step_s;
  int step_ps;
  longint step_count = 0;
  int step_in_reference = 0;
  real icp = 0.0;

  // observed by the bench
  real forced_hz = 0.0;
  real vco_hz = 0.0;
  real zclk_hz = 0.0;
  real vtune = 0.0;
  real worst_error_s = 0.0;

  function automatic void set_blend(real fraction);
    blend_fraction = fraction;
    reload = 1'b1;
  endfunction

  function automatic real replica_frequency(int code, int width, bit narrow);
    return zclk_table[code] * (3 + width) / 3.0 * (narrow ? 0.5 : 1.0);
  endfunction

  function automatic real pump_current(int code, int width, bit narrow);
    return icp_table[code] * (3 + width) / 3.0 * (narrow ? 0.25 : 1.0);
  endfunction

  function automatic real filter_gm(int code, int width, bit narrow);
    return gm_table[code] * (3 + width) / 3.0 * (narrow ? 0.5 : 1.0);
  endfunction

  function automatic void load_parameters();
    parameters.blend(first_parameters, last_parameters, blend_fraction);
    vco.load(parameters);
    divider.load(parameters);
    pump.load(parameters);
    filter.load(parameters);
    window.load(parameters);
    for (int code = 0; code < 64; code++) begin
      icp_table[code] = parameters.get($sformatf("icp_a_%0d", code));
      gm_table[code] = parameters.get($sformatf("gm_s_%0d", code));
      zclk_table[code] = parameters.get($sformatf("zclk_hz_%0d", code));
    end
    for (int index = 0; index < 3; index++) preset_voltage[index] = parameters.get($sformatf("preset_v_%0d", index));
    configured_vbcode = -1;
    reload = 1'b0;
  endfunction

  function automatic void configure();
    icp = pump_current(vbcode, wcode, range);
    filter.configure(parameters, filter_gm(vbcode, wcode, range), step_s);
    configured_vbcode = vbcode;
    configured_wcode = wcode;
    configured_range = range;
  endfunction

  function automatic void advance();
    real start = step_count * step_s;
    bit reference_edge = step_in_reference == 0;
    bit powered = bias_en && ldo_en;
    real feedback [$];
    real current;

    if (reload) load_parameters();
    if (configured_vbcode != int'(vbcode) || configured_wcode != int'(wcode) || configured_range != range) configure();

    // refdiv2
    if (reference_edge) clk100 = !clk100;

    vco_hz = 0.0;
    if (powered && vco_en) vco_hz = forced_hz > 0 ? forced_hz : vco.frequency(band, filter.vtune());
    if (!rstb) divider.hold();
    else divider.advance(start, step_s, vco_hz, nsel ? 32 : 31);
    divider.take(start + step_s, feedback);
    fbq = divider.fbq;
    foreach (feedback[index]) begin
      real error = feedback[index] - pump.reference_period * $floor(feedback[index] / pump.reference_period + 0.5);
      if ((error < 0 ? -error : error) > worst_error_s) worst_error_s = error < 0 ? -error : error;
    end

    if (preset_sel == 2'd3) $fatal(1, "preset_sel 3 selects no preset");
    current = pump.current(start, step_s, reference_edge, feedback, powered && pump_en && !preset_en, icp,
                           filter.vctl());
    if (powered && preset_en) filter.preset(preset_voltage[preset_sel]);
    else filter.advance(current);
    vtune = filter.vtune();

    zclk_hz = powered && gmc_en ? replica_frequency(vbcode, wcode, range) : 0.0;
    if (zclk_hz > 45e6) range_violation("gmcosc", "zclk", zclk_hz, 0, 45e6);
    replica.advance(step_s, zclk_hz);
    zclk = replica.zclk;

    win_lo = powered && vtune < window.low;
    win_hi = powered && vtune > window.high;

    step_count++;
    step_in_reference = step_in_reference == STEPS_PER_REFERENCE - 1 ? 0 : step_in_reference + 1;
  endfunction

  initial begin
    string file;
    real reference_hz;

    first_parameters = new;
    last_parameters = new;
    parameters = new;
    vco = new;
    divider = new;
    pump = new;
    filter = new;
    replica = new;
    window = new;

    if (!$value$plusargs("params=%s", file)) $fatal(1, "no parameter file: give +params=FILE");
    first_parameters.read(file);
    if ($value$plusargs("params_end=%s", file)) last_parameters.read(file);
    else last_parameters = first_parameters;
    load_parameters();
    reference_hz = parameters.get("ref_hz");
    assert (reference_hz > 199.9e6 && reference_hz < 200.1e6) else $fatal(1, "reference %g Hz, not 200 MHz", reference_hz);
    step_ps = 5000 / STEPS_PER_REFERENCE;
    step_s = step_ps * 1e-12;
    filter.preset(preset_voltage[1]);

    clk100 = 1'b0;
    fbq = 1'b0;
    zclk = 1'b0;
    win_lo = 1'b0;
    win_hi = 1'b0;
    forever begin
      #(step_ps);
      advance();
    end
  end

endmodule
