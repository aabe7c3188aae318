// Four-phase non-overlapping clock generator with early copies of P1 and P3.
module phasegen (
  input  logic mclk,
  input  logic mclk_late,    // MCLK after the RC gap delay
  input  logic rst_n,
  output logic p1, p1e, p2, p3, p3e, p4,
  output logic run           // high once reset has been released at a falling MCLK edge
);
  logic [1:0] state;         // Johnson code 00 01 11 10 for P1 to P4
  logic [1:0] upcoming;      // state a gap delay late
  logic mclk_buffered;
  logic open;                // low in the gap after each rising MCLK edge
  logic hold_p1e;            // low in the second half of a running P1

  // RESET RELEASE
  // The counter leaves P1 at the first rising edge after run rises, a whole
  // MCLK period after the release at the latest.
  always_ff @(negedge mclk or negedge rst_n)
    if (!rst_n) run <= 1'b0;
    else        run <= 1'b1;

  // PHASE COUNTER
  // Clocked one buffer after MCLK, so the mask has closed every phase before
  // the state moves. The next state is decoded from a copy of the state through
  // the RC gap delay, so the counter's inputs stand still for a gap after the
  // rising edge where the state moves: a long first time step of the simulator
  // across that edge, which can let a flop's output race through to its own
  // input, cannot move the counter twice. The copy stores nothing, so the
  // simulator cannot flip it: copies held in flops or latches of the kit lost
  // their state in single long time steps (design failures notes, Logic).
  sky130_fd_sc_hd__clkbuf_1 clock_buffer (.A(mclk), .X(mclk_buffered));

  gap_delay state_copy0 (.mclk(state[0]), .mclk_late(upcoming[0]));
  gap_delay state_copy1 (.mclk(state[1]), .mclk_late(upcoming[1]));

  always_ff @(posedge mclk_buffered or negedge run)
    if (!run) state <= 2'b00;
    else      state <= {upcoming[0], ~upcoming[1]};

  // GAP MASK
  // The gap lasts from the rising MCLK edge to the same edge through the RC
  // delay, and every phase is masked in it.
  sky130_fd_sc_hd__nand3b_1 mask (.A_N(mclk_late), .B(mclk), .C(run), .Y(open));

  // PHASE DECODE
  // The gates are kit cells so that synthesis keeps each phase and its early
  // copy in this order. Each decode ends in an output inverter, so the four
  // delays match. P1 drives the autozero switches, the comparator and the
  // excitation driver, hence the stronger cell.
  sky130_fd_sc_hd__and4bb_2 decode1 (.A_N(state[1]), .B_N(state[0]), .C(open), .D(open), .X(p1));
  sky130_fd_sc_hd__and3b_1  decode2 (.A_N(state[1]), .B(state[0]), .C(open), .X(p2));
  sky130_fd_sc_hd__and3_1   decode3 (.A(state[1]), .B(state[0]), .C(open), .X(p3));
  sky130_fd_sc_hd__and3b_1  decode4 (.A_N(state[0]), .B(state[1]), .C(open), .X(p4));

  // EARLY COPIES
  // The input reset and int2's right plates open one gap after the falling MCLK
  // edge in the middle of their phase, half a period ahead of it. The late MCLK
  // is low when the phase ends, so a copy cannot pulse again then. In reset p1e
  // stays with p1.
  sky130_fd_sc_hd__nand2b_1 early_hold (.A_N(mclk_late), .B(run), .Y(hold_p1e));
  sky130_fd_sc_hd__and2_1   early1     (.A(p1), .B(hold_p1e), .X(p1e));
  sky130_fd_sc_hd__and2_1   early3     (.A(p3), .B(mclk_late), .X(p3e));
endmodule
