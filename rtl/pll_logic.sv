// pll_logic: logic of pll4g on clk_ctl, with the fb/2 counter and watchdog

module pll_logic
  import pll_pkg::*;
(
  input  logic       clk_ctl,
  input  logic       fb2,
  input  logic       rst_n,
  input  logic       pll_en,
  input  logic       standby,
  input  logic       late,
  input  logic       window_high,
  input  logic       window_low,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic       run,
  output logic       pump_en,
  output logic       preset,
  output logic       hold,
  output logic       window_en,
  output logic [4:0] band,
  output logic [1:0] icp_trim,
  output logic       lock,
  output logic       cal_fail,
  output logic [7:0] reg_rdata
);

  logic                   ctl_rst_n, fb2_rst_n;
  logic                   enable, standby_sync, high_sync, low_sync;
  logic [COUNT_WIDTH-1:0] edges;
  state_t                 state;
  logic                   search_start, search_done, search_fail;
  logic [4:0]             search_trial, search_code;
  logic [COUNT_WIDTH-1:0] last_count;
  logic                   lockdet_enable, locked, lost, stopped;
  logic                   override, recalibrate;
  logic [4:0]             override_band;
  logic [7:0]             losses;
  logic                   seq_pump_en, seq_lock;

  // resets and inputs
  reset_sync ctl_reset (.clk(clk_ctl), .rst_n_in(rst_n), .rst_n(ctl_rst_n));
  reset_sync fb2_reset (.clk(fb2), .rst_n_in(rst_n), .rst_n(fb2_rst_n));
  synchroniser #(.WIDTH(4)) inputs (
    .clk(clk_ctl), .rst_n(ctl_rst_n),
    .d({pll_en, standby, window_high, window_low}),
    .q({enable, standby_sync, high_sync, low_sync})
  );

  fcount counter (
    .fb2, .fb2_rst_n, .clk(clk_ctl), .rst_n(ctl_rst_n), .edges
  );

  band_search search (
    .clk(clk_ctl), .rst_n(ctl_rst_n), .start(search_start), .edges,
    .trial(search_trial), .done(search_done), .code(search_code),
    .fail(search_fail), .last_count
  );

  lockdet detector (
    .clk(clk_ctl), .rst_n(ctl_rst_n), .fb2, .fb2_rst_n, .enable(lockdet_enable), .late,
    .edges, .locked, .lost, .stopped
  );

  seq sequencer (
    .clk(clk_ctl), .rst_n(ctl_rst_n), .enable, .recalibrate, .override, .override_band,
    .search_done, .search_trial, .search_code, .search_fail, .locked, .lost,
    .window_high(high_sync), .window_low(low_sync), .state, .search_start, .lockdet_enable,
    .run, .pump_en(seq_pump_en), .preset, .hold, .window_en, .band, .lock(seq_lock), .cal_fail,
    .losses
  );

  regs registers (
    .clk(clk_ctl), .rst_n(ctl_rst_n), .addr(reg_addr), .wdata(reg_wdata), .we(reg_we),
    .state, .lock, .cal_fail, .window_high(high_sync), .window_low(low_sync), .band,
    .last_count, .losses, .standby(standby_sync), .override, .override_band, .icp_trim,
    .recalibrate, .rdata(reg_rdata)
  );

  // the watchdog acts without clk_ctl
  assign pump_en = seq_pump_en && !stopped;
  assign lock = seq_lock && !stopped;

endmodule
