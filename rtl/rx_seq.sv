// rx_seq: the wake sequencer, on pclk so that its time-outs run even when the DCO does not.
// OFF -> START (cold: en_bias, en_rx, en_fast, en_dco; t_start) -> ACQ -> TRACK on locked, or
// FAIL when t_acq runs out; TRACK -> STORE (freeze and store, acknowledge and two status
// snapshots, or a time-out) -> IDLE (en_dco, en_rx low; bias held) -> START (warm: en_fast low,
// t_warm) on wake; TRACK -> ACQ on unlock. Idle is also taken from ACQ and FAIL, through the same
// STORE handshake (the loop freezes; it writes the stored code only when its mode is TRACK, so
// the code stored at an unlock stays, S4). enable low: from ACQ, TRACK and STORE (the loop may
// run) to STOP, the same handshake as STORE (freeze, store_ack and two status snapshots, or the
// STORE_TIMEOUT time-out), then OFF; from every other state (the loop held or its clock stopped)
// to OFF at once. So `locked` is low before en_dco falls (V3).
// Clock: pclk, rising. Reset: presetn, asynchronous, active low (OFF, every enable low).
// Latency: one pclk from a request or an input level to the state and the enables; the
// clk_word levels (locked, waiting, store_ack) arrive through two-flop synchronisers.
module rx_seq
  import rx_pkg::*;
(
  input  logic              pclk,
  input  logic              presetn,
  // registers
  input  logic              enable,
  input  logic              warm_en,
  input  logic              idle_req,
  input  logic              wake_req,
  input  logic [W_TIME-1:0] t_start,
  input  logic [W_TIME-1:0] t_acq,
  input  logic [W_TIME-1:0] t_warm,
  output logic              idle_take,
  output logic              wake_take,
  // from clk_word (synchronised)
  input  logic              locked_s,
  input  logic              waiting_s,
  input  logic              ack_s,
  input  logic              snap_upd,
  // to clk_word (levels)
  output logic              start,
  output logic              warm,
  output logic              run,
  output logic              store_req,
  // state and enables
  output logic [2:0]        state,
  output logic              en_bias, en_rx, en_fast, en_dco,
  output logic              fail,
  output logic              store_timeout
);
  localparam int W_TMR = W_TIME + $clog2(TICK_PCLK);

  logic [W_TMR-1:0] tmr;
  logic             got_ack;
  logic [1:0]       snaps;

  function automatic logic [W_TMR-1:0] ticks(input logic [W_TIME-1:0] t);
    ticks = W_TMR'((t == '0) ? W_TIME'(1) : t) * W_TMR'(TICK_PCLK) - 1'b1;
  endfunction

  always_ff @(posedge pclk or negedge presetn) begin
    logic [2:0] s_n;
    logic [W_TMR-1:0] t_n;
    logic done;
    logic w_n;
    if (!presetn) begin
      state <= SQ_OFF; tmr <= '0; got_ack <= 1'b0; snaps <= '0;
      start <= 1'b0; warm <= 1'b0; run <= 1'b0; store_req <= 1'b0;
      en_bias <= 1'b0; en_rx <= 1'b0; en_fast <= 1'b0; en_dco <= 1'b0; fail <= 1'b0;
      idle_take <= 1'b0; wake_take <= 1'b0; store_timeout <= 1'b0;
    end else begin
      s_n = state;
      w_n = warm;
      done = (tmr == '0);
      t_n = done ? tmr : tmr - 1'b1;
      idle_take <= 1'b0; wake_take <= 1'b0;
      if (state == SQ_STOP) begin                          // freeze before the DCO stops, then OFF
        if (!enable) begin idle_take <= idle_req; wake_take <= wake_req; end
        if (ack_s) got_ack <= 1'b1;
        if (got_ack && snap_upd && snaps != 2'd3) snaps <= snaps + 1'b1;
        if (got_ack && 32'(snaps) >= STORE_SNAPS) s_n = SQ_OFF;
        else if (done) begin s_n = SQ_OFF; store_timeout <= 1'b1; end
      end else if (!enable) begin
        idle_take <= idle_req; wake_take <= wake_req;
        if (state == SQ_ACQ || state == SQ_TRACK || state == SQ_STORE) begin
          s_n = SQ_STOP; t_n = W_TMR'(STORE_TIMEOUT - 1);
          got_ack <= 1'b0; snaps <= '0;
        end else
          s_n = SQ_OFF;
      end else begin
        case (state)
          SQ_OFF: begin
            s_n = SQ_START; t_n = ticks(t_start); w_n = 1'b0;
          end
          SQ_START:
            if (done) begin s_n = SQ_ACQ; t_n = ticks(t_acq); end
          SQ_ACQ: begin
            if (waiting_s) t_n = tmr;                      // no data after an unlock: held, not timed
            if (idle_req) begin
              s_n = SQ_STORE; idle_take <= 1'b1; t_n = W_TMR'(STORE_TIMEOUT - 1);
              got_ack <= 1'b0; snaps <= '0;
            end else if (locked_s) s_n = SQ_TRACK;
            else if (done && !waiting_s) s_n = SQ_FAIL;
          end
          SQ_TRACK:
            if (idle_req) begin
              s_n = SQ_STORE; idle_take <= 1'b1; t_n = W_TMR'(STORE_TIMEOUT - 1);
              got_ack <= 1'b0; snaps <= '0;
            end else if (!locked_s) begin s_n = SQ_ACQ; t_n = ticks(t_acq); end
          SQ_STORE: begin
            if (ack_s) got_ack <= 1'b1;
            if (got_ack && snap_upd && snaps != 2'd3) snaps <= snaps + 1'b1;
            if (got_ack && 32'(snaps) >= STORE_SNAPS) s_n = SQ_IDLE;
            else if (done) begin s_n = SQ_IDLE; store_timeout <= 1'b1; end
          end
          SQ_IDLE:
            if (wake_req) begin
              s_n = SQ_START; wake_take <= 1'b1;
              w_n = warm_en;
              t_n = warm_en ? ticks(t_warm) : ticks(t_start);
            end
          SQ_FAIL:
            if (idle_req) begin
              s_n = SQ_STORE; idle_take <= 1'b1; t_n = W_TMR'(STORE_TIMEOUT - 1);
              got_ack <= 1'b0; snaps <= '0;
            end
          default: s_n = SQ_OFF;
        endcase
      end
      state     <= s_n;
      tmr       <= t_n;
      start     <= (s_n == SQ_START);
      run       <= (s_n == SQ_ACQ) || (s_n == SQ_TRACK) || (s_n == SQ_STORE)   // STORE, STOP: store_req
                || (s_n == SQ_STOP);                                            //   freezes
      store_req <= (s_n == SQ_STORE) || (s_n == SQ_STOP);
      en_bias   <= (s_n != SQ_OFF);
      en_rx     <= (s_n != SQ_OFF) && (s_n != SQ_IDLE);
      en_dco    <= (s_n != SQ_OFF) && (s_n != SQ_IDLE);
      warm      <= w_n;
      en_fast   <= (s_n == SQ_START) && !w_n;
      fail      <= (s_n == SQ_FAIL);
    end
  end
endmodule
