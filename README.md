# CATRAC

CATRAC is a two-range capacitive accelerometer readout IP on SKY130 (sky130A). It
converts the differential capacitance C1 - C2 of an off-chip, bulk-machined MEMS sensor
into a one-bit stream with a second-order delta-sigma modulator clocked at 250 kHz. The
first integrator samples the sensor directly with correlated double sampling (CDS), and
two range pins set full scale to +-0.5 pF or +-2 pF by switching the feedback DAC and
the integration capacitors together. It runs from 1.7 to 1.9 V over -40 to 105 C.

Every analog block is transistors, the logic is synthesised to kit cells and simulated
as their transistors, and the whole circuit converts at every corner. A static trim,
TRIM[3:0], sets the gain of every DAC1 unit so that DAC1's charge per cycle, which sets
full scale, holds over the MIM corners to within the trim's residual. Every capacitor is an array of MIM units of at most 30 um, as the kit's
generator draws them. Nothing is drawn yet, and the real-number model is not built.
What is open is listed in `signoff/pending`, which CI prints.

## Block diagram

```
              EXC (pexc) -----------------> proof mass
 sensor C1 -- INP --+--------------------+
 sensor C2 -- INN --+  ICMFB, Cicm 9 pF  |
                    v                    |
 Ccomp <- EXCB  [front end: CDS integrator, OTA1, CMFB1, Ch 30 pF, Cint1 6/24 pF]
                    |  ^ DAC1 (4 x 0.25 pF a side, gain trim from TRIM[3:0])
                    v  |
                [int2: OTA2, CMFB2, Cs2 2 pF, Cint2 4 pF, DAC2 83 fF]
                    |
                    v
                [StrongARM comparator + SR latch] -- d --> [logic] --> DOUT, DSTB
                                                            |
 MCLK, RST_N, RANGE[1:0] --> [logic: PHASEGEN with its RC gap delay, range, DAC and CMFB controls]
 [bias: constant-gm core with a Vgs/R loop and start-up] --> OTA1, OTA2, ICMFB
```

One conversion is four phases of one MCLK period each (MCLK is 1 MHz). In P1 the input
nodes are reset to VCM, OTA1 is autozeroed onto the hold capacitors and the comparator
decides. P2 steps the excitation and DAC1, and the charge lands on Cint1. int2 samples
v1 in P3 and integrates it with DAC2 in P4, when DOUT is updated.

## Results

Every figure below is from the schematic, simulated as transistors with the kit's
models, junction areas and estimated wire loads. None comes from an extracted layout or
from the model, because neither exists yet, although the noise and settling rows ask for
the extracted front end. The kit's logic cells carry estimated junction areas (design
review table, R3.12). Each figure names its run:

- run A: `bash .ci/run` on a clean clone of commit 8741245, 2026-12-20, on a faster
  machine, read from its logs. It ended SIGNOFF FAIL on function_typical (2.60 %FS).
- run C: `bash .ci/run` on a clean clone of commit 13d5bfe, 2026-12-21, on a 2.0 GHz
  Xeon machine, read from its logs. Its spec check took 6810 s and ended in errors
  (range_ratio and the second polarity of settling at slow printed nothing, both
  mended since, see the design failures notes), and the run ended SIGNOFF FAIL after
  7332 s, past CI's 7200. The five 86-cycle records ended after 91 to 94 minutes.
- run D: `bash .ci/run` with an empty HOME on a clean clone of commit 6d3f3ae,
  2026-12-21, on an 8-core AMD EPYC machine, read from its report and logs. It ended
  SIGNOFF OPEN with exit 0 after 3942 s (spec check 3703 s, planted faults 232 s).
  Two 256-cycle agreement records outside CI and, for its first 17 minutes, two
  8-cycle timing runs at a time shared the machine with it.
- run E: `bash .ci/run` with an empty HOME on a clean clone of commit 9b916c8,
  2026-12-22. It ended SIGNOFF FAIL after 2788 s, because the 0.9 full-scale record at
  fast counted its 64 bits and printed no density (mended since, see the design
  failures notes, Simulation).
- run F: `bash .ci/run` with an empty HOME on a clean clone of commit 0fd678a,
  2026-12-22, on an 8-core AMD EPYC machine with nothing else running, read from its
  report and logs. It ended SIGNOFF OPEN with exit 0 after 3543 s (spec check 3329 s,
  planted faults 208 s).
- `signoff sim` of one bench on 2026-12-21 or 2026-12-22, at the commit given in the
  design review table or the design failures notes.

