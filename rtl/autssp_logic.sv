// autssp control logic: sequencer, band search, lock detection and registers.
//
// Everything runs on REFD except the DIV counter, whose Gray count is read on REFD's
// falling edge, and the reference watchdog. RST_N asserts at once and is released through
// a synchroniser in each clock domain. N = 16 + P. The timing parameters are in REFD
// cycles (4 ns).
`timescale 1ps/1ps

module autssp_logic #(
  // the start-up bench's times at slow, doubled: bias 172.0 ns, precharge 40.7 ns
  parameter int BIAS_CYCLES      = 87,
  parameter int PRECHARGE_CYCLES = 21,
  parameter int SETTLE_CYCLES    = 4,
  parameter int SEARCH_WINDOW    = 100,
  parameter int FLL_WINDOW       = 16,
  parameter int FLL_TIMEOUT      = 500,
  parameter int LOCK_TIMEOUT     = 500
) (
  input  logic       RST_N,
  input  logic       REFD,
  input  logic       DIV,
  input  logic       FLLACT,
  input  logic       VLO,
  input  logic       VHI,
  input  logic       VSOK,
  input  logic [2:0] REG_ADDR,
  input  logic [7:0] REG_WDATA,
  input  logic       REG_WE,
  output logic [5:0] BAND,
  output logic [3:0] P,
  output logic       HOLD,
  output logic       FLLEN,
  output logic       DZW,
  output logic       SSEN,
  output logic       FLLCLR,
  output logic       DCCEN,
  output logic       WINEN,
  output logic       LOCK,
  output logic       LOL,
  output logic [7:0] REG_RDATA
);

  localparam int COUNT_WIDTH = 10;

  logic                   rst_ref_n;
  logic                   rst_div_n;
  logic [COUNT_WIDTH-1:0] delta;
  logic                   read_valid;
  logic                   read_value;
  logic                   enable;
  logic                   auto_relock;
  logic                   band_force;
  logic [5:0]             forced_band;
  logic                   restart;
  logic                   done;
  logic                   fail;
  logic                   lockdet_enable;
  logic                   locked;
  logic                   lock_ready;
  logic                   loss;
  logic                   lock_flop;
  logic                   lol_flop;
  logic                   reflost_div;
  logic                   reflost;
  logic                   lost;
  logic                   clear_reflost;
  logic                   any_loss;

  autssp_resetsync refd_reset (
    .CLK   (REFD),
    .RST_N (RST_N),
    .rst_n (rst_ref_n)
  );

  autssp_resetsync div_reset (
    .CLK   (DIV),
    .RST_N (RST_N),
    .rst_n (rst_div_n)
  );

  autssp_divcount #(
    .WIDTH(COUNT_WIDTH)
  ) divcount (
    .rst_ref_n (rst_ref_n),
    .rst_div_n (rst_div_n),
    .REFD      (REFD),
    .DIV       (DIV),
    .delta     (delta)
  );

  autssp_fllmon #(
    .MASK_SAMPLES(3)
  ) fllmon (
    .rst_n      (rst_ref_n),
    .REFD       (REFD),
    .FLLACT     (FLLACT),
    .FLLCLR     (FLLCLR),
    .read_valid (read_valid),
    .read_value (read_value)
  );

  autssp_seq #(
    .BIAS_CYCLES      (BIAS_CYCLES),
    .PRECHARGE_CYCLES (PRECHARGE_CYCLES),
    .SETTLE_CYCLES    (SETTLE_CYCLES),
    .SEARCH_WINDOW    (SEARCH_WINDOW),
    .FLL_WINDOW       (FLL_WINDOW),
    .FLL_TIMEOUT      (FLL_TIMEOUT),
    .LOCK_TIMEOUT     (LOCK_TIMEOUT),
    .COUNT_WIDTH      (COUNT_WIDTH)
  ) seq (
    .rst_n          (rst_ref_n),
    .REFD           (REFD),
    .enable         (enable),
    .restart        (restart),
    .auto_relock    (auto_relock),
    .band_force     (band_force),
    .forced_band    (forced_band),
    .delta          (delta),
    .VLO            (VLO),
    .VHI            (VHI),
    .read_valid     (read_valid),
    .read_value     (read_value),
    .lock_ready     (lock_ready),
    .loss           (any_loss),
    .BAND           (BAND),
    .HOLD           (HOLD),
    .FLLEN          (FLLEN),
    .DZW            (DZW),
    .SSEN           (SSEN),
    .WINEN          (WINEN),
    .LOCK           (lock_flop),
    .done           (done),
    .fail           (fail),
    .lockdet_enable (lockdet_enable),
    .locked         (locked)
  );

  autssp_lockdet #(
    .COUNT_WIDTH(COUNT_WIDTH)
  ) lockdet (
    .rst_n       (rst_ref_n),
    .REFD        (REFD),
    .enable      (lockdet_enable),
    .locked      (locked),
    .delta       (delta),
    .VSOK        (VSOK),
    .read_valid  (read_valid),
    .read_value  (read_value),
    .lock_ready  (lock_ready),
    .loss        (loss)
  );

  autssp_refwatch refwatch (
    .REFD        (REFD),
    .DIV         (DIV),
    .rst_ref_n   (rst_ref_n),
    .rst_div_n   (rst_div_n),
    .lock        (lock_flop),
    .clear       (clear_reflost),
    .reflost_div (reflost_div),
    .reflost     (reflost),
    .lost        (lost)
  );

  assign any_loss = loss || lost;

  autssp_regs regs (
    .rst_n         (rst_ref_n),
    .REFD          (REFD),
    .REG_ADDR      (REG_ADDR),
    .REG_WDATA     (REG_WDATA),
    .REG_WE        (REG_WE),
    .band_in_use   (BAND),
    .lock          (lock_flop && !reflost),
    .loss          (any_loss),
    .done          (done),
    .fail          (fail),
    .fllact        (read_value),
    .reflost       (reflost),
    .enable        (enable),
    .auto_relock   (auto_relock),
    .dccen         (DCCEN),
    .band_force    (band_force),
    .forced_band   (forced_band),
    .p             (P),
    .restart       (restart),
    .lol           (lol_flop),
    .clear_reflost (clear_reflost),
    .REG_RDATA     (REG_RDATA)
  );

  // REFLOST drives the pins itself: with REFD stopped their own flops cannot move
  assign LOCK = lock_flop && !reflost_div;
  assign LOL  = lol_flop || reflost_div;

endmodule
