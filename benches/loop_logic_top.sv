// Loop bench testbench around autssp_logic: the logic in the transistor loop through d_cosim.
//
// The bench starts the closed loop where a finished band search and FLL would leave it, so
// the logic is reset and then preset by hierarchical assignment to that state: BAND at the
// bench's band, NDIV = 31 (its reset value), the sequencer in LOCK_WAIT with the lock
// detector's history empty. This is a testbench preset, not a feature of the product RTL.
// Each control leaves as its difference from the preset (see benches/loop_logic.sp), and
// every REFD rising edge writes one row of the logic's view to the trace file.
`timescale 1ps/1ps

module autssp_loop_logic #(
  parameter logic [5:0] PRESET_BAND = 6'd63,
  parameter string      TRACE       = "logic.trace"
) (
  input  logic       REFD,
  input  logic       DIV,
  input  logic       FLLACT,
  input  logic       VLO,
  input  logic       VHI,
  input  logic       VSOK,
  output logic [5:0] BAND_FLIP,
  output logic [3:0] P_FLIP,
  output logic       HOLD_FLIP,
  output logic       FLLEN_FLIP,
  output logic       DZW_FLIP,
  output logic       SSEN_FLIP,
  output logic       FLLCLR_FLIP,
  output logic       DCCEN_FLIP,
  output logic       WINEN_FLIP
);

  logic       reset_n;
  logic [5:0] band;
  logic [3:0] p;
  logic       hold;
  logic       fllen;
  logic       dzw;
  logic       ssen;
  logic       fllclr;
  logic       dccen;
  logic       winen;
  logic       lock;
  logic       lol;
  logic [7:0] rdata;

  autssp_logic dut (
    .RST_N     (reset_n),
    .REFD      (REFD),
    .DIV       (DIV),
    .FLLACT    (FLLACT),
    .VLO       (VLO),
    .VHI       (VHI),
    .VSOK      (VSOK),
    .REG_ADDR  (3'd0),
    .REG_WDATA (8'd0),
    .REG_WE    (1'b0),
    .BAND      (band),
    .P         (p),
    .HOLD      (hold),
    .FLLEN     (fllen),
    .DZW       (dzw),
    .SSEN      (ssen),
    .FLLCLR    (fllclr),
    .DCCEN     (dccen),
    .WINEN     (winen),
    .LOCK      (lock),
    .LOL       (lol),
    .REG_RDATA (rdata)
  );

  // differences from the preset levels
  assign BAND_FLIP   = band ^ PRESET_BAND;
  assign P_FLIP      = p ^ 4'd15;
  assign HOLD_FLIP   = hold;
  assign FLLEN_FLIP  = fllen;
  assign DZW_FLIP    = !dzw;
  assign SSEN_FLIP   = !ssen;
  assign FLLCLR_FLIP = fllclr;
  assign DCCEN_FLIP  = !dccen;
  assign WINEN_FLIP  = winen;

  // Reset at time 0, then preset 1 ps later, the reset synchronisers released with it so
  // that no clock edge is needed. Presetting in the same time step would let the
  // synchronisers' own reset reach the other flops after the preset. FLLEN keeps its reset
  // value: the bench's reference starts at the first REFD edge, before which the PFD would
  // see divider edges alone, and that edge raises FLLEN as it would one cycle after the state.
  integer trace;

  initial begin
    trace = $fopen(TRACE, "w");
    $fdisplay(trace, "# autssp_loop_logic trace, preset band %0d, N = 31, LOCK_WAIT",
              PRESET_BAND);
    $fdisplay(trace, "edge time_ps state band lock lol delta vsok vlo vhi read_valid",
              " read_value fllclr winen filled one_run quiet_run vsok_high");
    reset_n = 1'b0;
    #1;
    dut.refd_reset.stage <= 1'b1;
    dut.refd_reset.rst_n <= 1'b1;
    dut.div_reset.stage  <= 1'b1;
    dut.div_reset.rst_n  <= 1'b1;
    dut.seq.state      <= dut.seq.LOCK_WAIT;
    dut.seq.bias_ready <= 1'b1;
    dut.seq.done       <= 1'b1;
    dut.seq.BAND       <= PRESET_BAND;
    dut.seq.DZW        <= 1'b1;
    dut.seq.SSEN       <= 1'b1;
    reset_n            <= 1'b1;
  end

  // trace: the inputs as this edge takes them, the counters after it
  integer     edge_count = 0;
  integer     edge_index;
  logic [9:0] edge_delta;
  logic       edge_vsok;
  logic       edge_vlo;
  logic       edge_vhi;
  logic       edge_valid;
  logic       edge_read;

  // $fstrobe reads its arguments at the end of the time step, after the flops.
  always @(posedge REFD) begin
    edge_index = edge_count;
    edge_count = edge_count + 1;
    edge_delta = dut.delta;
    edge_vsok  = VSOK;
    edge_vlo   = VLO;
    edge_vhi   = VHI;
    edge_valid = dut.read_valid;
    edge_read  = dut.read_value;
    $fstrobe(trace, "%0d %0t %0d %0d %b %b %0d %b %b %b %b %b %b %b %0d %0d %0d %0d",
             edge_index, $time, dut.seq.state, band, lock, lol, edge_delta, edge_vsok,
             edge_vlo, edge_vhi, edge_valid, edge_read, fllclr, winen,
             dut.lockdet.filled, dut.lockdet.one_run, dut.lockdet.quiet_run,
             dut.lockdet.vsok_high);
  end

endmodule