The circuit changed between runs A and C (the logic's edge order and DAC1 muxes, the
autozero switch, the OTA's cascode bias and the DAC1 trim units), so a figure of run A
is not a figure of the present circuit. Between runs C and D the circuit changed only
in the phase counter's copy (design failures notes, Logic); the settling bench's step
cap and the range-ratio bench's gates changed too. Between runs D and F the circuit
changed only in the holds on the DAC1 trim plates (design failures notes, DAC1 gain
trim); the range-ratio bench now measures DAC1 on the front end's summing nodes, and
the bit count rounds its counts.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| Input-referred noise, .noise estimate at the OTA1 gate | at most 6 aF/rtHz | 4.83 aF/rtHz | fast (4.30 tt, 4.05 slow), run F | schematic; the row wants the extracted front end |
| Noise at typical (stretch) | at most 3 aF/rtHz | 4.30 aF/rtHz (missed) | tt, run F | schematic |
| Noise budget of the plan (project stretch row) | at most 4.8 aF/rtHz | 4.83 aF/rtHz (missed) | fast, run F | schematic |
| Offset before trim, mean and 3 sigma | within +-10 fF | -8.59 fF (mean -3.19, sigma 1.80) | tt, 30 samples, run F | schematic |
| Range ratio, DAC1 on the front end's summing nodes at the searched trim code | 3.98 to 4.02 | 3.9975 to 4.0009 | 10 samples at each corner, run F | schematic |
| Front-end settling at 0.8 us, +-2 pF range, both polarities | at most 0.01% | 0.0073% | fast (0.0020% tt, 0.0022% slow), run F | schematic; the row wants the extracted front end |
| Summing-node residue at the end of P1 after a full-scale step | at most 0.1% | 0.021% | slow (0.0006% tt, 0.0009% fast), run F | schematic |
| int2 gain per cycle | 0.495 to 0.505 | 0.50062 | tt (0.50006 slow, 0.50016 fast), run F | schematic |
| int2 gain per cycle with mismatch | 0.495 to 0.505 | 0.49998 to 0.50021 | slow, 10 samples, run F | schematic |
| Power, whole circuit with excitation | at most 1.4 mW | 0.890 mW | tt, run F | schematic |
| Function, 64 bits at half scale | at most 10 %FS | 2.94 %FS | slow (0.19 tt, 0.19 fast); corrected 1.92, 1.06, 0.79; run F | schematic |
| Function, 64 bits at 0.9 of the specified full scale | at most 10 %FS | 2.18 %FS | slow (2.17 fast); corrected 3.27, 2.79; run F | schematic |
| Function, two records of 256 bits | at most 2 %FS | 2.60 %FS (missed; 1.61 at +0.9 FS in +-0.5 pF, 2.60 at -0.9 FS in +-2 pF; corrected 2.10 and 2.08) | tt, `signoff sim` of commit 6d3f3ae with the bench's limit raised outside CI; in runs C and D the agreement bench stopped before its records could end | schematic |
| Front-end loop phase margin | at least 60 deg | 67.3 deg | slow (71.5 tt, 74.4 fast), run F | schematic |
| int2 loop phase margin | at least 60 deg | 72.0 deg | fast and tt (72.2 slow), run F | schematic |
| Bias start-up, within 5% of a forced start | at most 20 us | 0.50 us | slow (0 tt, 0 fast), run F | schematic |
| DAC1 trim code from the search | 1 to 14 | 2, 7 and 13 | slow, tt, fast (residuals +1.34%, +0.90%, -0.93%), run F | schematic |
| OTA1 gain over +-0.5 V differential output | at least 70 dB | 76.16 dB | fast (79.72 tt, 80.98 slow), run F | schematic |
| OTA1 gain at input common mode VCM +-0.1 V | at least 70 dB | 79.23 dB | slow, run F | schematic |
| OTA1 transconductance, OTA2 gain | at least 1 mS, 50 dB | 1.43 mS, 74.4 dB | fast, run F | schematic |
| Comparator offset, decision at 1 mV, wrong decisions | within +-20 mV, at most 50 ns, 0 | -6.98 to 8.02 mV, 1.67 ns, 0 | offset at tt, 10 samples; decision at slow; run F | schematic |
| EXC and EXCB settled to 0.01% | at most 100 ns | 27.0 ns | slow, run F | schematic |
| Logic bench failures | 0 | 0 | RTL and mapped netlist, 4994 checks, run F | Icarus |
| Summing-node common-mode step | within +-5 mV | 0.11 mV | fast (0.0004 tt, -0.070 slow), run F | schematic |
| Smallest phase gap | at least 2 ns | 2.54 ns | fast (3.47 tt, 5.87 slow), run F | schematic |
| Largest phase gap at fast | at most 5 ns | 2.93 ns | fast, run F | schematic |
| Sensor model: resonance, C1 - C2 per g, softening | 1618.9 to 1635.1 Hz, 1.013 to 1.017 pF, 1.3 to 1.5% | 1627.4 Hz, 1.0152 pF, 1.41% | tt, run F | bench model |
| Held state of Cint1 over P1 | within +-0.1% | -2.12% (missed) | slow (-1.16 tt, +0.17 fast), +-0.5 pF range, run F | schematic |
| DAC1 charge per cycle, whole circuit against the trim search | within +-0.2% | 0.63% (missed; -0.11% with the held-state loss of 1.48% a cycle fitted apart) | tt, run F | schematic |
| Peak SNDR, THD, model agreement, logic slack | see the specification | not measured | | the model and the logic flow are not built |

Full scale is 2 Cdac1, a MIM capacitor, while the sensor is not, so every DAC1 unit
carries a gain trim set by TRIM[3:0]. The trim runs from -15.7% to +20.0% at typical in
steps of 2.38% (half-swing bit 0). The kit's cap corners move DAC1's charge per step at
a fixed code by +13.5% to +15.6% at slow and by -12.6% to -14.2% at fast, more than the
plan's +11.5% and -11%, because the perimeter of these small units counts (the search's
end points at each corner, `signoff sim` of bench `trim_search` at commit 7b0f0d4,
2026-12-22). A clear bit's trim plates are held on VREFN in every unit, so that none
floats at any code. On a chip DAC1 cannot be measured alone, and one fixed code leaves
full scale off by up to about 15% at the MIM corners (the same runs), so the code is set
per die by a calibration against a known input, such as the sensor's +-1 g flip. The figures here take
it from a search on DAC1 alone at each corner's own supply and temperature, with the
summing nodes held at VCM: each whole-circuit record runs the search first and fails if
the code lies at either end of the range; a unit drawn 5% small takes code 15 at fast,
which the planted fault `dac1_unit_small` shows (its case in `signoff run --only faults`
at commit 7b0f0d4, 2026-12-22). The range-ratio bench measures, at the searched
code, a copy of DAC1 whose top plates follow the front end's summing nodes, with
alternating decisions; its charge per cycle came within 0.04% of the held charge in both
ranges at each corner (`signoff sim` of bench `dac_ratio` without mismatch at commit
9b916c8, 2026-12-22). The converter's gain also carries the held-state loss of the first
integrator, which is on the pending list. The records print, beside the raw bitstream
mean, a mean corrected for the change of the first integrator's state
over the counted bits; in run F the corrected figures in the table above differ from
the raw ones by up to 1.09 %FS, and the correction has not been checked against a known
answer.

