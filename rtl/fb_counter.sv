// Counts fb edges in Gray code and carries the count into the reference domain.
module fb_counter (
  input  logic        fb,
  input  logic        clk,
  input  logic        rst_n,
  output logic [11:0] count
);
  logic [11:0] binary;
  logic [11:0] gray;
  logic [11:0] gray_meta;
  logic [11:0] gray_sync;

  // FB DOMAIN
  // The Gray register follows the binary count one edge late, so its only path is one XOR.
  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary + 12'd1;
      gray   <= binary ^ (binary >> 1);
    end

  // CROSSING
  // Sampled on the falling reference edge because fb and the rising edge coincide in lock.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
    end

  // GRAY TO BINARY
  always_comb
    for (int i = 0; i < 12; i++)
      count[i] = ^(gray_sync >> i);
endmodule
