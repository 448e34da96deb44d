// rx_loop: the loop's word-rate rules as a pipeline (doc/logic.md, "The clk_word pipeline"): the
// launch of band and fine (S2), the integral's step (S3), the 21-bit PI filter's one recursion with
// the band steps and the wrap (ACQ), the lock over windows, the confirmation with IAPD and r = 0
// (R5; CONFIRM's first window with a bias of its own, CNF_BIAS, in the integral, sums and kick), the
// double-rate rule (S1: odd-length runs), the TRACK clamp and unlock rules (R8, R9), the stored code (S4,
// R10: a STORE from TRACK writes the band and the mean of intg's code over TRACK's last two complete
// windows, rounded half up, or intg's code before two windows of the band have passed), the warm start and the capture (REACH: 0 off, 1 first pass near, 2 retry near, 3 armed at
// r_far until a dwell; a sweep that passes its floor unlocked reloads warm(base) at r_near; base:
// the stored code in a warm sweep, in a cold one the code where HINT_RUN words in a row had c >= 0,
// floor 2 delta below), the two sweep rates (r_far unscaled; r_near times the last window's
// transitions, rounded up), the pass's mark (the window of most words c >= 0: its own reach 2 delta
// below it, and the retry at the pass's end, once a pass) and the double-rate gate (ODD_LAST).
// Clock: clk_word, both edges. Reset: rst_n, asynchronous, active low: mode HOLD, band 3, intg at
// code 1023 (the cold start), stored code invalid, every pipeline register 0 (the launch at band 3,
// fine 1023).
// Word k completes at rising edge k; rx_detect registers its lo half's sums and proportional term
// at falling edge k + 1/2 (S0) and its c and hi half at rising edge k + 1 (S1).
//   S2, falling edge k + 3/2: fine = sat((B + (c_lo + c_hi) u) >> KICK_FRAC), B = (intg >>> 6) - R
//     with intg as it was after rising edge k - 1 (a falling copy): the 33 candidates for
//     c_lo + c_hi = -16..16 are formed beside each other, saturated and registered at falling edge
//     k + 1/2 (a full word from their operands); S0's one-hot of c_lo (falling k + 1/2), taken to
//     binary, picks 17 rows of them by a shifter (a full word to the launch), S1's one-hot of c_hi
//     one row (an AND-OR, half a word). band_dac from a falling copy of band beside it. A word
//     after a load fine is intg's code.
//   S3, rising edge k + 2: I = c ui (radix 8: two multiples of ui and one add); beside it CONFIRM's
//     and TRACK's (c - b) ui, b CONFIRM's bias as the schedule carried it (a carry-save row more).
//   S4, rising edge k + 3: intg from its candidates formed in parallel (intg + I or, in CONFIRM and
//     TRACK, intg + (c - b) ui, less the S1
//     drop, plus (S + M) 2^10 at a band step (S - STEP_LESS, or S - STEP_LESS_21 from band 2, with the
//     reach on); compared with L 2^10 and the clamps by sign bits; the
//     loads), band, mode and the rules.
// Windows sum S1's registered counts; a window's totals are registered at the edge that adds its
// last word, its verdict one edge later, and S4 acts on the verdict one edge after that. A restart
// (mode change, load, band step, wrap, reload) restarts the window, its count and the checkpoints
// at the next edge (registered: off S4's path), that edge's word uncounted and a verdict in flight
// dropped.
// Gains: c times the schedule's mantissa over 2^gx (the gain schedule) from a pipeline on the code
// as it was (xl at one edge, its leading one and delta at the next, the warm code, floor and shifts
// at the third, the units u, ui at the fourth, R and the multiples at the fifth, copied at the
// sixth). The stored code's warm code and floor come from a three-stage pipeline with a valid count.
// Controls are levels already synchronised to clk_word: start (load the start code), warm (the
// start is warm), run (ACQ allowed), store_req (freeze and store; answered by store_ack).
// Every rule, word by word: doc/logic.md; model/loop.py holds the same registers.
module rx_loop
  import rx_pkg::*;
