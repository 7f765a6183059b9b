// FLLACT reader and FLLCLR pulse, on REFD's falling edge.
//
// FLLACT is the dead-zone pump's set-dominant latch. We read it on REFD's falling edge,
// about 2 ns from any PFD event, through two flops, and pulse FLLCLR for one cycle after
// every valid read of 1. A read is valid unless its sample was taken while a clear was
// pending or at the end of a FLLCLR pulse: the first two still hold the event that caused
// the clear, and the last may have lost an event that the pulse erased.
`timescale 1ps/1ps

module autssp_fllmon #(
  parameter int MASK_SAMPLES = 3
) (
  input  logic rst_n,
  input  logic REFD,
  input  logic FLLACT,
  output logic FLLCLR,
  output logic read_valid,
  output logic read_value
);

  logic       sample1;
  logic       sample2;
  logic [1:0] mask;

  // A read of 1 taken as valid now schedules FLLCLR for the cycle that follows and masks
  // the next MASK_SAMPLES reads: the two samples already in the flops and the one taken
  // as the pulse ends.
  always_ff @(negedge REFD or negedge rst_n) begin
    if (!rst_n) begin
      sample1    <= 1'b0;
      sample2    <= 1'b0;
      mask       <= '0;
      FLLCLR     <= 1'b0;
      read_valid <= 1'b0;
      read_value <= 1'b0;
    end else begin
      sample1    <= FLLACT;
      sample2    <= sample1;
      read_valid <= (mask == 0);
      read_value <= sample2;
      if (mask == 0 && sample2) begin
        FLLCLR <= 1'b1;
        mask   <= 2'(MASK_SAMPLES);
      end else begin
        FLLCLR <= 1'b0;
        if (mask != 0) mask <= mask - 1'b1;
      end
    end
  end

endmodule
