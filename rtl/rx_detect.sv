// rx_detect: the phase detector on (e[i-1], d[i], e[i]), e[-1] from the previous word, in two
// stages, and the per-word counts the lock rules use: d transitions, odd-length runs in d (runs of
// 1, 3, 5 or 7 equal bits that end in the word: S1, at twice the rate every run has an even length),
// edge errors (e[i] != d[i] where d[i] = d[i+1]).
// S0, clk_word falling edge k + 1/2: word k's bits 0-7 (rx_deser's falling half, held since falling
//   k - 1/2) with word k-1's d[8..15], e[15] (copied from the word register at falling k - 1/2):
//   the lo half's sums late - early for both detectors (the ABPD's less r, the IAPD's), the
//   one-hot of c_lo + 8 for the loop's mode's detector (the mode after rising edge k, a register
//   beside it, at the last gate: half a word), and the lo half's counts.
// S1, rising edge k + 1, a full word from the word register: the hi half's sums and counts (bits
//   8-15, e[7] and d[0..7] from the word register too); the loop's mode (the one after rising edge
//   k) picks the detector for both halves (ABPD with r in ACQ, IAPD otherwise): the word's c =
//   c_lo - r + c_hi (6 bits: S0's term and the hi half's two sums of four as a carry-save row and
//   one adder), the one-hot of c_hi + 8 (rx_loop's launch picks the kick's candidate by c_lo's and
//   c_hi's one-hots), and the counts (likewise). The paths from S0 are half a word: one adder.
// Clock: clk_word, both edges. Reset: rst_n, asynchronous, active low (every register 0, c_lo's
// one-hot at c_lo = 0).
// Latency: a word complete at rising edge k has its c and counts registered at k + 1.
module rx_detect
  import rx_pkg::*;
