// Reset synchroniser: asserts with RST_N at once, releases on the second clock edge after.
`timescale 1ps/1ps

module autssp_resetsync (
  input  logic CLK,
  input  logic RST_N,
  output logic rst_n
);

  logic stage;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      stage <= 1'b0;
      rst_n <= 1'b0;
    end else begin
      stage <= 1'b1;
      rst_n <= stage;
    end
  end

endmodule
