// rx_prbs7: self-synchronising PRBS7 checker (x^7 + x^6 + 1) on rx_data, bit 0 oldest.
// Each bit is predicted from the seven received before it: an error where
// b[n] != b[n-6] ^ b[n-7]. A run of seven or more zeros also counts an error at each bit from
// the seventh on (S3): an all-zero stream satisfies the recursion and would read clean.
// Error count: 16 bits, saturating, cleared by clr. sync: high after 2 clean words in a row,
// low at any word with an error.
// Clock: clk_word, rising. Reset: rst_n, asynchronous, active low (count 0, sync 0, history empty).
// Latency: a word's errors are in count and sync one rising edge after the word is in rx_data.
module rx_prbs7
  import rx_pkg::*;
(
  input  logic                clk_word,
  input  logic                rst_n,
  input  logic [W_WORD-1:0]   data,
  input  logic                clr,
  output logic [W_ERRCNT-1:0] count,
  output logic                sync
);
  logic [PRBS_ORDER-1:0] hist;     // hist[k] = b[n-1-k]
  logic [2:0]            fill;     // bits received, up to 7
  logic [2:0]            zrun;     // zeros in a row, up to 7
  logic [1:0]            clean;    // clean words in a row, up to 3

  logic [PRBS_ORDER-1:0] h_n;
  logic [2:0]            f_n, z_n;
  logic [4:0]            n_err;
  always_comb begin
    logic e;
    h_n = hist; f_n = fill; z_n = zrun; n_err = '0;
    for (int i = 0; i < W_WORD; i++) begin
      e = (f_n == 3'(PRBS_ORDER)) && (data[i] != (h_n[PRBS_TAP-1] ^ h_n[PRBS_ORDER-1]));
      z_n = data[i] ? 3'd0 : ((z_n == 3'(PRBS_ZERO_RUN)) ? z_n : z_n + 3'd1);
      e = e || (z_n == 3'(PRBS_ZERO_RUN));
      n_err += {4'd0, e};
      h_n = {h_n[PRBS_ORDER-2:0], data[i]};
      f_n = (f_n == 3'(PRBS_ORDER)) ? f_n : f_n + 3'd1;
    end
  end

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      hist <= '0; fill <= '0; zrun <= '0; clean <= '0; count <= '0; sync <= 1'b0;
    end else begin
      hist <= h_n; fill <= f_n; zrun <= z_n;
      if (clr)
        count <= '0;
      else if (32'(count) + 32'(n_err) > 32'((1 << W_ERRCNT) - 1))
        count <= '1;
      else
        count <= count + W_ERRCNT'(n_err);
      if (n_err != 0) begin
        clean <= '0; sync <= 1'b0;
      end else begin
        clean <= (clean == 2'd3) ? clean : clean + 2'd1;
        sync  <= (32'(clean) + 1 >= PRBS_SYNC_WORDS);
      end
    end
endmodule
