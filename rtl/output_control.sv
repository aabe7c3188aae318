// Bitstream output, DAC switch controls and CMFB refresh phases.
module output_control (
  input  logic mclk,
  input  logic mclk_late,
  input  logic rst_n,
  input  logic run,
  input  logic d,
  input  logic wide,
  input  logic p1, p2, p3, p4,
  output logic pexc,
  output logic dac1_h, dac1_l, dac1w_h, dac1w_l, dac2_h, dac2_l,
  output logic cr1, cs1, cr2, cs2,
  output logic dout, dstb
);
  logic reset_refresh, reset_sample;
  logic dout_held;
  logic pexc_b;

  // EXCITATION
  // pexc is P1 held on through the gap after it, so the excitation and DAC1 step
  // once the autozero switches are open, at the start of P2, and step back once
  // P1 has isolated Cint1. A NOR latch set by P1 and reset by P2 has no data race
  // at either edge.
  sky130_fd_sc_hd__nor2_1 excitation_set   (.A(p1), .B(pexc), .Y(pexc_b));
  sky130_fd_sc_hd__nor2_1 excitation_reset (.A(p2), .B(pexc_b), .Y(pexc));

  // DAC CONTROL
  // For d = 1 side P of DAC1 sits on VREFP in P1 and steps to VREFN after it; d = 0
  // steps the other way. DAC2 steps at the end of P3, while int2's sampling plates
  // float, so P4 takes its charge.
  assign dac1_h = pexc ~^ d;
  assign dac1_l = ~dac1_h;
  assign dac1w_h = dac1_h | ~wide;     // units 2 to 4 rest on VREFN in the narrow range
  assign dac1w_l = dac1_l | ~wide;
  assign dac2_h = p3 ~^ d;
  assign dac2_l = ~dac2_h;

  // CMFB REFRESH
  // CMFB1 refreshes in P3 and samples its references in the second half of P1.
  // While reset holds P1 both CMFBs refresh at every MCLK edge, with the gap delay
  // between refresh and sample.
  assign reset_refresh = ~run & mclk & mclk_late;
  assign reset_sample = ~run & ~mclk & ~mclk_late;
  assign cr1 = p3 | reset_refresh;
  assign cs1 = p1 & ~mclk & ~mclk_late;
  assign cr2 = p2 | reset_refresh;
  assign cs2 = p4 | reset_sample;

  // BITSTREAM
  // d is stable from its decision in P1 to the next P1, so a latch open in P4 takes it.
  // Both pins get their own drivers, which keeps the pin loads off P1.
  always_latch
    if (!rst_n)  dout_held <= 1'b0;
    else if (p4) dout_held <= d;

  sky130_fd_sc_hd__buf_4 bitstream (.A(dout_held), .X(dout));
  sky130_fd_sc_hd__buf_4 strobe    (.A(p1), .X(dstb));
endmodule
