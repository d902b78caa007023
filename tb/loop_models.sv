`timescale 1ps / 1ps

package loop_models;

  localparam real PI = 3.14159265358979;

  // range assertions are armed by the bench once the loop should sit in its window
  bit ranges_armed = 1'b0;
  int range_violations = 0;

  function automatic void range_violation(string block, string what, real value, real low, real high);
    range_violations++;
    if (range_violations <= 8)
      $display("model range: %s %s = %g outside %g .. %g at %0t", block, what, value, low, high, $time);
  endfunction

  function automatic real clamp(real value, real low, real high);
    if (value < low) return low;
    if (value > high) return high;
    return value;
  endfunction

  function automatic bit numeric(string text);
    bit digit = 1'b0;
    for (int index = 0; index < text.len(); index++) begin
      byte character = text.getc(index);
      if (character >= "0" && character <= "9") digit = 1'b1;
      else if (!(character inside {"+", "-", ".", "e", "E"})) return 1'b0;
    end
    return digit;
  endfunction

  class parameter_set;
    real value [string];
    string source;

    static function void names(ref string list[$]);
      list = {"ref_hz", "osc_l_h", "osc_cfixed_f", "osc_cunit_f", "div_delay_s",
              "c1_f", "c2_f", "a_ratio", "r2_ohm", "c3_f", "cvar_f", "cvctl_f",
              "vctl_min_v", "vctl_max_v", "vtune_min_v", "vtune_max_v",
              "preset_v_0", "preset_v_1", "preset_v_2", "win_lo_v", "win_hi_v", "temp_c", "pump_sign"};
      for (int index = 0; index < 7; index++) list.push_back($sformatf("osc_cvar_f_%0d", index));
      for (int code = 0; code < 64; code++) begin
        list.push_back($sformatf("icp_a_%0d", code));
        list.push_back($sformatf("gm_s_%0d", code));
        list.push_back($sformatf("zclk_hz_%0d", code));
      end
    endfunction

    function void read(string file);
      int handle;
      int line_number = 0;
      string line;
      string known[$];
      bit allowed [string];

      names(known);
      foreach (known[index]) allowed[known[index]] = 1'b1;
      source = file;
      handle = $fopen(file, "r");
      if (handle == 0) $fatal(1, "parameter file %s cannot be opened", file);

      while ($fgets(line, handle) != 0) begin
        string words [$];
        string word = "";

        // split on blanks up to a comment
        line_number++;
        for (int index = 0; index <= line.len(); index++) begin
          byte character = index < line.len() ? line.getc(index) : " ";
          if (character == "#") character = " ";
          if (character inside {" ", "\t", "\n", "\r"}) begin
            if (word.len() > 0) words.push_back(word);
            word = "";
            if (index < line.len() && line.getc(index) == "#") break;
          end else begin
            word = {word, string'(character)};
          end
        end
        if (words.size() == 0) continue;
        if (words.size() != 2 || !numeric(words[1]))
          $fatal(1, "%s line %0d: expected a name and a number: %s", file, line_number, line);
        if (!allowed.exists(words[0])) $fatal(1, "%s line %0d: unknown parameter %s", file, line_number, words[0]);
        if (value.exists(words[0])) $fatal(1, "%s line %0d: %s given twice", file, line_number, words[0]);
        value[words[0]] = words[1].atoreal();
      end
      $fclose(handle);

      foreach (known[index])
        if (!value.exists(known[index])) $fatal(1, "%s: parameter %s is missing", file, known[index]);
    endfunction

    function real get(string name);
      if (!value.exists(name)) $fatal(1, "parameter %s is not loaded", name);
      return value[name];
    endfunction

    function void blend(parameter_set first, parameter_set last, real fraction);
      foreach (first.value[name]) value[name] = first.value[name] + (last.value[name] - first.value[name]) * fraction;
    endfunction
  endclass

  // LC oscillator: f = 1 / (2 pi sqrt(L (c_fixed + band c_unit + c_var(vtune))))
  class oscillator;
    real inductance, fixed, unit;
    real varactor [7];

    function void load(parameter_set parameters);
      inductance = parameters.get("osc_l_h");
      fixed = parameters.get("osc_cfixed_f");
      unit = parameters.get("osc_cunit_f");
      for (int index = 0; index < 7; index++) varactor[index] = parameters.get($sformatf("osc_cvar_f_%0d", index));
    endfunction

    function real varactor_capacitance(real vtune);
      real position = (clamp(vtune, 0.50, 0.80) - 0.50) / 0.05;
      int index = int'($floor(position));
      if (index > 5) index = 5;
      return varactor[index] + (varactor[index + 1] - varactor[index]) * (position - index);
    endfunction

    function real frequency(int band, real vtune);
      real total = fixed + band * unit + varactor_capacitance(vtune);
      if (ranges_armed && (vtune < 0.50 || vtune > 0.80)) range_violation("oscillator", "vtune", vtune, 0.50, 0.80);
      assert (total > 0) else $fatal(1, "oscillator capacitance %g at band %0d", total, band);
      return 1.0 / (2 * PI * $sqrt(inductance * total));
    endfunction
  endclass

  // prescaler and counters as a divider by N with its delay, then the divide-by-four to fbq
  class feedback_divider;
    real phase = 0.0;
    real delay;
    real pending [$];
    bit fbq = 1'b0;
    int fbq_half = 0;
    longint edges = 0;

    function void load(parameter_set parameters);
      delay = parameters.get("div_delay_s");
    endfunction

    function void hold();
      phase = 0.0;
      pending.delete();
    endfunction

    function void advance(real start, real step, real vco_hz, int ratio);
      real rate, next;
      assert (ratio == 31 || ratio == 32) else $fatal(1, "divide ratio %0d", ratio);
      if (vco_hz <= 0) return;
      rate = vco_hz / ratio;
      if (ranges_armed && rate / 4 > 95e6) range_violation("feedback divider", "fbq rate", rate / 4, 0, 95e6);
      next = phase + rate * step;
      if (next >= 1.0) begin
        pending.push_back(start + (1.0 - phase) / rate + delay);
        next = next - 1.0;
      end
      phase = next;
    endfunction

    // feedback edges that reach the detector before the end of the step
    function void take(real limit, ref real times[$]);
      times.delete();
      while (pending.size() > 0 && pending[0] < limit) begin
        times.push_back(pending.pop_front());
        edges++;
        fbq_half++;
        if (fbq_half == 2) begin
          fbq_half = 0;
          fbq = !fbq;
        end
      end
    endfunction
  endclass

  // phase-frequency detector and pump; current falls to zero over the last 0.1 V of compliance
  class detector_pump;
    bit up = 1'b0;
    bit down = 1'b0;
    real sign, low, high;
    real reference_period;
    real last_error = 0.0;

    function void load(parameter_set parameters);
      sign = parameters.get("pump_sign");
      low = parameters.get("vctl_min_v");
      high = parameters.get("vctl_max_v");
      reference_period = 1.0 / parameters.get("ref_hz");
      assert (sign == 1.0 || sign == -1.0) else $fatal(1, "pump_sign %g is not +1 or -1", sign);
    endfunction

    function void reference_edge();
      if (down) down = 1'b0;
      else up = 1'b1;
    endfunction

    function void feedback_edge(real time_s);
      if (up) up = 1'b0;
      else down = 1'b1;
      last_error = time_s - reference_period * $floor(time_s / reference_period + 0.5);
    endfunction

    // mean current over one step into vctl
    function real current(real start, real step, bit reference_at_start, real feedback[$], bit enabled,
                          real icp, real vctl);
      real now = start;
      real up_time = 0.0;
      real down_time = 0.0;
      real source_time, sink_time, source, sink;

      if (reference_at_start) reference_edge();
      foreach (feedback[index]) begin
        if (up) up_time += feedback[index] - now;
        if (down) down_time += feedback[index] - now;
        now = feedback[index];
        feedback_edge(feedback[index]);
      end
      if (up) up_time += start + step - now;
      if (down) down_time += start + step - now;
      if (!enabled) return 0.0;

      if (ranges_armed && (vctl < low || vctl > high)) range_violation("pump", "vctl", vctl, low, high);
      source_time = sign > 0 ? up_time : down_time;
      sink_time = sign > 0 ? down_time : up_time;
      source = icp * clamp((high - vctl) / 0.1, 0.0, 1.0);
      sink = icp * clamp((vctl - low) / 0.1, 0.0, 1.0);
      return (source * source_time - sink * sink_time) / step;
    endfunction
  endclass

  // gm-C core as its equivalent network: vctl on C1 C2 / (C1 + C2) plus the pump's load, a
  // series R and (1 + a) C1 less that, then R2 to vtune with C3 and the varactor
  class loop_filter;
    real state [3];
    real transition [3][3];
    real input_gain [3];
    real vtune_low, vtune_high;

    function void load(parameter_set parameters);
      vtune_low = parameters.get("vtune_min_v");
      vtune_high = parameters.get("vtune_max_v");
    endfunction

    function void configure(parameter_set parameters, real gm, real step);
      real c1 = parameters.get("c1_f");
      real c2 = parameters.get("c2_f");
      real a_ratio = parameters.get("a_ratio");
      real r2 = parameters.get("r2_ohm");
      real high_frequency = c1 * c2 / (c1 + c2);
      real integrating = c1 * (1 + a_ratio) - high_frequency;
      real node = high_frequency + parameters.get("cvctl_f");
      real tune = parameters.get("c3_f") + parameters.get("cvar_f");
      real series = (c1 + c2) / (gm * integrating);
      real system [4][4];
      real power [4][4];
      real term [4][4];
      real result [4][4];
      real norm;
      int squarings = 0;

      assert (gm > 0 && integrating > 0) else $fatal(1, "filter gm %g, capacitance %g", gm, integrating);
      foreach (system[row, column]) system[row][column] = 0.0;
      system[0][0] = -(1 / series + 1 / r2) / node;
      system[0][1] = 1 / (series * node);
      system[0][2] = 1 / (r2 * node);
      system[0][3] = 1 / node;
      system[1][0] = 1 / (series * integrating);
      system[1][1] = -1 / (series * integrating);
      system[2][0] = 1 / (r2 * tune);
      system[2][2] = -1 / (r2 * tune);

      // exact discretisation of the step, by scaling and squaring the augmented matrix
      norm = 0.0;
      foreach (system[row, column]) begin
        system[row][column] *= step;
        if ((system[row][column] < 0 ? -system[row][column] : system[row][column]) > norm)
          norm = system[row][column] < 0 ? -system[row][column] : system[row][column];
      end
      while (norm * 4 > 0.25) begin
        norm /= 2;
        squarings++;
        foreach (system[row, column]) system[row][column] /= 2;
      end
      foreach (result[row, column]) result[row][column] = row == column ? 1.0 : 0.0;
      term = result;
      for (int order = 1; order <= 12; order++) begin
        foreach (power[row, column]) begin
          power[row][column] = 0.0;
          for (int inner = 0; inner < 4; inner++) power[row][column] += term[row][inner] * system[inner][column];
          power[row][column] /= order;
        end
        term = power;
        foreach (result[row, column]) result[row][column] += term[row][column];
      end
      repeat (squarings) begin
        foreach (power[row, column]) begin
          power[row][column] = 0.0;
          for (int inner = 0; inner < 4; inner++) power[row][column] += result[row][inner] * result[inner][column];
        end
        result = power;
      end
      for (int row = 0; row < 3; row++) begin
        for (int column = 0; column < 3; column++) transition[row][column] = result[row][column];
        input_gain[row] = result[row][3];
      end
    endfunction

    function void preset(real voltage);
      foreach (state[index]) state[index] = voltage;
    endfunction

    function void advance(real current);
      real next [3];
      for (int row = 0; row < 3; row++)
        next[row] = transition[row][0] * state[0] + transition[row][1] * state[1]
                  + transition[row][2] * state[2] + input_gain[row] * current;
      state = next;
      state[2] = clamp(state[2], vtune_low, vtune_high);
    endfunction

    function real vctl();
      return state[0];
    endfunction

    function real vtune();
      return state[2];
    endfunction
  endclass

  // gm-C replica oscillator, scaled like the filter device
  class replica_oscillator;
    real phase = 0.0;
    bit zclk = 1'b0;

    function real frequency(parameter_set parameters, int vbcode, int wcode, bit range);
      real hz = parameters.get($sformatf("zclk_hz_%0d", vbcode)) * (3 + wcode) / 3.0 * (range ? 0.5 : 1.0);
      if (hz > 45e6) range_violation("gmcosc", "zclk", hz, 0, 45e6);
      return hz;
    endfunction

    function void advance(real step, real hz);
      phase += 2 * hz * step;
      if (phase >= 1.0) begin
        phase -= 1.0;
        zclk = !zclk;
      end
    endfunction
  endclass

  class window_comparators;
    real low, high;

    function void load(parameter_set parameters);
      low = parameters.get("win_lo_v");
      high = parameters.get("win_hi_v");
      assert (low < high) else $fatal(1, "window thresholds %g and %g", low, high);
    endfunction
  endclass

endpackage
