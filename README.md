# CATRAC

CATRAC is a two-range capacitive accelerometer readout IP on SKY130 (sky130A). It
converts the differential capacitance C1 - C2 of an off-chip, bulk-machined MEMS sensor
into a one-bit stream with a second-order delta-sigma modulator clocked at 250 kHz. The
first integrator samples the sensor directly with correlated double sampling (CDS), and
two range pins set full scale to +-0.5 pF or +-2 pF by switching the feedback DAC and
the integration capacitors together. It runs from 1.7 to 1.9 V over -40 to 105 C.

Every analog block is transistors, the logic is synthesised to kit cells and simulated
as their transistors, and the whole circuit converts at every corner. A static trim,
TRIM[3:0], sets the gain of every DAC1 unit so that full scale holds over the MIM
corners. Every capacitor is an array of MIM units of at most 30 um, as the kit's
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
models, junction areas and estimated wire loads, by `bash .ci/run` (which ends in
`signoff run signoff/catrac.toml`) on a clean clone of commit 06bfc04, on this machine
on 2026-12-20, in 3041 s. None comes from an extracted layout or from the model, because neither
exists yet. The run ended SIGNOFF OPEN, with every miss on the pending list.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| Input-referred noise, .noise estimate | at most 6 aF/rtHz | 4.92 aF/rtHz | slow (2.98 tt, 2.96 fast) | schematic; the row wants the extracted front end |
| Noise at typical (stretch) | at most 3 aF/rtHz | 2.98 aF/rtHz | tt | schematic |
| Offset before trim, mean and 3 sigma | within +-10 fF | -7.22 fF (mean -1.78, sigma 1.81) | tt, 30 samples | schematic |
| Range ratio | 3.98 to 4.02 | 3.9957 | fast, 10 samples a corner | schematic |
| Front-end settling at 0.8 us, +-2 pF range | at most 0.01% | 0.142% (missed) | slow (0.0008% tt, 0.001% fast) | schematic; the row wants the extracted front end |
| Power, whole circuit with excitation | at most 1.4 mW | 0.817 mW | tt | schematic |
| Function, 64 bits at half scale | at most 10 %FS | 9.57 %FS | fast (0.197 tt, 6.13 slow) | schematic |
| Function, 64 bits at 0.9 of the specified full scale | at most 10 %FS | 14.78 %FS (missed) | slow (10.34 fast) | schematic |
| Function, two records of 256 bits | at most 2 %FS | 0.245 %FS (0.043 at +0.9 FS in +-0.5 pF, 0.245 at -0.9 FS in +-2 pF) | tt | schematic |
| Front-end loop phase margin | at least 60 deg | 69.3 deg | slow | schematic |
| int2 loop phase margin | at least 60 deg | 74.6 deg | tt | schematic |
| Bias start-up, within 5% of a forced start | at most 20 us | 0.50 us | slow (0 tt, 0 fast) | schematic |
| Logic bench failures | 0 | 0 | RTL and mapped netlist | Icarus |
| Summing-node common-mode step | within +-5 mV | -0.13 mV | slow (0.004 tt, 0.11 fast) | schematic |
| Smallest phase gap | at least 2 ns | 2.51 ns | fast (3.43 tt, 5.78 slow) | schematic |
| Largest phase gap at fast | at most 5 ns | 2.91 ns | fast | schematic |
| Sensor model: resonance, C1 - C2 per g, softening | 1618.9 to 1635.1 Hz, 1.013 to 1.017 pF, 1.3 to 1.5% | 1627.4 Hz, 1.0152 pF, 1.41% | tt | bench model |
| Peak SNDR, THD, model agreement, logic slack | see the specification | not measured | | the model and the logic flow are not built |

The records at 0.9 of the specified full scale miss at the slow and fast corners because
full scale is 2 Cdac1, a MIM capacitor, while the sensor is not. At the fast corner full
scale is 11% small, so a 0.45 pF input lies above it. A common gain trim on the DAC
units is planned. The half-scale records meet their row at every corner, but at fast
the MIM error alone reads the input about 6 %FS high, and 64 bits resolve only about
3 %FS a bit, so 9.57 %FS there is one bit from the limit. Each record counts its bits at
the rising edges of DSTB. Earlier runs averaged DOUT over a window and read 4.48 %FS at
fast, from records in which the phase counter skipped P4 at some edges (see the design
failures notes).

