// rx_apb: the APB register block (16-bit registers, one a paddr; map in doc/logic.md).
// No wait states (pready high); unmapped addresses read 0 and ignore writes; read-only
// registers ignore writes. idle and wake are requests that stay pending until the sequencer
// takes them (a write of one clears the other's request); writing CTRL bit 4 toggles pclr_t,
// which clears the PRBS error count in the clk_word domain.
// Clock: pclk, rising. Reset: presetn, asynchronous, active low, to the defaults of rx_pkg.
// Latency: a write takes effect at the pclk edge that ends its access phase; reads are
// combinational from the registers.
module rx_apb
  import rx_pkg::*;
(
  input  logic               pclk,
  input  logic               presetn,
  input  logic               psel,
  input  logic               penable,
  input  logic               pwrite,
  input  logic [W_ADDR-1:0]  paddr,
  input  logic [W_REG-1:0]   pwdata,
  output logic [W_REG-1:0]   prdata,
  output logic               pready,
  // control
  output logic               enable, warm_en, idle_req, wake_req,
  input  logic               idle_take, wake_take,
  output logic               pclr_t,
  // configuration
  output logic [2:0]         boost,
  output logic [W_R-1:0]     r, r_far,
  output logic [W_GAIN-1:0]  ki_acq, kp_acq, ki_cnf, kp_cnf, ki_trk, kp_trk,
  output logic [W_KW-1:0]    kw,
  output logic [W_NWIN-1:0]  n_win,
  output logic [W_REG-1:0]   t_lock, t_unlock,
  output logic [W_CODE-1:0]  s_step, m_margin, l_mark,
  output logic [W_B0-1:0]    b0,
  output logic [W_GX-1:0]    gx,
  output logic [W_TIME-1:0]  t_start, t_acq, t_warm,
  // status (pclk domain: the sequencer's, and the clk_word snapshot)
  input  logic [2:0]         seq_state,
  input  logic               fail,
  input  logic               store_timeout,
  input  logic [2:0]         loop_mode,
  input  logic               loop_locked,
  input  logic [W_BAND-1:0]  band,
  input  logic [W_FINE-1:0]  code,
  input  logic [W_BAND-1:0]  stored_band,
  input  logic [W_FINE-1:0]  stored_fine,
  input  logic               stored_valid,
  input  logic [W_ERRCNT-1:0] prbs_count,
  input  logic               prbs_sync
);
  assign pready = 1'b1;
  logic wr;
  assign wr = psel && penable && pwrite;

  always_ff @(posedge pclk or negedge presetn)
    if (!presetn) begin
      enable <= 1'b0; warm_en <= 1'b0; idle_req <= 1'b0; wake_req <= 1'b0; pclr_t <= 1'b0;
      boost <= 3'(DEF_BOOST); r <= W_R'(DEF_R); r_far <= W_R'(DEF_R_FAR);
      ki_acq <= W_GAIN'(DEF_KI_ACQ); kp_acq <= W_GAIN'(DEF_KP_ACQ);
      ki_cnf <= W_GAIN'(DEF_KI_CNF); kp_cnf <= W_GAIN'(DEF_KP_CNF);
      ki_trk <= W_GAIN'(DEF_KI_TRK); kp_trk <= W_GAIN'(DEF_KP_TRK);
      kw <= W_KW'(DEF_KW); n_win <= W_NWIN'(DEF_N);
      t_lock <= W_REG'(DEF_T); t_unlock <= W_REG'(DEF_T_U);
      s_step <= W_CODE'(DEF_S); m_margin <= W_CODE'(DEF_M); l_mark <= W_CODE'(DEF_L);
      b0 <= W_B0'(DEF_B0); gx <= W_GX'(DEF_GX);
      t_start <= W_TIME'(DEF_T_START); t_acq <= W_TIME'(DEF_T_ACQ); t_warm <= W_TIME'(DEF_T_WARM);
    end else begin
      if (idle_take) idle_req <= 1'b0;
      if (wake_take) wake_req <= 1'b0;
      if (wr) begin
        case (int'(paddr))
          A_CTRL: begin
            enable  <= pwdata[C_ENABLE];
            warm_en <= pwdata[C_WARM];
            if (pwdata[C_IDLE]) begin idle_req <= 1'b1; wake_req <= 1'b0; end
            if (pwdata[C_WAKE]) begin wake_req <= 1'b1; idle_req <= 1'b0; end
            if (pwdata[C_PCLR]) pclr_t <= ~pclr_t;
          end
          A_BOOST:   boost <= pwdata[2:0];
          A_R:       r <= pwdata[W_R-1:0];
          A_R_FAR:   r_far <= pwdata[W_R-1:0];
          A_GAIN_A:  {kp_acq, ki_acq} <= pwdata[2*W_GAIN-1:0];
          A_GAIN_T:  {kp_trk, ki_trk} <= pwdata[2*W_GAIN-1:0];
          A_GAIN_C:  {kp_cnf, ki_cnf} <= pwdata[2*W_GAIN-1:0];
          A_KW:      kw <= pwdata[W_KW-1:0];
          A_N:       n_win <= pwdata[W_NWIN-1:0];
          A_T:       t_lock <= pwdata;
          A_T_U:     t_unlock <= pwdata;
          A_S:       s_step <= pwdata[W_CODE-1:0];
          A_M:       m_margin <= pwdata[W_CODE-1:0];
          A_L:       l_mark <= pwdata[W_CODE-1:0];
          A_B0:      b0 <= pwdata[W_B0-1:0];
          A_GX:      gx <= pwdata[W_GX-1:0];
          A_T_START: t_start <= pwdata;
          A_T_ACQ:   t_acq <= pwdata;
          A_T_WARM:  t_warm <= pwdata;
          default: ;
        endcase
      end
    end

  always_comb begin
    prdata = '0;
    case (int'(paddr))
      A_CTRL:    prdata = W_REG'({wake_req, idle_req, warm_en, enable});
      A_BOOST:   prdata = W_REG'(boost);
      A_R:       prdata = W_REG'(r);
      A_R_FAR:   prdata = W_REG'(r_far);
      A_GAIN_A:  prdata = W_REG'({kp_acq, ki_acq});
      A_GAIN_T:  prdata = W_REG'({kp_trk, ki_trk});
      A_GAIN_C:  prdata = W_REG'({kp_cnf, ki_cnf});
      A_KW:      prdata = W_REG'(kw);
      A_N:       prdata = W_REG'(n_win);
      A_T:       prdata = t_lock;
      A_T_U:     prdata = t_unlock;
      A_S:       prdata = W_REG'(s_step);
      A_M:       prdata = W_REG'(m_margin);
      A_L:       prdata = W_REG'(l_mark);
      A_B0:      prdata = W_REG'(b0);
      A_GX:      prdata = W_REG'(gx);
      A_T_START: prdata = t_start;
      A_T_ACQ:   prdata = t_acq;
      A_T_WARM:  prdata = t_warm;
      A_STORED:  prdata = {stored_valid, 3'b0, stored_band, stored_fine};
      A_STATUS:  prdata = W_REG'({store_timeout, loop_mode, prbs_sync, fail, loop_locked, seq_state});
      A_CODE:    prdata = {4'b0, band, code};
      A_PRBS:    prdata = prbs_count;
      default:   prdata = '0;
    endcase
  end
endmodule
