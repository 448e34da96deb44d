// rx_add: a W-bit parallel-prefix adder (Kogge-Stone): s = a + b + ci (mod 2^W), co = the carry out.
// Written as generate and propagate terms, not as `+`, so that synthesis keeps a tree of
// log2(W + 1) levels (each node fans out to two) rather than mapping a ripple of full adders.
// The carry in takes position 0 of the tree, bit i of a and b position i + 1.
// The tree's levels are not kept nets: kept, abc could not fold the tree into a ripple of maj3 cells
// (about 0.9 ns a bit at ss_100C_1v60), but the block's area went from about 112,000 to 208,000
// um2 and its flow from 34 to over 60 minutes, past CI's time (doc/failures.md).
// Clock: none (combinational). Reset: none. Latency: none.
module rx_add #(
  parameter int W = 16
) (
  input  logic [W-1:0] a,
  input  logic [W-1:0] b,
  input  logic         ci,
  output logic [W-1:0] s,
  output logic         co
);
  localparam int N = W + 1;                 // tree positions: the carry in and the W bits
  localparam int L = $clog2(N);
  logic [N-1:0] g [0:L];
  logic [N-1:0] p [0:L];
  logic [W-1:0] h;                          // the half sums a ^ b

  assign h    = a ^ b;
  assign g[0] = {a & b, ci};
  assign p[0] = {h, 1'b0};
  for (genvar l = 0; l < L; l++) begin : g_level
    for (genvar i = 0; i < N; i++) begin : g_node
      if (i >= (1 << l)) begin : g_op
        assign g[l+1][i] = g[l][i] | (p[l][i] & g[l][i - (1 << l)]);
        assign p[l+1][i] = p[l][i] & p[l][i - (1 << l)];
      end else begin : g_pass
        assign g[l+1][i] = g[l][i];
        assign p[l+1][i] = p[l][i];
      end
    end
  end
  // the carry into bit i is the group generate of positions 0..i (carry in and bits 0..i-1)
  assign s  = h ^ g[L][W-1:0];
  assign co = g[L][W];
endmodule
