// rx_rst_sync: asynchronous assertion, synchronous release of an active-low reset.
// Clock: clk. Reset: arst_n, asynchronous, active low. Latency: release after 2 rising edges of clk.
// While clk does not run (DCO off), the domain stays in reset once arst_n has been low.
module rx_rst_sync (
  input  logic clk,
  input  logic arst_n,
  output logic rst_n
);
  logic meta;
  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) {rst_n, meta} <= 2'b00;
    else         {rst_n, meta} <= {meta, 1'b1};
endmodule
