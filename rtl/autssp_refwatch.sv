// Reference watchdog: notices REFD stopping while the loop is locked.
//
// A flop toggles on every REFD edge and its level is carried into the DIV domain through two
// flops. While LOCK, also carried over, is high, a DIV-domain count of cycles without a change
// of that level expires after QUIET_CYCLES, sets the sticky REFLOST and flips an expiry toggle.
// REFLOST holds the LOCK and LOL pins at once, since every REFD-domain flop stands still with
// REFD. Both reach the REFD domain through two flops each, where every change of the expiry
// toggle counts as a loss of lock once REFD runs again, also while REFLOST is still set.
`timescale 1ps/1ps

module autssp_refwatch #(
  parameter int QUIET_CYCLES = 16
) (
  input  logic REFD,
  input  logic DIV,
  input  logic rst_ref_n,
  input  logic rst_div_n,
  input  logic lock,
  input  logic clear,
  output logic reflost_div,
  output logic reflost,
  output logic lost
);

  localparam int QUIET_BITS = $clog2(QUIET_CYCLES + 1);

  logic expiry_toggle;

  // REFD domain: the toggle, CLEAR's request, REFLOST and the expiries
  logic       ref_toggle;
  logic       clear_toggle;
  logic [1:0] reflost_sync;
  logic [2:0] expiry_sync;

  always_ff @(posedge REFD or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      ref_toggle   <= 1'b0;
      clear_toggle <= 1'b0;
      reflost_sync <= '0;
      expiry_sync  <= '0;
    end else begin
      ref_toggle   <= !ref_toggle;
      if (clear) clear_toggle <= !clear_toggle;
      reflost_sync <= {reflost_sync[0], reflost_div};
      expiry_sync  <= {expiry_sync[1:0], expiry_toggle};
    end
  end

  assign reflost = reflost_sync[1];
  assign lost    = expiry_sync[1] != expiry_sync[2];

  // DIV domain. In lock DIV sits at a fixed skew from REFD, so a sample of the toggle that
  // lands in the flop's window may resolve either way. It then repeats the last level or
  // takes the new one early, and the next sample moves on again: two cycles in a row
  // without a change cannot come from a running REFD.
  logic [1:0]            toggle_sync;
  logic                  toggle_last;
  logic [1:0]            lock_sync;
  logic [1:0]            clear_sync;
  logic                  clear_last;
  logic [QUIET_BITS-1:0] quiet;

  logic armed;
  logic changed;
  logic expired;

  assign armed   = lock_sync[1];
  assign changed = toggle_sync[1] != toggle_last;
  assign expired = armed && !changed && quiet == QUIET_BITS'(QUIET_CYCLES - 1);

  always_ff @(posedge DIV or negedge rst_div_n) begin
    if (!rst_div_n) begin
      toggle_sync   <= '0;
      toggle_last   <= 1'b0;
      lock_sync     <= '0;
      clear_sync    <= '0;
      clear_last    <= 1'b0;
      quiet         <= '0;
      reflost_div   <= 1'b0;
      expiry_toggle <= 1'b0;
    end else begin
      toggle_sync <= {toggle_sync[0], ref_toggle};
      toggle_last <= toggle_sync[1];
      lock_sync   <= {lock_sync[0], lock};
      clear_sync  <= {clear_sync[0], clear_toggle};
      clear_last  <= clear_sync[1];

      // The count stops at QUIET_CYCLES, so a stop of any length expires exactly once: a
      // count that wrapped would expire again and again, and an even number of expiry
      // toggles reads as no loss at all.
      if (!armed || changed)                        quiet <= '0;
      else if (quiet != QUIET_BITS'(QUIET_CYCLES))  quiet <= quiet + 1'b1;

      if (expired) expiry_toggle <= !expiry_toggle;

      // a new loss wins over a clear in the same cycle
      if (expired)                         reflost_div <= 1'b1;
      else if (clear_sync[1] != clear_last) reflost_div <= 1'b0;
    end
  end

endmodule