## Simulation cost

The logic sets the whole circuit's time step. Its phase counter takes the next state
from a copy of the state through the RC gap delay, which stands still across the
rising MCLK edge where the state moves, so the bench surroundings need no breakpoints
in the MCLK ramps. In the eight-cycle deck of `make cycle-time` the circuit before the
logic repairs took 7833 time points with them (2026-12-21, design failures notes,
Simulation), and the present circuit takes 6738 without them (2026-12-22, below). The copy holds no state: copies held in kit flops and latches lost their
state in single long time steps (design failures notes, Logic). The edge-order and
DAC1 repairs (the excitation delay, the decision latch and the DAC1 muxes) and the
counter's copies give the logic 422 MOSFETs as the kit's transistors, against 409 in
the first circuit (counted through the kit's cell netlists at commits 7b0f0d4 and
c3b17c7, 2026-12-22), and each point costs more than with the first circuit's logic. The
records run at reltol=1e-4 and trtol=20 with device bypass.

Side by side with the first circuit (commit c3b17c7) on an 8-core AMD EPYC machine,
beside a CI run, the eight-cycle deck of `make cycle-time` took 374.6 s of transient
against 462.0 s, 6702 time points against 7282 (2026-12-21): **0.81 of the first
circuit's CPU a cycle**, against the plan's 0.6. The first circuit's own timing tool
times its whole run, the reading of the kit included, so the ratios of earlier runs,
which set that against the present circuit's transient time alone, read low; this one
takes the transient time on both sides. The 8-cycle DOUT means of
the two agree (1.23672 and 1.23667 V). The DAC1 trim holds since added 32 MOSFETs:
side by side with the circuit before them (commit f34a0bc) on an 8-core machine, the
same deck took 71.8 s against 70.2 s of transient, 6738 time points against 6702, and
DOUT means of 1.23653 and 1.23667 V (2026-12-22), so the present circuit costs about
0.83 of the first circuit's CPU a cycle. Looser tolerances were tried before and not
kept, because they moved the first integrator's charge (design failures notes,
Simulation). The miss is on the pending list as `ci_time`.

