// logic_reset: every input unknown, then reset; counts output bits still unknown
`timescale 1ns/1ps

module logic_reset;

  logic       clk_ctl, fb2, rst_n, pll_en, standby, late, window_high, window_low, reg_we;
  logic [3:0] reg_addr;
  logic [7:0] reg_wdata;
  wire        run, pump_en, preset, hold, window_en, lock, cal_fail;
  wire  [4:0] band;
  wire  [1:0] icp_trim;
  wire  [7:0] reg_rdata;

  pll_logic dut (.*);

  wire [21:0] outputs = {run, pump_en, preset, hold, window_en, lock, cal_fail, band, icp_trim,
                        reg_rdata};

  function automatic int unknown_bits(input logic [21:0] value);
    int n = 0;
    foreach (value[i]) if (value[i] !== 1'b0 && value[i] !== 1'b1) n++;
    return n;
  endfunction

  int in_reset, after_release;

  initial begin
    // reset with every other input and both clocks still unknown
    #10 rst_n = 1'b0;
    #40 in_reset = unknown_bits(outputs);
    $display("unknown output bits in reset, inputs unknown: %0d", in_reset);

    // clocks and idle inputs, then release
    {pll_en, standby, late, window_high, window_low, reg_we} = '0;
    reg_addr = '0;
    reg_wdata = '0;
    clk_ctl = 1'b0;
    fb2 = 1'b0;
    fork
      forever #8 clk_ctl = !clk_ctl;
      forever #8.1 fb2 = !fb2;
    join_none
    #200 rst_n = 1'b1;
    #2000 after_release = unknown_bits(outputs);
    $display("unknown output bits after release: %0d", after_release);
    $display("reset_x = %0d", in_reset > after_release ? in_reset : after_release);
    $finish;
  end

endmodule
