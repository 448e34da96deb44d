// rx_loop: the loop's word-rate rules: the 21-bit PI filter, the band steps and the wrap (ACQ), the
// lock over windows, the confirmation with IAPD and r = 0 (R5), the double-rate rule (S1), the
// TRACK clamp and unlock rules (R8, R9), the stored code (S4, R10), the warm start and the
// sweep's reach (a sweep that passes base - delta unlocked reloads warm(base) once; base: the stored
// code in a warm sweep, in a cold one the code where HINT_RUN words in a row had c >= 0).
// Clock: clk_word, rising. Reset: rst_n, asynchronous, active low: mode HOLD, band 3, intg at
// code 1023 (the cold start), stored code invalid.
// Gains: c 2^ki and c 2^kp scaled by the DCO's linear code to three bits over 2^gx (the gain
// schedule), so that the loop's gains in relative frequency are alike at every corner and rate.
// Latency: c of a word (rx_detect's combinational output from the word register) moves intg,
// band and fine at the next rising edge: from a word's completion in rx_deser to the DAC code,
// 1 word.
// Controls are levels already synchronised to clk_word: start (load the start code), warm (the
// start is warm), run (ACQ allowed), store_req (freeze and store; answered by store_ack).
// Every rule, word by word: doc/logic.md.
module rx_loop
  import rx_pkg::*;
