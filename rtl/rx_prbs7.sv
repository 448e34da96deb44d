// rx_prbs7: self-synchronising PRBS7 checker (x^7 + x^6 + 1) on rx_data, bit 0 oldest.
// Each bit is predicted from the seven received before it: an error where
// b[n] != b[n-6] ^ b[n-7]. A run of seven or more zeros also counts an error at each bit from
// the seventh on (S3): an all-zero stream satisfies the recursion and would read clean.
// All sixteen bits are judged side by side, with no chain from bit to bit: bit i's prediction and
// its zero run read the word and the previous word's last seven bits (hist). Before the first word
// after reset there is no history: only the bits with seven (prediction) or six (zero run) bits
// before them in the same word are judged, as a bit-serial checker started from reset would.
// Error count: 16 bits, saturating, cleared by clr. sync: high after 2 clean words in a row,
// low at any word with an error.
// Clock: clk_word, rising. Reset: rst_n, asynchronous, active low (count 0, sync 0, no history).
// Latency (PRBS_LATENCY = 3 in rx_pkg): a word is in rx_data after rising edge k; its sixteen error
// bits are registered at k+1 (err), their sum at k+2 (n_err), and it is counted into count and sync
// at k+3. clr at an edge clears the count; the word whose sum is in n_err at that edge is dropped
// with it.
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
  logic [PRBS_ORDER-1:0] hist;     // the previous word's last seven bits, oldest first
  logic                  hv;       // hist holds received bits (a word has been taken since reset)
  logic [W_WORD-1:0]     err;      // the judged word's error bits
  logic                  ev;       // err holds a judged word (not the reset's zeros)
  logic [4:0]            n_err;    // the sum of err, a word later
  logic                  nv;       // n_err holds a judged word
  logic [1:0]            clean;    // clean words in a row, up to 3

  // x: hist then the word, oldest first; data[i] is x[i + 7]
  logic [W_WORD+PRBS_ORDER-1:0] x;
  logic [W_WORD-1:0] e_n;
  assign x = {data, hist};
  always_comb
    for (int i = 0; i < W_WORD; i++) begin
      // b[n-6] ^ b[n-7] = x[i + 1] ^ x[i]; seven zeros b[n-6..n] = x[i + 1 .. i + 7]
      e_n[i] = ((hv || i >= PRBS_ORDER) && (x[i + PRBS_ORDER] != (x[i + PRBS_ORDER - PRBS_TAP] ^ x[i])))
            || ((hv || i >= PRBS_ZERO_RUN - 1) && (x[i + PRBS_ORDER -: PRBS_ZERO_RUN] == '0));
    end

  // the count of a word's errors: a tree of adders, 16 bits to 5
  logic [4:0] n_sum;
  always_comb begin
    logic [2:0] q [4];
    for (int k = 0; k < 4; k++)
      q[k] = 3'(err[4 * k]) + 3'(err[4 * k + 1]) + 3'(err[4 * k + 2]) + 3'(err[4 * k + 3]);
    n_sum = (5'(q[0]) + 5'(q[1])) + (5'(q[2]) + 5'(q[3]));
  end

  logic [W_ERRCNT:0] sum;
  assign sum = {1'b0, count} + (W_ERRCNT + 1)'(n_err);

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      hist <= '0; hv <= 1'b0; err <= '0; ev <= 1'b0; n_err <= '0; nv <= 1'b0;
      clean <= '0; count <= '0; sync <= 1'b0;
    end else begin
      hist <= data[W_WORD-1 -: PRBS_ORDER];
      hv   <= 1'b1;
      err  <= e_n;
      ev   <= 1'b1;
      n_err <= n_sum;
      nv    <= ev;
      if (clr)
        count <= '0;
      else
        count <= sum[W_ERRCNT] ? '1 : sum[W_ERRCNT-1:0];
      if (n_err != '0) begin
        clean <= '0; sync <= 1'b0;
      end else if (nv) begin
        clean <= (clean == 2'd3) ? clean : clean + 2'd1;
        sync  <= (32'(clean) + 1 >= PRBS_SYNC_WORDS);
      end
    end
endmodule
