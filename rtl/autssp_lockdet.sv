// Lock detector: LOCK on the last 64 cycles, and the loss-of-lock rules.
//
// While enabled it looks back over a sliding window of WINDOW REFD cycles. LOCK may rise
// once every cycle of the window held exactly one DIV edge, no valid FLLACT read saw 1,
// and VSOK was high in at least VSOK_MIN of them. Once locked, loss of lock is flagged by
// VSOK low in at least VSOK_LOW_MAX of the last LOW_WINDOW cycles (a sliding count, so a
// slip's run of low cycles is never split in two), by a DIV count off by one or more in a
// WINDOW-cycle window, or by two successive valid FLLACT reads of 1.
`timescale 1ps/1ps

module autssp_lockdet #(
  parameter int WINDOW       = 64,
  parameter int VSOK_MIN     = 60,
  parameter int LOW_WINDOW   = 32,
  parameter int VSOK_LOW_MAX = 8,
  parameter int COUNT_WIDTH  = 10
) (
  input  logic                   rst_n,
  input  logic                   REFD,
  input  logic                   enable,
  input  logic                   locked,
  input  logic [COUNT_WIDTH-1:0] delta,
  input  logic                   VSOK,
  input  logic                   read_valid,
  input  logic                   read_value,
  output logic                   lock_ready,
  output logic                   loss
);

  localparam int RUN_BITS   = $clog2(WINDOW + 1);
  localparam int LOW_BITS   = $clog2(LOW_WINDOW + 1);

  logic [WINDOW-1:0]      history;
  logic [RUN_BITS-1:0]    vsok_high;
  logic [LOW_BITS-1:0]    vsok_low;
  logic [RUN_BITS-1:0]    filled;
  logic [RUN_BITS-1:0]    one_run;
  logic [RUN_BITS-1:0]    quiet_run;
  logic [RUN_BITS-1:0]    cycle;
  logic [COUNT_WIDTH-1:0] count;
  logic                   last_read_one;

  logic                   fll_one;
  logic                   window_full;
  logic [COUNT_WIDTH-1:0] count_next;

  assign fll_one     = read_valid && read_value;
  assign window_full = (cycle == RUN_BITS'(WINDOW - 1));
  assign count_next  = count + delta;
  assign lock_ready  = (filled == RUN_BITS'(WINDOW)) && (one_run == RUN_BITS'(WINDOW)) &&
                       (quiet_run == RUN_BITS'(WINDOW)) &&
                       (vsok_high >= RUN_BITS'(VSOK_MIN));

  always_ff @(posedge REFD or negedge rst_n) begin
    if (!rst_n) begin
      history       <= '0;
      vsok_high     <= '0;
      vsok_low      <= '0;
      filled        <= '0;
      one_run       <= '0;
      quiet_run     <= '0;
      cycle         <= '0;
      count         <= '0;
      last_read_one <= 1'b0;
      loss          <= 1'b0;
    end else if (!enable) begin
      history       <= '0;
      vsok_high     <= '0;
      vsok_low      <= '0;
      filled        <= '0;
      one_run       <= '0;
      quiet_run     <= '0;
      cycle         <= '0;
      count         <= '0;
      last_read_one <= 1'b0;
      loss          <= 1'b0;
    end else begin
      loss <= 1'b0;

      // sliding VSOK counts; cycles before the window fills count as low
      history   <= {history[WINDOW-2:0], VSOK};
      vsok_high <= vsok_high + VSOK - history[WINDOW-1];
      vsok_low  <= vsok_low + !VSOK -
                   (filled >= RUN_BITS'(LOW_WINDOW) && !history[LOW_WINDOW-1]);
      if (filled != RUN_BITS'(WINDOW)) filled <= filled + 1'b1;

      // runs of one DIV edge a cycle and of quiet FLLACT reads
      if (delta != COUNT_WIDTH'(1))        one_run <= '0;
      else if (one_run != RUN_BITS'(WINDOW)) one_run <= one_run + 1'b1;
      if (fll_one)                           quiet_run <= '0;
      else if (quiet_run != RUN_BITS'(WINDOW)) quiet_run <= quiet_run + 1'b1;

      // count windows while locked
      if (!locked || window_full) begin
        cycle <= '0;
        count <= '0;
      end else begin
        cycle <= cycle + 1'b1;
        count <= count_next;
      end
      if (locked && window_full && count_next != COUNT_WIDTH'(WINDOW)) loss <= 1'b1;

      // VSOK low too often
      if (locked && filled >= RUN_BITS'(LOW_WINDOW) &&
          vsok_low + !VSOK - !history[LOW_WINDOW-1] >= LOW_BITS'(VSOK_LOW_MAX))
        loss <= 1'b1;

      // FLLACT reads; an invalid read leaves the last valid one in place
      if (read_valid) begin
        last_read_one <= read_value;
        if (locked && read_value && last_read_one) loss <= 1'b1;
      end
    end
  end

endmodule
