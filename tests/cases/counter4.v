// 4-bit up-counter with a synchronous active-high reset, counting on each rising edge of clk while enable is asserted
module counter4 (
  input  wire       clk,
  input  wire       reset,
  input  wire       enable,
  output reg  [3:0] q
);

  always @(posedge clk)
    if (reset)
      q <= 4'd0;
    else if (enable)
      q <= q + 4'd1;

endmodule
