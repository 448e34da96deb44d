// rx_detect: the phase detector on (e[i-1], d[i], e[i]), e[-1] from the previous word, and the sum
// c = nL - nE - r (r only while acquiring), with the per-word counts the lock rules use:
// d transitions, single-bit runs in d (S1), and edge errors (e[i] != d[i] where d[i] = d[i+1]).
// Clock: clk_word, rising (only the previous word's last bits are kept). Reset: rst_n,
// asynchronous, active low (those bits 0).
// Latency: none: c and the counts are combinational from the word register (d_word, e_word) and
// acq; rx_loop takes them at the next rising edge.
module rx_detect
  import rx_pkg::*;
(
  input  logic              clk_word,
  input  logic              rst_n,
  input  logic [W_WORD-1:0] d_word,
  input  logic [W_WORD-1:0] e_word,
  input  logic              acq,      // 1: ABPD and r (ACQ); 0: IAPD, no r
  input  logic [W_R-1:0]    r,
  output logic signed [W_C-1:0] c,
  output logic [4:0]        n_trans,  // 0..16 d transitions (d[-1] from the previous word)
  output logic [4:0]        n_iso,    // 0..16 single-bit runs centred on prev d[15], d[0..14]
  output logic [4:0]        n_eerr    // 0..16 edge errors on the pairs (prev d[15], d[0]), (d[i], d[i+1])
);
  // Table I of the cited paper, index {e[i-1], d[i], e[i]}, value {early, late}.
  function automatic logic [1:0] iapd(input logic [2:0] t);
    case (t)
      3'b000: iapd = 2'b00;
      3'b001: iapd = 2'b01;
      3'b010: iapd = 2'b00;
      3'b011: iapd = 2'b10;
      3'b100: iapd = 2'b10;
      3'b101: iapd = 2'b00;
      3'b110: iapd = 2'b01;
      default: iapd = 2'b00;   // 111
    endcase
  endfunction

  function automatic logic [1:0] abpd(input logic [2:0] t);
    case (t)
      3'b000: abpd = 2'b00;
      3'b001: abpd = 2'b01;
      3'b010: abpd = 2'b10;
      3'b011: abpd = 2'b10;
      3'b100: abpd = 2'b10;
      3'b101: abpd = 2'b10;
      3'b110: abpd = 2'b01;
      default: abpd = 2'b00;   // 111
    endcase
  endfunction

  logic p_d14, p_d15, p_e15;   // the previous word's last bits

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) {p_d14, p_d15, p_e15} <= '0;
    else        {p_d14, p_d15, p_e15} <= {d_word[14], d_word[15], e_word[15]};

  logic [W_WORD:0]   e_ext;   // e_ext[i+1] = e[i], e_ext[0] = e[-1]
  logic [W_WORD+1:0] d_ext;   // d_ext[j] for j = 0..17: prev d14, prev d15, d[0..15]
  assign e_ext = {e_word, p_e15};
  assign d_ext = {d_word, p_d15, p_d14};

  logic [4:0] ne, nl, ntr, nis, ner;
  always_comb begin
    logic [1:0] el;
    ne = '0; nl = '0; ntr = '0; nis = '0; ner = '0;
    for (int i = 0; i < W_WORD; i++) begin
      el = acq ? abpd({e_ext[i], d_word[i], e_ext[i+1]}) : iapd({e_ext[i], d_word[i], e_ext[i+1]});
      ne += {4'd0, el[1]};
      nl += {4'd0, el[0]};
      ntr += {4'd0, d_ext[i+2] ^ d_ext[i+1]};
      nis += {4'd0, (d_ext[i] != d_ext[i+1]) && (d_ext[i+1] != d_ext[i+2])};
      ner += {4'd0, (d_ext[i+1] == d_ext[i+2]) && (e_ext[i] != d_ext[i+1])};
    end
  end

  assign c       = W_C'($signed({1'b0, nl}) - $signed({1'b0, ne}) - (acq ? $signed({2'b0, r}) : 6'sd0));
  assign n_trans = ntr;
  assign n_iso   = nis;
  assign n_eerr  = ner;
endmodule
