module edge_counter #(
  parameter int WIDTH = 16
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             source_clk,
  output logic [WIDTH-1:0] count
);

  logic             source_rst_n;
  logic [WIDTH-1:0] source_gray;
  logic [WIDTH-1:0] gray;
  logic [WIDTH-1:0] binary;

  // counter in the source domain, released on its own clock
  reset_sync source_reset (
    .clk(source_clk),
    .rst_n(rst_n),
    .rst_sync_n(source_rst_n)
  );

  gray_counter #(.WIDTH(WIDTH)) counter (
    .clk(source_clk),
    .rst_n(source_rst_n),
    .gray(source_gray)
  );

  // one bit changes per source edge, so a sample caught mid-change is off by one at most
  sync_bits #(.WIDTH(WIDTH)) synchroniser (
    .clk(clk),
    .rst_n(rst_n),
    .in(source_gray),
    .out(gray)
  );

  always_comb begin
    binary[WIDTH-1] = gray[WIDTH-1];
    for (int bit_index = WIDTH - 2; bit_index >= 0; bit_index--) begin
      binary[bit_index] = binary[bit_index + 1] ^ gray[bit_index];
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) count <= '0;
    else count <= binary;
  end

endmodule