(
  input  logic                  clk_word,
  input  logic                  rst_n,
  // rx_detect: S1 (rising) and S0 (falling)
  input  logic signed [W_C-1:0] c,
  input  logic [16:0]           clo_oh,      // S0 (falling k + 1/2): one-hot of c_lo + 8
  input  logic [16:0]           chi_oh,      // S1 (rising k + 1): one-hot of c_hi + 8
  input  logic [4:0]            n_trans,
  input  logic [4:0]            n_odd,
  input  logic [4:0]            n_eerr,
  // configuration (registers, snapshot into clk_word)
  input  logic [W_R-1:0]        r,           // r_near (and r_far when r_far = 0)
  input  logic [W_R-1:0]        r_far,
  input  logic [W_GAIN-1:0]     ki_acq, kp_acq, ki_cnf, kp_cnf, ki_trk, kp_trk,
  input  logic [W_KW-1:0]       kw,
  input  logic [W_NWIN-1:0]     n_win,
  input  logic [W_REG-1:0]      t_lock, t_unlock,
  input  logic [W_CODE-1:0]     s_step, m_margin, l_mark,
  input  logic [W_B0-1:0]       b0,
  input  logic [W_GX-1:0]       gx,
  // controls (synchronised levels)
  input  logic                  start, warm, run, store_req,
  output logic                  store_ack,
  // to rx_detect
  output logic [W_R-1:0]        r_f,         // the sweep's bias, a falling-edge copy
  // outputs
  output logic [2:0]            mode,
  output logic                  acq,         // mode == ACQ, a register beside mode (the detector's pick)
  output logic [W_BAND-1:0]     band,        // the loop's band (reported with code)
  output logic [W_BAND-1:0]     band_dac,    // to the DAC, launched on falling edges with fine
  output logic [W_FINE-1:0]     fine,
  output logic [W_FINE-1:0]     code,        // intg's fine part (the reported code, R6)
  output logic                  locked,
  output logic [W_BAND-1:0]     stored_band,
  output logic [W_FINE-1:0]     stored_fine,
  output logic                  stored_valid
);
  localparam logic signed [W_INTG-1:0] X_TOP = W_INTG'(FINE_MAX << W_FRAC);   // code 1023, fraction 0
  localparam logic signed [W_INTG-1:0] X_MAX = W_INTG'(INTG_MAX);
  localparam int WH = 14;                 // the candidates' upper part: bits 10 and up of intg + I + K
  localparam int KS = 17;                 // the kick's sums, 2^-KICK_FRAC code, two's complement
  localparam int WM2 = W_KM + 1;          // the kick's unit multiples m u, m = 0..16
  localparam int SINCE_MAX = 7;
  localparam int W_AH = KW_MAX + 1;      // a window's count of words (2^KW_MAX at most)
  localparam int W_SM = W_FINE + KW_MAX; // a window's sum of intg's code (2^KW_MAX words of 1023 at most)
  localparam int W_SP = W_SM + 1;        // two windows' sum

  // ================= registers =================
  logic signed [W_INTG-1:0] intg;
  logic                     kick;          // the next launch adds the kick (a PI mode, no load)
  logic [KW_MAX-1:0]        wcnt;
  logic signed [W_SUMC-1:0] sumc;
  logic [W_CNT-1:0]         acc_trans, acc_odd, acc_eerr;
  logic                     wt_v;          // a window's totals registered at the last edge
  logic signed [W_SUMC-1:0] wt_c;
  logic [W_CNT-1:0]         wt_tr, wt_odd, wt_eerr;
  logic                     vd_v;          // its verdict registered at the last edge: act on it
  logic                     vd_sumok, vd_sumbad, vd_dens, vd_odd, vd_eerr, vd_elock, vd_etrack;
  logic                     rst_w;         // the last edge restarted: the windows restart now
  logic [W_NWIN-1:0]        qcount;
  logic [W_BAND-1:0]        cp1_band, cp2_band;
  logic signed [W_INTG-1:0] cp1_intg, cp2_intg;
  logic                     armed;
  logic [1:0]               reach;         // 0 off, 1 first pass (near), 2 retry (near), 3 armed (r_far)
  logic [W_XL-1:0]          reach_floor;
  logic [W_BAND-1:0]        reach_band, reach_wb;
  logic [W_FINE-1:0]        reach_fine, reach_wf;
  logic [3:0]               run_pos;
  logic [2:0]               since;         // edges since (band, intg) were loaded or stepped, to 7
  logic signed [W_INTG-1:0] s3_i;          // S3: c ui of the word in S1 at the last edge
  logic [13:0]              s3_ik [0:6];   // S3: the upper parts of s3_i + K 2^10 (S4's constants K)
  logic [W_R-1:0]           rw;            // the sweep's bias r_w
  logic [2:0]               rwc;           // CONFIRM's bias, 0..CNF_BIAS
  logic [2:0]               g4_c, g5_c;    // the bias down the schedule (the kick's, G4 and G5)
  logic [2:0]               cb1;           // G6: the integral's and the windows' (S3 and the sums)
  logic signed [W_INTG-1:0] s3_ib;         // S3: (c - cb1) ui, CONFIRM's and TRACK's step (cb1 0 in TRACK)
  logic [W_CNT-1:0]         tw;            // the last window's transitions (8 2^kw a word before one)
  logic [7:0]               ta;            // transitions a word, in eighths
  logic                     near;          // the dwell seen this pass: r_near
  logic                     mark_v;        // the retry's mark: the window of most words c >= 0 this pass
  logic [W_BAND-1:0]        mark_b, mark_wb;   // the mark (the window's start) and warm(mark)
  logic [W_FINE-1:0]        mark_f, mark_wf;
  logic [W_XL-1:0]          mark_fl;       // x_m - 2 delta(x_m)
  logic [W_AH-1:0]          mark_best;     // the mark's words c >= 0
  logic                     retry_used;
  logic                     c_acq;         // S1's c was formed with the ABPD (ACQ picked the detector)
  logic                     odd_last;      // the last ACQ verdict had odd-length runs enough
  logic [W_AH-1:0]          ahit, wt_hit;  // a window's words c >= 0 formed in ACQ
  logic [2:0]               cpd;           // CP1 taken 1, 2, 3 edges before
  logic [W_BAND-1:0]        cpw_b;         // CP1's warm code and 2-delta floor (from G3, three edges on)
  logic [W_FINE-1:0]        cpw_f;
  logic [W_XL-1:0]          cpw_fl;
  // the stored code's mean: intg's code summed over each window, off intg's path
  logic [W_SM-1:0]          sm_acc;        // this window's sum so far
  logic [W_SM-1:0]          sm_w1;         // the last complete window's sum
  logic [W_SP-1:0]          sm_pair;       // the last two complete windows' sum
  logic [1:0]               sm_n;          // complete windows in TRACK of band sm_b1, to 2
  logic [W_BAND-1:0]        sm_b1;         // the band of the last complete window
  // gain schedule and warm codes of the code as it was
  logic [W_XL-1:0]          g1_xl, g2_xl, g3_fl2;
  logic [W_BAND-1:0]        g1_b, g2_b, g3_b, g3_wb;
  logic [W_FINE-1:0]        g1_f, g2_f, g3_f, g3_wf;
  logic [2:0]               g1_m, g2_m, g3_m;
  logic [3:0]               g2_p;
  logic [1:0]               g2_mm;
  logic [11:0]              g2_d;
  logic [4:0]               g3_gmul;
  logic signed [6:0]        g3_shi, g3_shp;
  logic [W_KU-1:0]          g4_u;
  logic [W_IU-1:0]          g4_ui;
  logic [W_R-1:0]           g4_r;
  logic [WM2-1:0]           g5_u1, g5_u3, g5_u5, g5_u7, g5_u9, g5_u11, g5_u13, g5_u15;
  logic [WM2-1:0]           g6_u1, g6_u3, g6_u5, g6_u7, g6_u9, g6_u11, g6_u13, g6_u15;
  logic [W_IM-1:0]          g5_i1, g5_i3, g5_i5, g5_i7;
  logic [W_KR-1:0]          g6_r;
  logic [W_R-1:0]           g5_reff;      // the bias in R (r in ACQ, rwc in CONFIRM's schedule, else 0)
  // the stored code's warm code and floor
  logic [W_XL-1:0]          sw1_x, sw2_x, flst;
  logic [W_BAND-1:0]        sw1_b, sw2_b, wst_b;
  logic [W_FINE-1:0]        sw1_f, sw2_f, wst_f;
  logic [11:0]              sw2_d;
  logic [1:0]               ws_cnt;
  // constants from the registers
  logic signed [WH-1:0]     k_sm, k_smd, k_nl, k_nld;   // S + M, S + M - S1_DROP, -L, -L - S1_DROP
  logic signed [WH-1:0]     k_s, k_sd;                  // S - STEP_LESS, less S1_DROP (a band step, the reach on)
  logic signed [WH-1:0]     k_s21, k_sd21;              // S - STEP_LESS_21, less S1_DROP (the same from band 2)
  logic [W_XL-1:0]          k_s3;                       // 3 S
  logic signed [11:0]       k_ms;                       // M - S
  // falling edge: the kick's candidates and the launch
  logic signed [W_INTG-1:0] intg_f;
  logic [W_BAND-1:0]        band_f, band_f2;
  logic                     kick_f, kick_f2;
  logic [W_KR-1:0]          rf;
  logic [WM2-1:0]           uf1, uf3, uf5, uf7, uf9, uf11, uf13, uf15;
  logic [W_FINE-1:0]        kc [0:32];     // the kick's candidates for c_lo + c_hi = -16..16
  logic [W_FINE-1:0]        code_f2;

  // ================= functions =================


  // the schedule's shift for gain k: k + p - 2 - gx[3:0] - 2 gx[4], in -SH_NEG..SH_MAX (5-bit exponent)
  function automatic logic signed [6:0] sched_sh(input logic [3:0] k, input logic [3:0] p,
                                                 input logic [W_GX-1:0] g);
    logic signed [7:0] v;
    if (g[3:0] == '0) sched_sh = 7'(k);
    else begin
      v = 8'(k) + 8'(p) - 8'sd2 - 8'(g[3:0]) - (g[4] ? 8'sd2 : 8'sd0);
      if (v > 8'sd15)      sched_sh = 7'(SH_MAX);
      else if (v < -8'sd8) sched_sh = -7'(SH_NEG);
      else                 sched_sh = 7'(v);
    end
  endfunction

  // a unit g 2^sh (floor), at most top
  function automatic logic [19:0] unit(input logic [4:0] g, input logic signed [6:0] sh,
                                       input logic [19:0] top);
    logic [36:0] v;
    if (sh >= 0) v = 37'(g) << sh;
    else         v = 37'(g) >> (-sh);
    unit = (v > 37'(top)) ? top : 20'(v);
  endfunction

  // the multiple m x for m = 0..8 from x, 3x, 5x, 7x
  function automatic logic [WM2-1:0] kmult(input logic [3:0] m, input logic [WM2-1:0] x1, x3, x5, x7);
    case (m)
      4'd1:    kmult = x1;
      4'd2:    kmult = x1 << 1;
      4'd3:    kmult = x3;
      4'd4:    kmult = x1 << 2;
      4'd5:    kmult = x5;
      4'd6:    kmult = x3 << 1;
      4'd7:    kmult = x7;
      4'd8:    kmult = x1 << 3;
      default: kmult = '0;
    endcase
  endfunction

  function automatic logic [W_IM-1:0] imult(input logic [2:0] m, input logic [W_IM-1:0] x1, x3, x5, x7);
    case (m)
      3'd1:    imult = x1;
      3'd2:    imult = x1 << 1;
      3'd3:    imult = x3;
      3'd4:    imult = x1 << 2;
      3'd5:    imult = x5;
      3'd6:    imult = x3 << 1;
      3'd7:    imult = x7;
      default: imult = '0;
    endcase
  endfunction


  // ================= the pipelines' adders (rx_add: parallel prefix; a `+` maps to a ripple) =========
  // a + b + c as a carry-save row and one adder (W bits, mod 2^W)
  // G1 and the stored code's first stage: band S + code + B0
  logic [W_XL-1:0] bs_g, bs_s, xl_g, xl_s;
  logic [W_XL-1:0] cs_g, cc_g, cs_s, cc_s;
  logic            co_xg, co_xs;
  assign bs_g = (band == 2'd3) ? k_s3 : (band == 2'd2) ? (W_XL'(s_step) << 1) : (band == 2'd1) ? W_XL'(s_step) : '0;
  assign bs_s = (stored_band == 2'd3) ? k_s3 : (stored_band == 2'd2) ? (W_XL'(s_step) << 1) :
                (stored_band == 2'd1) ? W_XL'(s_step) : '0;
  assign cs_g = bs_g ^ W_XL'(intg[W_FRAC+W_FINE-1:W_FRAC]) ^ W_XL'(b0);
  assign cc_g = (bs_g & W_XL'(intg[W_FRAC+W_FINE-1:W_FRAC])) | (bs_g & W_XL'(b0)) | (W_XL'(intg[W_FRAC+W_FINE-1:W_FRAC]) & W_XL'(b0));
  assign cs_s = bs_s ^ W_XL'(stored_fine) ^ W_XL'(b0);
  assign cc_s = (bs_s & W_XL'(stored_fine)) | (bs_s & W_XL'(b0)) | (W_XL'(stored_fine) & W_XL'(b0));
  rx_add #(.W(W_XL)) u_xg (.a(cs_g), .b({cc_g[W_XL-2:0], 1'b0}), .ci(1'b0), .s(xl_g), .co(co_xg));
  rx_add #(.W(W_XL)) u_xs (.a(cs_s), .b({cc_s[W_XL-2:0], 1'b0}), .ci(1'b0), .s(xl_s), .co(co_xs));

  // the warm code: fine + delta, and fine + delta + M - S, side by side; the floor xl - delta
  localparam int WW = 13;
  logic [WW-1:0] fu_g, fv_g, fu_s, fv_s, vs_g, vc_g, vs_s, vc_s;
  logic [W_XL-1:0] fl_s;
  logic co_w [0:5];
  rx_add #(.W(WW)) u_fug (.a(WW'(g2_f)), .b(WW'(g2_d)), .ci(1'b0), .s(fu_g), .co(co_w[0]));
  rx_add #(.W(WW)) u_fus (.a(WW'(sw2_f)), .b(WW'(sw2_d)), .ci(1'b0), .s(fu_s), .co(co_w[1]));
  assign vs_g = WW'(g2_f) ^ WW'(g2_d) ^ WW'(k_ms);
  assign vc_g = (WW'(g2_f) & WW'(g2_d)) | (WW'(g2_f) & WW'(k_ms)) | (WW'(g2_d) & WW'(k_ms));
  assign vs_s = WW'(sw2_f) ^ WW'(sw2_d) ^ WW'(k_ms);
  assign vc_s = (WW'(sw2_f) & WW'(sw2_d)) | (WW'(sw2_f) & WW'(k_ms)) | (WW'(sw2_d) & WW'(k_ms));
  rx_add #(.W(WW)) u_fvg (.a(vs_g), .b({vc_g[WW-2:0], 1'b0}), .ci(1'b0), .s(fv_g), .co(co_w[2]));
  rx_add #(.W(WW)) u_fvs (.a(vs_s), .b({vc_s[WW-2:0], 1'b0}), .ci(1'b0), .s(fv_s), .co(co_w[3]));
  assign co_w[4] = 1'b0;
  rx_add #(.W(W_XL)) u_fls (.a(sw2_x), .b(~W_XL'(sw2_d)), .ci(1'b1), .s(fl_s), .co(co_w[5]));
  logic [W_XL-1:0] fl2_g;                 // xl - 2 delta (the hint's floor, and CP1's for the mark)
  logic co_fl2;
  rx_add #(.W(W_XL)) u_fl2g (.a(g2_xl), .b(~(W_XL'(g2_d) << 1)), .ci(1'b1), .s(fl2_g), .co(co_fl2));

  function automatic logic [W_BAND+W_FINE-1:0] warm_pick(input logic [W_BAND-1:0] b,
                                                         input logic [WW-1:0] fu, input logic [WW-1:0] fv);
    if (fu[WW-1:W_FINE] == '0)       warm_pick = {b, fu[W_FINE-1:0]};        // f + delta <= 1023
    else if (b == W_BAND'(BAND_TOP)) warm_pick = {b, W_FINE'(FINE_MAX)};
    else if (fv[WW-1])               warm_pick = {b + 1'b1, W_FINE'(0)};
    else if (fv[WW-2:W_FINE] != '0)  warm_pick = {b + 1'b1, W_FINE'(FINE_MAX)};
    else                             warm_pick = {b + 1'b1, fv[W_FINE-1:0]};
  endfunction

  // the units' multiples 3x = x + 2x, 5x = x + 4x, 7x = 8x - x, 9x = x + 8x, 11x = 3x + 8x (as
  // x + 2x + 8x), 13x = x + 4x + 8x, 15x = 16x - x; R = r u at G6 (radix 8 on r)
  logic [WM2-1:0] u3_n, u5_n, u7_n, u9_n, u11_n, u13_n, u15_n, u1w, u11s, u11c, u13s, u13c;
  logic [W_IM-1:0] i3_n, i5_n, i7_n;
  logic [W_KR-1:0] r_n, r_lo, r_hi;
  logic co_m [0:6];
  logic co_m2 [0:3];
  assign u1w  = WM2'(g4_u);
  assign u11s = u1w ^ (u1w << 1) ^ (u1w << 3);
  assign u11c = ((u1w & (u1w << 1)) | (u1w & (u1w << 3)) | ((u1w << 1) & (u1w << 3))) << 1;
  assign u13s = u1w ^ (u1w << 2) ^ (u1w << 3);
  assign u13c = ((u1w & (u1w << 2)) | (u1w & (u1w << 3)) | ((u1w << 2) & (u1w << 3))) << 1;
  rx_add #(.W(WM2)) u_u3 (.a(u1w), .b(u1w << 1), .ci(1'b0), .s(u3_n), .co(co_m[0]));
  rx_add #(.W(WM2)) u_u5 (.a(u1w), .b(u1w << 2), .ci(1'b0), .s(u5_n), .co(co_m[1]));
  rx_add #(.W(WM2)) u_u7 (.a(u1w << 3), .b(~u1w), .ci(1'b1), .s(u7_n), .co(co_m[2]));
  rx_add #(.W(WM2)) u_u9 (.a(u1w), .b(u1w << 3), .ci(1'b0), .s(u9_n), .co(co_m2[0]));
  rx_add #(.W(WM2)) u_u11 (.a(u11s), .b(u11c), .ci(1'b0), .s(u11_n), .co(co_m2[1]));
  rx_add #(.W(WM2)) u_u13 (.a(u13s), .b(u13c), .ci(1'b0), .s(u13_n), .co(co_m2[2]));
  rx_add #(.W(WM2)) u_u15 (.a(u1w << 4), .b(~u1w), .ci(1'b1), .s(u15_n), .co(co_m2[3]));
  rx_add #(.W(W_IM)) u_i3 (.a(W_IM'(g4_ui)), .b(W_IM'(g4_ui) << 1), .ci(1'b0), .s(i3_n), .co(co_m[3]));
  rx_add #(.W(W_IM)) u_i5 (.a(W_IM'(g4_ui)), .b(W_IM'(g4_ui) << 2), .ci(1'b0), .s(i5_n), .co(co_m[4]));
  rx_add #(.W(W_IM)) u_i7 (.a(W_IM'(g4_ui) << 3), .b(~W_IM'(g4_ui)), .ci(1'b1), .s(i7_n), .co(co_m[5]));
  assign r_lo = W_KR'(kmult({1'b0, g5_reff[2:0]}, g5_u1, g5_u3, g5_u5, g5_u7));
  assign r_hi = g5_reff[3] ? (W_KR'(g5_u1) << 3) : '0;
  rx_add #(.W(W_KR)) u_r (.a(r_lo), .b(r_hi), .ci(1'b0), .s(r_n), .co(co_m[6]));

  // the windows' sums: this word's counts onto the window's
  logic signed [W_SUMC-1:0] sumc_n;
  logic [W_CNT-1:0]         tr_n, odd_n, eerr_n;
  logic co_a [0:3];
  // sumc + c - cbw (the bias of the word in S1, in CONFIRM and TRACK; else 0): a carry-save row, one adder
  logic [W_SUMC-1:0] ac_c, ac_s, ac_k, ac_y;
  assign ac_c = W_SUMC'(c);
  assign ac_k = ~W_SUMC'((mode == LM_CONFIRM || mode == LM_TRACK) ? cb1 : 3'd0);
  assign ac_s = sumc ^ ac_c ^ ac_k;
  assign ac_y = ((sumc & ac_c) | (sumc & ac_k) | (ac_c & ac_k)) << 1;
  rx_add #(.W(W_SUMC)) u_ac (.a(ac_s), .b(ac_y), .ci(1'b1), .s(sumc_n), .co(co_a[0]));
  rx_add #(.W(W_CNT)) u_at (.a(acc_trans), .b(W_CNT'(n_trans)), .ci(1'b0), .s(tr_n), .co(co_a[1]));
  rx_add #(.W(W_CNT)) u_ao (.a(acc_odd), .b(W_CNT'(n_odd)), .ci(1'b0), .s(odd_n), .co(co_a[2]));
  rx_add #(.W(W_CNT)) u_ae (.a(acc_eerr), .b(W_CNT'(n_eerr)), .ci(1'b0), .s(eerr_n), .co(co_a[3]));
  logic [W_AH-1:0] ahit_n;
  logic            hit, co_ah;
  assign hit = !c[W_C-1] && c_acq;        // a word with c >= 0 formed in ACQ
  // a word toward the dwell (run): a hit, or while armed at r_far (REACH 3) c >= -ARMED_SLACK, in ACQ
  localparam logic signed [W_C-1:0] C_ARMED = W_C'(-ARMED_SLACK);
  logic hit_run;
  assign hit_run = c_acq && (reach == 2'd3 ? (c >= C_ARMED) : !c[W_C-1]);
  rx_add #(.W(W_AH)) u_ah (.a(ahit), .b('0), .ci(hit), .s(ahit_n), .co(co_ah));

  // the stored code's mean: the window's sum of intg's code (the code CODE reads) and, at its last
  // word, the last two windows' sum (a carry-save row of sm_w1, sm_acc and the code, one adder); at
  // STORE the mean ((pair >> kw) + 1) >> 1 = (pair + 2^kw) >> (kw + 1), rounded half up
  logic [W_SM-1:0] sm_acc_n;
  logic [W_SP-1:0] sm_pair_n, smp_s, smp_c;
  logic [W_SP-1:0] smp_a, smp_b, smp_k;
  logic [10:0]     sm_t;
  logic [11:0]     sm_inc;
  logic [W_FINE-1:0] sm_mean;
  logic            sm_ok, co_sm [0:2];
  rx_add #(.W(W_SM)) u_sma (.a(sm_acc), .b(W_SM'(intg[W_FRAC+W_FINE-1:W_FRAC])), .ci(1'b0), .s(sm_acc_n),
                            .co(co_sm[0]));
  assign smp_a = W_SP'(sm_w1);
  assign smp_b = W_SP'(sm_acc);
  assign smp_k = W_SP'(intg[W_FRAC+W_FINE-1:W_FRAC]);
  assign smp_s = smp_a ^ smp_b ^ smp_k;
  assign smp_c = (smp_a & smp_b) | (smp_a & smp_k) | (smp_b & smp_k);
  rx_add #(.W(W_SP)) u_smp (.a(smp_s), .b({smp_c[W_SP-2:0], 1'b0}), .ci(1'b0), .s(sm_pair_n), .co(co_sm[1]));

  // the constants from the registers (two edges to settle after a write: k_smd and k_nld from k_sm, k_nl)
  logic [WH-1:0] ksm_n, ksmd_n, knl_n, knld_n;
  logic [W_XL-1:0] ks3_n;
  logic [11:0] kms_n;
  logic co_k [0:5];
  rx_add #(.W(WH)) u_ksm (.a(WH'(s_step)), .b(WH'(m_margin)), .ci(1'b0), .s(ksm_n), .co(co_k[0]));
  rx_add #(.W(WH)) u_ksmd (.a(k_sm), .b(~WH'(S1_DROP)), .ci(1'b1), .s(ksmd_n), .co(co_k[1]));
  rx_add #(.W(WH)) u_knl (.a('0), .b(~WH'(l_mark)), .ci(1'b1), .s(knl_n), .co(co_k[2]));
  rx_add #(.W(WH)) u_knld (.a(k_nl), .b(~WH'(S1_DROP)), .ci(1'b1), .s(knld_n), .co(co_k[3]));
  rx_add #(.W(W_XL)) u_ks3 (.a(W_XL'(s_step)), .b(W_XL'(s_step) << 1), .ci(1'b0), .s(ks3_n), .co(co_k[4]));
  rx_add #(.W(12)) u_kms (.a(12'(m_margin)), .b(~12'(s_step)), .ci(1'b1), .s(kms_n), .co(co_k[5]));
  logic [WH-1:0] ksd_n;
  logic co_ksd;
  rx_add #(.W(WH)) u_ksd (.a(k_s), .b(~WH'(S1_DROP)), .ci(1'b1), .s(ksd_n), .co(co_ksd));
  logic [WH-1:0] ksl_n;
  logic co_ksl;
  rx_add #(.W(WH)) u_ksl (.a(WH'(s_step)), .b(~WH'(STEP_LESS)), .ci(1'b1), .s(ksl_n), .co(co_ksl));
  logic [WH-1:0] ksl21_n, ksd21_n;
  logic co_ksl21, co_ksd21;
  rx_add #(.W(WH)) u_ksl21 (.a(WH'(s_step)), .b(~WH'(STEP_LESS_21)), .ci(1'b1), .s(ksl21_n), .co(co_ksl21));
  rx_add #(.W(WH)) u_ksd21 (.a(k_s21), .b(~WH'(S1_DROP)), .ci(1'b1), .s(ksd21_n), .co(co_ksd21));

  // the warm offset (x WARM_MUL + WARM_ADD) >> WARM_SHIFT of xl (G2) and of the stored code's x:
  // x WARM_MUL as the sum of x shifted to WARM_MUL's set bits (at most three), two carry-save rows
  // with WARM_ADD and one adder
  function automatic int bit_of(input int v, input int n);   // the position of v's n-th set bit, or -1
    int k;
    k = 0;
    bit_of = -1;
    for (int i = 0; i < 31; i++)
      if (((v >> i) & 1) != 0) begin
        if (k == n) bit_of = i;
        k++;
      end
  endfunction
  localparam int WB0 = bit_of(WARM_MUL, 0), WB1 = bit_of(WARM_MUL, 1), WB2 = bit_of(WARM_MUL, 2);
  localparam int WD = W_XL + 6;
  if (HINT_FLOOR_K != 2) begin : g_hint_floor_check
    $error("rx_loop: the hint's floor is G3's 2-delta floor: HINT_FLOOR_K must be 2");
  end
  if (bit_of(WARM_MUL, 3) != -1 || WB0 == -1) begin : g_warm_mul_check
    $error("rx_loop: WARM_MUL must have one to three set bits");
  end
  function automatic logic [WD-1:0] shl(input logic [W_XL-1:0] x, input int b);
    shl = (b < 0) ? '0 : (WD'(x) << b);
  endfunction
  logic [WD-1:0] dx_g, dx_s;
  logic [WD-1:0] d1s_g, d1c_g, d2s_g, d2c_g, d1s_s, d1c_s, d2s_s, d2c_s;
  logic co_d [0:1];
  always_comb begin
    logic [WD-1:0] a, b, k;
    k = WD'(WARM_ADD);
    a = shl(g1_xl, WB0); b = shl(g1_xl, WB1);
    d1s_g = a ^ b ^ shl(g1_xl, WB2);
    d1c_g = ((a & b) | (a & shl(g1_xl, WB2)) | (b & shl(g1_xl, WB2))) << 1;
    d2s_g = d1s_g ^ d1c_g ^ k;
    d2c_g = ((d1s_g & d1c_g) | (d1s_g & k) | (d1c_g & k)) << 1;
    a = shl(sw1_x, WB0); b = shl(sw1_x, WB1);
    d1s_s = a ^ b ^ shl(sw1_x, WB2);
    d1c_s = ((a & b) | (a & shl(sw1_x, WB2)) | (b & shl(sw1_x, WB2))) << 1;
    d2s_s = d1s_s ^ d1c_s ^ k;
    d2c_s = ((d1s_s & d1c_s) | (d1s_s & k) | (d1c_s & k)) << 1;
  end
  rx_add #(.W(WD)) u_dg (.a(d2s_g), .b(d2c_g), .ci(1'b0), .s(dx_g), .co(co_d[0]));
  rx_add #(.W(WD)) u_ds (.a(d2s_s), .b(d2c_s), .ci(1'b0), .s(dx_s), .co(co_d[1]));
  function automatic logic [11:0] warm_scale(input logic [WD-1:0] v);
    warm_scale = 12'(v >> WARM_SHIFT);
  endfunction

  // the sweep's bias: near (or r_far = 0): r_w = min(15, (r_near ta + 63) >> 6) (ceil), else r_far
  logic [W_R-1:0] rw_n;
  logic [11:0]    rw_p;
  assign rw_p  = 12'(r) * 12'(ta) + 12'd63;
  assign rw_n  = (near || r_far == '0) ? ((rw_p[11:10] != '0) ? W_R'(15) : W_R'(rw_p[9:6])) : r_far;

  // the window's word count + 1
  logic [KW_MAX-1:0] wcnt_n;
  logic co_wc;
  rx_add #(.W(KW_MAX)) u_wc (.a(wcnt), .b('0), .ci(1'b1), .s(wcnt_n), .co(co_wc));

  // the verdict's compares of the window's sum with T and T_u: wt_c - T - 1, wt_c + T, and so on
  localparam int WV = W_SUMC + 1;
  logic [WV-1:0] v_le_t, v_ge_mt, v_le_tu, v_ge_mtu;
  logic co_v [0:3];
  rx_add #(.W(WV)) u_v0 (.a(WV'(wt_c)), .b(~WV'({1'b0, t_lock})),   .ci(1'b0), .s(v_le_t),   .co(co_v[0]));
  rx_add #(.W(WV)) u_v1 (.a(WV'(wt_c)), .b(WV'({1'b0, t_lock})),    .ci(1'b0), .s(v_ge_mt),  .co(co_v[1]));
  rx_add #(.W(WV)) u_v2 (.a(WV'(wt_c)), .b(~WV'({1'b0, t_unlock})), .ci(1'b0), .s(v_le_tu),  .co(co_v[2]));
  rx_add #(.W(WV)) u_v3 (.a(WV'(wt_c)), .b(WV'({1'b0, t_unlock})),  .ci(1'b0), .s(v_ge_mtu), .co(co_v[3]));

  // S4's constants K (2^10 code): -S1_DROP, S + M, S + M - S1_DROP, -L, -L - S1_DROP, S - STEP_LESS,
  // S - STEP_LESS - S1_DROP (STEP_LESS_21 in place of STEP_LESS while band is 2)
  localparam int NK = 7;
  logic signed [WH-1:0] kconst [0:NK-1];
  assign kconst[0] = -WH'(S1_DROP);
  assign kconst[1] = k_sm;
  assign kconst[2] = k_smd;
  assign kconst[3] = k_nl;
  assign kconst[4] = k_nld;
  assign kconst[5] = (band == 2'd2) ? k_s21 : k_s;        // S3 takes the band's step constant; S4 acts
  assign kconst[6] = (band == 2'd2) ? k_sd21 : k_sd;      //   on it an edge later (the model's L_S3_B)

  // ================= S3: I = c ui, c = 8 ch + cl (cl = c[2:0] >= 0, ch = c[5:3] in -4..3) =================
  // Beside I, S3 forms the upper parts of I + K 2^10 for S4's constants K (S4 then adds two terms):
  // the constants as they were a word before S4's edge (they follow the registers three edges late).
  localparam int WI = W_FRAC + WH;
  logic signed [W_INTG-1:0] i_next;
  logic [W_INTG-1:0]        i_lo, i_hm, i_hi;
  logic                     i_neg, i_co;
  always_comb begin
    logic [2:0] ch_m;
    i_neg = c[5];
    ch_m  = c[5] ? 3'(-$signed(c[5:3])) : c[5:3];          // |ch|, 0..4
    i_lo  = W_INTG'(imult(c[2:0], g5_i1, g5_i3, g5_i5, g5_i7));
    i_hm  = W_INTG'(imult(ch_m, g5_i1, g5_i3, g5_i5, g5_i7)) << 3;
    i_hi  = i_neg ? ~i_hm : i_hm;                           // - |ch| 8 ui = ~(|ch| 8 ui) + 1
  end
  rx_add #(.W(W_INTG)) u_s3 (.a(i_lo), .b(i_hi), .ci(i_neg), .s(i_next), .co(i_co));
  // beside it the PI modes' step (c - cb1) ui = I - cb1 ui: a carry-save row of i_lo, i_hi and ~(cb1 ui),
  // i_neg into the row's free bit, the negation's 1 into the adder
  logic signed [W_INTG-1:0] ib_next;
  logic [W_INTG-1:0]        ib_k, ib_s, ib_c;
  assign ib_k = ~W_INTG'(imult(cb1, g5_i1, g5_i3, g5_i5, g5_i7));
  assign ib_s = i_lo ^ i_hi ^ ib_k;
  assign ib_c = (i_lo & i_hi) | (i_lo & ib_k) | (i_hi & ib_k);
  rx_add #(.W(W_INTG)) u_s3b (.a(ib_s), .b({ib_c[W_INTG-2:0], i_neg}), .ci(1'b1), .s(ib_next), .co());
  logic [WI-1:0] i_a, i_b;
  logic [WH-1:0] ik_n [0:6];
  assign i_a = WI'(i_lo);
  assign i_b = i_neg ? ~WI'(i_hm) : WI'(i_hm);
  for (genvar q = 0; q < NK; q++) begin : g_ik
    logic [WI-1:0] kk, cs, cc, sk;
    logic          co;
    assign kk = WI'(kconst[q]) << W_FRAC;
    assign cs = i_a ^ i_b ^ kk;
    assign cc = (i_a & i_b) | (i_a & kk) | (i_b & kk);
    rx_add #(.W(WI)) u_ik (.a(cs), .b({cc[WI-2:0], i_neg}), .ci(1'b0), .s(sk), .co(co));
    assign ik_n[q] = sk[WI-1:W_FRAC];
  end

  // ================= S4: intg's candidates (PI modes) =================
  // intg + I + K for K in {0, -S1_DROP, S + M, S + M - S1_DROP, -L, -L - S1_DROP} (K 2^10): the low
  // 10 bits are common; the upper parts are separate adders, each formed for a carry in of 0 and 1
  // beside the low part's adder, whose carry picks one (carry select).
  logic [9:0]            lo_s;
  logic                  c10;
  logic signed [WH-1:0]  hi_i, hi_I;
  logic [WH-1:0]         hA, hD, hAS, hDS, hAL, hDL, hAN, hDN;
  logic                  co_unused [0:NK+1];
  assign hi_i = WH'($signed(intg[W_INTG-1:W_FRAC]));
  assign hi_I = WH'($signed(s3_i[W_INTG-1:W_FRAC]));
  logic [WH-1:0] hA0, hA1;
  rx_add #(.W(10)) u_lo (.a(intg[9:0]), .b(s3_i[9:0]), .ci(1'b0), .s(lo_s), .co(c10));
  rx_add #(.W(WH)) u_hA0 (.a(hi_i), .b(hi_I), .ci(1'b0), .s(hA0), .co(co_unused[0]));
  rx_add #(.W(WH)) u_hA1 (.a(hi_i), .b(hi_I), .ci(1'b1), .s(hA1), .co());
  assign hA = c10 ? hA1 : hA0;
  // CONFIRM's and TRACK's candidate intg + (c - cb1) ui, the same way
  logic [9:0]            lob_s;
  logic                  c10b;
  logic signed [WH-1:0]  hi_IB;
  logic [WH-1:0]         hB, hB0, hB1;
  assign hi_IB = WH'($signed(s3_ib[W_INTG-1:W_FRAC]));
  rx_add #(.W(10)) u_lob (.a(intg[9:0]), .b(s3_ib[9:0]), .ci(1'b0), .s(lob_s), .co(c10b));
  rx_add #(.W(WH)) u_hB0 (.a(hi_i), .b(hi_IB), .ci(1'b0), .s(hB0), .co());
  rx_add #(.W(WH)) u_hB1 (.a(hi_i), .b(hi_IB), .ci(1'b1), .s(hB1), .co());
  assign hB = c10b ? hB1 : hB0;

  // intg's upper part + S3's (I + K 2^10) upper part + the low part's carry
  logic [WH-1:0] hK [0:NK-1];
  for (genvar q = 0; q < NK; q++) begin : g_hk
    logic [WH-1:0] hk0, hk1;
    rx_add #(.W(WH)) u_hk0 (.a(hi_i), .b(s3_ik[q]), .ci(1'b0), .s(hk0), .co(co_unused[q+1]));
    rx_add #(.W(WH)) u_hk1 (.a(hi_i), .b(s3_ik[q]), .ci(1'b1), .s(hk1), .co());
    assign hK[q] = c10 ? hk1 : hk0;
  end
  assign hD = hK[0]; assign hAS = hK[1]; assign hDS = hK[2]; assign hAL = hK[3]; assign hDL = hK[4];
  assign hAN = hK[5]; assign hDN = hK[6];

  logic signed [W_INTG-1:0] xa, xd, xas, xds, xan, xdn;
  assign xan = {hAN[W_INTG-W_FRAC-1:0], lo_s};
  assign xdn = {hDN[W_INTG-W_FRAC-1:0], lo_s};
  logic neg_a, neg_d, gt_a, gt_d, lt_a, lt_d;
  logic signed [W_INTG-1:0] xb;
  logic neg_b, gt_b;
  assign xb    = {hB[W_INTG-W_FRAC-1:0], lob_s};
  assign neg_b = hB[WH-1];
  assign gt_b  = !hB[WH-1] && (hB[WH-2:W_INTG-W_FRAC-1] != '0);
  assign xa  = {hA[W_INTG-W_FRAC-1:0], lo_s};
  assign xd  = {hD[W_INTG-W_FRAC-1:0], lo_s};
  assign xas = {hAS[W_INTG-W_FRAC-1:0], lo_s};
  assign xds = {hDS[W_INTG-W_FRAC-1:0], lo_s};
  assign neg_a = hA[WH-1];
  assign neg_d = hD[WH-1];
  assign gt_a  = !hA[WH-1] && (hA[WH-2:W_INTG-W_FRAC-1] != '0);    // intg + I > INTG_MAX (>= 2^20)
  assign gt_d  = !hD[WH-1] && (hD[WH-2:W_INTG-W_FRAC-1] != '0);
  assign lt_a  = hAL[WH-1];                                       // intg + I < L 2^10
  assign lt_d  = hDL[WH-1];

  // ================= S4: the rules =================
  logic                     vd, vd_good, vd_data;
  logic [3:0]               kwe;
  logic [W_NWIN-1:0]        ne;
  assign vd      = vd_v && !rst_w;            // a verdict to act on (none in flight across a restart)
  assign vd_good = vd_sumok && vd_dens && vd_odd;
  assign vd_data = vd_dens && vd_eerr;
  assign kwe     = (kw > W_KW'(KW_MAX)) ? 4'(KW_MAX) : 4'(kw);
  // the stored code's mean of the last two windows, and whether STORE takes it
  assign sm_t = 11'(sm_pair >> kwe);
  rx_add #(.W(12)) u_smi (.a(12'(sm_t)), .b('0), .ci(1'b1), .s(sm_inc), .co(co_sm[2]));
  assign sm_mean = sm_inc[11] ? W_FINE'(FINE_MAX) : sm_inc[W_FINE:1];
  assign sm_ok = (sm_n == 2'd2) && (sm_b1 == band);
  // CONFIRM's bias: min(CNF_BIAS, (CNF_BIAS ta + 63) >> 6) through its first window (q = 0, or q
  // stale at the edge after a restart), else 0
  logic [2:0]  rwc_n;
  logic [11:0] rwc_p;
  assign rwc_p = 12'(CNF_BIAS) * 12'(ta) + 12'd63;
  assign rwc_n = (mode == LM_CONFIRM && (qcount == '0 || rst_w)) ?
                 ((rwc_p[11:6] > 6'(CNF_BIAS)) ? 3'(CNF_BIAS) : rwc_p[8:6]) : 3'd0;
  assign ne      = (n_win == '0) ? W_NWIN'(1) : n_win;

  logic signed [W_INTG-1:0] x_n;
  logic [W_BAND-1:0]        b_n;
  logic [2:0]               m_n;
  logic [W_NWIN-1:0]        q_n;
  logic                     kick_n, restart, load, clamp, st_wr, ack_n, armed_n;
  logic [3:0]               run_n;
  logic                     near_n, mark_v_n, retry_used_n, tw_start, odd_last_n;
  logic [1:0]               reach_n;
  logic [W_BAND-1:0]        mark_b_n, mark_wb_n;
  logic [W_FINE-1:0]        mark_f_n, mark_wf_n;
  logic [W_XL-1:0]          mark_fl_n;
  logic [W_AH-1:0]          mark_best_n;
  logic [W_XL-1:0]          reach_floor_n;
  logic [W_BAND-1:0]        reach_band_n, reach_wb_n, sb_n;
  logic [W_FINE-1:0]        reach_fine_n, reach_wf_n, sf_n;
  logic                     sv_n;

  always_comb begin
    logic drop, gt1, lt1, neg1, wrapped;
    x_n = intg; b_n = band; m_n = mode; q_n = qcount;
    kick_n = 1'b0; restart = 1'b0; load = 1'b0; clamp = 1'b0; st_wr = 1'b0;
    run_n = '0; armed_n = armed;
    ack_n = store_req ? store_ack : 1'b0;
    reach_n = reach; reach_floor_n = reach_floor;
    near_n = near; mark_v_n = mark_v; mark_wb_n = mark_wb; mark_wf_n = mark_wf; retry_used_n = retry_used;
    mark_b_n = mark_b; mark_f_n = mark_f; mark_fl_n = mark_fl; mark_best_n = mark_best; odd_last_n = odd_last;
    tw_start = 1'b0;
    reach_band_n = reach_band; reach_fine_n = reach_fine; reach_wb_n = reach_wb; reach_wf_n = reach_wf;
    sb_n = stored_band; sf_n = stored_fine; sv_n = stored_valid;
    drop = 1'b0; gt1 = 1'b0; lt1 = 1'b0; neg1 = 1'b0; wrapped = 1'b0;
    if (start) begin                                        // load the start code (cold or warm)
      if (warm && stored_valid) begin                       // the reach armed far at the stored code
        b_n = wst_b; x_n = {1'b0, wst_f, 10'd0};
        reach_n = 2'd3; reach_floor_n = flst; reach_band_n = stored_band; reach_fine_n = stored_fine;
        reach_wb_n = wst_b; reach_wf_n = wst_f;
      end else begin
        b_n = W_BAND'(BAND_TOP); x_n = X_TOP;
        reach_n = 2'd0;
      end
      m_n = LM_HOLD; restart = 1'b1; load = 1'b1;
      armed_n = 1'b1;
      near_n = 1'b0; mark_v_n = 1'b0; mark_best_n = '0; retry_used_n = 1'b0; odd_last_n = 1'b1; tw_start = 1'b1;
    end else if (!run) begin
      m_n = LM_HOLD;
    end else if (store_req && !store_ack) begin            // STORE: freeze and store (R10)
      if (mode == LM_TRACK) begin                         // the mean of two windows of the band, or intg's code
        sb_n = band; sf_n = sm_ok ? sm_mean : intg[W_FRAC+W_FINE-1:W_FRAC]; sv_n = 1'b1; st_wr = 1'b1;
      end
      m_n = LM_HOLD;
      ack_n = 1'b1;
    end else if (mode == LM_HOLD) begin
      if (armed && !store_req) begin
        m_n = LM_ACQ; restart = 1'b1; armed_n = 1'b0;
      end
    end else if (mode == LM_WAIT) begin                     // unlocked with no data: held
      if (vd && vd_data && ws_cnt == 2'd3) begin
        b_n = wst_b; x_n = {1'b0, wst_f, 10'd0};
        m_n = LM_ACQ; restart = 1'b1; load = 1'b1;
        reach_n = 2'd3; reach_floor_n = flst; reach_band_n = stored_band; reach_fine_n = stored_fine;
        reach_wb_n = wst_b; reach_wf_n = wst_f;
        near_n = 1'b0; mark_v_n = 1'b0; mark_best_n = '0; retry_used_n = 1'b0;
      end
    end else begin                                          // ACQ, CONFIRM, TRACK: the PI filter
      kick_n = 1'b1;
      x_n = xa;
      if (mode == LM_ACQ) begin
        // 1. the retry's mark: the window of most words c >= 0 (at least 2) with odd-length runs enough,
        // while the reach is off; its code the window's start (CP1), warm code and floor from CP1's unit
        if (vd && reach == 2'd0 && vd_odd && wt_hit >= W_AH'(2) && wt_hit > mark_best) begin
          mark_v_n = 1'b1; mark_best_n = wt_hit;
          mark_b_n = cp1_band; mark_f_n = cp1_intg[W_FRAC+W_FINE-1:W_FRAC];
          mark_wb_n = cpd[2] ? g3_wb : cpw_b; mark_wf_n = cpd[2] ? g3_wf : cpw_f;
          mark_fl_n = cpd[2] ? g3_fl2 : cpw_fl;
        end
        if (vd) odd_last_n = vd_odd;
        // 2. S1: no odd-length runs enough: drop and sweep on; the clamp
        drop = vd && vd_sumok && vd_dens && !vd_odd;
        gt1  = drop ? gt_d : gt_a;
        lt1  = drop ? lt_d : lt_a;
        neg1 = drop ? neg_d : neg_a;
        x_n  = gt1 ? X_MAX : (drop ? xd : xa);
        if (band != '0 && lt1) begin                       // 3. band step at the low-water mark
          b_n = band - 1'b1;
          if (reach != 2'd0) x_n = drop ? xdn : xan;         //    the reach on: + S - STEP_LESS (no M), reach kept
          else               x_n = drop ? xds : xas;         //    cold: + S + M
          restart = 1'b1; load = 1'b1;
        end else if (band == '0 && neg1) begin               // 4. the pass ends unlocked:
          if (mark_v && !retry_used) begin                   //    the retry: warm(mark) at r_near
            b_n = mark_wb; x_n = {1'b0, mark_wf, 10'd0};
            retry_used_n = 1'b1; reach_n = 2'd2;
            reach_floor_n = mark_fl; reach_band_n = mark_b; reach_fine_n = mark_f;
            reach_wb_n = mark_wb; reach_wf_n = mark_wf;
          end else begin                                     //    the wrap: band 3, code 1023
            b_n = W_BAND'(BAND_TOP); x_n = X_TOP;
            reach_n = 2'd0; retry_used_n = 1'b0;
          end
          mark_v_n = 1'b0; mark_best_n = '0;
          restart = 1'b1; load = 1'b1; kick_n = 1'b0; wrapped = 1'b1;
        end
        run_n = hit_run ? ((run_pos == 4'd15) ? 4'd15 : run_pos + 4'd1) : 4'd0;
        if (!wrapped) begin                                  // 5. the reach
          if (vd && !vd_odd && (reach == 2'd1 || reach == 2'd2)) begin   // 5-0: twice the rate: on at r_far
            reach_n = 2'd0; run_n = '0;
          end else if (reach != 2'd0 && since != '0 && g1_xl < reach_floor) begin   // 5a: passed the floor
            if (reach == 2'd1 || reach == 2'd3) begin        //    warm(base) once more at r_near
              b_n = reach_wb; x_n = {1'b0, reach_wf, 10'd0};
              restart = 1'b1; load = 1'b1; kick_n = 1'b0;
              reach_n = 2'd2;
            end else reach_n = 2'd0;                         //    after the retry: on at r_far
            run_n = '0;
          end else if (reach == 2'd0 && mark_v && since != '0 && g1_xl < mark_fl) begin   // 5b: the mark's reach
            b_n = mark_wb; x_n = {1'b0, mark_wf, 10'd0};
            reach_n = 2'd2; reach_floor_n = mark_fl; reach_band_n = mark_b; reach_fine_n = mark_f;
            reach_wb_n = mark_wb; reach_wf_n = mark_wf;
            mark_v_n = 1'b0; mark_best_n = '0;
            restart = 1'b1; load = 1'b1; kick_n = 1'b0;
            run_n = '0;
          end else if (reach == 2'd3 && 32'(run_n) >= HINT_RUN && odd_last) begin   // 5c: the dwell, armed
            reach_n = 2'd1;
          end else if (reach == 2'd0 && 32'(run_n) >= HINT_RUN && odd_last) begin   // 5d: the hint
            reach_n = 2'd1;
            reach_band_n = g3_b; reach_fine_n = g3_f; reach_floor_n = g3_fl2;
            reach_wb_n = g3_wb; reach_wf_n = g3_wf;
          end
        end
        near_n = (reach_n == 2'd1 || reach_n == 2'd2);
        if (vd) begin
          if (vd_good) begin
            q_n = qcount + 1'b1;
            if (q_n >= ne && !restart) begin m_n = LM_CONFIRM; restart = 1'b1; end   // none across a step, wrap or reload
          end else q_n = '0;
        end
      end else begin                                        // CONFIRM, TRACK: clamped, no band step
        x_n = xb;                                           // the step less the bias
        if (neg_b)     begin x_n = '0;    clamp = 1'b1; end
        else if (gt_b) begin x_n = X_MAX; clamp = 1'b1; end
        if (mode == LM_CONFIRM) begin
          if (clamp || (vd && !(vd_good && vd_elock))) begin   // R5: back to ACQ from warm(code)
            b_n = g3_wb; x_n = {1'b0, g3_wf, 10'd0};
            m_n = LM_ACQ; restart = 1'b1; load = 1'b1; kick_n = 1'b0;
          end else if (vd) begin
            q_n = qcount + 1'b1;
            if (q_n >= ne) begin m_n = LM_TRACK; restart = 1'b1; end
          end
        end else begin                                      // TRACK: unlock rules (R8; a slip: edge errors)
          if (clamp || (vd && (!vd_data || vd_sumbad || !vd_etrack))) begin
            sb_n = cp2_band; sf_n = cp2_intg[W_FRAC+W_FINE-1:W_FRAC]; sv_n = 1'b1; st_wr = 1'b1;
            b_n = cp2_band; x_n = cp2_intg;                 // hold the code until a window has data,
            m_n = LM_WAIT;                                  // then warm re-acquisition (WAIT)
            restart = 1'b1; load = 1'b1; kick_n = 1'b0;
          end
        end
      end
    end
    if (m_n != mode) restart = 1'b1;
  end

  // ================= rising edge =================
  always_ff @(posedge clk_word or negedge rst_n) begin
    logic [W_BAND+W_FINE-1:0] wc;
    logic [3:0] pp;
    logic [3:0] ki_m, kp_m;
    logic [W_CNT+2:0] bits;
    if (!rst_n) begin
      mode <= LM_HOLD; acq <= 1'b0; band <= W_BAND'(BAND_TOP); intg <= X_TOP; kick <= 1'b0;
      locked <= 1'b0; armed <= 1'b0; store_ack <= 1'b0;
      wcnt <= '0; sumc <= '0; acc_trans <= '0; acc_odd <= '0; acc_eerr <= '0; qcount <= '0;
      wt_v <= 1'b0; wt_c <= '0; wt_tr <= '0; wt_odd <= '0; wt_eerr <= '0; rst_w <= 1'b0;
      vd_v <= 1'b0; vd_sumok <= 1'b0; vd_sumbad <= 1'b0; vd_dens <= 1'b0; vd_odd <= 1'b0;
      vd_eerr <= 1'b0; vd_elock <= 1'b0; vd_etrack <= 1'b0;
      cp1_band <= W_BAND'(BAND_TOP); cp2_band <= W_BAND'(BAND_TOP); cp1_intg <= X_TOP; cp2_intg <= X_TOP;
      stored_band <= '0; stored_fine <= '0; stored_valid <= 1'b0;
      reach <= 2'd0; reach_floor <= '0; reach_band <= '0; reach_fine <= '0; reach_wb <= '0; reach_wf <= '0;
      run_pos <= '0; since <= '0; s3_i <= '0; rw <= '0;
      rwc <= '0; g4_c <= '0; g5_c <= '0; cb1 <= '0; s3_ib <= '0;
      for (int q = 0; q < NK; q++) s3_ik[q] <= '0;
      tw <= '0; ta <= '0; near <= 1'b0; mark_v <= 1'b0; mark_wb <= '0; mark_wf <= '0; retry_used <= 1'b0;
      mark_b <= '0; mark_f <= '0; mark_fl <= '0; mark_best <= '0; c_acq <= 1'b0; odd_last <= 1'b0;
      ahit <= '0; wt_hit <= '0; cpd <= '0; cpw_b <= '0; cpw_f <= '0; cpw_fl <= '0; g3_fl2 <= '0;
      sm_acc <= '0; sm_w1 <= '0; sm_pair <= '0; sm_n <= '0; sm_b1 <= '0;
      k_s <= '0; k_sd <= '0; k_s21 <= '0; k_sd21 <= '0;
      g1_xl <= '0; g1_b <= '0; g1_f <= '0; g1_m <= '0;
      g2_xl <= '0; g2_b <= '0; g2_f <= '0; g2_m <= '0; g2_p <= '0; g2_mm <= '0; g2_d <= '0;
      g3_wb <= '0; g3_wf <= '0; g3_b <= '0; g3_f <= '0; g3_m <= '0;
      g3_gmul <= '0; g3_shi <= '0; g3_shp <= '0;
      g4_u <= '0; g4_ui <= '0; g4_r <= '0;
      g5_u1 <= '0; g5_u3 <= '0; g5_u5 <= '0; g5_u7 <= '0; g5_i1 <= '0; g5_i3 <= '0; g5_i5 <= '0; g5_i7 <= '0;
      g5_u9 <= '0; g5_u11 <= '0; g5_u13 <= '0; g5_u15 <= '0;
      g5_reff <= '0; g6_u1 <= '0; g6_u3 <= '0; g6_u5 <= '0; g6_u7 <= '0; g6_r <= '0;
      g6_u9 <= '0; g6_u11 <= '0; g6_u13 <= '0; g6_u15 <= '0;
      sw1_x <= '0; sw1_b <= '0; sw1_f <= '0; sw2_x <= '0; sw2_b <= '0; sw2_f <= '0; sw2_d <= '0;
      wst_b <= '0; wst_f <= '0; flst <= '0; ws_cnt <= '0;
      k_sm <= '0; k_smd <= '0; k_nl <= '0; k_nld <= '0; k_s3 <= '0; k_ms <= '0;
    end else begin
      // ---- S3 ----
      s3_i <= i_next;
      s3_ib <= ib_next;
      for (int q = 0; q < NK; q++) s3_ik[q] <= ik_n[q];
      // ---- S4 ----
      mode <= m_n; acq <= (m_n == LM_ACQ); band <= b_n; intg <= x_n;
      kick <= kick_n && (m_n == LM_ACQ || m_n == LM_CONFIRM || m_n == LM_TRACK);
      locked <= (m_n == LM_TRACK);
      armed <= armed_n; store_ack <= ack_n;
      stored_band <= sb_n; stored_fine <= sf_n; stored_valid <= sv_n;
      reach <= reach_n; reach_floor <= reach_floor_n;
      reach_band <= reach_band_n; reach_fine <= reach_fine_n; reach_wb <= reach_wb_n; reach_wf <= reach_wf_n;
      run_pos <= run_n;
      near <= near_n; mark_v <= mark_v_n; mark_wb <= mark_wb_n; mark_wf <= mark_wf_n; retry_used <= retry_used_n;
      mark_b <= mark_b_n; mark_f <= mark_f_n; mark_fl <= mark_fl_n; mark_best <= mark_best_n;
      odd_last <= odd_last_n;
      c_acq <= acq;                                         // the detector S1 used at this edge
      since <= load ? 3'd0 : ((since == 3'(SINCE_MAX)) ? since : since + 3'd1);
      // ---- windows (S1's registered counts) and their verdicts ----
      bits = (W_CNT+3)'(W_WORD) << kwe;
      if (tw_start) tw <= W_CNT'(8) << kwe;                 // nominal until a window has counted
      rst_w <= restart;
      // CP1's warm unit: G3 holds warm(CP1) three edges after CP1 was taken
      cpd <= {cpd[1:0], rst_w || (mode != LM_HOLD && vd)};
      if (cpd[2]) begin cpw_b <= g3_wb; cpw_f <= g3_wf; cpw_fl <= g3_fl2; end
      if (rst_w) begin
        wcnt <= '0; sumc <= '0; acc_trans <= '0; acc_odd <= '0; acc_eerr <= '0; ahit <= '0;
        sm_acc <= '0; sm_n <= '0;
        qcount <= '0;
        cp1_band <= band; cp2_band <= band; cp1_intg <= intg; cp2_intg <= intg;
        wt_v <= 1'b0; vd_v <= 1'b0;
      end else if (mode == LM_HOLD) begin
        wcnt <= '0; sumc <= '0; acc_trans <= '0; acc_odd <= '0; acc_eerr <= '0; ahit <= '0;
        sm_acc <= '0; sm_n <= '0;
        wt_v <= 1'b0; vd_v <= 1'b0;
      end else begin
        if (vd) begin                                       // the verdict acted on
          qcount <= q_n;
          cp2_band <= cp1_band; cp2_intg <= cp1_intg;
          cp1_band <= band;     cp1_intg <= intg;
        end
        wt_v <= 1'b0;
        if (32'(wcnt) >= (32'(1) << kwe) - 1) begin         // the window's last word: its totals
          wt_c <= sumc_n; wt_tr <= tr_n; wt_odd <= odd_n; wt_eerr <= eerr_n; wt_hit <= ahit_n;
          tw <= tr_n;
          wt_v <= 1'b1;
          wcnt <= '0; sumc <= '0; acc_trans <= '0; acc_odd <= '0; acc_eerr <= '0; ahit <= '0;
          // the stored code's mean: the window's sum of intg's code, the last two windows' sum, and the
          // windows of one band in TRACK (a window in another band counts as the first)
          sm_w1 <= sm_acc_n; sm_pair <= sm_pair_n; sm_b1 <= band; sm_acc <= '0;
          sm_n <= (mode != LM_TRACK) ? 2'd0 : ((sm_n != 2'd0 && sm_b1 == band) ? 2'd2 : 2'd1);
        end else begin
          wcnt <= wcnt_n; sumc <= sumc_n; ahit <= ahit_n;
          acc_trans <= tr_n; acc_odd <= odd_n; acc_eerr <= eerr_n;
          sm_acc <= sm_acc_n;
          if (mode != LM_TRACK) sm_n <= '0;
        end
        vd_v      <= wt_v;
        vd_sumok  <= v_le_t[WV-1] && !v_ge_mt[WV-1];        // -T <= sum <= T
        vd_sumbad <= !v_le_tu[WV-1] || v_ge_mtu[WV-1];      // sum > T_u or sum < -T_u
        vd_dens   <= ((W_CNT+3)'(wt_tr) * 4 >= bits * DENS_LO_NUM) && ((W_CNT+3)'(wt_tr) * 4 <= bits * DENS_HI_NUM);
        vd_odd    <= (W_CNT+3)'(wt_odd) >= ((W_CNT+3)'(ODD_PER_WORD) << kwe);
        vd_eerr   <= (W_CNT+3)'(wt_eerr) <= (bits >> EERR_SHIFT);
        vd_elock  <= (W_CNT+3)'(wt_eerr) <= (bits >> EERR_LOCK_SHIFT);
        vd_etrack <= (W_CNT+3)'(wt_eerr) <= (bits >> EERR_TRACK_SHIFT);
      end
      // ---- the sweep's bias and the constants ----
      ta <= 8'(({3'b0, tw} << 3) >> kwe);                 // the window's transitions a word, eighths
      rw <= rw_n;
      rwc <= rwc_n;
      k_s <= ksl_n; k_sd <= ksd_n; k_s21 <= ksl21_n; k_sd21 <= ksd21_n;
      k_sm <= ksm_n; k_smd <= ksmd_n; k_nl <= knl_n; k_nld <= knld_n; k_s3 <= ks3_n; k_ms <= kms_n;
      // ---- the gain schedule and warm codes of the code as it was ----
      g1_xl <= xl_g;
      g1_b <= band; g1_f <= intg[W_FRAC+W_FINE-1:W_FRAC];
      // the gain set: CONFIRM's first window at GAIN_C, its later windows at GAIN_T (qcount counts its
      // passed windows; stale at the edge after a restart), so that the switch's transient falls in a
      // window that must pass before locked rises
      g1_m <= (mode == LM_CONFIRM && qcount != '0 && !rst_w) ? LM_TRACK : mode;
      pp = '0;
      for (int i = 0; i < W_XL; i++) if (g1_xl[i]) pp = 4'(i);
      g2_p <= pp;
      g2_mm <= 2'({g1_xl, 2'b00} >> pp);
      g2_d <= warm_scale(dx_g);
      g2_xl <= g1_xl; g2_b <= g1_b; g2_f <= g1_f; g2_m <= g1_m;
      wc = warm_pick(g2_b, fu_g, fv_g);
      g3_wb <= wc[W_BAND+W_FINE-1:W_FINE]; g3_wf <= wc[W_FINE-1:0];
      g3_fl2 <= fl2_g;
      g3_b <= g2_b; g3_f <= g2_f; g3_m <= g2_m;
      ki_m = (g2_m == LM_ACQ) ? ki_acq : (g2_m == LM_CONFIRM) ? ki_cnf : ki_trk;
      kp_m = (g2_m == LM_ACQ) ? kp_acq : (g2_m == LM_CONFIRM) ? kp_cnf : kp_trk;
      g3_gmul <= (gx[3:0] == '0) ? 5'd1 : (gx[4] ? 5'(3 * (4 + 32'(g2_mm))) : 5'(4 + 32'(g2_mm)));
      g3_shi <= sched_sh(ki_m, g2_p, gx);
      g3_shp <= sched_sh(kp_m, g2_p, gx);
      g4_u  <= W_KU'(unit(g3_gmul, g3_shp - 7'(W_FRAC - KICK_FRAC), 20'(KICK_UNIT_MAX)));
      g4_ui <= W_IU'(unit(g3_gmul, g3_shi, 20'(INTG_UNIT_MAX)));
      g4_r  <= (g3_m == LM_ACQ) ? rw : ((g3_m == LM_CONFIRM || g3_m == LM_TRACK) ? W_R'(rwc) : '0);
      // the bias for the integral and the sums follows the kick's to G6: the integral's begins (and
      // ends) within a word of the kick's at the DAC
      g4_c  <= (g3_m == LM_CONFIRM || g3_m == LM_TRACK) ? rwc : 3'd0;
      g5_c  <= g4_c;
      cb1   <= g5_c;
      g5_u1 <= u1w; g5_u3 <= u3_n; g5_u5 <= u5_n; g5_u7 <= u7_n;
      g5_u9 <= u9_n; g5_u11 <= u11_n; g5_u13 <= u13_n; g5_u15 <= u15_n;
      g5_i1 <= W_IM'(g4_ui); g5_i3 <= i3_n; g5_i5 <= i5_n; g5_i7 <= i7_n;
      g5_reff <= g4_r;
      g6_u1 <= g5_u1; g6_u3 <= g5_u3; g6_u5 <= g5_u5; g6_u7 <= g5_u7; g6_r <= r_n;
      g6_u9 <= g5_u9; g6_u11 <= g5_u11; g6_u13 <= g5_u13; g6_u15 <= g5_u15;
      // ---- the stored code's warm code and floor ----
      sw1_x <= xl_s;
      sw1_b <= stored_band; sw1_f <= stored_fine;
      sw2_x <= sw1_x; sw2_b <= sw1_b; sw2_f <= sw1_f; sw2_d <= warm_scale(dx_s);
      wc = warm_pick(sw2_b, fu_s, fv_s);
      wst_b <= wc[W_BAND+W_FINE-1:W_FINE]; wst_f <= wc[W_FINE-1:0];
      flst <= fl_s;
      ws_cnt <= st_wr ? 2'd0 : ((ws_cnt == 2'd3) ? ws_cnt : ws_cnt + 2'd1);
    end
  end

  // ================= falling edge: the kick's candidates and the launch (S2) =================
  // the 33 candidates sat((intg >>> 6) - R + m u) >> KICK_FRAC for m = c_lo + c_hi = -16..16, from
  // the falling copies: a carry-save row of (intg >>> 6), -R and +-m u, one adder, the saturation
  function automatic logic [WM2-1:0] umult(input int m, input logic [WM2-1:0] x1, x3, x5, x7, x9, x11, x13, x15);
    case (m)
      1: umult = x1;        2: umult = x1 << 1;   3: umult = x3;        4: umult = x1 << 2;
      5: umult = x5;        6: umult = x3 << 1;   7: umult = x7;        8: umult = x1 << 3;
      9: umult = x9;        10: umult = x5 << 1;  11: umult = x11;      12: umult = x3 << 2;
      13: umult = x13;      14: umult = x7 << 1;  15: umult = x15;      16: umult = x1 << 4;
      default: umult = '0;
    endcase
  endfunction
  logic [KS-1:0] k_a, k_b;
  assign k_a = KS'(intg_f >>> (W_FRAC - KICK_FRAC));
  assign k_b = ~KS'(rf);                                   // - R = ~R + 1 (the adder's carry in)
  logic [W_FINE-1:0] kc_n [0:32];
  for (genvar j = 0; j < 33; j++) begin : g_kick
    localparam int JM = (j >= 16) ? j - 16 : 16 - j;
    localparam bit JN = (j < 16);
    logic [KS-1:0] m_j, s_j, cs, cc;
    logic          co;
    assign m_j = JN ? ~KS'(umult(JM, uf1, uf3, uf5, uf7, uf9, uf11, uf13, uf15))
                    : KS'(umult(JM, uf1, uf3, uf5, uf7, uf9, uf11, uf13, uf15));   // - m u = ~(m u) + 1
    assign cs  = k_a ^ k_b ^ m_j;
    assign cc  = (k_a & k_b) | (k_a & m_j) | (k_b & m_j);
    rx_add #(.W(KS)) u_k (.a(cs), .b({cc[KS-2:0], JN}), .ci(1'b1), .s(s_j), .co(co));
    assign kc_n[j] = s_j[KS-1] ? '0 : (s_j[KS-2:W_FINE+KICK_FRAC] != '0) ? W_FINE'(FINE_MAX)
                                                                         : s_j[W_FINE+KICK_FRAC-1:KICK_FRAC];
  end
  // the pick: row b = the candidate for c_lo + b - 8 (c_lo from S0 picks it among 17: a
  // falling-to-falling path), then c_hi's one-hot from S1 picks one row (half a word). The rows by
  // one-hot (17 x 17 x 10 AND terms, each candidate into 17 gates) held the densest of detailed
  // routing's first violations (doc/failures.md).
  // c_lo + 8 in binary from S0's one-hot, then the rows kc[a + b] (b = 0..16) by a shifter on a's
  // bits 16, 8, 4, 2, 1 (each candidate drives two muxes, not 17 AND terms)
  logic [4:0] k_a5;
  always_comb begin
    k_a5 = '0;
    for (int a = 0; a < 17; a++) if (clo_oh[a]) k_a5 = k_a5 | 5'(a);
  end
  // (a = 16 leaves bits 3..0 at zero: past the first stage only rows 0..16 matter, and the
  // candidates 17..32 go on as they are when a < 16)
  logic [W_FINE-1:0] k_t16 [0:16], k_t8 [0:23], k_t4 [0:19], k_t2 [0:17], k_row [0:16];
  always_comb begin
    for (int i = 0; i < 17; i++) k_t16[i] = k_a5[4] ? kc[i + 16] : kc[i];
    for (int i = 0; i < 9; i++)   k_t8[i] = k_a5[3] ? k_t16[i + 8] : k_t16[i];
    for (int i = 9; i < 17; i++)  k_t8[i] = k_a5[3] ? kc[i + 8] : k_t16[i];
    for (int i = 17; i < 24; i++) k_t8[i] = k_a5[3] ? kc[i + 8] : kc[i];
    for (int i = 0; i < 20; i++) k_t4[i]  = k_a5[2] ? k_t8[i + 4] : k_t8[i];
    for (int i = 0; i < 18; i++) k_t2[i]  = k_a5[1] ? k_t4[i + 2] : k_t4[i];
    for (int i = 0; i < 17; i++) k_row[i] = k_a5[0] ? k_t2[i + 1] : k_t2[i];
  end
  logic [W_FINE-1:0] f_or [0:62];
  for (genvar j = 0; j < 32; j++) begin : g_leaf
    if (j < 17) begin : g_used
      assign f_or[31 + j] = chi_oh[j] ? k_row[j] : '0;
    end else begin : g_zero
      assign f_or[31 + j] = '0;
    end
  end
  for (genvar n = 0; n < 31; n++) begin : g_node
    assign f_or[n] = f_or[2 * n + 1] | f_or[2 * n + 2];
  end
  logic [W_FINE-1:0] f_sel;
  assign f_sel = f_or[0];

  // fine and band_dac are held inverted: their launch flops reset to 0 (a set flop's clock to Q is
  // about 0.7 ns longer at ss, on the ports' path to the DAC)
  logic [W_FINE-1:0] fine_n;
  logic [W_BAND-1:0] band_dac_n;
  assign fine     = ~fine_n;
  assign band_dac = ~band_dac_n;
  always_ff @(negedge clk_word or negedge rst_n)
    if (!rst_n) begin
      fine_n <= '0; band_dac_n <= '0;          // fine 1023, band 3
      for (int j = 0; j < 33; j++) kc[j] <= W_FINE'(FINE_MAX);
      code_f2 <= W_FINE'(FINE_MAX);
      band_f2 <= W_BAND'(BAND_TOP); kick_f2 <= 1'b0;
      intg_f <= X_TOP; band_f <= W_BAND'(BAND_TOP); kick_f <= 1'b0; rf <= '0;
      uf1 <= '0; uf3 <= '0; uf5 <= '0; uf7 <= '0; uf9 <= '0; uf11 <= '0; uf13 <= '0; uf15 <= '0; r_f <= '0;
    end else begin
      fine_n     <= ~(kick_f2 ? f_sel : code_f2);
      band_dac_n <= ~band_f2;
      for (int j = 0; j < 33; j++) kc[j] <= kc_n[j];
      code_f2  <= intg_f[W_FRAC+W_FINE-1:W_FRAC];
      band_f2  <= band_f; kick_f2 <= kick_f;
      intg_f <= intg; band_f <= band; kick_f <= kick; rf <= g6_r;
      uf1 <= g6_u1; uf3 <= g6_u3; uf5 <= g6_u5; uf7 <= g6_u7;
      uf9 <= g6_u9; uf11 <= g6_u11; uf13 <= g6_u13; uf15 <= g6_u15; r_f <= rw;
    end

  assign code = intg[W_FRAC+W_FINE-1:W_FRAC];

  // names the logic bench reads: the verdict acted on at this edge
  logic win_end, sum_ok, dens_ok, iso_ok;
  assign win_end = vd;
  assign sum_ok  = vd_sumok;
  assign dens_ok = vd_dens;
  assign iso_ok  = vd_odd;
endmodule
