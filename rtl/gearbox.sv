// 8:16 gearbox
module gearbox (
  input  logic        clk_word,
  input  logic        reset,
  input  logic [7:0]  dout,
  output logic [15:0] word,
  output logic        word_valid
);

  logic [7:0] first;
  logic       second;

  always_ff @(posedge clk_word or posedge reset) begin
    if (reset) begin
      first      <= '0;
      second     <= 1'b0;
      word       <= '0;
      word_valid <= 1'b0;
    end else begin
      second     <= ~second;
      word_valid <= second;
      if (second)
        word <= {dout, first};
      else
        first <= dout;
    end
  end

endmodule
