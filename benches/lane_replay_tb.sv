// lane_replay_tb: the transistor lane's words through rx_logic's 1:2 (rx_deser) and its PRBS7
// checker (rx_prbs7), for benches/lane.py (R4, S3). The words are what the lane's four
// demultiplexers gave, through the port-to-time map: two ckd4 cycles (d_in/e_in, 8 bits each,
// bit 0 oldest) a word.
// Plusargs: +words=FILE lines "d_lo e_lo d_hi e_hi" (hex), word j's two ckd4 cycles, oldest first;
//           +n=N the number of words; +out=FILE the rows written.
// The first line is "checker_latency L": the checker's latency in rising edges, from a word in
// rx_data to its errors in count and sync (rx_pkg's PRBS_LATENCY). After reset (d_in/e_in at 0)
// word j's first cycle is driven after a rising edge of clk_word and taken at the falling edge, its
// second taken at the next rising edge; then row j is written: "rx_data prbs_count prbs_sync" (hex,
// decimal, 0/1) as they stand after that edge. Row r's count and sync hold the words before word
// r - L + 1; L more rows (n + L in all) follow the last word, one a rising edge, so that the last
// word is counted. The APB side stays idle: the checker counts from reset and is never cleared.
// Clocks: clk_word 12.8 ns (the lane's rate does not matter to the logic), pclk 20 ns.
`timescale 1ns/1ps
module lane_replay_tb;
  import rx_pkg::*;
  logic clk_word = 0, pclk = 0, rst_n = 0, presetn = 0;
  logic psel = 0, penable = 0, pwrite = 0;
  logic [5:0] paddr = 0;
  logic [15:0] pwdata = 0, prdata, rx_data;
  logic pready, locked, fail, en_bias, en_rx, en_fast, en_dco;
  logic [7:0] d_in = 0, e_in = 0;
  logic [1:0] band;
  logic [9:0] fine;
  logic [2:0] boost;

  rx_logic dut (.*);

  always #6.4 clk_word = ~clk_word;
  always #10.0 pclk = ~pclk;

  integer fd_words, fd_out, n, j, got;
  reg [7:0] w [0:3];
  reg [1023:0] f_words, f_out;
  logic [7:0] dlo [0:4095], elo [0:4095], dhi [0:4095], ehi [0:4095];

  task automatic row;
    $fwrite(fd_out, "%04h %0d %0d\n", rx_data, dut.prbs_count, dut.prbs_sync);
  endtask

  initial begin
    if (!$value$plusargs("words=%s", f_words) || !$value$plusargs("n=%d", n) ||
        !$value$plusargs("out=%s", f_out)) begin
      $display("lane_replay_tb: need +words= +n= +out="); $fatal(1);
    end
    if (n < 1 || n > 4096) begin $display("lane_replay_tb: n = %0d words, not 1 to 4096", n); $fatal(1); end
    fd_words = $fopen(f_words, "r");
    if (fd_words == 0) begin $display("lane_replay_tb: can't read %0s", f_words); $fatal(1); end
    for (j = 0; j < n; j++) begin
      got = $fscanf(fd_words, "%h %h %h %h\n", w[0], w[1], w[2], w[3]);
      if (got != 4) begin $display("lane_replay_tb: words file short at %0d", j); $fatal(1); end
      dlo[j] = w[0]; elo[j] = w[1]; dhi[j] = w[2]; ehi[j] = w[3];
    end
    $fclose(fd_words);
    fd_out = $fopen(f_out, "w");
    if (fd_out == 0) begin $display("lane_replay_tb: can't write %0s", f_out); $fatal(1); end
    $fwrite(fd_out, "checker_latency %0d\n", PRBS_LATENCY);
    #50; rst_n = 1; presetn = 1;
    repeat (4) @(posedge clk_word);                   // the reset synchronisers let go
    #1;
    for (j = 0; j < n; j++) begin
      d_in = dlo[j]; e_in = elo[j];
      @(negedge clk_word); #1;
      d_in = dhi[j]; e_in = ehi[j];
      @(posedge clk_word); #1;
      row;
    end
    d_in = 0; e_in = 0;
    repeat (PRBS_LATENCY) begin
      @(posedge clk_word); #1;
      row;
    end
    $fclose(fd_out);
    $finish;
  end
  initial begin #1000000; $display("lane_replay_tb: timed out"); $fatal(1); end
endmodule
