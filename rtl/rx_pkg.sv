// rx_pkg: widths, register map, state codes and register defaults of rx_logic.
// One source for the defaults: model/registers.py parses the localparams named DEF_* below
// (one `localparam int DEF_NAME = value;` a line), and a test fails if it can't.
// Rules and the exact behaviour word by word: doc/logic.md.
package rx_pkg;

  // --- widths ---------------------------------------------------------------------------------
  localparam int W_D      = 8;    // d_in, e_in: one ckd4 cycle of the four samplers
  localparam int W_WORD   = 16;   // the retimed word: 16 data + 16 edge bits, bit 0 oldest
  localparam int W_C      = 6;    // the correction c = nL - nE - r, two's complement
  localparam int W_INTG   = 21;   // the PI filter's integral, two's complement
  localparam int W_FRAC   = 10;   // fraction bits of intg below the fine code
  localparam int W_FINE   = 10;   // the DAC's fine code
  localparam int W_BAND   = 2;    // the band
  localparam int W_GAIN   = 4;    // ki, kp (shift counts)
  localparam int W_R      = 4;    // acquisition bias r (virtual earlies a word)
  localparam int W_KW     = 4;    // window 2^kw words
  localparam int W_NWIN   = 4;    // N windows
  localparam int W_SUMC   = 17;   // sum of c over a window (|c| <= 32, 2^KW_MAX words)
  localparam int W_CNT    = 15;   // per-window bit counts (16 * 2^KW_MAX)
  localparam int W_CODE   = 10;   // S, M, L
  localparam int W_B0     = 13;   // B0
  localparam int W_GX     = 5;    // the gain schedule: [3:0] reference exponent, [4] times 3/4
  localparam int W_XL     = 14;   // the linear code band S + code + B0 (<= 3 1023 + 1023 + 8191)
  localparam int W_KM     = 12;   // the kick's unit multiples m u, m = 0..8 (u <= KICK_UNIT_MAX)
  localparam int W_KU     = 9;    // the kick's unit u (2^-KICK_FRAC code a unit of c)
  localparam int W_IU     = 15;   // the integral's unit ui (2^-W_FRAC code a unit of c)
  localparam int W_IM     = 18;   // its multiples m ui, m = 0..7
  localparam int W_KR     = 13;   // R = r u, the bias's share of the kick
  localparam int W_REG    = 16;   // APB data
  localparam int W_ADDR   = 6;    // APB address: the register number (one 16-bit register an address)
  localparam int W_TIME   = 16;   // t_start, t_acq, t_warm in ticks
  localparam int W_ERRCNT = 16;   // PRBS error count, saturating

  localparam int KW_MAX      = 10;   // kw above this is taken as 10
  localparam int SH_MAX      = 15;   // the scheduled gain shift is clamped to -SH_NEG..SH_MAX
  localparam int SH_NEG      = 8;
  localparam int FINE_MAX    = (1 << W_FINE) - 1;          // 1023
  localparam int INTG_MAX    = (1 << (W_FINE + W_FRAC)) - 1; // 2^20 - 1: fine 1023, fraction all ones
  localparam int BAND_TOP    = (1 << W_BAND) - 1;          // 3

  // --- constants of the rules (doc/logic.md) --------------------------------------------------
  localparam int TICK_PCLK      = 16;  // one tick of t_start, t_acq, t_warm: 16 pclk = 320 ns
  localparam int STORE_TIMEOUT  = 64;  // pclk cycles STORE waits for the acknowledge and snapshots
  localparam int STORE_SNAPS    = 2;   // status snapshots completed after the acknowledge (R10)
  localparam int S1_DROP        = 64;  // codes intg drops on a window with no single-bit run (S1)
  localparam int DENS_LO_NUM    = 1;   // transition density window 25 % .. 75 % (R8):
  localparam int DENS_HI_NUM    = 3;   //   trans * 4 >= 1 * bits and trans * 4 <= 3 * bits
  localparam int ODD_PER_WORD   = 2;   // S1: at least 2 2^kw odd-length runs (1, 3, 5, 7 bits) in a window
  localparam int EERR_SHIFT     = 3;   // edge errors above bits/8 in a window: no data (R8, noise)
  localparam int EERR_LOCK_SHIFT = 9; // CONFIRM: edge errors above bits/512 fail a window (R5: a slip)
  localparam int EERR_TRACK_SHIFT = 11; // TRACK: edge errors above bits/2048 (any in a 64-word window) unlock (R8: a slip)
  localparam int WARM_MUL       = 11;  // delta = (x * 11 + 255) >> 8 = ceil(11 x / 256) = ceil(0.043 x):
  localparam int WARM_ADD       = 255; //   >= 2.21 % of frequency on every typed law (ceil(x / 32) gave
  localparam int WARM_SHIFT     = 8;   //   1.61 %; doc/logic.md)
  localparam int KICK_FRAC      = 4;   // the kick in 2^-4 code: fine = sat((intg >> 6 + c u) >> 4) (doc/logic.md)
  localparam int KICK_UNIT_MAX  = 511; // the kick's unit u, 2^-4 code a unit of c: at most 32 codes
  localparam int INTG_UNIT_MAX  = 32767; // the integral's unit ui, 2^-10 code a unit of c: at most 32 codes
  localparam int HINT_RUN       = 2;   // ACQ: words in a row with c >= 0 (formed in ACQ) that mark the
                                       //   rate near: the sweep's reach from there at r_near
  localparam int HINT_FLOOR_K   = 2;   // the hint's reach floor: HINT_FLOOR_K deltas below its base
  localparam int STEP_LESS      = 16;  // ACQ's band step with the reach on (a warm sweep, a reach or its
                                       //   retry) lands S - 16 codes up, no M, the reach kept: at or
                                       //   above the frequency it left wherever the rate is in range
                                       //   (the DCO's 3 to 2 and 1 to 0 steps are worth 731 to 746 codes
                                       //   there, doc/logic.md)
  localparam int STEP_LESS_21   = 32;  //   from band 2 to 1 (both band bits switch; 719 to 730 codes'
                                       //   worth there): S - 32
  localparam int ARMED_SLACK    = 3;   // REACH 3 (armed, r_far): a word counts toward the dwell with
                                       //   c >= -3, lates - earlies >= r_far - 3 (doc/logic.md)
  localparam int CNF_BIAS       = 3;   // CONFIRM's first window: virtual earlies a word (times the
                                       //   transitions a word over 8, as r, at most 3) in the integral,
                                       //   sums and kick: above the push of the kick's lag (2.22 a word
                                       //   at GAIN_C), no point above the rate holds (doc/failures.md)
  localparam int PRBS_ORDER     = 7;   // x^7 + x^6 + 1
  localparam int PRBS_TAP       = 6;
  localparam int PRBS_ZERO_RUN  = 7;   // seven or more zeros in a row count as errors (S3)
  localparam int PRBS_SYNC_WORDS = 2;  // clean words in a row before sync rises
  localparam int PRBS_LATENCY   = 3;   // rising edges from a word in rx_data to its errors in count and sync

  // --- register defaults ----------------------------------------------------------------------
  localparam int DEF_BOOST   = 5;     // CTLE boost code of the long channel (the short one's is 2: model/registers.py)
  localparam int DEF_R       = 4;     // virtual earlies a word while unlocked (P1); r_near after the dwell
  localparam int DEF_R_FAR   = 8;     // r_far, the sweep's bias until the dwell (not scaled); 0: R's (one rate)
  localparam int DEF_KI_ACQ  = 7;     // s = r_far 2^(ki - 10) = 1 code a word (R7)
  localparam int DEF_KP_ACQ  = 11;
  localparam int DEF_KI_CNF  = 7;     // confirmation gains (CONFIRM's first window; the later ones at GAIN_T):
  localparam int DEF_KP_CNF  = 11;    // the warm relock's confirmation at ff
  localparam int DEF_KI_TRK  = 6;     // intg wanders half as far in TRACK as with 7 (stored code, R6, S4)
  localparam int DEF_KP_TRK  = 10;    // kp 11 gave 0.156 UIpp JTOL at 20 MHz at ff (doc/logic.md)
  localparam int DEF_KW      = 6;     // window 64 words
  localparam int DEF_N       = 2;     // windows in a row, before and after the switch to IAPD
  localparam int DEF_T       = 96;    // |sum c| <= T over a window qualifies (128 let R5's gains lock off the rate)
  localparam int DEF_T_U     = 192;   // |sum c| > T_u over a window unlocks (R8)
  localparam int DEF_S       = 768;   // a band step in fine codes
  localparam int DEF_M       = 48;    // reload margin
  localparam int DEF_L       = 128;   // low-water mark (R9)
  localparam int DEF_B0      = 1344;  // the DCO's base current in fine LSBs (dco_core since its re-centre)
  localparam int DEF_GX      = 27;    // gains scaled by (3/4) x_q / 2^11, x_q = band S + code + B0 to 3 bits (doc/logic.md)
  localparam int DEF_T_START = 400;   // ticks: 128.0 us >= the pads' 95.7 us at ss with en_fast (R14; benches/startup.py)
  localparam int DEF_T_ACQ   = 320;   // ticks: 102.4 us
  localparam int DEF_T_WARM  = 2;     // ticks: 640 ns for bias, CTLE and DCO only (S2)

  // --- register numbers (paddr) ---------------------------------------------------------------
  localparam int A_CTRL    = 0;
  localparam int A_BOOST   = 1;
  localparam int A_R       = 2;
  localparam int A_GAIN_A  = 3;   // [3:0] ki, [7:4] kp (acquisition)
  localparam int A_GAIN_T  = 4;   // [3:0] ki, [7:4] kp (tracking)
  localparam int A_KW      = 5;
  localparam int A_N       = 6;
  localparam int A_T       = 7;
  localparam int A_T_U     = 8;
  localparam int A_S       = 9;
  localparam int A_M       = 10;
  localparam int A_L       = 11;
  localparam int A_B0      = 12;
  localparam int A_T_START = 13;
  localparam int A_T_ACQ   = 14;
  localparam int A_T_WARM  = 15;
  localparam int A_STORED  = 16;  // read only
  localparam int A_STATUS  = 17;  // read only
  localparam int A_CODE    = 18;  // read only
  localparam int A_PRBS    = 19;  // read only
  localparam int A_GAIN_C  = 21;  // [3:0] ki, [7:4] kp (confirmation)
  localparam int A_GX      = 20;  // [3:0] gain schedule exponent (0: no schedule), [4] gains times 3/4
  localparam int A_R_FAR   = 22;  // [3:0] r_far (0: R's)

  // CTRL bits
  localparam int C_ENABLE = 0;
  localparam int C_WARM   = 1;
  localparam int C_IDLE   = 2;    // request, pending until taken
  localparam int C_WAKE   = 3;    // request, pending until taken
  localparam int C_PCLR   = 4;    // write 1: clear the PRBS error count (reads 0)

  // --- state codes ----------------------------------------------------------------------------
  localparam logic [2:0] SQ_OFF = 3'd0, SQ_START = 3'd1, SQ_ACQ = 3'd2, SQ_TRACK = 3'd3,
                         SQ_STORE = 3'd4, SQ_IDLE = 3'd5, SQ_FAIL = 3'd6, SQ_STOP = 3'd7;
  localparam logic [2:0] LM_HOLD = 3'd0, LM_ACQ = 3'd1, LM_CONFIRM = 3'd2, LM_TRACK = 3'd3,
                         LM_WAIT = 3'd4;

endpackage
