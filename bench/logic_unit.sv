// logic_unit: Icarus bench of band_search, fcount, lockdet and seq around a behavioural plant
`timescale 1ns/1ps

module logic_unit;
  import pll_pkg::*;

  // plant and expectations, from bench/logic_unit.tcl
  real f_top, f_step, kvco, drift;
  int  expect_code, expect_fail, expect_band, expect_cal_fail, override_band, events;

  logic       clk_ctl = 1'b0, fb2 = 1'b0, rst_n, pll_en = 1'b0, standby = 1'b0;
  logic       late = 1'b1, window_high = 1'b0, window_low = 1'b0;
  logic [3:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0;
  logic       reg_we = 1'b0;
  wire        run, pump_en, preset, hold, window_en, lock, cal_fail;
  wire  [4:0] band;
  wire  [1:0] icp_trim;
  wire  [7:0] reg_rdata;

  pll_logic dut (.*);

  int  failures = 0;
  real vctrl = 0.85;
  real offset = 0.0;
  bit  reference_on = 1'b1;
  bit  forced_late = 1'b0;
  bit  plant_locked = 1'b0;
  int  swallow = 0;

  function automatic real frequency(input int code, input real v);
    return f_top - f_step * code + kvco * (v - 0.85) + offset;
  endfunction

  function automatic real lock_voltage(input int code);
    return 0.85 + (4.0e9 - frequency(code, 0.85)) / kvco;
  endfunction

  task automatic check(input string what, input bit ok);
    $display("check %-40s %s", what, ok ? "ok" : "FAILED");
    if (!ok) failures++;
  endtask

  // reference halved; stopping it stops clk_ctl
  always #8 if (reference_on) clk_ctl = !clk_ctl;

  // Pump and filter in one pole toward the lock voltage. With the reference stopped and the
  // pump still on, fb edges alone pull vctrl down, as the real PFD would.
  always #8 begin
    real target;
    if (preset) begin
      vctrl = 0.85 + (vctrl - 0.85) * 0.96;
    end else if (pump_en && !reference_on) begin
      vctrl = (vctrl > 0.004) ? vctrl - 0.004 : 0.0;
    end else if (pump_en) begin
      target = lock_voltage(band);
      target = (target < 0.1) ? 0.1 : (target > 1.7) ? 1.7 : target;
      vctrl = vctrl + (target - vctrl) * 8.0 / 300.0;
    end
    plant_locked = pump_en && reference_on && (vctrl - lock_voltage(band)) ** 2 < 4e-6;
    late = !plant_locked || forced_late;
    if (window_en) begin
      window_high = (vctrl > 0.975);
      window_low = (vctrl < 0.725);
    end
  end

  // fb/2 from the oscillator, exactly 62.5 MHz in lock; swallowed edges model slips
  initial begin
    real f;
    forever begin
      wait (run === 1'b1);
      f = plant_locked ? 4.0e9 : frequency(band, vctrl);
      #(32.0e9 / f);
      if (run !== 1'b1) fb2 = 1'b0;
      else if (swallow > 0) swallow--;
      else fb2 = !fb2;
    end
  end

  task automatic write_register(input logic [3:0] addr, input logic [7:0] data);
    @(negedge clk_ctl);
    reg_addr = addr;
    reg_wdata = data;
    reg_we = 1'b1;
    @(negedge clk_ctl);
    reg_we = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] addr, output logic [7:0] data);
    @(negedge clk_ctl);
    reg_addr = addr;
    @(negedge clk_ctl);
    @(negedge clk_ctl);
    data = reg_rdata;
  endtask

  // waits until the sequencer reaches one of two states and its registered outputs follow,
  // or the limit in ns passes
  task automatic wait_state(input state_t first, input state_t second, input real limit,
                            output bit reached);
    real start = $realtime;
    reached = 1'b0;
    while ($realtime - start < limit) begin
      if (dut.state == first || dut.state == second) begin
        reached = 1'b1;
        #40;
        return;
      end
      #16;
    end
  endtask

  initial begin
    bit         reached;
    logic [7:0] low_byte, high_byte;
    real        t0, f_last, expected_count, count;
    int         search_code;

    if (!$value$plusargs("f_top=%f", f_top) || !$value$plusargs("f_step=%f", f_step)
        || !$value$plusargs("kvco=%f", kvco) || !$value$plusargs("drift=%f", drift)
        || !$value$plusargs("expect_code=%d", expect_code)
        || !$value$plusargs("expect_fail=%d", expect_fail)
        || !$value$plusargs("expect_band=%d", expect_band)
        || !$value$plusargs("expect_cal_fail=%d", expect_cal_fail)
        || !$value$plusargs("override_band=%d", override_band)
        || !$value$plusargs("events=%d", events)) begin
      $display("logic_unit: missing plusarg");
      $finish(1);
    end

    // reset from unknown, enable, and the override before the search
    #1 rst_n = 1'b0;
    #100 rst_n = 1'b1;
    #100 pll_en = 1'b1;
    t0 = $realtime;
    if (override_band >= 0) begin
      write_register(4'd1, 8'(override_band));
      write_register(4'd0, 8'h01);
    end

    // search
    if (override_band < 0) begin
      wait_state(LOCKING, FAIL, 40000, reached);
      check("search ends", reached);
      search_code = dut.search_code;
      check($sformatf("search code %0d, band.tcl %0d", search_code, expect_code),
            search_code == expect_code);
      check($sformatf("search fail %0d, band.tcl %0d", dut.search_fail, expect_fail),
            dut.search_fail == expect_fail);

      // count of the last window against the frequency of its band
      read_register(4'd5, low_byte);
      read_register(4'd6, high_byte);
      f_last = frequency(dut.search.trial, 0.85);
      expected_count = f_last / 32.0 * WINDOW_CYCLES * 16e-9;
      count = {high_byte[1:0], low_byte};
      check($sformatf("last count %0.0f for %0.1f expected", count, expected_count),
            count >= $floor(expected_count) - 1 && count <= $floor(expected_count) + 1);
      offset = drift;
    end

    // lock, window check and step
    wait_state(LOCKED, FAIL, 20000, reached);
    check("sequence ends in LOCKED or FAIL", reached);
    check($sformatf("band %0d, expected %0d", band, expect_band),
          expect_cal_fail || band == expect_band);
    check($sformatf("cal_fail %0b, expected %0d", cal_fail, expect_cal_fail),
          cal_fail == expect_cal_fail);
    check("lock low in FAIL, high in LOCKED", lock == (dut.state == LOCKED));
    check("pump off in FAIL", !expect_cal_fail || !pump_en);
    $display("lock_time_us = %0.2f", ($realtime - t0) / 1000.0);

    if (events && dut.state == LOCKED) begin
      // two swallowed fb edges with a clean lock window: the edge difference alone sees them
      #2000;
      check("still locked before the slip", lock);
      swallow = 2;
      #400;
      check("two-edge slip drops lock", !lock);
      wait_state(LOCKED, LOCKED, 5000, reached);
      check("relock after the slip", reached && lock);

      // a run of flagged lock-window samples
      #1000;
      forced_late = 1'b1;
      #200;
      check("flagged samples drop lock", !lock);
      forced_late = 1'b0;
      wait_state(LOCKED, LOCKED, 5000, reached);
      check("relock after flagged samples", reached && lock);

      // one flagged sample is tolerated
      #1000;
      @(negedge clk_ctl) forced_late = 1'b1;
      @(negedge clk_ctl) forced_late = 1'b0;
      #500;
      check("one flagged sample keeps lock", lock);

      // stopped reference: the watchdog drops lock and the pump without clk_ctl
      #1000;
      reference_on = 1'b0;
      #300;
      check("watchdog drops lock", !lock);
      check("watchdog turns the pump off", !pump_en);
      #700;
      check($sformatf("vctrl held while stopped, %0.3f V", vctrl),
            (vctrl - lock_voltage(band)) ** 2 < 0.1 ** 2);
      reference_on = 1'b1;
      wait_state(LOST, LOCKING, 1000, reached);
      check("loss seen once clk_ctl runs again", reached);
      wait_state(LOCKED, LOCKED, 8000, reached);
      check("relock after the reference returns", reached && lock);
      read_register(4'd7, low_byte);
      check($sformatf("three losses counted, %0d", low_byte), low_byte == 3);

      // pll_en low returns to OFF
      pll_en = 1'b0;
      #200;
      check("pll_en low returns to OFF", dut.state == OFF && !lock && !pump_en && !run);
    end

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #200000;
    $display("logic_unit: time limit");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
