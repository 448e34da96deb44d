// rx_snap: a multi-bit value from one clock domain to another by a request/acknowledge snapshot
// (toggle handshake), repeated for as long as both clocks run.
// Clocks: src_clk (where src_data lives), dst_clk (where dst_data is read). Resets: src_rst_n and
// dst_rst_n, asynchronous, active low; dst_data resets to RESET_VAL.
// The source loads src_data into a hold register and toggles req; the destination, two flops
// later, sees req differ from its ack, copies the hold register (stable since the load) and
// toggles ack; two flops later the source sees ack equal req and loads again. dst_upd is high
// for one dst_clk cycle at each copy. A round takes 3 src + 3 dst cycles; a clock that stops
// leaves the round pending, and it completes when the clock runs again.
module rx_snap #(
  parameter int         W         = 8,
  parameter logic [W-1:0] RESET_VAL = '0
) (
  input  logic         src_clk,
  input  logic         src_rst_n,
  input  logic [W-1:0] src_data,
  input  logic         dst_clk,
  input  logic         dst_rst_n,
  output logic [W-1:0] dst_data,
  output logic         dst_upd
);
  logic [W-1:0] hold;
  logic req, ack, ack_s, req_s;

  rx_sync2 u_ack_sync (.clk(src_clk), .rst_n(src_rst_n), .d(ack), .q(ack_s));
  always_ff @(posedge src_clk or negedge src_rst_n)
    if (!src_rst_n) begin
      hold <= RESET_VAL;
      req  <= 1'b0;
    end else if (ack_s == req) begin
      hold <= src_data;
      req  <= ~req;
    end

  rx_sync2 u_req_sync (.clk(dst_clk), .rst_n(dst_rst_n), .d(req), .q(req_s));
  always_ff @(posedge dst_clk or negedge dst_rst_n)
    if (!dst_rst_n) begin
      dst_data <= RESET_VAL;
      ack      <= 1'b0;
      dst_upd  <= 1'b0;
    end else begin
      dst_upd <= 1'b0;
      if (req_s != ack) begin
        dst_data <= hold;
        ack      <= req_s;
        dst_upd  <= 1'b1;
      end
    end
endmodule
