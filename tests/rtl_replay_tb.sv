// rtl_replay_tb: replays into rx_logic the words that model/loop.py fed its own copy of the logic,
// and writes what the RTL did with them, one row a word, for tests/test_loop_rtl.py to compare.
// Inputs (plusargs): +regs=FILE  lines "paddr data" (hex), written over APB before enable;
//                    +words=FILE lines "d_lo e_lo d_hi e_hi" (hex), the two half words of a word;
//                    +n=N        the number of words; +out=FILE the rows written;
//                    +store=K    (optional) the loop's store_req high from word K on (the level the
//                                sequencer's STORE gives it, forced at rx_loop's port).
// Until the loop leaves HOLD the samplers read all zeros (the model's start-up does the same); from
// the word after the one whose rising edge puts the loop in ACQ, word j's first half is driven after
// a rising edge and taken at the falling edge, its second half taken at the next rising edge, after
// which row j is written, every value as it is after that edge: the loop's band, the DAC's band and
// fine (launched at the falling edge before), locked, the loop's mode, S1's registered c n_trans
// n_odd n_eerr, intg's code, and the stored band, fine and valid.
// Clocks: clk_word 12.8 ns, pclk 20 ns (asynchronous to each other, as in the slice).
`timescale 1ns/1ps
module rtl_replay_tb;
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

  task automatic apb_write(input logic [5:0] a, input logic [15:0] d);
    @(posedge pclk); #1; psel = 1; pwrite = 1; paddr = a; pwdata = d;
    @(posedge pclk); #1; penable = 1;
    @(posedge pclk); #1; psel = 0; penable = 0; pwrite = 0;
  endtask

  integer fd_regs, fd_words, fd_out, n, j, got, k_store;
  reg [31:0] ra, rd;
  reg [7:0] w [0:3];
  reg [1023:0] f_regs, f_words, f_out;
  logic [7:0] dlo [0:65535], elo [0:65535], dhi [0:65535], ehi [0:65535];

  initial begin
    if (!$value$plusargs("regs=%s", f_regs) || !$value$plusargs("words=%s", f_words) ||
        !$value$plusargs("n=%d", n) || !$value$plusargs("out=%s", f_out)) begin
      $display("rtl_replay_tb: need +regs= +words= +n= +out="); $fatal(1);
    end
    fd_words = $fopen(f_words, "r");
    if (fd_words == 0) begin $display("rtl_replay_tb: can't read %0s", f_words); $fatal(1); end
    for (j = 0; j < n; j++) begin
      got = $fscanf(fd_words, "%h %h %h %h\n", w[0], w[1], w[2], w[3]);
      if (got != 4) begin $display("rtl_replay_tb: words file short at %0d", j); $fatal(1); end
      dlo[j] = w[0]; elo[j] = w[1]; dhi[j] = w[2]; ehi[j] = w[3];
    end
    $fclose(fd_words);
    if (!$value$plusargs("store=%d", k_store)) k_store = -1;
    fd_out = $fopen(f_out, "w");
    #50; rst_n = 1; presetn = 1;
    repeat (4) @(posedge pclk);
    fd_regs = $fopen(f_regs, "r");
    if (fd_regs == 0) begin $display("rtl_replay_tb: can't read %0s", f_regs); $fatal(1); end
    while ($fscanf(fd_regs, "%h %h\n", ra, rd) == 2) apb_write(ra[5:0], rd[15:0]);
    $fclose(fd_regs);
    repeat (20) @(posedge pclk);                      // the configuration snapshot crosses
    apb_write(A_CTRL, 16'h0001);                      // enable, cold
    // zeros until the loop leaves HOLD
    do begin @(posedge clk_word); #1; end while (dut.u_loop.mode != LM_ACQ);
    for (j = 0; j < n; j++) begin
      if (j == k_store) force dut.u_loop.store_req = 1'b1;
      d_in = dlo[j]; e_in = elo[j];
      @(negedge clk_word); #1;
      d_in = dhi[j]; e_in = ehi[j];
      @(posedge clk_word); #1;
      $fwrite(fd_out, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d\n", dut.u_loop.band, band, fine,
              locked, dut.u_loop.mode, dut.c, dut.n_trans, dut.n_odd, dut.n_eerr, dut.u_loop.code,
              dut.u_loop.stored_band, dut.u_loop.stored_fine, dut.u_loop.stored_valid);
    end
    $fclose(fd_out);
    $finish;
  end
  initial begin #50000000; $display("rtl_replay_tb: timed out"); $fatal(1); end
endmodule
