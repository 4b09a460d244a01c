// regs: register file on clk_ctl

module regs
  import pll_pkg::*;
(
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic [3:0]             addr,
  input  logic [7:0]             wdata,
  input  logic                   we,
  input  state_t                 state,
  input  logic                   lock,
  input  logic                   cal_fail,
  input  logic                   window_high,
  input  logic                   window_low,
  input  logic [4:0]             band,
  input  logic [COUNT_WIDTH-1:0] last_count,
  input  logic [7:0]             losses,
  input  logic                   standby,
  output logic                   override,
  output logic [4:0]             override_band,
  output logic [1:0]             icp_trim,
  output logic                   recalibrate,
  output logic [7:0]             rdata
);

  localparam logic [3:0] CONTROL = 4'd0;
  localparam logic [3:0] BAND_OVERRIDE = 4'd1;
  localparam logic [3:0] ICP_TRIM = 4'd2;
  localparam logic [3:0] STATUS = 4'd3;
  localparam logic [3:0] BAND = 4'd4;
  localparam logic [3:0] COUNT_LOW = 4'd5;
  localparam logic [3:0] COUNT_HIGH = 4'd6;
  localparam logic [3:0] LOSSES = 4'd7;

  // writes
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      override <= 1'b0;
      override_band <= '0;
      icp_trim <= '0;
      recalibrate <= 1'b0;
    end else begin
      recalibrate <= 1'b0;
      if (we) begin
        case (addr)
          CONTROL: begin
            override <= wdata[0];
            recalibrate <= wdata[1];
          end
          BAND_OVERRIDE: override_band <= wdata[4:0];
          ICP_TRIM: icp_trim <= wdata[1:0];
          default: ;
        endcase
      end
    end

  // registered reads
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      rdata <= '0;
    end else begin
      case (addr)
        CONTROL: rdata <= {standby, 6'd0, override};
        BAND_OVERRIDE: rdata <= {3'd0, override_band};
        ICP_TRIM: rdata <= {6'd0, icp_trim};
        STATUS: rdata <= {state, window_low, window_high, cal_fail, lock};
        BAND: rdata <= {3'd0, band};
        COUNT_LOW: rdata <= last_count[7:0];
        COUNT_HIGH: rdata <= {6'd0, last_count[9:8]};
        LOSSES: rdata <= losses;
        default: rdata <= '0;
      endcase
    end

endmodule