(
  input  logic                  clk_word,
  input  logic                  rst_n,
  // this word's detector outputs (rx_detect)
  input  logic signed [W_C-1:0] c,
  input  logic [4:0]            n_trans,
  input  logic [4:0]            n_iso,
  input  logic [4:0]            n_eerr,
  // configuration (registers, snapshot into clk_word)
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
  // outputs
  output logic [2:0]            mode,
  output logic [W_BAND-1:0]     band,
  output logic [W_FINE-1:0]     fine,
  output logic [W_FINE-1:0]     code,        // intg's fine part (the reported code, R6)
  output logic                  locked,
  output logic [W_BAND-1:0]     stored_band,
  output logic [W_FINE-1:0]     stored_fine,
  output logic                  stored_valid
);
  localparam int WX = W_INTG + 5;                       // headroom for intg + cg 2^15 (26 bits)
  localparam logic signed [WX-1:0] X_MAX  = WX'(INTG_MAX);
  localparam logic signed [WX-1:0] X_TOP  = WX'(FINE_MAX) <<< W_FRAC;   // code 1023, fraction 0

  logic signed [W_INTG-1:0] intg;
  logic [KW_MAX-1:0]        wcnt;          // words of the window so far
  logic signed [W_SUMC-1:0] sumc;
  logic [W_CNT-1:0]         acc_trans, acc_iso, acc_eerr;
  logic [W_NWIN-1:0]        qcount;
  logic [W_BAND-1:0]        cp1_band, cp2_band;  // checkpoints: (band, intg) at the start of
  logic signed [W_INTG-1:0] cp1_intg, cp2_intg;  //   this window (cp1) and the previous one (cp2)
  logic                     armed;
  logic                     reach_on;      // the sweep's one reload is still to come
  logic [W_XL-1:0]          reach_floor;   // its floor: the base's linear code less delta
  logic [W_BAND-1:0]        reach_band;    // its base: the stored code (warm) or the hint's (cold)
  logic [W_FINE-1:0]        reach_fine;
  logic                     hint_used;     // this pass has had its hint (a wrap clears it)
  logic [3:0]               run_pos;       // ACQ: words in a row with c >= 0, to 15

  // --- the warm offset: (band, fine) -> (band', intg') ------------------------------------
  // delta = ceil((band S + fine + B0) / 32) = ((x + 31) * 1) >> 5 (WARM_*: rx_pkg)
  function automatic logic [W_BAND+W_INTG-1:0] warm_code(input logic [W_BAND-1:0] b,
                                                         input logic [W_FINE-1:0] f,
                                                         input logic [W_CODE-1:0] s,
                                                         input logic [W_CODE-1:0] m,
                                                         input logic [W_B0-1:0]   base);
    logic [15:0] x;
    logic [31:0] prod;
    logic [15:0] delta;
    logic signed [17:0] fu;
    logic [W_BAND-1:0] bo;
    x     = 16'(b) * 16'(s) + 16'(f) + 16'(base);
    prod  = (32'(x) + 32'(WARM_ADD)) * 32'(WARM_MUL);
    delta = 16'(prod >> WARM_SHIFT);
    fu    = 18'(f) + 18'(delta);
    bo    = b;
    if (fu > 18'(FINE_MAX)) begin
      if (b < W_BAND'(BAND_TOP)) begin
        bo = b + 1'b1;
        fu = fu - 18'(s) + 18'(m);
        if (fu < 0) fu = '0;
        if (fu > 18'(FINE_MAX)) fu = 18'(FINE_MAX);
      end else begin
        fu = 18'(FINE_MAX);
      end
    end
    warm_code = {bo, W_INTG'(fu[W_FINE-1:0]) <<< W_FRAC};
  endfunction

  // the warm sweep's floor: x - delta, x = band S + fine + B0 of the stored code (in xl's units)
  function automatic logic [W_XL-1:0] warm_floor(input logic [W_BAND-1:0] b,
                                                 input logic [W_FINE-1:0] f,
                                                 input logic [W_CODE-1:0] s,
                                                 input logic [W_B0-1:0]   base);
    logic [15:0] x;
    logic [31:0] prod;
    x     = 16'(b) * 16'(s) + 16'(f) + 16'(base);
    prod  = (32'(x) + 32'(WARM_ADD)) * 32'(WARM_MUL);
    warm_floor = W_XL'(x - 16'(prod >> WARM_SHIFT));
  endfunction

  function automatic logic [W_FINE-1:0] sat_fine(input logic signed [WX-1:0] x);
    if (x < 0)            sat_fine = '0;
    else if (x > X_MAX)   sat_fine = W_FINE'(FINE_MAX);
    else                  sat_fine = x[W_FRAC+W_FINE-1:W_FRAC];
  endfunction

  // --- the gain schedule (doc/logic.md, "Gain schedule") ---------------------------------------
  // The DCO's fine step in relative frequency goes as 1/xl, xl = band S + code + B0 (its current
  // in fine LSBs). c is multiplied by xl to three significant bits, 2^p (4 + m) / 4, over 2^gx,
  // in the integral, proportional and sweep (r) paths alike, and by 3/4 more when gx[4] is set
  // (a half step between powers of two): the loop's gains in relative frequency stay within
  // -20 %..0 of (xl's ppm a code) xl 2^-gx at every corner and rate. xl comes from the registered
  // band and intg, in parallel with the detector; on c's path: c (4 + m) and its 3/4, three adds,
  // before the shift that was there. gx[3:0] = 0: no schedule (c 2^ki, c 2^kp).
  logic [W_XL-1:0]          xl;
  logic [3:0]               g_p;
  logic [1:0]               g_m;
  logic signed [6:0]        sh_i, sh_p;
  logic signed [W_CG-1:0]   cg, cg0;
  logic [3:0]               gxe;

  function automatic logic signed [6:0] sh_clamp(input logic signed [6:0] v);
    if (v > 7'sd15)       sh_clamp = 7'(SH_MAX);
    else if (v < -7'sd8)  sh_clamp = -7'(SH_NEG);
    else                  sh_clamp = v;
  endfunction

  function automatic logic signed [WX-1:0] shift_cg(input logic signed [W_CG-1:0] v,
                                                    input logic signed [6:0] sh);
    if (sh >= 0) shift_cg = WX'(v) <<< sh;
    else         shift_cg = WX'(v) >>> (-sh);
  endfunction

  always_comb begin
    logic [3:0] ki_m, kp_m;
    xl = W_XL'(band) * W_XL'(s_step) + W_XL'(intg[W_FRAC+W_FINE-1:W_FRAC]) + W_XL'(b0);
    g_p = '0;
    for (int i = 0; i < W_XL; i++) if (xl[i]) g_p = 4'(i);
    g_m = 2'({xl, 2'b00} >> g_p);                         // xl's two bits below its leading one
    ki_m = (mode == LM_ACQ) ? ki_acq : (mode == LM_CONFIRM) ? ki_cnf : ki_trk;
    kp_m = (mode == LM_ACQ) ? kp_acq : (mode == LM_CONFIRM) ? kp_cnf : kp_trk;
    gxe = gx[3:0] + (gx[4] ? 4'd2 : 4'd0);                // x 3/4: three times, two more right
    cg0 = W_CG'(c) * $signed({1'b0, 1'b1, g_m});
    if (gx[3:0] == '0) begin
      cg   = W_CG'(c);
      sh_i = 7'(ki_m);
      sh_p = 7'(kp_m);
    end else begin
      cg   = gx[4] ? cg0 + (cg0 <<< 1) : cg0;
      sh_i = sh_clamp(7'(ki_m) + 7'(g_p) - 7'sd2 - 7'(gxe));
      sh_p = sh_clamp(7'(kp_m) + 7'(g_p) - 7'sd2 - 7'(gxe));
    end
  end

  // --- this word's window totals and verdicts -----------------------------------------------
  logic [3:0]               kwe;
  logic [W_NWIN-1:0]        ne;
  logic                     win_end;
  logic signed [W_SUMC-1:0] tot_c, abs_c;
  logic [W_CNT-1:0]         tot_trans, tot_iso, tot_eerr;
  logic [W_CNT+2:0]         bits;
  logic                     dens_ok, iso_ok, eerr_ok, eerr_lock, eerr_track, sum_ok, sum_bad, data_ok;

  always_comb begin
    kwe       = (kw > W_KW'(KW_MAX)) ? 4'(KW_MAX) : 4'(kw);
    ne        = (n_win == '0) ? W_NWIN'(1) : n_win;
    win_end   = (32'(wcnt) >= (32'(1) << kwe) - 1);
    tot_c     = sumc + W_SUMC'(c);
    abs_c     = (tot_c < 0) ? -tot_c : tot_c;
    tot_trans = acc_trans + W_CNT'(n_trans);
    tot_iso   = acc_iso + W_CNT'(n_iso);
    tot_eerr  = acc_eerr + W_CNT'(n_eerr);
    bits      = (W_CNT+3)'(W_WORD) << kwe;
    dens_ok   = ((W_CNT+3)'(tot_trans) * 4 >= bits * DENS_LO_NUM) &&
                ((W_CNT+3)'(tot_trans) * 4 <= bits * DENS_HI_NUM);
    iso_ok    = (W_CNT+3)'(tot_iso) >= ((W_CNT+3)'(ISO_PER_WORD) << kwe);
    eerr_ok   = (W_CNT+3)'(tot_eerr) <= (bits >> EERR_SHIFT);
    eerr_lock = (W_CNT+3)'(tot_eerr) <= (bits >> EERR_LOCK_SHIFT);
    eerr_track = (W_CNT+3)'(tot_eerr) <= (bits >> EERR_TRACK_SHIFT);
    sum_ok    = (abs_c <= $signed({1'b0, t_lock}));
    sum_bad   = (abs_c >  $signed({1'b0, t_unlock}));
    data_ok   = dens_ok && eerr_ok;
  end

  // --- the word's update ----------------------------------------------------------------------
  always_ff @(posedge clk_word or negedge rst_n) begin
    logic signed [WX-1:0] x, out;
    logic [W_BAND-1:0] b_n;
    logic [2:0] m_n;
    logic [W_NWIN-1:0] q_n;
    logic kick;        // 1: fine = out (proportional path); 0: fine = intg's code
    logic restart;     // 1: the mode changed, a band step, wrap or reload; a fresh window and checkpoints
    logic clamp;
    logic [W_BAND+W_INTG-1:0] wc;
    logic [3:0] run_n;
    if (!rst_n) begin
      mode <= LM_HOLD; band <= W_BAND'(BAND_TOP); intg <= W_INTG'(X_TOP);
      fine <= W_FINE'(FINE_MAX); locked <= 1'b0; armed <= 1'b0; store_ack <= 1'b0;
      wcnt <= '0; sumc <= '0; acc_trans <= '0; acc_iso <= '0; acc_eerr <= '0; qcount <= '0;
      cp1_band <= W_BAND'(BAND_TOP); cp2_band <= W_BAND'(BAND_TOP);
      cp1_intg <= W_INTG'(X_TOP); cp2_intg <= W_INTG'(X_TOP);
      stored_band <= '0; stored_fine <= '0; stored_valid <= 1'b0;
      reach_on <= 1'b0; reach_floor <= '0; reach_band <= '0; reach_fine <= '0;
      hint_used <= 1'b0; run_pos <= '0;
    end else begin
      run_pos <= '0;                                     // outside ACQ; ACQ counts below
      x = WX'(intg); b_n = band; m_n = mode; q_n = qcount;
      kick = 1'b0; restart = 1'b0; clamp = 1'b0;
      out = '0;
      if (!store_req) store_ack <= 1'b0;

      if (start) begin                                   // load the start code (cold or warm)
        if (warm && stored_valid) begin
          wc = warm_code(stored_band, stored_fine, s_step, m_margin, b0);
          b_n = wc[W_BAND+W_INTG-1:W_INTG]; x = WX'(wc[W_INTG-1:0]);
          reach_on <= 1'b1; reach_floor <= warm_floor(stored_band, stored_fine, s_step, b0);
          reach_band <= stored_band; reach_fine <= stored_fine; hint_used <= 1'b1;
        end else begin
          b_n = W_BAND'(BAND_TOP); x = X_TOP;
          reach_on <= 1'b0; hint_used <= 1'b0;
        end
        m_n = LM_HOLD; restart = 1'b1;
        armed <= 1'b1;
      end else if (!run) begin
        m_n = LM_HOLD;
      end else if (store_req && !store_ack) begin         // STORE: freeze and store (R10)
        if (mode == LM_TRACK) begin
          stored_band <= band; stored_fine <= intg[W_FRAC+W_FINE-1:W_FRAC]; stored_valid <= 1'b1;
        end
        m_n = LM_HOLD;
        store_ack <= 1'b1;
      end else if (mode == LM_HOLD) begin
        if (armed && !store_req) begin
          m_n = LM_ACQ; restart = 1'b1;
          armed <= 1'b0;
        end
      end else if (mode == LM_WAIT) begin                  // unlocked with no data: held
        if (win_end && data_ok) begin
          wc = warm_code(stored_band, stored_fine, s_step, m_margin, b0);
          b_n = wc[W_BAND+W_INTG-1:W_INTG]; x = WX'(wc[W_INTG-1:0]);
          m_n = LM_ACQ; restart = 1'b1;
          reach_on <= 1'b1; reach_floor <= warm_floor(stored_band, stored_fine, s_step, b0);
          reach_band <= stored_band; reach_fine <= stored_fine; hint_used <= 1'b1;
        end
      end else begin                                      // ACQ, CONFIRM, TRACK: the PI filter
        x = WX'(intg) + shift_cg(cg, sh_i);
        kick = 1'b1;
        if (mode == LM_ACQ) begin
          if (win_end && sum_ok && dens_ok && !iso_ok)     // S1: no single-bit run: drop and sweep on
            x = x - (WX'(S1_DROP) <<< W_FRAC);
          if (x > X_MAX) x = X_MAX;
          if (band != '0 && x < $signed(WX'(l_mark) <<< W_FRAC)) begin   // band step at the low-water mark
            b_n = band - 1'b1;
            x = x + $signed((WX'(s_step) + WX'(m_margin)) <<< W_FRAC);
            restart = 1'b1;                                // a fresh window and count after it
          end else if (band == '0 && x < 0) begin          // wrap: band 3, code 1023
            b_n = W_BAND'(BAND_TOP);
            x = X_TOP;
            restart = 1'b1;
            reach_on <= 1'b0; hint_used <= 1'b0;           // a new pass: a new hint allowed
          end
          run_n = (c >= 0) ? ((run_pos == 4'd15) ? 4'd15 : run_pos + 4'd1) : 4'd0;
          if (reach_on && xl < reach_floor) begin          // the sweep passed base - delta unlocked:
            wc = warm_code(reach_band, reach_fine, s_step, m_margin, b0);     // warm(base) once more
            b_n = wc[W_BAND+W_INTG-1:W_INTG]; x = WX'(wc[W_INTG-1:0]);
            restart = 1'b1; kick = 1'b0;
            reach_on <= 1'b0;
            run_n = '0;
          end else if (!reach_on && !hint_used && 32'(run_n) >= HINT_RUN) begin   // the rate is near:
            reach_on <= 1'b1; hint_used <= 1'b1;           // the reach from this code
            reach_band <= band; reach_fine <= intg[W_FRAC+W_FINE-1:W_FRAC];
            reach_floor <= warm_floor(band, intg[W_FRAC+W_FINE-1:W_FRAC], s_step, b0);
          end
          run_pos <= run_n;
          if (win_end && !restart) begin                  // no verdict across a step, wrap or reload
            if (sum_ok && dens_ok && iso_ok) begin
              q_n = qcount + 1'b1;
              if (q_n >= ne) begin m_n = LM_CONFIRM; restart = 1'b1; end
            end else q_n = '0;
          end
        end else begin                                    // CONFIRM, TRACK: clamped, no band step
          if (x < 0)      begin x = '0;    clamp = 1'b1; end
          if (x > X_MAX)  begin x = X_MAX; clamp = 1'b1; end
          if (mode == LM_CONFIRM) begin
            if (clamp || (win_end && !(sum_ok && dens_ok && iso_ok && eerr_lock))) begin   // R5: back to ACQ from intg + delta
              wc = warm_code(band, x[W_FRAC+W_FINE-1:W_FRAC], s_step, m_margin, b0);
              b_n = wc[W_BAND+W_INTG-1:W_INTG]; x = WX'(wc[W_INTG-1:0]);
              m_n = LM_ACQ; restart = 1'b1; kick = 1'b0;
            end else if (win_end) begin
              q_n = qcount + 1'b1;
              if (q_n >= ne) begin m_n = LM_TRACK; restart = 1'b1; end
            end
          end else begin                                  // TRACK: unlock rules (R8; a slip: edge errors)
            if (clamp || (win_end && (!data_ok || sum_bad || !eerr_track))) begin
              stored_band <= cp2_band; stored_fine <= cp2_intg[W_FRAC+W_FINE-1:W_FRAC];
              stored_valid <= 1'b1;
              b_n = cp2_band; x = WX'(cp2_intg);          // hold the code until a window has data,
              m_n = LM_WAIT;                              // then warm re-acquisition (WAIT)
              restart = 1'b1; kick = 1'b0;
            end
          end
        end
        out = x + shift_cg(cg, sh_p);
      end

      if (m_n != mode) restart = 1'b1;
      mode   <= m_n;
      band   <= b_n;
      intg   <= W_INTG'(x);
      fine   <= kick ? sat_fine(out) : x[W_FRAC+W_FINE-1:W_FRAC];
      locked <= (m_n == LM_TRACK);
      if (restart) begin
        wcnt <= '0; sumc <= '0; acc_trans <= '0; acc_iso <= '0; acc_eerr <= '0;
        qcount <= '0;
        cp1_band <= b_n; cp2_band <= b_n; cp1_intg <= W_INTG'(x); cp2_intg <= W_INTG'(x);
      end else if (mode == LM_HOLD) begin
        wcnt <= '0; sumc <= '0; acc_trans <= '0; acc_iso <= '0; acc_eerr <= '0;
      end else if (win_end) begin
        wcnt <= '0; sumc <= '0; acc_trans <= '0; acc_iso <= '0; acc_eerr <= '0;
        qcount <= q_n;
        cp2_band <= cp1_band; cp2_intg <= cp1_intg;
        cp1_band <= b_n;      cp1_intg <= W_INTG'(x);
      end else begin
        wcnt <= wcnt + 1'b1; sumc <= tot_c;
        acc_trans <= tot_trans; acc_iso <= tot_iso; acc_eerr <= tot_eerr;
      end
    end
  end

  assign code = intg[W_FRAC+W_FINE-1:W_FRAC];
endmodule
