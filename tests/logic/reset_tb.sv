// The reset test of rx_logic (Icarus, four-state): every output must be 0 or 1 from the moment
// both resets are low, with no clock edge yet, and at every check after that while random 0/1
// inputs drive d_in, e_in and the APB (writes included), clk_word at 6.4 ns and pclk at 20 ns.
// Prints one line for each output ever unknown and then "unknown_outputs = N" (outputs, not bits).
`timescale 1ns/1ps
module reset_tb;
  logic clk_word = 0, rst_n = 1, pclk = 0, presetn = 1;
  logic [7:0] d_in, e_in;
  logic psel, penable, pwrite;
  logic [5:0] paddr;
  logic [15:0] pwdata;
  wire [1:0] band; wire [9:0] fine; wire [2:0] boost;
  wire en_bias, en_rx, en_fast, en_dco, pready, locked, fail;
  wire [15:0] prdata, rx_data;
  integer seed = 7;
  integer n_words = 4000;
  localparam int N_OUT = 14;
  bit seen [N_OUT];
  string names [N_OUT] = '{"band", "fine", "boost", "en_bias", "en_rx", "en_fast", "en_dco",
                           "prdata", "pready", "rx_data", "locked", "fail", "n/a", "n/a"};

  rx_logic dut (.*);

  task automatic check(input string when);
    logic [12:0] bad;
    bad = {$isunknown(fail), $isunknown(locked), $isunknown(rx_data), $isunknown(pready),
           $isunknown(prdata), $isunknown(en_dco), $isunknown(en_fast), $isunknown(en_rx),
           $isunknown(en_bias), $isunknown(boost), $isunknown(fine), $isunknown(band), 1'b0};
    for (int k = 0; k < 12; k++)
      if (bad[k + 1] && !seen[k]) begin
        seen[k] = 1;
        $display("unknown output %s %s at %0t ns", names[k], when, $time);
      end
  endtask

  always #3.2 clk_word = ~clk_word;
  always #10 pclk = ~pclk;

  initial begin
    int unknown;
    if ($value$plusargs("seed=%d", seed)) ;
    if ($value$plusargs("words=%d", n_words)) ;
    d_in = $urandom(seed); e_in = $urandom; psel = 0; penable = 0; pwrite = 0; paddr = 0; pwdata = 0;
    #1.1 rst_n = 0; presetn = 0;
    #0.1 check("in reset, before any clock edge");
    repeat (8) @(posedge pclk) check("in reset");
    #1.3 rst_n = 1; presetn = 1;
    fork
      repeat (n_words) begin
        @(negedge clk_word); d_in = $urandom; e_in = $urandom; check("after reset (clk_word fall)");
        @(posedge clk_word); d_in = $urandom; e_in = $urandom; check("after reset (clk_word rise)");
      end
      repeat (n_words / 3) begin
        @(posedge pclk); #1;
        psel = $urandom; penable = $urandom; pwrite = $urandom; paddr = $urandom; pwdata = $urandom;
        check("after reset (pclk)");
      end
    join
    unknown = 0;
    for (int k = 0; k < 12; k++) unknown += seen[k];
    $display("outputs_checked = 12");
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end
endmodule
