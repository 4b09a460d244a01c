// band_search: binary search of the band code against the 4.0 GHz count
//
// Starting from code 0, each bit from the MSB down is set on trial. With vctrl held at vmid
// we wait for the oscillator to settle, count fb edges over the window, and keep the bit
// while the trial band counts at or above the target. Band 0 has the least capacitance, so
// the result is the highest code still at or above 4.0 GHz. When no bit was kept we count
// band 0 once more, and fail is set if even band 0 stays below the target.

module band_search
  import pll_pkg::*;
(
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   start,
  input  logic [COUNT_WIDTH-1:0] edges,
  output logic [4:0]             trial,
  output logic                   done,
  output logic [4:0]             code,
  output logic                   fail,
  output logic [COUNT_WIDTH-1:0] last_count
);

  typedef enum logic [1:0] {IDLE, SETTLE, COUNT} phase_t;

  phase_t                 phase;
  logic [7:0]             timer;
  logic [2:0]             bit_index;
  logic                   final_check;
  logic [COUNT_WIDTH-1:0] start_edges;
  logic [COUNT_WIDTH-1:0] count;
  logic                   reached;
  logic [4:0]             kept;

  assign count = edges - start_edges;
  assign reached = (count >= TARGET_COUNT);
  assign kept = reached ? trial : code;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase <= IDLE;
      timer <= '0;
      bit_index <= '0;
      final_check <= 1'b0;
      start_edges <= '0;
      trial <= '0;
      code <= '0;
      fail <= 1'b0;
      done <= 1'b0;
      last_count <= '0;
    end else begin
      done <= 1'b0;

      case (phase)
        IDLE:
          if (start) begin
            code <= '0;
            fail <= 1'b0;
            trial <= 5'b10000;
            bit_index <= 3'd4;
            final_check <= 1'b0;
            timer <= 8'(SETTLE_CYCLES - 1);
            phase <= SETTLE;
          end

        SETTLE:
          if (timer == 0) begin
            start_edges <= edges;
            timer <= 8'(WINDOW_CYCLES - 1);
            phase <= COUNT;
          end else begin
            timer <= timer - 1'b1;
          end

        // the window spans exactly WINDOW_CYCLES clock edges between the two samples
        COUNT:
          if (timer == 0) begin
            last_count <= count;
            if (final_check) begin
              fail <= !reached;
              done <= 1'b1;
              phase <= IDLE;
            end else if (bit_index == 0) begin
              code <= kept;
              if (kept == 0) begin
                final_check <= 1'b1;
                trial <= '0;
                timer <= 8'(SETTLE_CYCLES - 1);
                phase <= SETTLE;
              end else begin
                trial <= kept;
                done <= 1'b1;
                phase <= IDLE;
              end
            end else begin
              code <= kept;
              trial <= kept | (5'b00001 << (bit_index - 1'b1));
              bit_index <= bit_index - 1'b1;
              timer <= 8'(SETTLE_CYCLES - 1);
              phase <= SETTLE;
            end
          end else begin
            timer <= timer - 1'b1;
          end

        default:
          phase <= IDLE;
      endcase
    end

endmodule