(
  input  logic              clk_word,
  input  logic              rst_n,
  input  logic [W_D-1:0]    d_lo,     // rx_deser's falling half: word k's bits 0-7 before falling k + 1/2
  input  logic [W_D-1:0]    e_lo,
  input  logic [W_WORD-1:0] d_word,   // word k, from rising edge k
  input  logic [W_WORD-1:0] e_word,
  input  logic              acq,      // 1: ABPD and r (the loop in ACQ); 0: IAPD, no r
  input  logic [W_R-1:0]    r_f,      // the sweep's bias r_w, a falling-edge copy
  output logic signed [W_C-1:0] c,
  output logic [16:0]       clo_oh,   // S0 (falling): one-hot of c_lo + 8 for the mode's detector
  output logic [16:0]       chi_oh,   // S1 (rising): one-hot of c_hi + 8 for the mode's detector
  output logic [4:0]        n_trans,  // 0..16 d transitions (d[-1] from the previous word)
  output logic [4:0]        n_odd,    // 0..16 odd-length runs ending at prev d[15], d[0..14]
  output logic [4:0]        n_eerr    // 0..16 edge errors on the pairs (prev d[15], d[0]), (d[i], d[i+1])
);
  // Table I of the cited paper, index {e[i-1], d[i], e[i]}: late is common to both detectors
  // (001, 110); early is 011, 100 for the IAPD and 010, 011, 100, 101 for the ABPD.
  function automatic logic late_of(input logic [2:0] t);
    late_of = (t == 3'b001) || (t == 3'b110);
  endfunction
  function automatic logic early_i(input logic [2:0] t);
    early_i = (t == 3'b011) || (t == 3'b100);
  endfunction
  function automatic logic early_a(input logic [2:0] t);
    early_a = t[2] ^ t[1];
  endfunction

  // a run of 1, 3, 5 or 7 equal bits ends at d[j]: w = d[j+1], d[j], ..., d[j-7] (w[8] first)
  function automatic logic odd_end(input logic [8:0] w);
    logic [6:0] eq;                         // eq[m]: d[j-m] = d[j-m-1]
    for (int m = 0; m < 7; m++) eq[m] = (w[7-m] == w[6-m]);
    odd_end = (w[8] != w[7]) && (!eq[0] || (eq[0] && eq[1] && !eq[2]) || (&eq[3:0] && !eq[4]) ||
                                 (&eq[5:0] && !eq[6]));
  endfunction

  // sum over 8 bits of (late - early), as a balanced tree: pairs, quads, the eight (-8..8)
  function automatic logic signed [4:0] sd8(input logic [7:0] l, input logic [7:0] e);
    logic signed [2:0] p0, p1, p2, p3;
    logic signed [3:0] q0, q1;
    p0 = $signed({2'b0, l[0]}) - $signed({2'b0, e[0]}) + $signed({2'b0, l[1]}) - $signed({2'b0, e[1]});
    p1 = $signed({2'b0, l[2]}) - $signed({2'b0, e[2]}) + $signed({2'b0, l[3]}) - $signed({2'b0, e[3]});
    p2 = $signed({2'b0, l[4]}) - $signed({2'b0, e[4]}) + $signed({2'b0, l[5]}) - $signed({2'b0, e[5]});
    p3 = $signed({2'b0, l[6]}) - $signed({2'b0, e[6]}) + $signed({2'b0, l[7]}) - $signed({2'b0, e[7]});
    q0 = 4'(p0) + 4'(p1);
    q1 = 4'(p2) + 4'(p3);
    sd8 = 5'(q0) + 5'(q1);
  endfunction

  // sum over 4 bits of (late - early), -4..4
  function automatic logic signed [3:0] sd4(input logic [3:0] l, input logic [3:0] e);
    logic signed [2:0] p0, p1;
    p0 = $signed({2'b0, l[0]}) - $signed({2'b0, e[0]}) + $signed({2'b0, l[1]}) - $signed({2'b0, e[1]});
    p1 = $signed({2'b0, l[2]}) - $signed({2'b0, e[2]}) + $signed({2'b0, l[3]}) - $signed({2'b0, e[3]});
    sd4 = 4'(p0) + 4'(p1);
  endfunction

  // the number of ones among 8 bits, as a balanced tree
  function automatic logic [3:0] pop8(input logic [7:0] b);
    logic [1:0] p0, p1, p2, p3;
    p0 = {1'b0, b[0]} + {1'b0, b[1]}; p1 = {1'b0, b[2]} + {1'b0, b[3]};
    p2 = {1'b0, b[4]} + {1'b0, b[5]}; p3 = {1'b0, b[6]} + {1'b0, b[7]};
    pop8 = ({2'b0, p0} + {2'b0, p1}) + ({2'b0, p2} + {2'b0, p3});
  endfunction

  function automatic logic [16:0] oh17(input logic signed [4:0] v);   // one-hot of v + 8, v = -8..8
    oh17 = 17'(1) << (v + 5'sd8);
  endfunction
  function automatic logic [3:0] pop4(input logic [3:0] b);
    pop4 = 4'(b[0]) + 4'(b[1]) + 4'(b[2]) + 4'(b[3]);
  endfunction
  // a + b + z (12 bits) as a carry-save row; the caller adds the two rows
  function automatic logic [11:0] csa_s(input logic [11:0] a, b, z);
    csa_s = a ^ b ^ z;
  endfunction
  function automatic logic [11:0] csa_c(input logic [11:0] a, b, z);
    csa_c = ((a & b) | (a & z) | (b & z)) << 1;
  endfunction

  // ---- S0: the lo half (falling edge) ----
  logic [7:0] pfd;                          // word k-1's d[8..15]
  logic pfe15;                              // and e[15]
  logic signed [W_C-1:0] s0_ca, s0_ci;      // c_lo - r (ABPD), c_lo (IAPD)
  logic [3:0] s0_tr, s0_odd, s0_eerr;
  logic signed [4:0] cla, cli;
  logic [3:0] tr_lo, odd_lo, eerr_lo;
  always_comb begin
    logic [8:0] ee;                         // ee[i+1] = e[i], ee[0] = e[-1]
    logic [15:0] dd;                        // dd[j+8] = d[j], dd[0..7] = d[-8..-1]
    logic [2:0] t;
    logic [7:0] lt, ea, ei, tr, od, er;
    ee = {e_lo, pfe15};
    dd = {d_lo, pfd};
    for (int i = 0; i < 8; i++) begin
      t = {ee[i], d_lo[i], ee[i+1]};
      lt[i] = late_of(t);
      ea[i] = early_a(t);
      ei[i] = early_i(t);
      tr[i] = dd[i+8] ^ dd[i+7];
      od[i] = odd_end(dd[i+8 -: 9]);        // a run ending at d[i-1]
      er[i] = (dd[i+7] == dd[i+8]) && (ee[i] != dd[i+7]);
    end
    cla = sd8(lt, ea);
    cli = sd8(lt, ei);
    tr_lo = pop8(tr); odd_lo = pop8(od); eerr_lo = pop8(er);
  end

  always_ff @(negedge clk_word or negedge rst_n)
    if (!rst_n) begin
      pfd <= '0; pfe15 <= 1'b0;
      s0_ca <= '0; s0_ci <= '0; clo_oh <= oh17('0);
      s0_tr <= '0; s0_odd <= '0; s0_eerr <= '0;
    end else begin
      pfd <= d_word[15:8]; pfe15 <= e_word[15];
      s0_ca <= W_C'(cla) - W_C'({1'b0, r_f});
      s0_ci <= W_C'(cli);
      clo_oh <= acq ? oh17(cla) : oh17(cli);       // the mode (after rising k) only at the end
      s0_tr <= tr_lo; s0_odd <= odd_lo; s0_eerr <= eerr_lo;
    end

  // ---- S1: the hi half (rising edge) ----
  logic signed [4:0] cha, chi;
  logic signed [3:0] qa0, qa1, qi0, qi1;    // the hi half's quads (c's adder takes them apart)
  logic [3:0] th0, th1, oh0, oh1, eh0, eh1; // the hi half's counts in groups of four
  always_comb begin
    logic [2:0] t;
    logic [7:0] lt, ea, ei, tr, od, er;
    for (int i = 8; i < 16; i++) begin
      t = {e_word[i-1], d_word[i], e_word[i]};
      lt[i-8] = late_of(t);
      ea[i-8] = early_a(t);
      ei[i-8] = early_i(t);
      tr[i-8] = d_word[i] ^ d_word[i-1];
      // runs ending at d[7..14]; edge errors on the pairs (d[7..14], d[8..15])
      od[i-8] = odd_end(d_word[i -: 9]);
      er[i-8] = (d_word[i-1] == d_word[i]) && (e_word[i-1] != d_word[i-1]);
    end
    cha = sd8(lt, ea);
    chi = sd8(lt, ei);
    qa0 = sd4(lt[3:0], ea[3:0]); qa1 = sd4(lt[7:4], ea[7:4]);
    qi0 = sd4(lt[3:0], ei[3:0]); qi1 = sd4(lt[7:4], ei[7:4]);
    th0 = pop4(tr[3:0]); th1 = pop4(tr[7:4]);
    oh0 = pop4(od[3:0]); oh1 = pop4(od[7:4]);
    eh0 = pop4(er[3:0]); eh1 = pop4(er[7:4]);
  end

  // the mode picks the detector; c = c_lo (- r) + c_hi and the counts: the hi half's two groups of
  // four and S0's register as a carry-save row and one adder each
  logic [W_C-1:0] a_lo, c_n;
  logic [3:0] a_q0, a_q1;
  logic [11:0] c_s, c_c;
  logic [16:0] o_hi;
  logic [4:0] tr_n, odd_n, eerr_n;
  logic [11:0] t_s, t_c, o_s, o_c, e_s, e_c;
  logic co_c, co_t, co_o, co_e;
  assign a_lo = acq ? s0_ca : s0_ci;
  assign a_q0 = acq ? qa0 : qi0;
  assign a_q1 = acq ? qa1 : qi1;
  assign c_s = csa_s(12'($signed(a_lo)), 12'($signed(a_q0)), 12'($signed(a_q1)));
  assign c_c = csa_c(12'($signed(a_lo)), 12'($signed(a_q0)), 12'($signed(a_q1)));
  assign o_hi = acq ? oh17(cha) : oh17(chi);
  assign t_s = csa_s(12'(s0_tr), 12'(th0), 12'(th1));   assign t_c = csa_c(12'(s0_tr), 12'(th0), 12'(th1));
  assign o_s = csa_s(12'(s0_odd), 12'(oh0), 12'(oh1));  assign o_c = csa_c(12'(s0_odd), 12'(oh0), 12'(oh1));
  assign e_s = csa_s(12'(s0_eerr), 12'(eh0), 12'(eh1)); assign e_c = csa_c(12'(s0_eerr), 12'(eh0), 12'(eh1));
  rx_add #(.W(W_C)) u_c (.a(c_s[W_C-1:0]), .b(c_c[W_C-1:0]), .ci(1'b0), .s(c_n), .co(co_c));
  rx_add #(.W(5)) u_tr (.a(t_s[4:0]), .b(t_c[4:0]), .ci(1'b0), .s(tr_n), .co(co_t));
  rx_add #(.W(5)) u_od (.a(o_s[4:0]), .b(o_c[4:0]), .ci(1'b0), .s(odd_n), .co(co_o));
  rx_add #(.W(5)) u_er (.a(e_s[4:0]), .b(e_c[4:0]), .ci(1'b0), .s(eerr_n), .co(co_e));
  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      c <= '0; chi_oh <= '0; n_trans <= '0; n_odd <= '0; n_eerr <= '0;
    end else begin
      c       <= c_n;
      chi_oh  <= o_hi;
      n_trans <= tr_n;
      n_odd   <= odd_n;
      n_eerr  <= eerr_n;
    end
endmodule
