// rx_logic: the receiver slice's logic. clk_word domain: the 1:2 (rx_deser), the ABPD/IAPD
// detector and sum (rx_detect), the loop (rx_loop: PI filter, bands, lock, unlock, stored code)
// and the PRBS7 checker (rx_prbs7). pclk domain: the APB registers (rx_apb) and the wake
// sequencer (rx_seq). Levels cross by two-flop synchronisers (rx_sync2), multi-bit values by
// request/acknowledge snapshots (rx_snap): the configuration into clk_word, the status and the
// stored code out of it.
// Clocks: clk_word (f_DCO / 8, both edges in the 1:2) and pclk (APB, 50 MHz), asynchronous.
// Resets: rst_n for the clk_word domain and presetn for both domains, each asynchronous and
// active low, released through a two-flop reset synchroniser in its own domain (clk_word's takes
// rst_n && presetn). `locked` and STATUS's locked bit are gated by en_dco.
// Latency: band and fine are launched on clk_word's falling edge 1.5 words after the rising edge
// that completes a word (rx_detect's S0 and S1, rx_loop's S2); the integral follows 1.5 words later.
// Register map, rules and the table of stages: doc/logic.md.
module rx_logic
  import rx_pkg::*;
(
  input  logic                clk_word,
  input  logic                rst_n,
  input  logic [W_D-1:0]      d_in,
  input  logic [W_D-1:0]      e_in,
  output logic [W_BAND-1:0]   band,
  output logic [W_FINE-1:0]   fine,
  output logic [2:0]          boost,
  output logic                en_bias,
  output logic                en_rx,
  output logic                en_fast,
  output logic                en_dco,
  input  logic                pclk,
  input  logic                presetn,
  input  logic                psel,
  input  logic                penable,
  input  logic                pwrite,
  input  logic [W_ADDR-1:0]   paddr,
  input  logic [W_REG-1:0]    pwdata,
  output logic [W_REG-1:0]    prdata,
  output logic                pready,
  output logic [W_WORD-1:0]   rx_data,
  output logic                locked,
  output logic                fail
);
  // --- resets ---------------------------------------------------------------------------------
  logic rst_w, rst_p;
  rx_rst_sync u_rst_w (.clk(clk_word), .arst_n(rst_n && presetn), .rst_n(rst_w));   // presetn too (T3)
  rx_rst_sync u_rst_p (.clk(pclk),     .arst_n(presetn), .rst_n(rst_p));

  // --- pclk domain ----------------------------------------------------------------------------
  logic enable, warm_en, idle_req, wake_req, idle_take, wake_take, pclr_t;
  logic [W_R-1:0] r_p, r_far_p;
  logic [W_GAIN-1:0] ki_acq_p, kp_acq_p, ki_cnf_p, kp_cnf_p, ki_trk_p, kp_trk_p;
  logic [W_KW-1:0] kw_p;
  logic [W_NWIN-1:0] n_p;
  logic [W_REG-1:0] t_p, tu_p;
  logic [W_CODE-1:0] s_p, m_p, l_p;
  logic [W_B0-1:0] b0_p;
  logic [W_GX-1:0] gx_p;
  logic [W_TIME-1:0] t_start, t_acq, t_warm;
  logic [2:0] seq_state;
  logic store_timeout;
  logic seq_start, seq_warm, seq_run, seq_store;
  logic locked_s, waiting_s, ack_s, st_upd;

  // status from clk_word: {mode, locked, band, code, stored band, stored fine, valid, prbs count, sync}
  localparam int W_ST = 3 + 1 + W_BAND + W_FINE + W_BAND + W_FINE + 1 + W_ERRCNT + 1;
  logic [W_ST-1:0] st_w, st_p;
  logic [2:0] mode_p;
  logic locked_p, stored_valid_p, prbs_sync_p;
  logic [W_BAND-1:0] band_p, stored_band_p;
  logic [W_FINE-1:0] code_p, stored_fine_p;
  logic [W_ERRCNT-1:0] prbs_count_p;
  assign {mode_p, locked_p, band_p, code_p, stored_band_p, stored_fine_p, stored_valid_p,
          prbs_count_p, prbs_sync_p} = st_p;

  rx_apb u_apb (
    .pclk(pclk), .presetn(rst_p), .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr),
    .pwdata(pwdata), .prdata(prdata), .pready(pready),
    .enable(enable), .warm_en(warm_en), .idle_req(idle_req), .wake_req(wake_req),
    .idle_take(idle_take), .wake_take(wake_take), .pclr_t(pclr_t),
    .boost(boost), .r(r_p), .r_far(r_far_p), .ki_acq(ki_acq_p), .kp_acq(kp_acq_p), .ki_cnf(ki_cnf_p), .kp_cnf(kp_cnf_p),
    .ki_trk(ki_trk_p), .kp_trk(kp_trk_p),
    .kw(kw_p), .n_win(n_p), .t_lock(t_p), .t_unlock(tu_p), .s_step(s_p), .m_margin(m_p), .l_mark(l_p),
    .b0(b0_p), .gx(gx_p), .t_start(t_start), .t_acq(t_acq), .t_warm(t_warm),
    .seq_state(seq_state), .fail(fail), .store_timeout(store_timeout), .loop_mode(mode_p),
    .loop_locked(locked_p && en_dco), .band(band_p), .code(code_p), .stored_band(stored_band_p),
    .stored_fine(stored_fine_p), .stored_valid(stored_valid_p), .prbs_count(prbs_count_p),
    .prbs_sync(prbs_sync_p));

  rx_seq u_seq (
    .pclk(pclk), .presetn(rst_p), .enable(enable), .warm_en(warm_en), .idle_req(idle_req),
    .wake_req(wake_req), .t_start(t_start), .t_acq(t_acq), .t_warm(t_warm),
    .idle_take(idle_take), .wake_take(wake_take),
    .locked_s(locked_s), .waiting_s(waiting_s), .ack_s(ack_s), .snap_upd(st_upd),
    .start(seq_start), .warm(seq_warm), .run(seq_run), .store_req(seq_store),
    .state(seq_state), .en_bias(en_bias), .en_rx(en_rx), .en_fast(en_fast), .en_dco(en_dco),
    .fail(fail), .store_timeout(store_timeout));

  // --- crossings ------------------------------------------------------------------------------
  localparam int W_CFG = 2 * W_R + 6 * W_GAIN + W_KW + W_NWIN + 2 * W_REG + 3 * W_CODE + W_B0 + W_GX;
  localparam logic [W_CFG-1:0] CFG_DEF = {W_R'(DEF_R), W_R'(DEF_R_FAR), W_GAIN'(DEF_KI_ACQ), W_GAIN'(DEF_KP_ACQ), W_GAIN'(DEF_KI_CNF), W_GAIN'(DEF_KP_CNF),
      W_GAIN'(DEF_KI_TRK), W_GAIN'(DEF_KP_TRK), W_KW'(DEF_KW), W_NWIN'(DEF_N), W_REG'(DEF_T),
      W_REG'(DEF_T_U), W_CODE'(DEF_S), W_CODE'(DEF_M), W_CODE'(DEF_L), W_B0'(DEF_B0), W_GX'(DEF_GX)};
  logic [W_CFG-1:0] cfg_w;
  logic cfg_upd_unused;
  logic [W_R-1:0] r_w, r_far_w;
  logic [W_GAIN-1:0] ki_acq_w, kp_acq_w, ki_cnf_w, kp_cnf_w, ki_trk_w, kp_trk_w;
  logic [W_KW-1:0] kw_w;
  logic [W_NWIN-1:0] n_w;
  logic [W_REG-1:0] t_w, tu_w;
  logic [W_CODE-1:0] s_w, m_w, l_w;
  logic [W_B0-1:0] b0_w;
  logic [W_GX-1:0] gx_w;
  assign {r_w, r_far_w, ki_acq_w, kp_acq_w, ki_cnf_w, kp_cnf_w, ki_trk_w, kp_trk_w, kw_w, n_w, t_w, tu_w, s_w, m_w, l_w, b0_w, gx_w} = cfg_w;

  rx_snap #(.W(W_CFG), .RESET_VAL(CFG_DEF)) u_cfg_snap (
    .src_clk(pclk), .src_rst_n(rst_p),
    .src_data({r_p, r_far_p, ki_acq_p, kp_acq_p, ki_cnf_p, kp_cnf_p, ki_trk_p, kp_trk_p, kw_p, n_p, t_p, tu_p, s_p, m_p, l_p, b0_p, gx_p}),
    .dst_clk(clk_word), .dst_rst_n(rst_w), .dst_data(cfg_w), .dst_upd(cfg_upd_unused));

  rx_snap #(.W(W_ST)) u_st_snap (
    .src_clk(clk_word), .src_rst_n(rst_w), .src_data(st_w),
    .dst_clk(pclk), .dst_rst_n(rst_p), .dst_data(st_p), .dst_upd(st_upd));

  logic start_w, warm_w, run_w, store_w, pclr_w, pclr_d, ack_w, waiting_w;
  logic locked_w;                          // the loop's own lock flag (clk_word)
  rx_sync2 u_s_start (.clk(clk_word), .rst_n(rst_w), .d(seq_start), .q(start_w));
  rx_sync2 u_s_warm  (.clk(clk_word), .rst_n(rst_w), .d(seq_warm),  .q(warm_w));
  rx_sync2 u_s_run   (.clk(clk_word), .rst_n(rst_w), .d(seq_run),   .q(run_w));
  rx_sync2 u_s_store (.clk(clk_word), .rst_n(rst_w), .d(seq_store), .q(store_w));
  rx_sync2 u_s_pclr  (.clk(clk_word), .rst_n(rst_w), .d(pclr_t),    .q(pclr_w));
  rx_sync2 u_s_lock  (.clk(pclk), .rst_n(rst_p), .d(locked_w),  .q(locked_s));
  rx_sync2 u_s_wait  (.clk(pclk), .rst_n(rst_p), .d(waiting_w), .q(waiting_s));
  rx_sync2 u_s_ack   (.clk(pclk), .rst_n(rst_p), .d(ack_w),     .q(ack_s));

  // --- clk_word domain ------------------------------------------------------------------------
  logic [W_WORD-1:0] d_word, e_word;
  logic signed [W_C-1:0] c;
  logic [4:0] n_trans, n_odd, n_eerr;
  logic [W_D-1:0] d_lo, e_lo;              // rx_deser's falling half
  logic [16:0] clo_oh, chi_oh;             // S0, S1: one-hots of c_lo + 8, c_hi + 8 (the kick's select)
  logic [W_R-1:0] r_f;                      // the sweep's bias r_w, a falling-edge copy
  logic [W_BAND-1:0] band_loop;            // the loop's band (reported); band is the DAC's
  logic [2:0] mode;
  logic [W_FINE-1:0] code, stored_fine;
  logic [W_BAND-1:0] stored_band;
  logic stored_valid, prbs_sync;
  logic acq;                               // the detector's mode (ABPD and r): the loop in ACQ
  logic [W_ERRCNT-1:0] prbs_count;

  always_ff @(posedge clk_word or negedge rst_w)
    if (!rst_w) pclr_d <= 1'b0;
    else        pclr_d <= pclr_w;

  rx_deser u_deser (.clk_word(clk_word), .rst_n(rst_w), .d_in(d_in), .e_in(e_in),
                    .d_lo(d_lo), .e_lo(e_lo), .d_word(d_word), .e_word(e_word));

  rx_detect u_detect (.clk_word(clk_word), .rst_n(rst_w), .d_lo(d_lo), .e_lo(e_lo), .d_word(d_word),
                      .e_word(e_word), .acq(acq), .r_f(r_f), .c(c), .clo_oh(clo_oh), .chi_oh(chi_oh),
                      .n_trans(n_trans), .n_odd(n_odd), .n_eerr(n_eerr));

  rx_loop u_loop (.clk_word(clk_word), .rst_n(rst_w), .c(c), .clo_oh(clo_oh), .chi_oh(chi_oh), .n_trans(n_trans), .n_odd(n_odd),
                  .n_eerr(n_eerr), .r(r_w), .r_far(r_far_w), .r_f(r_f), .ki_acq(ki_acq_w), .kp_acq(kp_acq_w), .ki_cnf(ki_cnf_w), .kp_cnf(kp_cnf_w), .ki_trk(ki_trk_w),
                  .kp_trk(kp_trk_w), .kw(kw_w), .n_win(n_w), .t_lock(t_w), .t_unlock(tu_w),
                  .s_step(s_w), .m_margin(m_w), .l_mark(l_w), .b0(b0_w), .gx(gx_w),
                  .start(start_w), .warm(warm_w), .run(run_w), .store_req(store_w),
                  .store_ack(ack_w), .mode(mode), .acq(acq), .band(band_loop), .band_dac(band), .fine(fine), .code(code),
                  .locked(locked_w), .stored_band(stored_band), .stored_fine(stored_fine),
                  .stored_valid(stored_valid));

  rx_prbs7 u_prbs (.clk_word(clk_word), .rst_n(rst_w), .data(d_word), .clr(pclr_w ^ pclr_d),
                   .count(prbs_count), .sync(prbs_sync));

  assign rx_data   = d_word;
  assign waiting_w = (mode == LM_WAIT);
  // `locked` falls with the DCO's enable, at once: with no clock the loop can't clear its own (V3, T3)
  assign locked    = locked_w && en_dco;
  assign st_w = {mode, locked_w, band_loop, code, stored_band, stored_fine, stored_valid, prbs_count, prbs_sync};
endmodule
