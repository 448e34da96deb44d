// rx_sync2: a level into the clock domain of clk through two flops.
// Clock: clk (the receiving domain). Reset: rst_n, asynchronous, active low, to RESET_VAL.
// Latency: 2 cycles of clk (3 with the metastable edge).
module rx_sync2 #(
  parameter logic RESET_VAL = 1'b0
) (
  input  logic clk,
  input  logic rst_n,
  input  logic d,
  output logic q
);
  logic meta;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {q, meta} <= {RESET_VAL, RESET_VAL};
    else        {q, meta} <= {meta, d};
endmodule
