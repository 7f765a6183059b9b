// Divided-clock counter: Gray count in the DIV domain, read on REFD.
`timescale 1ps/1ps

module autssp_divcount #(
  parameter int WIDTH = 10
) (
  input  logic             rst_ref_n,
  input  logic             rst_div_n,
  input  logic             REFD,
  input  logic             DIV,
  output logic [WIDTH-1:0] delta
);

  logic [WIDTH-1:0] binary_div;
  logic [WIDTH-1:0] gray_div;
  logic [WIDTH-1:0] gray_sync1;
  logic [WIDTH-1:0] gray_sync2;
  logic [WIDTH-1:0] count_now;
  logic [WIDTH-1:0] count_last;

  // free-running count, DIV domain
  always_ff @(posedge DIV or negedge rst_div_n) begin
    if (!rst_div_n) begin
      binary_div <= '0;
      gray_div   <= '0;
    end else begin
      binary_div <= binary_div + 1'b1;
      gray_div   <= (binary_div + 1'b1) ^ ((binary_div + 1'b1) >> 1);
    end
  end

  // The count is read on REFD's falling edge, which sits about 2 ns from every DIV edge in
  // lock. Only one Gray bit moves per DIV edge, so a sample caught mid-change is off by one
  // count at most.
  always_ff @(negedge REFD or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      gray_sync1 <= '0;
      gray_sync2 <= '0;
    end else begin
      gray_sync1 <= gray_div;
      gray_sync2 <= gray_sync1;
    end
  end

  // Gray to binary
  function automatic logic [WIDTH-1:0] to_binary(input logic [WIDTH-1:0] gray);
    logic [WIDTH-1:0] binary;
    binary[WIDTH-1] = gray[WIDTH-1];
    for (int i = WIDTH - 2; i >= 0; i--) binary[i] = binary[i+1] ^ gray[i];
    return binary;
  endfunction

  assign count_now = to_binary(gray_sync2);

  // edges since the last REFD cycle
  always_ff @(posedge REFD or negedge rst_ref_n) begin
    if (!rst_ref_n) count_last <= '0;
    else        count_last <= count_now;
  end

  assign delta = count_now - count_last;

endmodule