## Simulation cost

The whole circuit is 672 MOSFETs, 361 of them in kit cells (the logic and the two
buffers of its gap delay). Its records run at reltol=1e-4 and trtol=20 with device
bypass. Timed side by side on this machine over eight cycles after reset (`make
cycle-time`, 2026-12-20), it took 11.0 s a cycle and 5799 time points, against 17.7 s a cycle
and 7282 time points for the first circuit (commit c3b17c7). That is 0.62 of the first
circuit's CPU a cycle. The saving comes from the non-overlap delay, now one RC stage
instead of a chain of eight kit delay cells, and from bypass, which left the two
256-cycle records' means within 0.003 %FS. Two later side-by-side batches of the same
8-cycle runs (2026-12-20, ngspice on `benches/cycle_time.sp`, four to seven runs at a
time) gave 0.58 and 0.49. `make cycle-time` now runs a plain deck and reports ngspice's
own transient time, leaving out the 12 s that the kit's `.lib` call takes to read: 12.0 s
a cycle and 5792 time points on 2026-12-20, beside three other runs. Since then the
whole-circuit decks carry extra breakpoints early in every rising MCLK ramp, without
which the phase counter skipped P4 at some edges at the fast corner (see the design
failures notes). They took 23% more time points over 150 us at fast.

Looser tolerances were tried and not kept (see the design failures notes). With two
extra breakpoints in every MCLK ramp the kit-cell logic keeps its phase sequence even at
reltol=1e-3, which costs 0.45 of the first circuit (0.33 with bypass), but the offset
bench then moves by up to 26 fF (12 fF with bypass), and trtol=40 already moves it by
1.6 fF. Backward Euler keeps the charge at reltol=1e-3 but costs 0.72. The records'
own setting has converged: trtol=7, and reltol=3e-5, move the offset samples by at most
0.05 fF.

The clean-clone run of `.ci/run` above took 51 minutes (3041 s) on 8 cores, against 83
for the first circuit and 55 for commit 03a7f1f. Its longest part is the bench
`agreement`, which starts about 8 minutes in and whose two records of 256 bits then
take 42 minutes beside the other benches. This is still over the 30 minutes aimed
at, and on a machine four times slower the records would not end within CI's time. The
miss is on the pending list. A second clean-clone run, of commit 3ead3c3, which changed
only documents and the pending reasons, took 46 minutes (2784 s) with the same figures.

## Using it

The project needs the sky130A PDK under `$PDK_ROOT`, ngspice 45, Yosys, Icarus Verilog,
tclsh, python3 with numpy and matplotlib, and `signoff`, the project's sign-off command,
which is installed on the machine. `signoff run` ends with one verdict line: SIGNOFF PASS,
SIGNOFF OPEN, SIGNOFF PARTIAL, SIGNOFF FAIL or SIGNOFF ERROR. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make` | Builds the logic netlist and runs a plain ngspice deck of the whole circuit at typical with a half-scale input: 137 us, of which 24 bits are counted at the DSTB edges after 8 warm-up cycles. ngspice shows the simulated time as it goes. It prints the bitstream mean, writes `build/demo_record.png` with the bitstream and the integrator outputs, and fails when ngspice gives no mean. `doc/demo_record.png` is a copy from one such run, which took 5 min 12 s on this machine on 2026-12-20 and printed 0.75. |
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
| TRIM3 to TRIM0 | in | static DAC1 gain trim common to both ranges, about -15.5% (0000) to +20% (1111) at typical in steps of about 2.4% |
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
| `tools/` | the netlist conversion, the logic bench driver, the whole-circuit record runner with its trim search, and the cycle timer |
| `signoff/` | `catrac.toml`, the locked limits, and `pending` |
| `tests/` | Tcl tests of the bitstream figures, their cases, and the planted faults |
| `doc/` | design review table, design failures, plot |
