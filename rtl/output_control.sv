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
  logic p1_late, excitation_enable;
  logic d_held, d_held_b;   // the decision that DAC1, DAC2 and DOUT use in a cycle

  // EXCITATION
  // pexc rises one RC gap delay after P1, once the front end has opened the
  // isolation switch and closed the autozero, and falls at the rise of P2, once
  // the autozero is open again. The excitation and DAC1 therefore return only
  // with Cint1 isolated and step only with the autozero open. A NOR latch set by
  // P1 and its delayed copy and reset by P2 has no data race at either edge. In
  // reset pexc follows P1 at once.
  gap_delay excitation_delay (.mclk(p1), .mclk_late(p1_late));
  sky130_fd_sc_hd__nand2b_1 excitation_gate  (.A_N(p1_late), .B(run), .Y(excitation_enable));
  sky130_fd_sc_hd__a21oi_1  excitation_set   (.A1(p1), .A2(excitation_enable), .B1(pexc), .Y(pexc_b));
  sky130_fd_sc_hd__nor2_1   excitation_reset (.A(p2), .B(pexc_b), .Y(pexc));

  // DECISION
  // The comparator's decision moves d a few ns after P1 rises, close to pexc, so
  // d is taken only while pexc is high and held from its fall to the next P1.
  sky130_fd_sc_hd__dlxbp_1 decision_hold (.D(d), .GATE(pexc), .Q(d_held), .Q_N(d_held_b));

  // DAC CONTROL
  // For d = 1 side P of DAC1 sits on VREFP in P1 and steps to VREFN after it; d = 0
  // steps the other way. The plates follow d only while pexc is high and the held
  // decision otherwise, so they move at pexc's rise (again if a late d moves then)
  // and once at its fall. A d that moves while pexc is low reaches no plate, which
  // an XNOR of pexc and d would let through. DAC2 steps at the end of P3, while
  // int2's sampling plates float, so P4 takes its charge.
  sky130_fd_sc_hd__mux2_1  dac1_high (.A0(d_held_b), .A1(d), .S(pexc), .X(dac1_h));
  sky130_fd_sc_hd__mux2i_1 dac1_low  (.A0(d_held_b), .A1(d), .S(pexc), .Y(dac1_l));
  assign dac1w_h = dac1_h | ~wide;     // units 2 to 4 rest on VREFN in the narrow range
  assign dac1w_l = dac1_l | ~wide;
  assign dac2_h = p3 ~^ d_held;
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
  // DOUT takes the held decision in P4, the one that DAC1 stepped on in P2. Both
  // pins get their own drivers, which keeps the pin loads off P1.
  always_latch
    if (!rst_n)  dout_held <= 1'b0;
    else if (p4) dout_held <= d_held;

  sky130_fd_sc_hd__buf_4 bitstream (.A(dout_held), .X(dout));
  sky130_fd_sc_hd__buf_4 strobe    (.A(p1), .X(dstb));
endmodule
