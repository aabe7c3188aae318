// Self-checking testbench of catrac_logic against its phase and switch rules.
`timescale 1ns / 1ps

module logic_tb;
  localparam real PERIOD = 1000.0;
  localparam real MIN_GAP = 2.0;
  localparam real GAP_DELAY = 4.0;  // the RC delay cell, about 3.5 ns as transistors
  localparam real MAX_GAP = 60.0;
  localparam real SETTLE = 3.0;      // a few gate delays of the unit-delay cells
  localparam real MIN_EXC_LEAD = GAP_DELAY + SETTLE;   // pexc after p1

  logic mclk = 1'b0, rst_n, d = 1'b0;   // rst_n starts unknown and falls at 5 ns
  wire mclk_late;                       // MCLK through the gap delay cell
  logic [1:0] range_sel = 2'b00;
  wire p1, p1e, p2, p3, p3e, p4, pexc, dac1_h, dac1_l, dac1w_h, dac1w_l, dac2_h, dac2_l;
  wire wide, clr, cr1, cs1, cr2, cs2, dout, dstb;

  catrac_logic dut (
`ifdef MAPPED_NETLIST
    .\range_sel[0] (range_sel[0]), .\range_sel[1] (range_sel[1]),   // split by the mapping
`else
    .range_sel,
`endif
    .mclk, .mclk_late, .rst_n, .d,
    .p1, .p1e, .p2, .p3, .p3e, .p4, .pexc,
    .dac1_h, .dac1_l, .dac1w_h, .dac1w_l, .dac2_h, .dac2_l,
    .wide, .clr, .cr1, .cs1, .cr2, .cs2, .dout, .dstb
  );

  integer failures = 0;
  integer checks = 0;
  bit checking = 0;        // outputs must be settled and known
  bit running = 0;         // the phase sequence is expected
  bit overlap_test = 0;

  function automatic void fail(input string message);
    failures++;
    if (failures <= 20) $display("FAIL at %0.1f ns: %s", $realtime, message);
  endfunction

  task automatic expect_equal(input string name, input logic value, input logic wanted);
    checks++;
    if (value !== wanted) fail($sformatf("%s is %b, expected %b", name, value, wanted));
  endtask

  // MCLK
  always #(PERIOD / 2) mclk = ~mclk;
  gap_delay clock_delay (.mclk, .mclk_late);

  // COMPARATOR
  // d moves once, 1 to 50 ns after each P1 rise, from a fixed-seed sequence, so
  // it moves both ahead of pexc and after it. In P3 it flips for 20 ns, which
  // must reach none of the outputs.
  integer seed = 7;
  logic d_next;
  always @(posedge p1) if (running) begin
    d_next = $random(seed);
    #(1 + ($unsigned($random(seed)) % 50));
    d = d_next;
  end
  always @(posedge p3) if (running) begin
    #(100 + ($unsigned($random(seed)) % 700));
    d = ~d;
    #20 d = ~d;
  end

  // X CHECK
  wire [20:0] outputs = {p1, p1e, p2, p3, p3e, p4, pexc, dac1_h, dac1_l, dac1w_h, dac1w_l,
                         dac2_h, dac2_l, wide, clr, cr1, cs1, cr2, cs2, dout, dstb};
  always @(outputs or checking) if (checking && $isunknown(outputs))
    fail($sformatf("unknown output %b", outputs));

  // NON-OVERLAP
  // A pair is never both high, and a checked rise comes MIN_GAP to MAX_GAP
  // after its partner fell. The CMFB pairs are checked for their gap in reset,
  // where they alternate with MCLK; running, they follow phases a period apart.
  localparam int PAIRS = 6;
  string pair_name [PAIRS] = '{"p1/p2", "p2/p3", "p3/p4", "p4/p1", "cr1/cs1", "cr2/cs2"};
  realtime fall_first [PAIRS], fall_second [PAIRS];
  logic [PAIRS-1:0] first_was = '0, second_was = '0;

  function automatic void check_gap(input int pair, input realtime fall, input string what);
    realtime gap;
    gap = $realtime - fall;
    checks++;
    if (gap < MIN_GAP || gap > MAX_GAP)
      fail($sformatf("%s %s after a gap of %0.2f ns", pair_name[pair], what, gap));
  endfunction

  function automatic void update_pair(input int pair, input logic first, input logic second,
                                      input bit gap_first, input bit gap_second);
    if (first === 1'b1 && second === 1'b1) fail({pair_name[pair], " overlap"});
    if (first_was[pair] === 1'b1 && first === 1'b0) fall_first[pair] = $realtime;
    if (second_was[pair] === 1'b1 && second === 1'b0) fall_second[pair] = $realtime;
    if (gap_first && first_was[pair] === 1'b0 && first === 1'b1)
      check_gap(pair, fall_second[pair], "rise of the first");
    if (gap_second && second_was[pair] === 1'b0 && second === 1'b1)
      check_gap(pair, fall_first[pair], "rise of the second");
    first_was[pair] = first;
    second_was[pair] = second;
  endfunction

  initial for (int pair = 0; pair < PAIRS; pair++) begin
    fall_first[pair] = -1.0e9;
    fall_second[pair] = -1.0e9;
  end

  always @(p1 or p2 or p3 or p4 or cr1 or cs1 or cr2 or cs2) begin
    if (checking) begin
      // a phase gap is only seen where the phase follows its partner
      update_pair(0, p2, p1, running, 0);
      update_pair(1, p3, p2, running, 0);
      update_pair(2, p4, p3, running, 0);
      update_pair(3, p1, p4, running, 0);
      if (int'(p1 === 1'b1) + int'(p2 === 1'b1) + int'(p3 === 1'b1) + int'(p4 === 1'b1) > 1)
        fail("two phases high");
      update_pair(4, cr1, cs1, !running, !running);
      update_pair(5, cr2, cs2, !running, !running);
    end else begin
      first_was = {cr2, cr1, p1, p4, p3, p2};
      second_was = {cs2, cs1, p4, p3, p2, p1};
    end
  end

  // EARLY COPIES
  realtime p1e_fall, p3e_fall, p1_rise, p3_rise;
  always @(negedge p1e) p1e_fall = $realtime;
  always @(negedge p3e) p3e_fall = $realtime;
  always @(posedge p1) p1_rise = $realtime;
  always @(posedge p3) p3_rise = $realtime;
  always @(posedge p1e) if (checking) begin
    #0.5 checks++;
    if (p1 !== 1'b1) fail("p1e rose ahead of p1");
  end
  always @(posedge p3e) if (checking) begin
    #0.5 checks++;
    if (p3 !== 1'b1) fail("p3e rose ahead of p3");
  end
  always @(negedge p1) if (checking && running) begin
    checks++;
    if ($realtime - p1e_fall < MIN_GAP || p1e !== 1'b0) fail("p1e did not fall ahead of p1");
  end
  always @(negedge p3) if (checking && running) begin
    checks++;
    if ($realtime - p3e_fall < MIN_GAP || p3e !== 1'b0) fail("p3e did not fall ahead of p3");
  end

  // EXCITATION EDGES
  // pexc ends only once P2 has begun, and begins at least a gap delay after P1 has.
  realtime pexc_edge = -1.0e9;
  always @(pexc) pexc_edge = $realtime;
  always @(negedge pexc) if (checking && running) begin
    #0.5 checks++;
    if (p2 !== 1'b1) fail("pexc fell ahead of p2");
  end
  realtime pexc_lead_min = 1.0e9;
  always @(posedge pexc) if (checking && running) begin
    checks++;
    if ($realtime - p1_rise < pexc_lead_min) pexc_lead_min = $realtime - p1_rise;
    if ($realtime - p1_rise < MIN_EXC_LEAD)
      fail($sformatf("pexc rose %0.2f ns after p1", $realtime - p1_rise));
    #0.5 checks++;
    if (p1 !== 1'b1) fail("pexc rose ahead of p1");
  end

  // DAC1 EDGES
  // The DAC1 gates follow d while pexc is high and the decision held at pexc's
  // fall otherwise. They move only just after an edge of pexc or, while pexc is
  // high, just after d moves.
  logic d_held_model = 1'b0;
  realtime d_edge = -1.0e9;
  always @(d) d_edge = $realtime;
  always @(d or pexc) if (pexc === 1'b1) d_held_model = d;
  always @(dac1_h or dac1_l) if (checking) begin
    checks++;
    if ($realtime - pexc_edge > SETTLE && !(pexc === 1'b1 && $realtime - d_edge <= SETTLE))
      fail($sformatf("a DAC1 gate moved %0.2f ns after pexc's edge", $realtime - pexc_edge));
  end
  always @(posedge pexc or negedge pexc or d) if (checking) begin
    #(SETTLE + 0.5);
    if ($realtime - d_edge >= SETTLE && $realtime - pexc_edge >= SETTLE) begin
      expect_equal("dac1_h after its edge", dac1_h, pexc === 1'b1 ? d : ~d_held_model);
      expect_equal("dac1_l after its edge", dac1_l, pexc === 1'b1 ? ~d : d_held_model);
    end
  end

  // The wide-range pair also moves when the range changes in P1.
  realtime wide_edge = -1.0e9;
  always @(wide) wide_edge = $realtime;
  always @(dac1w_h or dac1w_l) if (checking) begin
    checks++;
    if ($realtime - pexc_edge > 2 * SETTLE && $realtime - wide_edge > SETTLE
        && !(pexc === 1'b1 && $realtime - d_edge <= 2 * SETTLE))
      fail($sformatf("a wide-range DAC1 gate moved %0.2f ns after pexc's edge", $realtime - pexc_edge));
  end

  // REFERENCE MODEL
  // The phase, range and clear expected in each MCLK period, advanced at
  // every rising edge once the sequence runs.
  integer phase = 1;
  logic wide_model = 1'b1, wide_before = 1'b1, d_at_p4 = 1'b0, dout_model = 1'b0;
  integer periods_run = 0;

  always @(posedge mclk) if (running) begin
    periods_run++;
    phase = phase % 4 + 1;
    if (phase == 2) wide_model = |range_sel;
    if (phase == 1) wide_before = wide_model;
  end
  always @(posedge p4) d_at_p4 = d_held_model;
  always @(posedge dstb) if (checking && running) begin
    #5;
    expect_equal("dout at dstb", dout, dout_model);
  end
  always @(posedge p4) begin
    #40;
    dout_model = d_at_p4;
  end

  // MID-PERIOD CHECKS
  // 300 ns after each MCLK edge every output has settled.
  always @(mclk) if (checking) begin
    logic level;
    level = mclk;
    #300;
    if (!running) begin
      expect_equal("p1 in reset", p1, 1'b1);
      expect_equal("p1e in reset", p1e, 1'b1);
      expect_equal("p2 in reset", p2, 1'b0);
      expect_equal("p3 in reset", p3, 1'b0);
      expect_equal("p4 in reset", p4, 1'b0);
      expect_equal("pexc in reset", pexc, 1'b1);
      if (rst_n === 1'b0) expect_equal("clr in reset", clr, 1'b1);
      expect_equal("cr1 in reset", cr1, level);
      expect_equal("cs1 in reset", cs1, ~level);
      expect_equal("cr2 in reset", cr2, level);
      expect_equal("cs2 in reset", cs2, ~level);
      expect_equal("wide in reset", wide, |range_sel);
    end else begin
      expect_equal("p1", p1, phase == 1);
      expect_equal("p2", p2, phase == 2);
      expect_equal("p3", p3, phase == 3);
      expect_equal("p4", p4, phase == 4);
      expect_equal("pexc", pexc, phase == 1);
      expect_equal("p1e", p1e, phase == 1 && level);
      expect_equal("p3e", p3e, phase == 3 && level);
      expect_equal("cr1", cr1, phase == 3);
      expect_equal("cs1", cs1, phase == 1 && !level);
      expect_equal("cr2", cr2, phase == 2);
      expect_equal("cs2", cs2, phase == 4);
      // the range follows the pins through P1 and is held from its end
      expect_equal("wide", wide, phase == 1 ? |range_sel : wide_model);
      expect_equal("clr", clr, phase == 1 && (|range_sel) !== wide_before);
      expect_equal("dstb", dstb, phase == 1);
    end
    expect_equal("dac1_h", dac1_h, pexc ? d : ~d_held_model);
    expect_equal("dac1_l", dac1_l, pexc ? ~d : d_held_model);
    expect_equal("dac1w_h", dac1w_h, (pexc ? d : ~d_held_model) | !wide);
    expect_equal("dac1w_l", dac1w_l, (pexc ? ~d : d_held_model) | !wide);
    expect_equal("dac2_h", dac2_h, p3 ~^ d_held_model);
    expect_equal("dac2_l", dac2_l, p3 ^ d_held_model);
  end

  // RESET RELEASE
  // P1 must end at the first rising MCLK edge after the first falling edge
  // that follows the release, without a clear: the range was taken in reset.
  task automatic release_reset;
    rst_n = 1'b1;
    @(negedge mclk);
    #100;
    expect_equal("p1 after the first falling edge", p1, 1'b1);
    running = 1;
    phase = 1;
    wide_model = |range_sel;
    wide_before = |range_sel;
    @(posedge mclk);
    #100;
    expect_equal("p2 after the release edge", p2, 1'b1);
  endtask

  task automatic enter_reset;
    running = 0;
    checking = 0;
    rst_n = 1'b0;
    #200;
    checking = 1;
  endtask

  initial begin
    if ($test$plusargs("overlap")) overlap_test = 1;

    // power-up reset with MCLK running
    #5 rst_n = 1'b0;
    #195 checking = 1;
    #(3.3 * PERIOD);
    release_reset();

    // range changes come between edges, as a pin driven from another clock would
    repeat (24) @(posedge mclk);
    @(negedge mclk) range_sel = 2'b11;
    repeat (12) @(posedge mclk);
    @(negedge mclk) range_sel = 2'b01;
    repeat (12) @(posedge mclk);
    #(0.7 * PERIOD) range_sel = 2'b10;
    repeat (12) @(posedge mclk);
    @(negedge mclk) range_sel = 2'b00;
    repeat (16) @(posedge mclk);

    // reset in the middle of a conversion, released while MCLK is high
    #(0.35 * PERIOD);
    enter_reset();
    #(4.0 * PERIOD);
    @(posedge mclk);
    #(0.2 * PERIOD);
    release_reset();
    repeat (24) @(posedge mclk);

    if (overlap_test) begin
      // deliberate wrong input: p2 forced high inside P1 must be caught
      @(posedge p1);
      #300 force p2 = 1'b1;
      #20 release p2;
      repeat (4) @(posedge mclk);
    end

    $display("checks = %0d", checks);
    $display("periods_run = %0d", periods_run);
    $display("pexc_lead_min_ns = %0.2f", pexc_lead_min);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule

// RC gap delay cell, about 3.5 ns as transistors
module gap_delay (
  input  wire mclk,
  output wire mclk_late
);
  assign #(logic_tb.GAP_DELAY) mclk_late = mclk;
endmodule
