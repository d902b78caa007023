`timescale 1ps / 1ps

// logic bench: +params=FILE +case=NAME [+params_end=FILE]
// calibration harness: +case=calibrate +params=FILE +bandwidth=3|6|9 [+n=31|32] [+zclk_target=COUNT]
module pll_bench;

  import loop_models::*;

  `include "gain_table.svh"
  `include "zclk_target.svh"

  localparam logic [3:0] CONTROL = 4'h0;
  localparam logic [3:0] STATUS = 4'h1;
  localparam logic [3:0] CODES = 4'h2;
  localparam logic [3:0] BAND_COUNT = 4'h3;
  localparam logic [3:0] KVCO_LOW_COUNT = 4'h4;
  localparam logic [3:0] KVCO_HIGH_COUNT = 4'h5;
  localparam logic [3:0] KVCO = 4'h6;
  localparam logic [3:0] ZCLK_COUNT = 4'h7;
  localparam logic [3:0] LOCK_ERROR = 4'h8;
  localparam logic [3:0] VREF_TRIM = 4'h9;
  localparam logic [3:0] ZCLK_TARGET = 4'hA;
  localparam logic [3:0] READY_WAIT = 4'hB;
  localparam logic [3:0] EVENTS = 4'hC;

  localparam int STATE_CLOSED = 22;
  localparam int STATE_FAILED = 23;
  localparam int KVCO_LOW_COUNT_STATE = 11;
  localparam int LOCK_WINDOW = 16384;

  logic        rst_n;
  logic [3:0]  reg_addr;
  logic        reg_write;
  logic [15:0] reg_wdata;
  logic [15:0] reg_rdata;
  logic        clk100, fbq, zclk, win_lo, win_hi;
  logic        bias_en, ldo_en, vco_en, gmc_en, pump_en, preset_en;
  logic [1:0]  preset_sel;
  logic [5:0]  band, vbcode;
  logic [2:0]  wcode;
  logic        range, nsel, rstb;
  logic [2:0]  vref_trim;
  logic        lock;

  pll_ctrl dut (.*);

  loop_model loop (.*);

  string case_name;
  int checks = 0;
  int failures = 0;
  string failed [$];

  function automatic void check(string name, bit ok, string detail);
    checks++;
    $display("check %s.%s: %s (%s)", case_name, name, ok ? "pass" : "FAIL", detail);
    if (!ok) begin
      failures++;
      failed.push_back({case_name, ".", name});
    end
  endfunction

  // register port, driven away from the active edge
  task automatic write_register(logic [3:0] address, logic [15:0] data);
    @(negedge clk100);
    reg_addr = address;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge clk100);
    reg_write = 1'b0;
  endtask

  task automatic read_register(logic [3:0] address, output logic [15:0] data);
    @(negedge clk100);
    reg_addr = address;
    @(negedge clk100);
    data = reg_rdata;
  endtask

  task automatic cycles(int count);
    repeat (count) @(posedge clk100);
  endtask

  // enable order, watched every cycle
  longint cycle = 0;
  longint bias_on = -1, ldo_on = -1, vco_on = -1, gmc_on = -1, counters_on = -1;
  longint lock_cycles = 0;
  int lock_rises = 0;
  int wcode_ups = 0, wcode_downs = 0;
  logic lock_before = 1'b0;
  logic [2:0] wcode_before = 3'd4;

  // replica base frequency over the last two lock windows
  real replica_history [2 * LOCK_WINDOW];
  int history_index = 0;
  real earlier_window_sum = 0.0;
  real later_window_sum = 0.0;
  int unlocks = 0;
  logic [2:0] wcode_at_unlock = 3'd4;
  real replica_at_unlock = 0.0;

  initial foreach (replica_history[index]) replica_history[index] = 0.0;

  always @(posedge clk100) begin
    cycle <= cycle + 1;
    if (bias_en && bias_on < 0) bias_on <= cycle;
    if (ldo_en && ldo_on < 0) ldo_on <= cycle;
    if (vco_en && vco_on < 0) vco_on <= cycle;
    if (gmc_en && gmc_on < 0) gmc_on <= cycle;
    if (rstb && counters_on < 0) counters_on <= cycle;
    if (lock) lock_cycles <= lock_cycles + 1;
    if (lock && !lock_before) lock_rises <= lock_rises + 1;
    if (lock_before && pump_en && wcode == wcode_before + 3'd1) wcode_ups <= wcode_ups + 1;
    if (lock_before && pump_en && wcode == wcode_before - 3'd1) wcode_downs <= wcode_downs + 1;
    lock_before <= lock;
    wcode_before <= wcode;
  end

  // the tracker's last step before lock falls is taken on the window before the one that slipped, so its
  // replica count is the mean over the earlier of the two windows
  always @(posedge clk100) begin
    real base;
    int middle;
    base = loop.replica_frequency(vbcode, 0, range);
    middle = (history_index + LOCK_WINDOW) % (2 * LOCK_WINDOW);
    earlier_window_sum += replica_history[middle] - replica_history[history_index];
    later_window_sum += base - replica_history[middle];
    replica_history[history_index] = base;
    history_index = (history_index + 1) % (2 * LOCK_WINDOW);
    if (!lock && lock_before && pump_en) begin
      unlocks++;
      if (unlocks == 1) begin
        wcode_at_unlock = wcode;
        replica_at_unlock = earlier_window_sum / LOCK_WINDOW;
      end
    end
  end

  function automatic logic [15:0] control_word(int bandwidth_mhz, int ratio, bit recalibrate, bit track, bit go);
    logic [1:0] code = bandwidth_mhz == 3 ? 2'd0 : bandwidth_mhz == 9 ? 2'd2 : 2'd1;
    return {10'd0, track, recalibrate, ratio == 32, code, go};
  endfunction

  // waits for closed loop or failure, by count of polls
  task automatic wait_calibration(int limit_polls, output bit closed, output bit failed_state);
    logic [15:0] status;
    closed = 1'b0;
    failed_state = 1'b0;
    repeat (limit_polls) begin
      cycles(1000);
      read_register(STATUS, status);
      if (int'(status[12:8]) == STATE_CLOSED) begin
        closed = 1'b1;
        break;
      end
      if (int'(status[12:8]) == STATE_FAILED) begin
        failed_state = 1'b1;
        break;
      end
    end
  endtask

  task automatic wait_lock(int windows, output int waited);
    waited = 0;
    while (!lock && waited < windows * 16) begin
      cycles(LOCK_WINDOW / 16);
      waited++;
    end
  endtask

  function automatic real count_to_hz(int count, int window, int ratio);
    return count * 4.0 * ratio * 100e6 / window;
  endfunction

  function automatic real zclk_target_hz(logic [15:0] target_word, int bandwidth_mhz);
    real scale = bandwidth_mhz == 3 ? ZCLK_SCALE_3MHZ : bandwidth_mhz == 9 ? ZCLK_SCALE_9MHZ : 1024;
    return target_word * scale / 1024.0 / 163.84e-6;
  endfunction

  // what the logic should have picked, from the model at the calibrated codes
  task automatic check_calibration(int bandwidth_mhz, int ratio);
    logic [15:0] codes, kvco_word, low_count, high_count, zero_word, target_word;
    real target_hz = ratio * 200e6;
    real best = 1e30;
    real chosen, chord, measured, ideal_mv, best_mv_error, target_hz_wanted, best_zclk_error, chosen_zclk_error;
    int best_band = 0;
    int nearest_vbcode = 0;
    int table_range = bandwidth_mhz == 3 ? 1 : 0;

    read_register(CODES, codes);
    read_register(KVCO, kvco_word);
    read_register(KVCO_LOW_COUNT, low_count);
    read_register(KVCO_HIGH_COUNT, high_count);
    read_register(ZCLK_TARGET, target_word);
    check("codes_read_back", codes == {range, wcode, vbcode, band},
          $sformatf("CODES %h, outputs band %0d vbcode %0d wcode %0d range %0d", codes, band, vbcode, wcode, range));

    for (int code = 0; code < 64; code++) begin
      real distance = loop.vco.frequency(code, loop.preset_voltage[1]) - target_hz;
      if (distance < 0) distance = -distance;
      if (distance < best) begin
        best = distance;
        best_band = code;
      end
    end
    chosen = loop.vco.frequency(band, loop.preset_voltage[1]) - target_hz;
    if (chosen < 0) chosen = -chosen;
    check("band_nearest", chosen <= best + count_to_hz(1, 4096, ratio),
          $sformatf("band %0d is %.2f MHz from %.0f MHz at the middle preset, band %0d is %.2f MHz",
                    band, chosen / 1e6, target_hz / 1e6, best_band, best / 1e6));

    chord = (loop.vco.frequency(band, loop.preset_voltage[2]) - loop.vco.frequency(band, loop.preset_voltage[0])) / 0.2;
    measured = kvco_word / 16.0 * 1e6;
    check("kvco_measured", measured > 0.98 * (chord < 0 ? -chord : chord) && measured < 1.02 * (chord < 0 ? -chord : chord),
          $sformatf("logic %.1f MHz/V, model chord %.1f MHz/V (counts %0d, %0d)", measured / 1e6, chord / 1e6,
                    low_count, high_count));

    ideal_mv = 2 * PI * ratio * bandwidth_mhz * 1e6 / count_to_hz(high_count > low_count ? high_count - low_count
                                                                     : low_count - high_count, 51200, ratio) * 0.2 * 1e3;
    best_mv_error = 1e30;
    for (int code = 0; code < 64; code++) begin
      real error = GAIN_MV[table_range][code] - ideal_mv;
      if (error < 0) error = -error;
      if (error < best_mv_error) begin
        best_mv_error = error;
        nearest_vbcode = code;
      end
    end
    check("vbcode_nearest", vbcode == nearest_vbcode,
          $sformatf("vbcode %0d, nearest gain entry to %.0f mV is code %0d", vbcode, ideal_mv, nearest_vbcode));
    check("range_bit", range == (bandwidth_mhz == 3), $sformatf("range %0d at %0d MHz", range, bandwidth_mhz));
    check("divide_ratio", nsel == (ratio == 32), $sformatf("nsel %0d for N = %0d", nsel, ratio));

    target_hz_wanted = zclk_target_hz(target_word, bandwidth_mhz);
    best_zclk_error = 1e30;
    for (int width = 0; width < 8; width++) begin
      real error = loop.replica_frequency(vbcode, width, range) - target_hz_wanted;
      if (error < 0) error = -error;
      if (error < best_zclk_error) best_zclk_error = error;
    end
    chosen_zclk_error = loop.replica_frequency(vbcode, wcode, range) - target_hz_wanted;
    if (chosen_zclk_error < 0) chosen_zclk_error = -chosen_zclk_error;
    read_register(ZCLK_COUNT, zero_word);
    check("wcode_nearest", chosen_zclk_error <= best_zclk_error * 1.01 + 2 / 163.84e-6,
          $sformatf("wcode %0d gives zclk %.3f MHz against %.3f MHz (count %0d)", wcode,
                    loop.replica_frequency(vbcode, wcode, range) / 1e6, target_hz_wanted / 1e6, zero_word));
  endtask

  // loop behaviour over a number of lock windows, measured on the model
  task automatic settled_loop(int windows, output real error_ppm, output real worst_ps);
    longint edges_before = loop.divider.edges;
    real span_s;
    longint start_step = loop.step_count;
    loop.worst_error_s = 0.0;
    cycles(windows * LOCK_WINDOW);
    span_s = (loop.step_count - start_step) * loop.step_s;
    error_ppm = ((loop.divider.edges - edges_before) / span_s - 200e6) / 200e6 * 1e6;
    worst_ps = loop.worst_error_s * 1e12;
  endtask

  task automatic start_part(int bandwidth_mhz, int ratio, bit recalibrate);
    write_register(CONTROL, control_word(bandwidth_mhz, ratio, recalibrate, 1'b1, 1'b1));
  endtask

  // cold start to lock
  task automatic run_cold_start(int bandwidth_mhz, int ratio);
    bit closed, failed_state;
    int waited;
    real error_ppm, worst_ps;
    logic [15:0] status, ready;

    read_register(READY_WAIT, ready);
    start_part(bandwidth_mhz, ratio, 1'b0);
    wait_calibration(400, closed, failed_state);
    check("calibrated", closed, $sformatf("closed loop reached %0d, failed %0d", closed, failed_state));
    check("power_order", bias_on >= 0 && ldo_on - bias_on >= ready && vco_on - ldo_on >= ready && gmc_on - vco_on >= ready,
          $sformatf("bias %0d, ldo %0d, vco %0d, gmcosc %0d cycles, ready wait %0d", bias_on, ldo_on, vco_on, gmc_on, ready));
    check("counters_after_tank", vco_on >= 0 && counters_on - vco_on >= ready,
          $sformatf("vco_en at %0d, rstb at %0d cycles, ready wait %0d", vco_on, counters_on, ready));
    if (!closed) return;
    check_calibration(bandwidth_mhz, ratio);

    wait_lock(8, waited);
    check("lock", lock, $sformatf("lock after %.2f windows from closing the loop", waited / 16.0));
    range_violations = 0;
    ranges_armed = 1'b1;
    settled_loop(2, error_ppm, worst_ps);
    ranges_armed = 1'b0;
    check("lock_held", lock && lock_rises == 1, $sformatf("lock %0d, rises %0d", lock, lock_rises));
    check("frequency", error_ppm < 0.5 && error_ppm > -0.5, $sformatf("%.3f ppm over two windows", error_ppm));
    check("phase_settled", worst_ps < 20, $sformatf("worst phase error %.2f ps over two windows", worst_ps));
    check("model_ranges", range_violations == 0, $sformatf("%0d range violations in lock", range_violations));
    read_register(STATUS, status);
    check("status_clean", status[3:0] == 4'b0001 && status[5:4] == 2'd0 && status[7:6] == 2'b10,
          $sformatf("STATUS %h", status));
    $display("info %s: band %0d vbcode %0d wcode %0d range %0d vtune %.3f V", case_name, band, vbcode, wcode, range,
             loop.vtune);
  endtask

  // calibration that must fail, with the part left safe
  task automatic run_failing(int bandwidth_mhz, int ratio, int expected_code, string expected_name);
    bit closed, failed_state;
    logic [15:0] status;
    start_part(bandwidth_mhz, ratio, 1'b0);
    wait_calibration(400, closed, failed_state);
    read_register(STATUS, status);
    check("calibration_fails", failed_state && !closed, $sformatf("failed %0d, closed %0d", failed_state, closed));
    check("failure_code", status[5:4] == 2'(expected_code) && status[6],
          $sformatf("code %0d, expected %0d (%s)", status[5:4], expected_code, expected_name));
    cycles(20000);
    check("safe_state", !pump_en && preset_en && preset_sel == 2'd1 && band == 6'd32 && !lock,
          $sformatf("pump_en %0d preset_en %0d preset_sel %0d band %0d lock %0d", pump_en, preset_en, preset_sel, band, lock));
    check("vtune_preset", loop.vtune > 0.649 && loop.vtune < 0.651, $sformatf("vtune %.3f V", loop.vtune));
    check("never_closed", lock_cycles == 0, $sformatf("%0d locked cycles", lock_cycles));
  endtask

  task automatic run_slip_cold(real short_hz);
    bit closed, failed_state;
    logic [15:0] status;
    start_part(6, 32, 1'b0);
    wait_calibration(400, closed, failed_state);
    check("calibrated", closed, "closed loop reached");
    loop.forced_hz = 32 * 200e6 - short_hz;
    cycles(10 * LOCK_WINDOW);
    read_register(STATUS, status);
    check("no_lock", lock_cycles == 0, $sformatf("%0d locked cycles over ten windows", lock_cycles));
    check("loss_of_lock", status[1], $sformatf("STATUS %h", status));
    check("window_flag", status[3], $sformatf("vtune high flag, vtune %.3f V", loop.vtune));
    check("no_recalibration", int'(status[12:8]) == STATE_CLOSED, $sformatf("state %0d", status[12:8]));
  endtask

  task automatic run_slip_locked();
    bit closed, failed_state;
    int waited;
    logic [15:0] status;
    longint locked_before;
    start_part(6, 32, 1'b0);
    wait_calibration(400, closed, failed_state);
    check("calibrated", closed, "closed loop reached");
    wait_lock(8, waited);
    check("lock", lock, "lock before the slip");

    // slow slip: under one count a window, so only the cumulative error shows it
    loop.forced_hz = 32 * 200e6 - 500e3;
    waited = 0;
    read_register(STATUS, status);
    while (!status[1] && waited < 14 * 4) begin
      cycles(LOCK_WINDOW / 4);
      read_register(STATUS, status);
      waited++;
    end
    check("slow_slip_caught", status[1], $sformatf("loss of lock after %.2f windows at 500 kHz short", waited / 4.0));
    check("slow_slip_unlocked", !lock, $sformatf("lock %0d", lock));
    write_register(STATUS, 16'h0002);
    read_register(STATUS, status);
    check("loss_of_lock_cleared", !status[1], $sformatf("STATUS %h after writing one to bit 1", status));

    // fast slip
    loop.forced_hz = 32 * 200e6 - 10e6;
    cycles(2 * LOCK_WINDOW + 100);
    read_register(STATUS, status);
    locked_before = lock_cycles;
    cycles(6 * LOCK_WINDOW);
    check("fast_slip_unlocked", !lock && lock_cycles == locked_before, $sformatf("lock %0d", lock));
    read_register(STATUS, status);
    check("fast_slip_caught", status[1], $sformatf("STATUS %h at 10 MHz short", status));
  endtask

  // wcode within the quarter-code hysteresis of the ideal code at the present parameters
  task automatic check_wcode_tracked(int bandwidth_mhz);
    logic [15:0] target_word;
    real target_hz, ideal;
    read_register(ZCLK_TARGET, target_word);
    target_hz = zclk_target_hz(target_word, bandwidth_mhz);
    ideal = 3 * target_hz / loop.replica_frequency(vbcode, 0, range) - 3;
    check("wcode_tracked", near_ideal(wcode, ideal), $sformatf("wcode %0d, ideal %.2f", wcode, ideal));
  endtask

  function automatic bit near_ideal(logic [2:0] code, real ideal);
    return (ideal - code < 0.76 && code - ideal < 0.76) || (ideal > 7 && code == 3'd7) || (ideal < 0 && code == 3'd0);
  endfunction

  // tracking stops when lock falls, so the code must fit the replica of the last locked window and be kept
  task automatic check_wcode_held(int bandwidth_mhz);
    logic [15:0] target_word;
    real target_hz, ideal;
    read_register(ZCLK_TARGET, target_word);
    target_hz = zclk_target_hz(target_word, bandwidth_mhz);
    ideal = replica_at_unlock > 0 ? 3 * target_hz / replica_at_unlock - 3 : -100;
    check("wcode_tracked", unlocks > 0 && replica_at_unlock > 0 && near_ideal(wcode_at_unlock, ideal)
          && wcode == wcode_at_unlock,
          $sformatf("wcode %0d at loss of lock against an ideal of %.2f over the last locked window, %0d at the end",
                    wcode_at_unlock, ideal, wcode));
  endtask

  // parts ramped between temperature limits while locked
  task automatic run_temperature(bit heating, int ratio, bit recalibrate);
    bit closed, failed_state;
    int waited;
    logic [15:0] status, events;
    real error_ppm, worst_ps;
    int steps_up, steps_down;
    start_part(6, ratio, recalibrate);
    wait_calibration(400, closed, failed_state);
    check("calibrated", closed, "closed loop reached at the first limit");
    wait_lock(8, waited);
    check("lock", lock, "lock at the first limit");
    $display("info %s: band %0d vbcode %0d wcode %0d vtune %.3f V before the ramp", case_name, band, vbcode, wcode,
             loop.vtune);

    for (int point = 1; point <= 200; point++) begin
      loop.set_blend(point / 200.0);
      cycles(1000);
    end
    steps_up = wcode_ups;
    steps_down = wcode_downs;
    read_register(EVENTS, events);
    $display("info %s: after the ramp wcode %0d, %0d up and %0d down, %0d recalibrations, vtune %.3f V", case_name,
             wcode, steps_up, steps_down, events[7:0], loop.vtune);
    wait_calibration(400, closed, failed_state);
    wait_lock(10, waited);

    // the tracker steps once a window on the count of the window before, so it lags the ramp by up to two
    cycles(2 * LOCK_WINDOW);
    check("wcode_tracking", heating ? steps_up > 0 && steps_down == 0 : steps_down > 0 && steps_up == 0,
          $sformatf("%0d steps up, %0d down while locked", steps_up, steps_down));
    if (lock || recalibrate) check_wcode_tracked(6);
    else check_wcode_held(6);
    // four windows, so a slip of more than 3 counts (about 92 ppm) reaches the detector
    range_violations = 0;
    ranges_armed = recalibrate;
    settled_loop(recalibrate ? 1 : 4, error_ppm, worst_ps);
    ranges_armed = 1'b0;
    read_register(STATUS, status);
    read_register(EVENTS, events);
    if (recalibrate) begin
      check("held_or_recalibrated", (!status[1] && events[7:0] == 0 && lock_rises == 1)
            || (status[3:2] != 0 && events[7:0] != 0 && lock_rises == events[7:0] + 1),
            $sformatf("loss of lock %0d, window flags %b, recalibrations %0d, lock rises %0d", status[1], status[3:2],
                      events[7:0], lock_rises));
      check("lock_at_end", lock && status[5:4] == 2'd0 && int'(status[12:8]) == STATE_CLOSED,
            $sformatf("lock %0d, STATUS %h", lock, status));
      check("frequency", error_ppm < 0.5 && error_ppm > -0.5, $sformatf("%.3f ppm at the second limit", error_ppm));
      check("vtune_in_window", !win_lo && !win_hi, $sformatf("vtune %.3f V", loop.vtune));
      check("model_ranges", range_violations == 0, $sformatf("%0d range violations in lock", range_violations));
    end else begin
      // without recalibration the loop may run out of tuning range; the flag and the detector must say so
      check("window_flag", status[3:2] != 0 || (!win_lo && !win_hi),
            $sformatf("window flags %b, vtune %.3f V", status[3:2], loop.vtune));
      check("no_recalibration", events[7:0] == 0 && int'(status[12:8]) == STATE_CLOSED,
            $sformatf("recalibrations %0d, state %0d", events[7:0], status[12:8]));
      check("lock_agrees_with_loop", (error_ppm < 0.5 && error_ppm > -0.5 && lock && lock_rises == 1)
            || ((error_ppm > 150 || error_ppm < -150) && !lock && status[1]),
            $sformatf("%.3f ppm, lock %0d, loss of lock %0d, lock rises %0d", error_ppm, lock, status[1], lock_rises));
    end
    $display("info %s: band %0d vbcode %0d wcode %0d vtune %.3f V at the end", case_name, band, vbcode, wcode, loop.vtune);
  endtask

  task automatic run_registers();
    logic [15:0] value;
    logic [15:0] patterns [4] = '{16'hFFFF, 16'h0000, 16'hA5A5, 16'h5A5A};

    read_register(CONTROL, value);
    check("control_reset", value == 16'h002A, $sformatf("CONTROL %h", value));
    read_register(STATUS, value);
    check("status_reset", value == 16'h0000, $sformatf("STATUS %h", value));
    read_register(CODES, value);
    check("codes_reset", value == {1'b0, 3'd4, 6'd32, 6'd32}, $sformatf("CODES %h", value));
    read_register(VREF_TRIM, value);
    check("vref_trim_reset", value == 16'd4 && vref_trim == 3'd4, $sformatf("VREF_TRIM %h", value));
    read_register(ZCLK_TARGET, value);
    check("zclk_target_reset", value == ZCLK_TARGET_RESET, $sformatf("ZCLK_TARGET %0d", value));
    read_register(READY_WAIT, value);
    check("ready_wait_reset", value == 16'd1000, $sformatf("READY_WAIT %0d", value));
    for (int address = 3; address <= 8; address++) begin
      read_register(4'(address), value);
      check($sformatf("count_reset_%0d", address), value == 16'd0, $sformatf("address %0d reads %h", address, value));
    end
    check("outputs_reset", !bias_en && !ldo_en && !vco_en && !gmc_en && !pump_en && preset_en && preset_sel == 2'd1
          && !rstb && !lock && nsel, "enables low, preset on, counters held");

    foreach (patterns[index]) begin
      write_register(CONTROL, patterns[index] & 16'hFFFE);
      read_register(CONTROL, value);
      check($sformatf("control_%h", patterns[index]), value == (patterns[index] & 16'h003E), $sformatf("reads %h", value));
      check($sformatf("nsel_%h", patterns[index]), nsel == patterns[index][3], $sformatf("nsel %0d", nsel));
      write_register(VREF_TRIM, patterns[index]);
      read_register(VREF_TRIM, value);
      check($sformatf("vref_trim_%h", patterns[index]), value == (patterns[index] & 16'h0007) && vref_trim == patterns[index][2:0],
            $sformatf("reads %h, output %0d", value, vref_trim));
      write_register(ZCLK_TARGET, patterns[index]);
      read_register(ZCLK_TARGET, value);
      check($sformatf("zclk_target_%h", patterns[index]), value == patterns[index], $sformatf("reads %h", value));
      write_register(READY_WAIT, patterns[index]);
      read_register(READY_WAIT, value);
      check($sformatf("ready_wait_%h", patterns[index]), value == patterns[index], $sformatf("reads %h", value));
    end

    // read-only and reserved addresses keep their values
    for (int address = 2; address <= 15; address++) begin
      if (address == 9 || address == 10 || address == 11) continue;
      write_register(4'(address), 16'hFFFF);
      read_register(4'(address), value);
      check($sformatf("read_only_%0d", address), address == 2 ? value == {1'b0, 3'd4, 6'd32, 6'd32} : value == 16'd0,
            $sformatf("address %0d reads %h after writing ones", address, value));
    end
    check("no_start_from_writes", !bias_en, "no register write but CONTROL bit 0 starts the part");
  endtask

  task automatic run_reset_midway();
    bit closed, failed_state;
    int waited;
    logic [15:0] status, value;
    start_part(9, 31, 1'b0);
    status = '0;
    for (int poll = 0; poll < 400 && int'(status[12:8]) != KVCO_LOW_COUNT_STATE; poll++) begin
      cycles(500);
      read_register(STATUS, status);
    end
    check("reached_kvco_count", int'(status[12:8]) == KVCO_LOW_COUNT_STATE, $sformatf("state %0d", status[12:8]));
    cycles(7000);
    @(negedge clk100);
    #1000 rst_n = 1'b0;
    #1000;
    check("reset_outputs_async", !bias_en && !ldo_en && !vco_en && !gmc_en && !pump_en && preset_en && preset_sel == 2'd1
          && band == 6'd32 && vbcode == 6'd32 && wcode == 3'd4 && !range && !rstb && !lock && nsel && vref_trim == 3'd4,
          "every output at its reset value 1 ns into reset");
    cycles(5);
    rst_n = 1'b1;
    cycles(5);
    read_register(CONTROL, value);
    check("reset_registers", value == 16'h002A, $sformatf("CONTROL %h after reset", value));
    read_register(STATUS, status);
    check("reset_state", status == 16'h0000, $sformatf("STATUS %h after reset", status));
    bias_on = -1;
    ldo_on = -1;
    vco_on = -1;
    gmc_on = -1;
    counters_on = -1;
    lock_rises = 0;
    run_cold_start(9, 31);
  endtask

  // one calibration for the model script
  task automatic run_harness();
    bit closed, failed_state;
    int waited;
    int bandwidth_mhz = 6;
    int ratio = 32;
    int target;
    logic [15:0] status, kvco_word;
    void'($value$plusargs("bandwidth=%d", bandwidth_mhz));
    void'($value$plusargs("n=%d", ratio));
    if ($value$plusargs("zclk_target=%d", target)) write_register(ZCLK_TARGET, 16'(target));
    if (!(bandwidth_mhz inside {3, 6, 9}) || !(ratio inside {31, 32}))
      $fatal(1, "bandwidth %0d MHz and N = %0d: give +bandwidth=3|6|9 and +n=31|32", bandwidth_mhz, ratio);
    start_part(bandwidth_mhz, ratio, 1'b0);
    wait_calibration(400, closed, failed_state);
    if (closed) wait_lock(8, waited);
    read_register(STATUS, status);
    read_register(KVCO, kvco_word);
    $display("band = %0d", band);
    $display("vbcode = %0d", vbcode);
    $display("wcode = %0d", wcode);
    $display("range = %0d", range);
    $display("kvco_mhz_per_v = %.4f", kvco_word / 16.0);
    $display("status = %0d", closed || failed_state ? int'(status[5:4]) : -1);
    $display("lock = %0d", lock);
  endtask

  initial begin
    rst_n = 1'b0;
    reg_addr = '0;
    reg_write = 1'b0;
    reg_wdata = '0;
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "no case: give +case=NAME");
    #20000 rst_n = 1'b1;
    cycles(4);

    if (case_name == "calibrate") begin
      run_harness();
    end else begin
      case (case_name)
        "cold_n32_3mhz": run_cold_start(3, 32);
        "cold_n32_6mhz": run_cold_start(6, 32);
        "cold_n32_9mhz": run_cold_start(9, 32);
        "cold_n31_3mhz": run_cold_start(3, 31);
        "cold_n31_6mhz": run_cold_start(6, 31);
        "cold_n31_9mhz": run_cold_start(9, 31);
        "kvco_low": run_failing(6, 32, 2, "Kvco too low");
        "kvco_high": run_failing(6, 32, 3, "Kvco too high");
        "bank_slow": run_failing(6, 32, 1, "no band brackets the target");
        "bank_fast": run_failing(6, 31, 1, "no band brackets the target");
        "slip_cold": run_slip_cold(10e6);
        "slip_locked": run_slip_locked();
        "heating": run_temperature(1'b1, 32, 1'b1);
        "cooling": run_temperature(1'b0, 32, 1'b1);
        "heating_no_recalibration": run_temperature(1'b1, 31, 1'b0);
        "registers": run_registers();
        "reset_midway": run_reset_midway();
        default: $fatal(1, "unknown case %s", case_name);
      endcase
      foreach (failed[index]) $display("failed check: %s", failed[index]);
      $display("logic.checks = %0d", checks);
      $display("logic.failures = %0d", failures);
    end
    $finish;
  end

endmodule
