// Logic of the CATRAC modulator: phases, range and switch controls.
module catrac_logic (
  input  logic       mclk,
  input  logic       mclk_late,   // MCLK through the gap delay cell
  input  logic       rst_n,
  input  logic [1:0] range_sel,
  input  logic       d,
  output logic       p1, p1e, p2, p3, p3e, p4, pexc,
  output logic       dac1_h, dac1_l, dac1w_h, dac1w_l, dac2_h, dac2_l,
  output logic       wide, clr,
  output logic       cr1, cs1, cr2, cs2,
  output logic       dout, dstb
);
  logic run;

  phasegen phases (
    .mclk, .mclk_late, .rst_n, .p1, .p1e, .p2, .p3, .p3e, .p4, .run
  );

  range_control ranges (
    .rst_n, .p1, .p3, .range_sel, .wide, .clr
  );

  output_control outputs (
    .mclk, .mclk_late, .rst_n, .run, .d, .wide, .p1, .p2, .p3, .p4, .pexc,
    .dac1_h, .dac1_l, .dac1w_h, .dac1w_l, .dac2_h, .dac2_l,
    .cr1, .cs1, .cr2, .cs2, .dout, .dstb
  );
endmodule
