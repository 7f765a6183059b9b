// Register block, written and read on REFD.
`timescale 1ps/1ps

module autssp_regs (
  input  logic       rst_n,
  input  logic       REFD,
  input  logic [2:0] REG_ADDR,
  input  logic [7:0] REG_WDATA,
  input  logic       REG_WE,
  input  logic [5:0] band_in_use,
  input  logic       lock,
  input  logic       loss,
  input  logic       done,
  input  logic       fail,
  input  logic       fllact,
  input  logic       reflost,
  output logic       enable,
  output logic       auto_relock,
  output logic       dccen,
  output logic       band_force,
  output logic [5:0] forced_band,
  output logic [3:0] p,
  output logic       restart,
  output logic       lol,
  output logic       clear_reflost,
  output logic [7:0] REG_RDATA
);

  localparam logic [2:0] ADDR_CTRL   = 3'd0;
  localparam logic [2:0] ADDR_NDIV   = 3'd1;
  localparam logic [2:0] ADDR_BAND   = 3'd2;
  localparam logic [2:0] ADDR_STATUS = 3'd3;
  localparam logic [2:0] ADDR_CLEAR  = 3'd4;

  // STATUS and CLEAR bit positions
  localparam int BIT_LOCK     = 0;
  localparam int BIT_LOL      = 1;
  localparam int BIT_DONE     = 2;
  localparam int BIT_CAL_FAIL = 3;
  localparam int BIT_ERR      = 4;
  localparam int BIT_FLLACT   = 5;
  localparam int BIT_REFLOST  = 6;

  logic       cal_fail;
  logic       err;
  logic       write_ctrl;
  logic       write_ndiv;
  logic       write_band;
  logic       write_clear;
  logic       ndiv_legal;
  logic [7:0] status;

  assign write_ctrl  = REG_WE && REG_ADDR == ADDR_CTRL;
  assign write_ndiv  = REG_WE && REG_ADDR == ADDR_NDIV;
  assign write_band  = REG_WE && REG_ADDR == ADDR_BAND;
  assign write_clear = REG_WE && REG_ADDR == ADDR_CLEAR;
  assign ndiv_legal  = REG_WDATA >= 8'd16 && REG_WDATA <= 8'd31;

  always_comb begin
    status               = '0;
    status[BIT_LOCK]     = lock;
    status[BIT_LOL]      = lol;
    status[BIT_DONE]     = done;
    status[BIT_CAL_FAIL] = cal_fail;
    status[BIT_ERR]      = err;
    status[BIT_FLLACT]   = fllact;
    status[BIT_REFLOST]  = reflost;
  end

  // REFLOST is held in the DIV domain, which takes the clear
  assign clear_reflost = write_clear && REG_WDATA[BIT_REFLOST];

  // After reset the loop starts by itself at N = 31 with relock and duty correction on.
  always_ff @(posedge REFD or negedge rst_n) begin
    if (!rst_n) begin
      enable      <= 1'b1;
      auto_relock <= 1'b1;
      dccen       <= 1'b1;
      band_force  <= 1'b0;
      forced_band <= 6'd63;
      p           <= 4'd15;
      restart     <= 1'b0;
    end else begin
      restart <= 1'b0;

      if (write_ctrl) begin
        enable      <= REG_WDATA[0];
        auto_relock <= REG_WDATA[1];
        dccen       <= REG_WDATA[2];
        band_force  <= REG_WDATA[3];
        if (REG_WDATA[0] && !enable) restart <= 1'b1;
      end

      if (write_ndiv && ndiv_legal) begin
        p       <= REG_WDATA[3:0];
        restart <= 1'b1;
      end

      if (write_band) forced_band <= REG_WDATA[5:0];
    end
  end

  // sticky flags; a new event wins over a clear in the same cycle
  always_ff @(posedge REFD or negedge rst_n) begin
    if (!rst_n) begin
      lol      <= 1'b0;
      cal_fail <= 1'b0;
      err      <= 1'b0;
    end else begin
      if (loss)                                    lol <= 1'b1;
      else if (write_clear && REG_WDATA[BIT_LOL])  lol <= 1'b0;

      if (fail)                                          cal_fail <= 1'b1;
      else if (write_clear && REG_WDATA[BIT_CAL_FAIL])   cal_fail <= 1'b0;

      if ((write_ndiv && !ndiv_legal) || (REG_WE && REG_ADDR > ADDR_CLEAR)) err <= 1'b1;
      else if (write_clear && REG_WDATA[BIT_ERR])                          err <= 1'b0;
    end
  end

  // read port, one cycle after the address
  always_ff @(posedge REFD or negedge rst_n) begin
    if (!rst_n) begin
      REG_RDATA <= '0;
    end else begin
      case (REG_ADDR)
        ADDR_CTRL:   REG_RDATA <= {4'b0, band_force, dccen, auto_relock, enable};
        ADDR_NDIV:   REG_RDATA <= {3'b0, 1'b1, p};
        ADDR_BAND:   REG_RDATA <= {2'b0, band_in_use};
        ADDR_STATUS: REG_RDATA <= status;
        default:     REG_RDATA <= '0;
      endcase
    end
  end

endmodule
