module pll_ctrl (
  input  logic        clk100,
  input  logic        rst_n,
  input  logic        fbq,
  input  logic        zclk,
  input  logic        win_lo,
  input  logic        win_hi,
  input  logic [3:0]  reg_addr,
  input  logic        reg_write,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  output logic        bias_en,
  output logic        ldo_en,
  output logic        vco_en,
  output logic        gmc_en,
  output logic        pump_en,
  output logic        preset_en,
  output logic [1:0]  preset_sel,
  output logic [5:0]  band,
  output logic [5:0]  vbcode,
  output logic [2:0]  wcode,
  output logic        range,
  output logic        nsel,
  output logic        rstb,
  output logic [2:0]  vref_trim,
  output logic        lock
);

  `include "gain_table.svh"
  `include "zclk_target.svh"

  // register addresses
  localparam logic [3:0] ADDR_CONTROL = 4'h0;
  localparam logic [3:0] ADDR_STATUS = 4'h1;
  localparam logic [3:0] ADDR_CODES = 4'h2;
  localparam logic [3:0] ADDR_BAND_COUNT = 4'h3;
  localparam logic [3:0] ADDR_KVCO_LOW_COUNT = 4'h4;
  localparam logic [3:0] ADDR_KVCO_HIGH_COUNT = 4'h5;
  localparam logic [3:0] ADDR_KVCO = 4'h6;
  localparam logic [3:0] ADDR_ZCLK_COUNT = 4'h7;
  localparam logic [3:0] ADDR_LOCK_ERROR = 4'h8;
  localparam logic [3:0] ADDR_VREF_TRIM = 4'h9;
  localparam logic [3:0] ADDR_ZCLK_TARGET = 4'hA;
  localparam logic [3:0] ADDR_READY_WAIT = 4'hB;
  localparam logic [3:0] ADDR_EVENTS = 4'hC;

  // calibration windows in clk100 cycles
  localparam int BAND_WINDOW = 4096;
  localparam int KVCO_WINDOW = 51200;
  localparam int ZERO_WINDOW = 16384;
  localparam int BAND_SETTLE = 32;
  localparam int PRESET_SETTLE = 1024;
  localparam int COUNTER_RESET_CYCLES = 8;
  localparam int PUMP_WAIT_CYCLES = 4;

  // fbq runs at a quarter of the reference when the oscillator is on frequency, whatever N
  localparam logic [15:0] BAND_TARGET = 16'(BAND_WINDOW / 2);

  // Kvco = delta * N * 39062.5 Hz/V for 51200 cycles at 100 MHz and presets 0.2 V apart
  localparam logic [21:0] KVCO_MIN_PRODUCT = 22'd3840;
  localparam logic [21:0] KVCO_MAX_PRODUCT = 22'd6656;

  // 2 pi f_target / 39062.5 in mV counts, compared with GAIN_MV * delta
  localparam logic [31:0] GAIN_TARGET_3MHZ = 32'd482549;
  localparam logic [31:0] GAIN_TARGET_6MHZ = 32'd965097;
  localparam logic [31:0] GAIN_TARGET_9MHZ = 32'd1447646;

  localparam logic [1:0] PRESET_LOW = 2'd0;
  localparam logic [1:0] PRESET_MIDDLE = 2'd1;
  localparam logic [1:0] PRESET_HIGH = 2'd2;
  localparam logic [5:0] BAND_MIDDLE = 6'd32;
  localparam logic [2:0] WCODE_MIDDLE = 3'd4;

  localparam logic [1:0] FAIL_NONE = 2'd0;
  localparam logic [1:0] FAIL_NO_BAND = 2'd1;
  localparam logic [1:0] FAIL_KVCO_LOW = 2'd2;
  localparam logic [1:0] FAIL_KVCO_HIGH = 2'd3;

  typedef enum logic [4:0] {
    IDLE,
    BIAS_WAIT,
    LDO_WAIT,
    VCO_WAIT,
    GMC_WAIT,
    BAND_WAIT,
    BAND_COUNT,
    BAND_DECIDE,
    EDGE_WAIT,
    EDGE_COUNT,
    KVCO_LOW_WAIT,
    KVCO_LOW_COUNT,
    KVCO_HIGH_WAIT,
    KVCO_HIGH_COUNT,
    KVCO_CHECK,
    VBCODE_SEARCH,
    ZERO_WAIT,
    ZERO_COUNT,
    ZERO_PICK,
    RELEASE_WAIT,
    COUNTER_RESET,
    PUMP_WAIT,
    CLOSED,
    FAILED
  } state_t;

  logic rst_sync_n;

  reset_sync reset (
    .clk(clk100),
    .rst_n(rst_n),
    .rst_sync_n(rst_sync_n)
  );

  // counters of the feedback and replica clocks
  logic [15:0] fb_count;
  logic [15:0] zclk_count;

  edge_counter #(.WIDTH(16)) fb_counter (
    .clk(clk100),
    .rst_n(rst_sync_n),
    .source_clk(fbq),
    .count(fb_count)
  );

  edge_counter #(.WIDTH(16)) zclk_counter (
    .clk(clk100),
    .rst_n(rst_sync_n),
    .source_clk(zclk),
    .count(zclk_count)
  );

  logic win_lo_sync;
  logic win_hi_sync;

  sync_bits #(.WIDTH(2)) window_sync (
    .clk(clk100),
    .rst_n(rst_sync_n),
    .in({win_lo, win_hi}),
    .out({win_lo_sync, win_hi_sync})
  );

  // register fields
  logic [1:0]  bandwidth;
  logic        recal_enable;
  logic        track_enable;
  logic [15:0] zclk_target;
  logic [15:0] ready_wait;
  logic        start;

  // status
  state_t             state;
  logic [1:0]         fail_code;
  logic               calibrated;
  logic               lost_lock;
  logic               vtune_low_flag;
  logic               vtune_high_flag;
  logic [15:0]        band_count;
  logic [15:0]        kvco_low_count;
  logic [15:0]        kvco_high_count;
  logic [15:0]        kvco;
  logic [15:0]        zero_count;
  logic [7:0]         recalibrations;
  logic [7:0]         wcode_steps;
  logic signed [15:0] lock_error;

  // calibration working state
  logic [15:0] timer;
  logic [15:0] snapshot;
  logic [15:0] window_count;
  logic [5:0]  trial;
  logic [15:0] kept_count;
  logic [15:0] rejected_count;
  logic        kept_valid;
  logic        rejected_valid;
  logic [6:0]  search_index;
  logic [5:0]  best_vbcode;
  logic [31:0] best_gain_error;
  logic [3:0]  zero_factor;
  logic [2:0]  best_wcode;
  logic [21:0] best_zero_error;
  logic [15:0] zclk_snapshot;

  assign window_count = fb_count - snapshot;

  // bandwidth code 3 is reserved and runs as the 6 MHz code
  logic        narrow;
  logic [31:0] gain_target;
  logic [17:0] scaled_target;

  assign narrow = bandwidth == 2'd0;

  // the 3 and 9 MHz zclk targets are fixed fractions of the register, in 1/1024
  logic [11:0] target_scale;

  always_comb begin
    case (bandwidth)
      2'd0: begin
        gain_target = GAIN_TARGET_3MHZ;
        target_scale = 12'(ZCLK_SCALE_3MHZ);
      end
      2'd2: begin
        gain_target = GAIN_TARGET_9MHZ;
        target_scale = 12'(ZCLK_SCALE_9MHZ);
      end
      default: begin
        gain_target = GAIN_TARGET_6MHZ;
        target_scale = 12'd1024;
      end
    endcase
  end

  // band search
  logic        band_fast;
  logic [16:0] bracket_sum;

  assign band_fast = window_count > BAND_TARGET;
  assign bracket_sum = {1'b0, kept_count} + {1'b0, rejected_count};

  // bandwidth trim, with N either 31 or 32
  logic [15:0] kvco_span;
  logic [21:0] kvco_product;
  logic [24:0] kvco_scaled;

  assign kvco_span = kvco_high_count >= kvco_low_count ? kvco_high_count - kvco_low_count
                                                       : kvco_low_count - kvco_high_count;
  assign kvco_product = (22'(kvco_span) << 5) - (nsel ? 22'd0 : 22'(kvco_span));
  assign kvco_scaled = (25'(kvco_product) << 2) + 25'(kvco_product);

  // gain entry times the Kvco count, shifted and added one bit of the count a cycle
  logic [31:0] gain_entry;
  logic [47:0] product;
  logic [32:0] product_sum;
  logic [4:0]  product_steps;
  logic [5:0]  product_code;
  logic        product_valid;
  logic [31:0] gain_error;

  assign gain_entry = GAIN_MV[range][product_code];
  assign product_sum = {1'b0, product[47:16]} + (product[0] ? {1'b0, gain_entry} : 33'd0);
  assign gain_error = product[31:0] >= gain_target ? product[31:0] - gain_target : gain_target - product[31:0];

  // zero trim, with the count taken at wcode 4 and multiplied up one count a cycle
  logic [21:0] zero_predicted;
  logic [21:0] zero_wanted;
  logic [21:0] zero_error;

  assign zero_wanted = (22'(scaled_target) << 3) - 22'(scaled_target);
  assign zero_error = zero_predicted >= zero_wanted ? zero_predicted - zero_wanted : zero_wanted - zero_predicted;

  // wcode tracking with a quarter code of hysteresis either side of the midpoints
  logic        window_end;
  logic        settled;
  logic        detector_lock;
  logic        slip;
  logic [15:0] track_count;
  logic        track_up;
  logic        track_down;

  // tracking limits
  typedef enum logic [1:0] {
    LIMITS_IDLE,
    LIMITS_SCALE,
    LIMITS_TARGET,
    LIMITS_DIVIDE
  } limits_phase_t;

  limits_phase_t limits_phase;
  logic          limits_pending;
  logic          limits_restart;
  logic          limits_ready;
  logic [2:0]    limits_wcode;
  logic [4:0]    limits_step;
  logic [29:0]   limits_work;
  logic [29:0]   limits_next;
  logic [17:0]   limits_multiplicand;
  logic [18:0]   limits_sum;
  logic [5:0]    up_divisor;
  logic [5:0]    down_divisor;
  logic [6:0]    up_partial;
  logic [6:0]    down_partial;
  logic          up_fits;
  logic          down_fits;
  logic [5:0]    up_remainder;
  logic [5:0]    down_remainder;
  logic [20:0]   up_quotient;
  logic [20:0]   down_quotient;

  // target write or new wcode
  assign limits_restart = limits_pending || wcode != limits_wcode;
  assign limits_ready = limits_phase == LIMITS_IDLE && !limits_restart;

  // scaled target = zclk_target * scale / 1024, then target * (3 + wcode), both shifted and added over 12 cycles
  assign limits_multiplicand = limits_phase == LIMITS_SCALE ? 18'(zclk_target) : scaled_target;
  assign limits_sum = {1'b0, limits_work[29:12]} + (limits_work[0] ? {1'b0, limits_multiplicand} : 19'd0);
  assign limits_next = {limits_sum, limits_work[11:1]};

  // 4 target (3 + wcode) divided by 15 + 4 wcode and by 9 + 4 wcode, one quotient bit a cycle
  assign up_divisor = 6'd15 + {1'b0, limits_wcode, 2'b00};
  assign down_divisor = 6'd9 + {1'b0, limits_wcode, 2'b00};
  assign up_partial = {up_remainder, limits_work[23]};
  assign down_partial = {down_remainder, limits_work[23]};
  assign up_fits = up_partial >= {1'b0, up_divisor};
  assign down_fits = down_partial >= {1'b0, down_divisor};

  // the quotients stay below 2^21, because the dividend is below 2^24 and the divisors are at least 9
  assign up_quotient = limits_work[20:0];

  // The window is judged on count * (15 + 4 wcode) < 4 target (3 + wcode) for a step up and on
  // count * (9 + 4 wcode) > 4 target (3 + wcode) for a step down. The limits are divided out into counts whenever
  // the target or wcode changes, so the window end only compares the count with them.
  always_ff @(posedge clk100 or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      limits_phase <= LIMITS_IDLE;
      limits_pending <= 1'b1;
      limits_wcode <= WCODE_MIDDLE;
      limits_step <= '0;
      limits_work <= '0;
      scaled_target <= 18'(ZCLK_TARGET_RESET);
      up_remainder <= '0;
      down_remainder <= '0;
      down_quotient <= '0;
    end else begin
      limits_pending <= reg_write && (reg_addr == ADDR_CONTROL || reg_addr == ADDR_ZCLK_TARGET);

      if (limits_restart) begin
        limits_phase <= LIMITS_SCALE;
        limits_wcode <= wcode;
        limits_step <= 5'd11;
        limits_work <= {18'd0, target_scale};
      end else begin
        case (limits_phase)
          LIMITS_SCALE: begin
            limits_step <= limits_step - 1'b1;
            limits_work <= limits_next;
            if (limits_step == 0) begin
              limits_phase <= LIMITS_TARGET;
              limits_step <= 5'd11;
              limits_work <= {18'd0, 12'(4'd3 + 4'(limits_wcode))};
              scaled_target <= limits_next[27:10];
            end
          end
          LIMITS_TARGET: begin
            limits_step <= limits_step - 1'b1;
            limits_work <= limits_next;
            if (limits_step == 0) begin
              limits_phase <= LIMITS_DIVIDE;
              limits_step <= 5'd23;
              limits_work <= {6'd0, limits_next[21:0], 2'b00};
              up_remainder <= '0;
              down_remainder <= '0;
              down_quotient <= '0;
            end
          end
          LIMITS_DIVIDE: begin
            limits_step <= limits_step - 1'b1;
            limits_work <= {6'd0, limits_work[22:0], up_fits};
            up_remainder <= up_fits ? 6'(up_partial - {1'b0, up_divisor}) : up_partial[5:0];
            down_remainder <= down_fits ? 6'(down_partial - {1'b0, down_divisor}) : down_partial[5:0];
            down_quotient <= {down_quotient[19:0], down_fits};
            if (limits_step == 0) limits_phase <= LIMITS_IDLE;
          end
          default: ;
        endcase
      end
    end
  end

  // up while the count is below the up limit rounded up, down while it is above the down limit rounded down
  assign track_count = zclk_count - zclk_snapshot;
  assign track_up = ({5'd0, track_count} < up_quotient || ({5'd0, track_count} == up_quotient && up_remainder != 0))
                    && wcode != 3'd7;
  assign track_down = {5'd0, track_count} > down_quotient && wcode != 3'd0;

  lock_detect detector (
    .clk(clk100),
    .rst_n(rst_sync_n),
    .enable(state == CLOSED),
    .count(fb_count),
    .window_end(window_end),
    .settled(settled),
    .lock(detector_lock),
    .slip(slip),
    .error(lock_error)
  );

  assign lock = detector_lock;

  logic window_alarm;

  assign window_alarm = state == CLOSED && settled && (win_lo_sync || win_hi_sync);

  // register block
  logic status_write;

  assign start = reg_write && reg_addr == ADDR_CONTROL && reg_wdata[0];
  assign status_write = reg_write && reg_addr == ADDR_STATUS;

  always_ff @(posedge clk100 or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      bandwidth <= 2'd1;
      nsel <= 1'b1;
      recal_enable <= 1'b0;
      track_enable <= 1'b1;
      vref_trim <= 3'd4;
      zclk_target <= ZCLK_TARGET_RESET;
      ready_wait <= 16'd1000;
    end else if (reg_write) begin
      case (reg_addr)
        ADDR_CONTROL: begin
          bandwidth <= reg_wdata[2:1];
          nsel <= reg_wdata[3];
          recal_enable <= reg_wdata[4];
          track_enable <= reg_wdata[5];
        end
        ADDR_VREF_TRIM: vref_trim <= reg_wdata[2:0];
        ADDR_ZCLK_TARGET: zclk_target <= reg_wdata;
        ADDR_READY_WAIT: ready_wait <= reg_wdata;
        default: ;
      endcase
    end
  end

  always_ff @(posedge clk100 or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      reg_rdata <= '0;
    end else begin
      case (reg_addr)
        ADDR_CONTROL: reg_rdata <= {10'd0, track_enable, recal_enable, nsel, bandwidth, 1'b0};
        ADDR_STATUS: reg_rdata <= {3'd0, state, calibrated, state == FAILED, fail_code,
                                   vtune_high_flag, vtune_low_flag, lost_lock, lock};
        ADDR_CODES: reg_rdata <= {range, wcode, vbcode, band};
        ADDR_BAND_COUNT: reg_rdata <= band_count;
        ADDR_KVCO_LOW_COUNT: reg_rdata <= kvco_low_count;
        ADDR_KVCO_HIGH_COUNT: reg_rdata <= kvco_high_count;
        ADDR_KVCO: reg_rdata <= kvco;
        ADDR_ZCLK_COUNT: reg_rdata <= zero_count;
        ADDR_LOCK_ERROR: reg_rdata <= lock_error;
        ADDR_VREF_TRIM: reg_rdata <= {13'd0, vref_trim};
        ADDR_ZCLK_TARGET: reg_rdata <= zclk_target;
        ADDR_READY_WAIT: reg_rdata <= ready_wait;
        ADDR_EVENTS: reg_rdata <= {wcode_steps, recalibrations};
        default: reg_rdata <= '0;
      endcase
    end
  end

  // sticky flags, cleared by writing ones to STATUS or by a start
  always_ff @(posedge clk100 or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      lost_lock <= 1'b0;
      vtune_low_flag <= 1'b0;
      vtune_high_flag <= 1'b0;
    end else if (start) begin
      lost_lock <= 1'b0;
      vtune_low_flag <= 1'b0;
      vtune_high_flag <= 1'b0;
    end else begin
      lost_lock <= slip || (lost_lock && !(status_write && reg_wdata[1]));
      vtune_low_flag <= (window_alarm && win_lo_sync) || (vtune_low_flag && !(status_write && reg_wdata[2]));
      vtune_high_flag <= (window_alarm && win_hi_sync) || (vtune_high_flag && !(status_write && reg_wdata[3]));
    end
  end

  // sequencer and calibration
  always_ff @(posedge clk100 or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      state <= IDLE;
      fail_code <= FAIL_NONE;
      calibrated <= 1'b0;
      bias_en <= 1'b0;
      ldo_en <= 1'b0;
      vco_en <= 1'b0;
      gmc_en <= 1'b0;
      pump_en <= 1'b0;
      preset_en <= 1'b1;
      preset_sel <= PRESET_MIDDLE;
      band <= BAND_MIDDLE;
      vbcode <= 6'd32;
      wcode <= WCODE_MIDDLE;
      range <= 1'b0;
      rstb <= 1'b0;
      timer <= '0;
      snapshot <= '0;
      trial <= '0;
      kept_count <= '0;
      rejected_count <= '0;
      kept_valid <= 1'b0;
      rejected_valid <= 1'b0;
      band_count <= '0;
      kvco_low_count <= '0;
      kvco_high_count <= '0;
      kvco <= '0;
      search_index <= '0;
      best_vbcode <= '0;
      best_gain_error <= '0;
      product <= '0;
      product_steps <= '0;
      product_code <= '0;
      product_valid <= 1'b0;
      zero_count <= '0;
      zero_factor <= '0;
      zero_predicted <= '0;
      best_wcode <= '0;
      best_zero_error <= '0;
      zclk_snapshot <= '0;
      recalibrations <= '0;
      wcode_steps <= '0;
    end else if (start) begin
      state <= BIAS_WAIT;
      fail_code <= FAIL_NONE;
      calibrated <= 1'b0;
      bias_en <= 1'b1;
      pump_en <= 1'b0;
      preset_en <= 1'b1;
      preset_sel <= PRESET_MIDDLE;
      timer <= ready_wait;
    end else begin
      if (timer != 0) timer <= timer - 1'b1;

      case (state)
        IDLE: ;

        // power-up in turn, each after the ready wait
        BIAS_WAIT:
          if (timer == 0) begin
            state <= LDO_WAIT;
            ldo_en <= 1'b1;
            timer <= ready_wait;
          end
        LDO_WAIT:
          if (timer == 0) begin
            state <= VCO_WAIT;
            vco_en <= 1'b1;
            timer <= ready_wait;
          end

        // the counters leave reset only once the tank runs, because their flush needs the prescaler's clock
        VCO_WAIT:
          if (timer == 0) begin
            state <= GMC_WAIT;
            rstb <= 1'b1;
            gmc_en <= 1'b1;
            timer <= ready_wait;
          end
        GMC_WAIT:
          if (timer == 0) begin
            state <= BAND_WAIT;
            band <= BAND_MIDDLE;
            trial <= BAND_MIDDLE;
            kept_valid <= 1'b0;
            rejected_valid <= 1'b0;
            timer <= 16'(BAND_SETTLE - 1);
          end

        // binary search at the middle preset; a higher band code lowers the frequency
        BAND_WAIT:
          if (timer == 0) begin
            state <= BAND_COUNT;
            snapshot <= fb_count;
            timer <= 16'(BAND_WINDOW - 1);
          end
        BAND_COUNT:
          if (timer == 0) begin
            band_count <= window_count;
            if (band_fast) begin
              kept_count <= window_count;
              kept_valid <= 1'b1;
            end else begin
              rejected_count <= window_count;
              rejected_valid <= 1'b1;
            end
            if (trial[0]) begin
              state <= BAND_DECIDE;
              if (!band_fast) band <= band & ~trial;
            end else begin
              state <= BAND_WAIT;
              band <= (band_fast ? band : band & ~trial) | (trial >> 1);
              trial <= trial >> 1;
              timer <= 16'(BAND_SETTLE - 1);
            end
          end

        // the last band kept and the last one rejected bracket the target
        BAND_DECIDE:
          if (!kept_valid) begin
            state <= EDGE_WAIT;
            band <= '0;
            timer <= 16'(BAND_SETTLE - 1);
          end else if (!rejected_valid) begin
            state <= FAILED;
            fail_code <= FAIL_NO_BAND;
          end else begin
            state <= KVCO_LOW_WAIT;
            if (bracket_sum > 17'({BAND_TARGET, 1'b0})) band <= band + 1'b1;
            preset_sel <= PRESET_LOW;
            timer <= 16'(PRESET_SETTLE - 1);
          end

        // every trial was slow, so band 0 is counted on its own
        EDGE_WAIT:
          if (timer == 0) begin
            state <= EDGE_COUNT;
            snapshot <= fb_count;
            timer <= 16'(BAND_WINDOW - 1);
          end
        EDGE_COUNT:
          if (timer == 0) begin
            band_count <= window_count;
            if (!band_fast) begin
              state <= FAILED;
              fail_code <= FAIL_NO_BAND;
            end else begin
              state <= KVCO_LOW_WAIT;
              if ({1'b0, window_count} + {1'b0, rejected_count} > 17'({BAND_TARGET, 1'b0})) band <= 6'd1;
              preset_sel <= PRESET_LOW;
              timer <= 16'(PRESET_SETTLE - 1);
            end
          end

        // oscillator gain from counts at the low and high presets
        KVCO_LOW_WAIT:
          if (timer == 0) begin
            state <= KVCO_LOW_COUNT;
            snapshot <= fb_count;
            timer <= 16'(KVCO_WINDOW - 1);
          end
        KVCO_LOW_COUNT:
          if (timer == 0) begin
            state <= KVCO_HIGH_WAIT;
            kvco_low_count <= window_count;
            preset_sel <= PRESET_HIGH;
            timer <= 16'(PRESET_SETTLE - 1);
          end
        KVCO_HIGH_WAIT:
          if (timer == 0) begin
            state <= KVCO_HIGH_COUNT;
            snapshot <= fb_count;
            timer <= 16'(KVCO_WINDOW - 1);
          end
        KVCO_HIGH_COUNT:
          if (timer == 0) begin
            state <= KVCO_CHECK;
            kvco_high_count <= window_count;
          end
        KVCO_CHECK: begin
          kvco <= 16'(kvco_scaled >> 3);
          range <= narrow;
          search_index <= '0;
          best_gain_error <= '1;
          product_valid <= 1'b0;
          if (kvco_product < KVCO_MIN_PRODUCT) begin
            state <= FAILED;
            fail_code <= FAIL_KVCO_LOW;
          end else if (kvco_product > KVCO_MAX_PRODUCT) begin
            state <= FAILED;
            fail_code <= FAIL_KVCO_HIGH;
          end else begin
            state <= VBCODE_SEARCH;
          end
        end

        // V_B code whose gain entry is nearest 2 pi N f / Kvco, each product judged as the next one starts
        VBCODE_SEARCH:
          if (product_steps != 0) begin
            product <= {product_sum, product[15:1]};
            product_steps <= product_steps - 1'b1;
          end else begin
            product_valid <= !search_index[6];
            if (product_valid && gain_error < best_gain_error) begin
              best_gain_error <= gain_error;
              best_vbcode <= product_code;
            end
            if (search_index == 7'd65) begin
              state <= ZERO_WAIT;
              vbcode <= best_vbcode;
              wcode <= WCODE_MIDDLE;
              timer <= ready_wait;
            end else begin
              search_index <= search_index + 1'b1;
              if (!search_index[6]) begin
                product <= {32'd0, kvco_span};
                product_steps <= 5'd16;
                product_code <= search_index[5:0];
              end
            end
          end

        // replica count at wcode 4, then the nearest wcode
        ZERO_WAIT:
          if (timer == 0) begin
            state <= ZERO_COUNT;
            zclk_snapshot <= zclk_count;
            timer <= 16'(ZERO_WINDOW - 1);
          end
        ZERO_COUNT:
          if (timer == 0) begin
            state <= ZERO_PICK;
            zero_count <= zclk_count - zclk_snapshot;
            zero_factor <= '0;
            zero_predicted <= '0;
            best_zero_error <= '1;
          end

        // wcode is the factor less 3, and the pick waits for a target written late
        ZERO_PICK:
          if (limits_ready) begin
            zero_predicted <= zero_predicted + 22'(zero_count);
            if (zero_factor >= 4'd3 && zero_factor <= 4'd10 && zero_error < best_zero_error) begin
              best_zero_error <= zero_error;
              best_wcode <= 3'(zero_factor - 4'd3);
            end
            if (zero_factor == 4'd11) begin
              state <= RELEASE_WAIT;
              wcode <= best_wcode;
              preset_sel <= PRESET_MIDDLE;
              timer <= 16'(PRESET_SETTLE - 1);
            end else begin
              zero_factor <= zero_factor + 1'b1;
            end
          end

        // counters restart together, so the detector pairs each reference edge with the feedback edge after it
        RELEASE_WAIT:
          if (timer == 0) begin
            state <= COUNTER_RESET;
            rstb <= 1'b0;
            timer <= 16'(COUNTER_RESET_CYCLES - 1);
          end
        COUNTER_RESET:
          if (timer == 0) begin
            state <= PUMP_WAIT;
            rstb <= 1'b1;
            timer <= 16'(PUMP_WAIT_CYCLES - 1);
          end

        // the detector clears the reference edges it took while the counters were held
        PUMP_WAIT:
          if (timer == 0) begin
            state <= CLOSED;
            pump_en <= 1'b1;
            preset_en <= 1'b0;
            calibrated <= 1'b1;
            zclk_snapshot <= zclk_count;
          end

        CLOSED:
          if (window_alarm && recal_enable) begin
            state <= BAND_WAIT;
            pump_en <= 1'b0;
            preset_en <= 1'b1;
            preset_sel <= PRESET_MIDDLE;
            band <= BAND_MIDDLE;
            trial <= BAND_MIDDLE;
            kept_valid <= 1'b0;
            rejected_valid <= 1'b0;
            calibrated <= 1'b0;
            timer <= 16'(PRESET_SETTLE - 1);
            if (recalibrations != 8'hFF) recalibrations <= recalibrations + 1'b1;
          end else if (window_end) begin
            zclk_snapshot <= zclk_count;
            zero_count <= track_count;
            // a window that ends while the limits are worked out takes no step
            if (detector_lock && track_enable && limits_ready && (track_up || track_down)) begin
              wcode <= track_up ? wcode + 1'b1 : wcode - 1'b1;
              if (wcode_steps != 8'hFF) wcode_steps <= wcode_steps + 1'b1;
            end
          end

        // safe state until the next start
        FAILED: begin
          pump_en <= 1'b0;
          preset_en <= 1'b1;
          preset_sel <= PRESET_MIDDLE;
          band <= BAND_MIDDLE;
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
