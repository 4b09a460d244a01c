// fcount: free-running count of fb/2 edges, read in the clk_ctl domain
//
// Two binary counters run on the rising and falling edges of fb/2, so together they count
// every fb edge. Each keeps a registered Gray copy, which crosses into clk_ctl through a
// two-flop synchroniser, and a sample taken during an increment is off by one count at most.
// The clk_ctl side converts both back to binary and adds them.

module fcount
  import pll_pkg::*;
(
  input  logic                   fb2,
  input  logic                   fb2_rst_n,
  input  logic                   clk,
  input  logic                   rst_n,
  output logic [COUNT_WIDTH-1:0] edges
);

  logic [COUNT_WIDTH-1:0] rise_count, fall_count;
  logic [COUNT_WIDTH-1:0] rise_gray, fall_gray;
  logic [COUNT_WIDTH-1:0] rise_gray_sync, fall_gray_sync;

  // fb/2 domain
  always_ff @(posedge fb2 or negedge fb2_rst_n)
    if (!fb2_rst_n) begin
      rise_count <= '0;
      rise_gray <= '0;
    end else begin
      rise_count <= rise_count + 1'b1;
      rise_gray <= to_gray(rise_count + 1'b1);
    end

  always_ff @(negedge fb2 or negedge fb2_rst_n)
    if (!fb2_rst_n) begin
      fall_count <= '0;
      fall_gray <= '0;
    end else begin
      fall_count <= fall_count + 1'b1;
      fall_gray <= to_gray(fall_count + 1'b1);
    end

  // into clk_ctl
  synchroniser #(.WIDTH(COUNT_WIDTH)) rise_sync (
    .clk, .rst_n, .d(rise_gray), .q(rise_gray_sync)
  );
  synchroniser #(.WIDTH(COUNT_WIDTH)) fall_sync (
    .clk, .rst_n, .d(fall_gray), .q(fall_gray_sync)
  );

  assign edges = from_gray(rise_gray_sync) + from_gray(fall_gray_sync);

endmodule
