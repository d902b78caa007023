module lock_detect (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               enable,
  input  logic [15:0]        count,
  output logic               window_end,
  output logic               settled,
  output logic               lock,
  output logic               slip,
  output logic signed [15:0] error
);

  localparam int WINDOW = 16384;
  localparam int EXPECTED = WINDOW / 2;
  localparam int LOCK_WINDOWS = 4;
  localparam int LOCK_LIMIT = 1;
  localparam int SLIP_LIMIT = 2;

  logic [13:0]        timer;
  logic [15:0]        snapshot;
  logic [15:0]        delta;
  logic signed [17:0] window_error;
  logic signed [17:0] cumulative;
  logic [17:0]        magnitude;
  logic [2:0]         good_windows;

  // fbq runs at a quarter of the reference in lock, half the rate of clk100
  assign delta = count - snapshot;
  assign window_error = $signed({2'b00, delta}) - 18'(EXPECTED);
  assign cumulative = 18'(error) + window_error;
  assign magnitude = cumulative < 0 ? 18'(-cumulative) : 18'(cumulative);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      timer <= '0;
      snapshot <= '0;
      window_end <= 1'b0;
      settled <= 1'b0;
      lock <= 1'b0;
      slip <= 1'b0;
      error <= '0;
      good_windows <= '0;
    end else begin
      window_end <= 1'b0;
      slip <= 1'b0;

      if (!enable) begin
        timer <= 14'(WINDOW - 1);
        snapshot <= count;
        settled <= 1'b0;
        lock <= 1'b0;
        error <= '0;
        good_windows <= '0;
      end else if (timer != 0) begin
        timer <= timer - 1'b1;
      end else begin
        timer <= 14'(WINDOW - 1);
        snapshot <= count;
        window_end <= 1'b1;

        // the first window after release is left to the loop to settle
        if (!settled) begin
          settled <= 1'b1;
        end else if (lock) begin
          if (magnitude > 18'(SLIP_LIMIT)) begin
            lock <= 1'b0;
            slip <= 1'b1;
            error <= '0;
            good_windows <= '0;
          end else begin
            error <= 16'(cumulative);
          end
        end else if (magnitude <= 18'(LOCK_LIMIT)) begin
          error <= 16'(cumulative);
          if (good_windows == 3'(LOCK_WINDOWS - 1)) lock <= 1'b1;
          else good_windows <= good_windows + 1'b1;
        end else begin
          slip <= magnitude > 18'(SLIP_LIMIT);
          error <= '0;
          good_windows <= '0;
        end
      end
    end
  end

endmodule
