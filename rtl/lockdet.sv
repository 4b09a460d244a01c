// lockdet: lock and loss of lock from the lock window, the edge difference and a watchdog
//
// Lock is declared after CLEAN_SAMPLES clean lock-window samples in a row, each covering two
// reference cycles. Once locked, LATE_RUN_SAMPLES flagged samples in a row, a drift of two or
// more in the running difference of fb edges and reference edges, or a stopped clk_ctl drop
// the lock. The watchdog runs on fb/2 and gates lock and the pump without clk_ctl, because
// a stopped reference would otherwise freeze the logic with lock high.

module lockdet
  import pll_pkg::*;
(
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   fb2,
  input  logic                   fb2_rst_n,
  input  logic                   enable,
  input  logic                   late,
  input  logic [COUNT_WIDTH-1:0] edges,
  output logic                   locked,
  output logic                   lost,
  output logic                   stopped
);

  logic                   late_sync;
  logic [5:0]             clean;
  logic [2:0]             late_run;
  logic [COUNT_WIDTH-1:0] ref_edges;
  logic [COUNT_WIDTH-1:0] difference;
  logic [COUNT_WIDTH-1:0] locked_difference;
  logic signed [COUNT_WIDTH-1:0] drift;
  logic                   slipped;
  logic                   stopped_sync;
  logic                   beat;

  synchroniser late_input (.clk, .rst_n, .d(late), .q(late_sync));
  synchroniser stop_input (.clk, .rst_n, .d(stopped), .q(stopped_sync));

  // two reference edges per clk_ctl cycle against every fb edge
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) ref_edges <= '0;
    else ref_edges <= ref_edges + COUNT_WIDTH'(2);

  assign difference = edges - ref_edges;
  assign drift = difference - locked_difference;

  // The synchronised count may read one edge early or late, so one count of drift is noise.
  assign slipped = (drift > 1) || (drift < -1);

  // lock decision
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      clean <= '0;
      late_run <= '0;
      locked <= 1'b0;
      lost <= 1'b0;
      locked_difference <= '0;
    end else begin
      lost <= 1'b0;
      if (!enable) begin
        clean <= '0;
        late_run <= '0;
        locked <= 1'b0;
      end else if (locked) begin
        late_run <= late_sync ? late_run + 1'b1 : '0;
        if (slipped || stopped_sync || (late_sync && late_run == 3'(LATE_RUN_SAMPLES - 1))) begin
          locked <= 1'b0;
          lost <= 1'b1;
          clean <= '0;
          late_run <= '0;
        end
      end else if (late_sync) begin
        clean <= '0;
      end else if (clean == 6'(CLEAN_SAMPLES - 1)) begin
        locked <= 1'b1;
        locked_difference <= difference;
      end else begin
        clean <= clean + 1'b1;
      end
    end

  // clk_ctl heartbeat for the watchdog
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) beat <= 1'b0;
    else beat <= !beat;

  // Watchdog on fb/2: eight fb/2 cycles without a heartbeat edge set stopped, and it clears
  // only after eight more heartbeat edges, so clk_ctl surely sees it once it runs again.
  logic       beat_sync, beat_last;
  logic [2:0] quiet, alive;

  synchroniser beat_input (.clk(fb2), .rst_n(fb2_rst_n), .d(beat), .q(beat_sync));

  always_ff @(posedge fb2 or negedge fb2_rst_n)
    if (!fb2_rst_n) begin
      beat_last <= 1'b0;
      quiet <= '0;
      alive <= '0;
      stopped <= 1'b0;
    end else begin
      beat_last <= beat_sync;
      if (beat_sync != beat_last) begin
        quiet <= '0;
        if (stopped) begin
          alive <= alive + 1'b1;
          if (alive == 3'd7) stopped <= 1'b0;
        end
      end else if (quiet != 3'd7) begin
        quiet <= quiet + 1'b1;
      end else if (!stopped) begin
        stopped <= 1'b1;
        alive <= '0;
      end
    end

endmodule
