// RC gap delay, a hand-drawn cell (cells/gap_delay.spice) that synthesis keeps as a black box.
(* blackbox *)
module gap_delay (
  input  logic mclk,
  output logic mclk_late
);
endmodule
