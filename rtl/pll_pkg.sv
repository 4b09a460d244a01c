// pll_pkg: constants and state codes of the PLL logic

package pll_pkg;

  // band count, both edges of fb/2 over 192 clk_ctl cycles
  localparam int COUNT_WIDTH = 10;
  localparam int WINDOW_CYCLES = 192;
  localparam logic [COUNT_WIDTH-1:0] TARGET_COUNT = 10'd384;

  // sequence timers in clk_ctl cycles (16 ns)
  localparam int BIAS_CYCLES = 128;
  localparam int VCO_CYCLES = 32;
  localparam int SETTLE_CYCLES = 16;
  localparam int LOCK_TIMEOUT_CYCLES = 384;
  localparam int CHECK_CYCLES = 8;

  // Each lock-window sample covers two reference cycles, so 32 clean
  // samples are 64 clean reference cycles.
  localparam int CLEAN_SAMPLES = 32;
  localparam int LATE_RUN_SAMPLES = 4;

  typedef enum logic [3:0] {
    OFF     = 4'd0,
    BIAS    = 4'd1,
    VCO     = 4'd2,
    SEARCH  = 4'd3,
    LOCKING = 4'd4,
    CHECK   = 4'd5,
    LOCKED  = 4'd6,
    LOST    = 4'd7,
    STANDBY = 4'd8,
    FAIL    = 4'd9
  } state_t;

  function automatic logic [COUNT_WIDTH-1:0] to_gray(input logic [COUNT_WIDTH-1:0] value);
    return value ^ (value >> 1);
  endfunction

  function automatic logic [COUNT_WIDTH-1:0] from_gray(input logic [COUNT_WIDTH-1:0] gray);
    logic [COUNT_WIDTH-1:0] value;
    value[COUNT_WIDTH-1] = gray[COUNT_WIDTH-1];
    for (int i = COUNT_WIDTH - 2; i >= 0; i--)
      value[i] = value[i+1] ^ gray[i];
    return value;
  endfunction

endpackage
