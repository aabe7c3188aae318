// Range selection, taken in P1, and the clear that a range change asks for.
module range_control (
  input  logic       rst_n,
  input  logic       p1,
  input  logic       p3,
  input  logic [1:0] range_sel,
  output logic       wide,
  output logic       clr
);
  logic wide_before;

  // RANGE
  // Codes 01 and 10 are reserved and select the wide range, which cannot overload.
  always_latch
    if (p1) wide <= |range_sel;

  // CLEAR
  // wide_before takes the range in P3, far from the P1 edges, and holds it through
  // the next P1, so a change clears both integrators for that P1. Reset clears
  // them all along.
  always_latch
    if (p3 || !rst_n) wide_before <= wide;

  assign clr = ~rst_n | (p1 & (wide ^ wide_before));
endmodule
