// rx_deser: the 1:2 stage. d_in/e_in (one ckd4 cycle, launched on ckd4 rising) are taken on
// clk_word falling as bits 0-7 and on clk_word rising as bits 8-15, and retimed to rising:
// a 16-bit data word and a 16-bit edge word, bit 0 oldest, e[i] the edge after d[i].
// Clock: clk_word, both edges. Reset: rst_n, asynchronous, active low (words to 0).
// Latency: the word is complete at the rising edge that takes bits 8-15 (bits 0-7 half a word
// earlier). d_lo/e_lo (the falling half) go to rx_detect too, whose S0 sums them from the falling
// edge after the one that took them (a full cycle).
module rx_deser
  import rx_pkg::*;
(
  input  logic              clk_word,
  input  logic              rst_n,
  input  logic [W_D-1:0]    d_in,
  input  logic [W_D-1:0]    e_in,
  output logic [W_D-1:0]    d_lo,
  output logic [W_D-1:0]    e_lo,
  output logic [W_WORD-1:0] d_word,
  output logic [W_WORD-1:0] e_word
);
  always_ff @(negedge clk_word or negedge rst_n)
    if (!rst_n) {d_lo, e_lo} <= '0;
    else        {d_lo, e_lo} <= {d_in, e_in};

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) {d_word, e_word} <= '0;
    else begin
      d_word <= {d_in, d_lo};
      e_word <= {e_in, e_lo};
    end
endmodule
