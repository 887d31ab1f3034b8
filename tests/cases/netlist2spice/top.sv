// A two-cell module for the converter's tests.
module top #(
    parameter int WIDTH = 2   // bits of A
) (
    output logic             Y,   // nand of A1 and the inverse of A0
    input  logic [WIDTH-1:0] A
);
  assign Y = ~(A[1] & ~A[0]);
endmodule
