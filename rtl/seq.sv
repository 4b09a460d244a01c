// seq: start-up sequencer, calibration and lock states
//
// After pll_en we wait for the bias and the oscillator, release the dividers and run the band
// search with vctrl preset to vmid. The loop then locks in the chosen band, and once locked
// the window comparator decides whether one band step is needed, after which the loop
// relocks and lock is reported. A search that finds no band, or a step that would leave
// 0-31, ends in FAIL with cal_fail high.

module seq
  import pll_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       recalibrate,
  input  logic       override,
  input  logic [4:0] override_band,
  input  logic       search_done,
  input  logic [4:0] search_trial,
  input  logic [4:0] search_code,
  input  logic       search_fail,
  input  logic       locked,
  input  logic       lost,
  input  logic       window_high,
  input  logic       window_low,
  output state_t     state,
  output logic       search_start,
  output logic       lockdet_enable,
  output logic       run,
  output logic       pump_en,
  output logic       preset,
  output logic       hold,
  output logic       window_en,
  output logic [4:0] band,
  output logic       lock,
  output logic       cal_fail,
  output logic [7:0] losses
);

  logic [8:0] timer;
  logic [4:0] code;
  logic       checked;
  logic       presetting;
  logic       run_next, pump_next, preset_next, enable_next;
  logic [4:0] band_next;

  // outputs by state
  always_comb begin
    run_next = 1'b0;
    pump_next = 1'b0;
    preset_next = 1'b1;
    enable_next = 1'b0;
    band_next = code;
    case (state)
      SEARCH: begin
        run_next = 1'b1;
        band_next = search_trial;
      end
      LOCKING, CHECK, LOCKED, LOST: begin
        run_next = 1'b1;
        pump_next = !presetting;
        preset_next = presetting;
        enable_next = !presetting;
      end
      FAIL:
        run_next = 1'b1;
      default: ;
    endcase
  end

  // Outputs to the analog blocks come from flip-flops, so a state change never glitches an
  // enable or the divider restart.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      run <= 1'b0;
      pump_en <= 1'b0;
      preset <= 1'b1;
      lockdet_enable <= 1'b0;
      band <= '0;
      window_en <= 1'b0;
      lock <= 1'b0;
      cal_fail <= 1'b0;
    end else begin
      run <= run_next;
      pump_en <= pump_next;
      preset <= preset_next;
      lockdet_enable <= enable_next;
      band <= band_next;
      window_en <= (state == CHECK);
      lock <= (state == LOCKED);
      cal_fail <= (state == FAIL);
    end

  assign hold = 1'b0;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= OFF;
      timer <= '0;
      code <= '0;
      checked <= 1'b0;
      presetting <= 1'b0;
      search_start <= 1'b0;
      losses <= '0;
    end else begin
      search_start <= 1'b0;
      if (timer != 0) timer <= timer - 1'b1;

      if (!enable) begin
        state <= OFF;
        presetting <= 1'b0;
      end else begin
        case (state)
          OFF: begin
            state <= BIAS;
            timer <= 9'(BIAS_CYCLES - 1);
          end

          BIAS:
            if (timer == 0) begin
              state <= VCO;
              timer <= 9'(VCO_CYCLES - 1);
            end

          VCO:
            if (timer == 0) begin
              if (override) begin
                code <= override_band;
                checked <= 1'b1;
                presetting <= 1'b1;
                timer <= 9'(SETTLE_CYCLES - 1);
                state <= LOCKING;
              end else begin
                search_start <= 1'b1;
                state <= SEARCH;
              end
            end

          SEARCH:
            if (search_done) begin
              code <= search_code;
              if (search_fail) begin
                state <= FAIL;
              end else begin
                checked <= 1'b0;
                timer <= 9'(LOCK_TIMEOUT_CYCLES - 1);
                state <= LOCKING;
              end
            end

          // The preset phase keeps the pump off while vctrl returns to vmid, then the
          // timeout runs. A first lock goes to the window check, a later one straight to LOCKED.
          LOCKING:
            if (presetting) begin
              if (timer == 0) begin
                presetting <= 1'b0;
                timer <= 9'(LOCK_TIMEOUT_CYCLES - 1);
              end
            end else if (locked) begin
              if (checked) begin
                state <= LOCKED;
              end else begin
                state <= CHECK;
                timer <= 9'(CHECK_CYCLES - 1);
              end
            end else if (timer == 0) begin
              if (checked) begin
                search_start <= 1'b1;
                state <= SEARCH;
              end else begin
                state <= CHECK;
                timer <= 9'(CHECK_CYCLES - 1);
              end
            end

          CHECK:
            if (lost) begin
              state <= LOST;
            end else if (timer == 0) begin
              checked <= 1'b1;
              if (window_high || window_low) begin
                if ((window_high && code == 5'd0) || (window_low && code == 5'd31)) begin
                  state <= FAIL;
                end else begin
                  code <= window_high ? code - 1'b1 : code + 1'b1;
                  presetting <= 1'b1;
                  timer <= 9'(SETTLE_CYCLES - 1);
                  state <= LOCKING;
                end
              end else begin
                if (locked) begin
                  state <= LOCKED;
                end else begin
                  state <= LOCKING;
                  timer <= 9'(LOCK_TIMEOUT_CYCLES - 1);
                end
              end
            end

          LOCKED:
            if (lost) state <= LOST;

          LOST: begin
            if (losses != 8'hff) losses <= losses + 1'b1;
            timer <= 9'(LOCK_TIMEOUT_CYCLES - 1);
            state <= LOCKING;
          end

          FAIL: ;

          default:
            state <= OFF;
        endcase

        // recalibration restarts from the end of the oscillator wait
        if (recalibrate && (state == LOCKING || state == CHECK || state == LOCKED
                            || state == LOST || state == FAIL)) begin
          presetting <= 1'b0;
          timer <= '0;
          state <= VCO;
        end
      end
    end

endmodule
