// logic_cosim: pll_logic with one input and one output vector for ngspice's d_cosim
`timescale 1ps/1ps

module logic_cosim (
  input  logic [20:0] in,
  output logic [21:0] out
);

  pll_logic dut (
    .clk_ctl(in[20]), .fb2(in[19]), .rst_n(in[18]), .pll_en(in[17]), .standby(in[16]),
    .late(in[15]), .window_high(in[14]), .window_low(in[13]), .reg_we(in[12]),
    .reg_addr(in[11:8]), .reg_wdata(in[7:0]),
    .run(out[21]), .pump_en(out[20]), .preset(out[19]), .hold(out[18]), .window_en(out[17]),
    .band(out[16:12]), .icp_trim(out[11:10]), .lock(out[9]), .cal_fail(out[8]),
    .reg_rdata(out[7:0])
  );

endmodule