Machines differ by more than twofold: with five records side by side among the other
runs of a CI run, a cycle of the 86-cycle records took about 37 s on the 8-core AMD EPYC
machine (run D, 53 minutes) and about 64 s on a 2.0 GHz Xeon (run C, 91 to 94
minutes). signoff starts its runs in the order of the rows, and the locked limits list the main-function rows first. The `modulator`
bench runs the half-scale record at every corner and, at slow and fast, the 0.9
full-scale record beside it, so all five 86-cycle records start in the first minute;
in run D they ended after 53 minutes, and the whole run after 66. Each of the two
agreement records runs 284 cycles with reset and warm-up for 256 counted bits: at run
C's 64 s a cycle that is about five hours of one core on the Xeon, and about three hours
at the 36 s a cycle with one other run beside it that the bench's entry in
`signoff/catrac.toml` gives from run C's logs (those logs are not kept here, so that
figure was not read again). Either is more than CI's 120 minutes, so the agreement bench stops at 5
minutes and function_typical stays on the pending list. The project rows list their longer benches
first. The figures of the last clean-clone run are given under Results.

## Using it

The project needs the sky130A PDK under `$PDK_ROOT`, ngspice 45, Yosys, Icarus Verilog,
tclsh, python3 with numpy and matplotlib, and `signoff`, the project's sign-off command,
which is installed on the machine. `signoff run` ends with one verdict line: SIGNOFF PASS,
SIGNOFF OPEN, SIGNOFF PARTIAL, SIGNOFF FAIL or SIGNOFF ERROR. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make` | Builds the logic netlist and runs a plain ngspice deck of the whole circuit at typical with a half-scale input: 137 us, of which 24 bits are counted at the DSTB edges after 8 warm-up cycles. ngspice shows the simulated time as it goes. It prints the bitstream mean, writes `build/demo_record.png` with the bitstream and the integrator outputs, and fails when ngspice gives no mean. `doc/demo_record.png` is a copy from one such run, of commit 71af21e before the trim and the front-end changes, which took 5 min 12 s on this machine on 2026-12-20 and printed 0.75; the demo has not been timed since. |
| `make test` | Runs the Tcl tests and the logic build, then `signoff run signoff/catrac.toml`, whole. |
| `make cycle-time` | Times the whole circuit over eight cycles at typical, from ngspice's own transient time. |
| `make logic-update` | Copies the logic netlist built from `rtl/` over `cells/catrac_logic.spice`. |
| `make trim-sweep` | Runs DAC1 alone at typical at every trim code and writes its charge per step in each range and their ratio to `build/trim/ratio.txt`. |

Both `make` and `make test` install numpy and matplotlib with pip if they are missing.
`.ci/run` installs the Debian packages it needs and then runs `make test`.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| INP, INN | in | sensor stators, the summing nodes |
| EXC | out | proof-mass drive, VREFN in P1 and VREFP from P2 to the next P1 |
| VREFP, VREFN, VCM | in | 1.65 V, 0.15 V and 0.9 V from outside |
| MCLK | in | 1 MHz master clock |
| RST_N | in | asynchronous reset, active low; holds P1 and clears the integrators |
| RANGE1, RANGE0 | in | 00 selects +-0.5 pF, 11 selects +-2 pF; 01 and 10 are reserved and select +-2 pF |
| TRIM3 to TRIM0 | in | static DAC1 gain trim common to both ranges, -15.7% (0000) to +20.0% (1111) at typical in steps of 2.38% (bench `trim_search`, see Results) |
| DOUT | out | bitstream, 1 when C1 - C2 is above the mid-point |
| DSTB | out | DOUT is valid at its rising edge |

A RANGE change is taken at the next P1 and clears both integrators for that P1. Records
start 16 cycles after reset.

## Source tree

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `catrac.spice` is the top level, `catrac_logic.spice` is generated from `rtl/` |
| `rtl/` | PHASEGEN, the range control and the output control, SystemVerilog |
| `flow/` | the Yosys script that maps the logic to sky130_fd_sc_hd |
| `benches/` | ngspice decks, the sensor model, and the logic testbench |
| `tools/` | the netlist conversion, the logic bench driver, the whole-circuit record runner with its trim search, the DAC1 range-ratio and in-situ charge benches, and the cycle timer |
| `signoff/` | `catrac.toml`, the locked limits, and `pending` |
| `tests/` | Tcl tests of the bitstream figures, their cases, and the planted faults |
| `doc/` | design review table, design failures, plot |
