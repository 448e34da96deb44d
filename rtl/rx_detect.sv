// rx_detect: the phase detector on (e[i-1], d[i], e[i]), e[-1] from the previous word, in two
// stages, and the per-word counts the lock rules use: d transitions, odd-length runs in d (runs of
// 1, 3, 5 or 7 equal bits that end in the word: S1, at twice the rate every run has an even length),
// edge errors (e[i] != d[i] where d[i] = d[i+1]).
// S0, clk_word falling edge k + 1/2: word k's bits 0-7 (rx_deser's falling half, held since falling
//   k - 1/2) with word k-1's d[8..15], e[15] (copied from the word register at falling k - 1/2):
//   the lo half's late count and both detectors' early counts, so c_lo = nL - nE for the detector of
//   the loop's mode (ABPD with r in ACQ, IAPD otherwise; the mode after rising edge k); the lo
//   half's partial counts; and the lo half's proportional term |c_lo| u (from the unit's
//   multiples u, 3u, 5u, 7u, 8u a shift) with c_lo's sign.
// S1, rising edge k + 1: word k's bits 8-15 from the word register (e[7] and d[6], d[7] from it
//   too): c_hi for the same detector, as a one-hot of c_hi + 8 for the kick's select, and the
//   word's c = c_lo - r + c_hi (6 bits) and counts.
// Clock: clk_word, both edges. Reset: rst_n, asynchronous, active low (every register 0).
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
  input  logic [W_R-1:0]    r_f,      // r, a falling-edge copy
  input  logic [W_KM-1:0]   u1, u3, u5, u7,   // the kick's unit u and 3u, 5u, 7u (falling-edge copies)
  // S0 (falling)
  output logic [W_KM-1:0]   plo_m,    // |c_lo| u
  output logic              plo_neg,  // c_lo < 0
  // S1 (rising)
  output logic signed [W_C-1:0] c,
  output logic [16:0]       chi_oh,   // one-hot of c_hi + 8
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

  // |c| u for c = -8..8 (5-bit two's complement), from u, 3u, 5u, 7u (8u a shift)
  function automatic logic [W_KM-1:0] mult(input logic signed [4:0] cc, input logic [W_KM-1:0] x1, x3, x5, x7);
    case (cc)
      5'sd1, -5'sd1: mult = x1;
      5'sd2, -5'sd2: mult = x1 << 1;
      5'sd3, -5'sd3: mult = x3;
      5'sd4, -5'sd4: mult = x1 << 2;
      5'sd5, -5'sd5: mult = x5;
      5'sd6, -5'sd6: mult = x3 << 1;
      5'sd7, -5'sd7: mult = x7;
      5'sd8, -5'sd8: mult = x1 << 3;
      default:       mult = '0;
    endcase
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

  // a run of 1, 3, 5 or 7 equal bits ends at d[j]: w = d[j+1], d[j], ..., d[j-7] (w[8] first)
  function automatic logic odd_end(input logic [8:0] w);
    logic [6:0] eq;                         // eq[m]: d[j-m] = d[j-m-1]
    for (int m = 0; m < 7; m++) eq[m] = (w[7-m] == w[6-m]);
    odd_end = (w[8] != w[7]) && (!eq[0] || (eq[0] && eq[1] && !eq[2]) || (&eq[3:0] && !eq[4]) ||
                                 (&eq[5:0] && !eq[6]));
  endfunction

  // the number of ones among 8 bits, as a balanced tree
  function automatic logic [3:0] pop8(input logic [7:0] b);
    logic [1:0] p0, p1, p2, p3;
    p0 = {1'b0, b[0]} + {1'b0, b[1]}; p1 = {1'b0, b[2]} + {1'b0, b[3]};
    p2 = {1'b0, b[4]} + {1'b0, b[5]}; p3 = {1'b0, b[6]} + {1'b0, b[7]};
    pop8 = ({2'b0, p0} + {2'b0, p1}) + ({2'b0, p2} + {2'b0, p3});
  endfunction

  // ---- S0: the lo half (falling edge) ----
  logic [7:0] pfd;                          // word k-1's d[8..15]
  logic pfe15;                              // and e[15]
  logic signed [W_C-1:0] s0_c;              // c_lo, less r in ACQ
  logic [3:0] s0_tr, s0_odd, s0_eerr;

  logic [3:0] tr_lo, odd_lo, eerr_lo;
  logic signed [4:0] cla, cli;              // c_lo for the ABPD and the IAPD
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

  // the lo half's proportional term for each detector, then the mode's
  logic [W_KM-1:0] pa_m, pi_m;
  always_comb begin
    pa_m = mult(cla, u1, u3, u5, u7);
    pi_m = mult(cli, u1, u3, u5, u7);
  end

  always_ff @(negedge clk_word or negedge rst_n)
    if (!rst_n) begin
      pfd <= '0; pfe15 <= 1'b0;
      s0_c <= '0; s0_tr <= '0; s0_odd <= '0; s0_eerr <= '0;
      plo_m <= '0; plo_neg <= 1'b0;
    end else begin
      pfd <= d_word[15:8]; pfe15 <= e_word[15];
      s0_c    <= acq ? W_C'(cla) - W_C'({1'b0, r_f}) : W_C'(cli);
      plo_m   <= acq ? pa_m : pi_m;
      plo_neg <= acq ? cla[4] : cli[4];
      s0_tr <= tr_lo; s0_odd <= odd_lo; s0_eerr <= eerr_lo;
    end

  // ---- S1: the hi half (rising edge) ----
  (* keep *) logic [3:0] tr_hi, odd_hi, eerr_hi;    // kept: each half's sum apart, added last
  (* keep *) logic signed [4:0] c_hi;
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
    c_hi = sd8(lt, acq ? ea : ei);
    tr_hi = pop8(tr); odd_hi = pop8(od); eerr_hi = pop8(er);
  end

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      c <= '0; chi_oh <= '0; n_trans <= '0; n_odd <= '0; n_eerr <= '0;
    end else begin
      c       <= s0_c + W_C'(c_hi);
      chi_oh  <= 17'(1) << (c_hi + 5'sd8);
      n_trans <= {1'b0, s0_tr} + {1'b0, tr_hi};
      n_odd   <= {1'b0, s0_odd} + {1'b0, odd_hi};
      n_eerr  <= {1'b0, s0_eerr} + {1'b0, eerr_hi};
    end
endmodule
