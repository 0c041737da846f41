# knitratio

knitratio is the capacitance-to-time converter of a batteryless, wirelessly powered pressure implant, on IHP
SG13G2 with 1.2 V sg13_lv devices. It reads a capacitive sensor of 2 to 12 pF as the ratio of two ramp times:
one cascoded PMOS current source charges the sensor and then an on-chip 12 pF reference, each from ground, and
one comparator ends both ramps at the same 0.3 V threshold. The current, the mirror's curvature and the
comparator's offset scale both ramps alike and cancel in the ratio Tsens / Tref, which is the converter's
output.

```
                 VTH (0.3 V)
                  |                               \
       +----------v---------+                      \ INN
       | bias_loop          |  PB, PC, PCO          \
       | OTA, start-up,     |---------+   ICMP  +----v-------+
       | R_SET = 300 kohm   |---------|-------->| comparator |--CMP--> sequencer (SystemVerilog)
       +--------------------+<-FB--+  |         +----^-------+            |  RST, SEL
                          +--------+--v+             | INP                 |
                          | mirror      |------------+ RAMP                |
                          | master, out |            |                     |
                          +-------------+      +-----+----+                |
           SENS pin (sensor) ------------------| switches |<---------------+
           REF (ref_array, T[3:0]) ------------|          |
                                               +----------+
```

The sequencer holds the ramp node at ground for four 8 MHz cycles, releases a ramp on a clock edge and ends it
when the comparator output, read through two flip-flops, rises. After N ramps on one capacitor it selects the
other, one period into the next reset, so that the two select gates are never on together. N is set at the
FRAME pins: 64 in the product, with the pins tied low, and 4 in the transistor runs. A ramp that has not ended after 64 cycles (8 us) raises FAULT and the sequence
goes on, so a shorted sensor never stops the reference ramps. A ramp that ends within three periods of its
release raises FAULT too, so an open SENS pin (whose ramps last 0.12 us) reads as a fault and not as a pressure.
The first frame after RST_N rises holds the ramps that come before the first good ramp (see Results), so it reads
wrong with FAULT low and must be discarded. The sequencer is clock-gated: only the comparator synchroniser, a
3-bit divider and one of the kit's latch clock gates run on the free clock, behind one clock buffer.

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | analog core, 1.08 to 1.32 V |
| VDDD, VSSD | supply | sequencer, from the same rail as VDD and VSS in the system |
| VTH | in | 0.3 V threshold (a 10 kohm source in the benches) |
| SENS | analog | sensor terminal, sensor to ground |
| T[3:0] | in | reference trim, static |
| FRAME[1:0] | in | ramps a part N: 64 (00), 16 (01), 256 (10), 4 (11), static, taken at the next frame |
| CLK | in | 8 MHz |
| RST_N | in | asynchronous reset of the sequencer, from the system's power-on reset |
| CMP | out | comparator output, ends each ramp |
| RAMP_EN | out | high while a ramp runs |
| SEL | out | 0 sensor, 1 reference |
| FAULT | out | the ramp just ended timed out, ended within three periods of its release, or started with CMP high |

## Running it

```
make convert      # installs numpy, scipy, pytest and gdstk, builds the sequencer and the layouts, runs one frame at tt with 5 pF
make test         # pytest, then signoff run on every configuration in signoff/, then the open items
```

`make convert` prints the frame's figures (its bench, frame, is the convert bench with no row on it), and `make
test` judges them.
`make convert CORNER=ss_cold` runs another corner. The tools below come with the machine and are not installed
by the project:

| tool | use |
|---|---|
| `signoff` | the project's sign-off command; `signoff run signoff/knitratio.toml` judges every locked row |
| ngspice 45 with XSPICE d_cosim and ivlng | every bench |
| Icarus Verilog 13 | the sequencer, through d_cosim, its benches, and its routed netlist for the power |
| KLayout, Magic and netgen | DRC, extraction and LVS of the drawn cells, run by `signoff` |
| IHP SG13G2 in `$PDK_ROOT` | device models (cornerMOSlv, cornerMOShv, cornerRES, cornerCAP), the standard cells' SPICE (sg13g2_buf_1 in the benches, the routed sequencer in whole_ip), and their Verilog models for the sequencer's clock gates and gate-level runs |
| the stock OpenROAD flow at `$FLOW_HOME`, with Yosys, OpenROAD and OpenSTA | the sequencer from RTL to a routed block (flow/run.sh) |
| Python 3.11 with numpy, scipy, pytest and gdstk | the ramp-time extractor, the model, the loop-gain reader, the layout script, the gm/ID tables and the tests |

The datasheet plots need matplotlib, which `make datasheet-plots` installs.

Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed
is on the list of open items, signoff/pending, which CI prints after the verdict.

The datasheet, doc/datasheet.rst, gives the converter's pins, operating conditions, transfer function and every
figure with its source, schematic, extracted layout or model.

## Blocks

| cell | contents | ports | drawn |
|---|---|---|---|
| bias_loop | two-stage OTA with its start-up, R_SET (rppd, 300 kohm), cascode bias, bias lines of their own for the comparator and the charging cascode | VDD VSS VTH FB PB PC PCO ICMP | no |
| mirror | cascoded PMOS master (into R_SET) and 1:1 charging output | VDD PB PC PCO FB RAMP | yes |
| comparator | PMOS-input preamp with rppd loads, cross-coupled second stage, output inverter, on its own bias diode | VDD VSS INP INN IBIAS CMP | yes |
| switches | select gates for SENS and REF, reset gate with its charge dummy, idle clamps, gate drivers | VDD VSS RAMP SENS REF RST SEL | yes |
| ref_array | 52 cap_cmim units and four binary trim groups switched at the bottom plate by thick-oxide switches | REF VSS T0 T1 T2 T3 | no |

The bias loop's first stage is a PMOS pair on a 0.1 uA tail. It drives a cascoded NMOS that sinks 0.29 uA from a
PMOS diode on PB, and the master mirrors that diode. PB therefore follows VDD by itself, and the compensation
capacitor (1 pF) goes from the first stage's output to ground, so a slow supply rise or a supply step drives no
current through it. The specification describes the loop as a Miller OTA. The first circuit had a Miller
capacitor from PB to the first stage, which joined the two supply references and failed the start-up row in a
slow supply rise (doc/design_review.rst, R3).

The select and reset gates are single NMOS devices, where the specification names transmission gates. RAMP
stays below 0.5 V, so the PMOS half of a transmission gate would see at most 0.3 V of VSG with its gate at 0 V,
never conduct, and only add channel charge and leakage to the ramp node. The select gates are minimum length,
because at ff and 70 C a longer gate leaks far more (13 nA at l=0.35u against 1.9 nA at minimum length).

The comparator, the mirror and the switches are drawn by layout/draw.py (`make layout`, into build/gds). Each has
a configuration of its own (signoff/CELL.toml) that requires zero DRC errors, an LVS match and one row on the
extracted netlist, and signoff/knitratio.toml simulates their extracted netlists in every bench. The plots
doc/layout_comparator.png, doc/layout_mirror.png and doc/layout_switches.png are written by doc/layout_png.py
(`make layout-png`). The mirror has no VSS port, so the extraction leaves its wires' capacitance to the
substrate on a floating node (about 1 fF from FB and PB together).

| drawn cell (row) | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| comparator: delay at the 2 pF slope, 1.08 V, bias 0.25 uA (comparator.td_2p_1v08_ns) | 20 ns | 15.15 | 16.82 | 13.66 |
| comparator: the same at 1.32 V (comparator.td_2p_1v32_ns) | 20 ns | 14.58 | 15.94 | 13.25 |
| mirror: output against master, RAMP at 0.3 V, master into 300 kohm of rppd (mirror.ratio_error_pct) | -1 to 1 % | 0.0004 | 0.0019 | -0.0003 |
| switches: select gate at 0.3 V, sensor and reference (switches.rsw_sens_ohm, rsw_ref_ohm) | 1000 ohm | 323 | 658 | 235 |

Each configuration ends in SIGNOFF PASS in that run, with zero DRC errors in the kit's KLayout deck (antenna and
density rules are not run) and an LVS match. The cells measure 1856 um² (comparator), 148 um² (mirror) and
284 um² (switches). The 20 ns and 1 kohm bounds are the design targets of the error budget (knitratio
architecture, section Budgets), not rows of the specification, and the mirror's 1% is our own bound on a figure
that cancels in the ratio.

## Model

knitratio/model.py computes each ramp path by path: the charge that the ramp node, the release and the path
take to bring RAMP to the threshold, with the path's capacitors lagging RAMP through the select gate and the
sensor's 1 kohm, divided by the charging current less the off gates' and the sensor's leak, plus the comparator's
delay at the ramp's slope. Its noise estimate weights the .noise spectra of the comparator and the charging
current, and each release's kT/C, by the frame's own pattern of trips and ramps. The model bench
(knitratio/model_bench.py, bench model) makes every parameter at the corner from block runs (benches/model/),
writes them to parameters.json in its run folder, runs the converter on transistors at 2 and 12 pF and prints
the comparison. `python3 -m knitratio.model RUN/parameters.json` prints the ratio and the sensitivities from
such a file.

`make model CORNER=tt` runs the bench at one corner. `make model-records` runs it without the transistor frames
(frames=0) at the three corners and their supply and temperature extremes, for the records that are too long
for CI: the nonlinearity over 64 sensors, the reference at the 16 trim codes, and the ratio against supply and
temperature. `make datasheet-plots` draws the datasheet's plots from those runs and from `make convert`.

## Sequencer and flow

The sequencer (rtl/knitratio_sequencer.sv) is clock-gated. The comparator synchroniser (two flip-flops), a
3-bit divider and one sg13g2_lgcp_1 run on the free 8 MHz clock. The divider counts, in Gray code, the periods
since the state last changed: it is cleared at each release, at each ramp's end and when WAIT ends, so it also
counts the four reset cycles. The state, RAMP_EN (RST is its inverse) and FAULT run on a gated clock that is
open in WAIT, at the release edge, for the cycle after the synchroniser reads a trip, on each of the divider's
ticks in RAMP (eight ticks make the 64-cycle timeout) and at the edge after a swap was flagged. At a trip, the
ticks and the divider together give the periods since release: a first reading at a count below 5 was sampled
within three periods of the release edge (or at it, for a comparator already high) and raises FAULT. The outputs are those of a
plain synchronous sequencer at every clock, which the cycle model checks. The RTL instantiates the kit's gate,
so every Icarus run of it compiles the kit's cell models ($PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog).

The ramp count (8 bits) runs on a second gate, and SEL, the frame length, the swap flag and the reset
synchroniser on a third, so that no gate drives more than eight flip-flops. Both are open in WAIT, at each
ramp's end and at the edge after a part's last ramp, and both hang off the state clock, which passes each of
those edges, so their latches never see the free clock. A part's last ramp flags a swap, and SEL moves at the
next edge, a period after RST rose and three before the release. The FRAME pins are taken in WAIT and at the
swap from the reference back to the sensor, so a new setting takes effect with the next whole frame.

The sequencer's testbench (rtl/bench/knitratio_sequencer_tb.sv) holds a cycle model that predicts every output
at every clock. It runs at each FRAME setting, with comparator timing drawn from a fixed seed, a comparator
that never rises while the clock is gated (every ramp times out on the ticks alone), trips in each of the first
five periods after release in turn (FAULT in the first three), one already high at release, one high out of
reset, RST_N asserted 20 periods into a ramp, between two ticks, with the state clock gated off, and FRAME
changed in the middle of a part. Every change of SEL must come with RST high for at least a period. The reset
test (rtl/bench/knitratio_sequencer_reset_tb.sv) counts outputs that stay unknown after reset, with the latch
of each clock gate among them. `python3 -m knitratio.sequencer` (bench sequencer, `make sequencer`) runs the
flow (flow/route.sh) and then both benches at the four settings on the RTL and on the routed netlist with its
slow, typical and fast SDF, 24 runs of each, and prints the summed failures and unknown_outputs. On the routed
netlist the outputs are checked 30 ns after the edge (the constraints give them 25 ns) and the comparator keeps
10 ns away from the clock edges.

flow/run.sh takes the product sequencer through the stock OpenROAD flow for ihp-sg13g2 at 8 MHz, with the slow
and fast corners and a 5% derate (flow/config.mk, flow/constraint.sdc), and reads the route violations and the
worst slacks from the flow's own reports (bench flow, `make flow`, about a minute on two threads). The routed
sequencer has 136 cells (25 flip-flops, three clock gates, one clock buffer and one hold buffer among them) on
a 95 x 95 um die. CTS builds a root and two leaves of sg13g2_buf_1 on the free clock alone, and the post-CTS
hook (flow/post_cts.tcl) takes the leaves out, so one buffer drives the free clock's six sinks. Each gate
drives eight flip-flops at most, and hold is repaired to 50 ps at the fast corner.

Its power in the flow's report comes from a simulated frame (knitratio/gatelevel.py). OpenSTA writes the routed
netlist's SDF at the typical corner, and Icarus runs one product frame at 5 pF (FRAME = 00,
rtl/bench/knitratio_sequencer_frame_tb.sv: 64 sensor ramps of 1.6084 us and 64 reference ramps of 3.6226 us,
the convert bench's ramp times at tt, with its clock and power-on reset) on the RTL and on the routed netlist
with the kit's cell models and that SDF. The two runs' outputs must agree before every rising edge (3471
clocks). The gate-level run's VCD, which spans the frame from its first release to the next frame's (432 us),
goes into OpenSTA with the kit's typical library, the flow's parasitics and the bench's 2 ns clock edges
(flow/power.tcl), and every pin of the netlist must take its activity from it. A missing SDF or VCD, a report
without that activity, or outputs that differ fail the bench. The figure, flow.power_typ_uw, is 4.97 uW in
CI, printed with no limit. OpenSTA adds the typical Liberty's unconditional clock-pin group of each
flip-flop on top of its state-dependent ones, so a quiet flip-flop costs 0.45 uW in the report and 0.155 uW on
the kit's transistor netlist. The logic's current is therefore taken on transistors, in the whole-IP bench
below. The three attempts that took the report from 9.52 to 5.52 uW, on the sequencer before the FRAME pins,
are recorded in signoff/attempts/sequencer_power.md. Those that took the logic's current on transistors from
2.86 to 2.40 uA (a smaller die, one buffer on the free clock, one gate on it, hold repaired to 50 ps) are in
signoff/attempts/logic_current.md, with the current of each group of cells on a supply of its own.

## The whole IP on transistors

The whole_ip bench (knitratio/whole_ip.py, `make whole-ip`) runs the flow on the product's sequencer
(flow/route.sh) and turns the routed netlist into the kit's standard cells on transistors (knitratio/routed.py):
each instance becomes a call of the kit's subcircuit, and each routed net's total capacitance from the SPEF's
D_NET line becomes one capacitor to VSSD (136 cells and 396 fF). benches/whole_ip.sp runs that netlist with the
analog core, its drawn cells extracted, VDD and VDDD joined at one 1.2 V source through the bench's 10 ohm and
100 pF, FRAME at 11 (N = 4) and a 5 pF sensor, from the operating point to 16 us, which is the end of the first
whole reference cycle. The bench then runs the convert frame, with the sequencer in d_cosim on an ideal supply
of its own, to the same time.

The currents are means over the second sensor cycle and the first reference cycle, each from its release to
the next release (19 and 35 periods at tt), weighted by their lengths as a frame of N ramps of each weights
them. The first sensor ramp is left out, since it follows the power-on reset and no trip. Each current is fed
into 1 nF beside 1 Mohm, which the simulator integrates with every other charge, and the extractor reads the
mean back as C dV/dt + V/R. The trapezoid rule over the saved points of the current itself read the supply
0.24 uA low after each release (doc/design_notes.rst). The transient runs with KLU, a 5 ns ceiling on the step
and trtol=1, and the clock's 2 ns edges are drawn with a corner every 0.25 ns, since with a plain pulse Newton
failed at a clock edge within the first 11 us.

| figure (whole_ip) | whole IP | convert frame, d_cosim |
|---|---|---|
| supply current, IP (idd_ua) | 11.01 uA | |
| logic, through VDDD (idd_logic_ua) | 2.40 uA | |
| analog core, the difference (idd_core_ua; convert_idd_ua) | 8.61 uA | 8.64 uA |
| second sensor ramp (sensor_ramp_us) | 1.60876 us | 1.60870 us |
| first reference ramp (reference_ramp_us) | 3.62321 us | 3.62317 us |
| their ratio (ratio, convert_ratio; ratio_shift_pct) | 0.444014 | 0.444002 (0.0028 %) |

These are the figures of the CI run of commit 5b49fb4 (Simulation time), in which the bench took about 27
minutes. The ratio of the two ramps differs from the d_cosim frame's by 0.0028 %, which bounds what the
clock's charge on the shared supply does to it. The ramps of the whole IP are released about 2 ns earlier than those of the d_cosim frame, whose
sequencer reaches the switches through a bridge and a buffer.

| supply current at tt, 1.2 V | uA | source |
|---|---|---|
| part | supply current at tt, 1.2 V (uA) | budget (uA) | source | run |
|---|---|---|---|---|
| analog core | 8.61 | 9.0 | transistors, drawn cells extracted, whole_ip.idd_core_ua (convert.idd_ua: 8.64, the core_current row) | CI of 5b49fb4, whole_ip and convert |
| logic | 2.40 | 2.5 | transistors, the routed sequencer as the kit's cells with its wiring, on VDDD (whole_ip.idd_logic_ua) | CI of 5b49fb4, whole_ip |
| whole IP | 11.01 | 11.5 (specification: 12) | transistors, one supply (whole_ip.idd_ua), the supply_current and ip_current rows | CI of 5b49fb4, whole_ip |
| logic in the flow's report | 4.14 | none (printed) | the flow's report, flow.power_typ_uw (4.97 uW) / 1.2 V, which counts each flip-flop's clock pin twice | CI of 5b49fb4, flow |

The IP meets the specification's 12 uA and the budget's 11.5 uA, the core its 9.0 uA and the logic its 2.5 uA.
The core gave up 1.23 uA in the convert frame (9.87 to 8.64 uA): PC, PCO and their PMOS copy run at 0.12 uA in
place of 0.3 uA, the comparator's diode at 0.26 uA in place of 0.5 uA with half its width, the loop's driver at
half its current, and PCO's hold capacitor is 0.5 pF. Each attempt, the bias nodes at each trip, reset and
release, and every device's margin at the corners are in signoff/attempts/core_current.md.

The energy of a conversion step is a product frame's energy over the number of steps that the model's
resolution gives it. A product frame (N = 64) at 5 pF lasts 64 x (19 + 35) periods of 125 ns = 432 us, so it takes
11.01 uA x 1.2 V x 432 us = 5.71 nJ. The model's resolution of that frame is 0.0445 % rms at tt, or 1 / 0.000445 =
2247 steps, so a step costs 5.71 nJ / 2247 = 2.54 pJ. (The frame's length and the resolution are those that
`python3 -m knitratio.model` prints on the tt parameters of the CI run's model bench; the resolution row's
0.04453 % is the worst of 2 and 12 pF.) The datasheet gives the same for every FRAME setting.

## Results

The rows' figures are those of `signoff run` in the run of .ci/run on a clean clone named under Simulation time.
The comparator, the mirror and the switches are their extracted netlists, the bias loop and the reference array
their schematics with estimated wire loads, and the sequencer runs in Icarus through d_cosim, except in the
whole_ip bench, where its routed netlist runs on transistors. The mismatch rows' 30 samples run at tt, as the
rows ask.

| row (bench.figure) | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| conversion (convert.ratio_error_pct) | -5 to 5 % | 0.728 | 0.815 | 0.660 | met |
| nonlinearity, 2 to 12 pF (linearity.inl_pct_fs) | 0.3 % FS | 0.014 | 0.005 | 0.030 | met, extracted cells |
| mismatch spread at 5 pF (convert.ratio, sigma/mean of 30 samples) | 0.002 (stretch 0.001) | 0.000161 | | | met and stretch met at tt; ss_cold and ff_hot under Runs outside CI |
| supply shift, 1.08 to 1.32 V (supply.shift_pct) | 0.2 % | 0.016 | 0.013 | 0.027 | met |
| temperature drift, 0 to 70 C (temperature.drift_pct) | 0.3 % | 0.095 | 0.076 | 0.104 | met |
| supply current, the whole IP from one supply (whole_ip.idd_ua) | 12 uA at tt | 11.01 | | | met, the routed netlist on transistors |
| the IP within the budget (whole_ip.idd_ua), the project's own row | 11.5 uA at tt | 11.01 | | | met |
| the logic on VDDD (whole_ip.idd_logic_ua), the project's own row | 2.5 uA at tt | 2.40 | | | met, the routed netlist on transistors |
| the analog core (convert.idd_ua), the project's own row | 9.0 uA at tt | 8.64 | | | met |
| first good ramp after 1.08 V (startup.first_ramp_us) | 50 us | 7.50 | 9.40 | 5.79 | met |
| bias-loop phase margin (loop_gain.pm_deg) | 55 deg | 69.5 | 70.5 | 69.1 | met |
| model against transistors at 2 and 12 pF (model.ratio_error_pct) | 0.2 % | 0.0088 | 0.0021 | 0.049 | met |
| resolution over a 64-ramp frame (model.resolution_pct), an estimate from .noise | stretch 0.05 % rms | 0.0445 | 0.0450 | 0.0450 | stretch met |
| sequencer against its cycle model (sequencer.failures) | 0 | 0 | | | met, RTL and routed netlist at three SDF corners, four FRAME settings |
| sequencer outputs unknown after reset (sequencer.unknown_outputs) | 0 | 0 | | | met, the same runs |
| sequencer routed at 8 MHz (flow.route_violations, setup_slack_ns, hold_slack_ns) | 0, 0 ns, 0 ns | 0, 9.66, 0.058 | | | met, slow and fast corners with a 5% derate |

The whole IP draws 11.01 uA, the analog core 8.64 uA in the convert frame, and the logic 2.40 uA on its own pin
(The whole IP on transistors, above). The flow's power report gives the logic 4.97 uW, printed with no limit.

Two rows of our own hold the model's records: the comparator delay at the 2 pF slope as the model takes it
(model.delay_ns, at most the error budget's 20 ns: 14.7, 17.5 and 12.6 ns) and the model's nonlinearity over 64
sensors from 2 to 12 pF (model.inl_pct_fs, at most the specification's 0.3% FS: 0.017, 0.008 and 0.036). The
datasheet has the model's sensitivities and plots.

At tt, the frame of 5 pF gives Tsens = 1.6087 us and Tref = 3.6232 us. The ratio is 0.4440 against
(5 pF + 0.3 pF) / Cref = 5.3 / 12.024 = 0.4408. The difference is the ramp node's own capacitance (40 fF with the
comparator's input), the release charge and the comparator delay, which the model accounts for (0.44405). The master current's voltage across R_SET, averaged over each ramp, agrees
between the two paths to 0.0004% (convert.fb_path_pct), so the comparator's trips and the resets no longer
reach the charging current.

The start-up figure is the worst of three cases: the supply rising from zero in 10 us, the supply already up
with the loop held in its zero-current state (PB, PC and ICMP at VDD, every other node discharged), and a supply
that reaches 1.0 V in 10 us and then rises at 1.2 V/ms through the whole operating range. The first good ramp
ends 6.12, 7.65 and 5.79 us (tt, ss_cold, ff_hot) after t0 in the rise from zero, 7.50, 9.40 and 4.60 us in the
held case and 1.47, 0.98 and 0.94 us in the slow rise, with no ramp timed out. These are longer than before the
core's current work (5.12, 6.53 and 4.73 us at worst), since PC and PCO now settle on 0.12 uA. The supply current
at ss_cold and ff_hot, which no row asks for, is 7.59 and 9.86 uA (CI's convert runs at those corners).

### Runs outside CI

These are make targets, each a `signoff sim` of the same configurations, and their results are recorded here,
misses too.

| target and command | figure | ss_cold | ff_hot | status |
|---|---|---|---|---|
| `make mismatch-corners` (`signoff sim signoff/knitratio.toml convert --corner C --samples 30`) | convert.ratio, sigma/mean of 30 samples | 0.000214 | 0.000352 | met, stretch met at both (run on commit 5b49fb4) |
| `make trim-codes` (`signoff sim signoff/knitratio.toml temperature --corner ss_cold,ff_hot --at code=0,8,15`) | temperature.drift_pct at code 0 / 8 / 15 | 0.072 / 0.083 / 0.091 | 0.092 / 0.106 / 0.118 | met |
| `make crossings` (`signoff sim signoff/crossings/passives.toml convert temperature`) | convert.ratio_error_pct | 0.584 (ss with res and cap bcs) | 0.893 (ff with res and cap wcs) | met |
| | temperature.drift_pct | 0.087 | 0.102 | met |
| | convert.idd_ua | 10.82 | 9.17 | |

The model's records come from `make model-records` (the model bench with frames=0 at each corner's supply and
temperature extremes), and `make datasheet-plots` prints them with the runs that they came from.

| record (model) | tt | ss_cold | ff_hot |
|---|---|---|---|
| nonlinearity over 64 sensors from 2 to 12 pF (% FS) | 0.018 | 0.010 | 0.038 |
| ratio shift from 1.08 to 1.32 V, worst of 2 and 12 pF (%) | 0.021 | 0.003 | 0.036 |
| ratio drift from 0 to 70 C, worst of 2 and 12 pF (%) | 0.098 | 0.088 | 0.131 |
| reference at codes 0 / 8 / 15 (pF) | 10.43 / 12.02 / 13.42 | 11.46 / 13.21 / 14.75 | 9.40 / 10.83 / 12.09 |
| resolution over 64 ramps, estimate from .noise (% rms) | 0.044 | 0.044 | 0.044 |

The model's shift and drift stay within 0.03% of the transistor runs' figures in the table of results.

The analog core's current work (commit 5b49fb4) changed the bias loop and the comparator's diode. Of these
runs only `make mismatch-corners` was repeated on it (24 min 45 s, 56.2 min of user CPU at JOBS=3); the
trim-code, crossing and model-record runs, and the crossings' currents below, are from the netlists before it and
were not repeated for lack of time. CI's temperature drift at ff_hot (code 8) moved from 0.107 to 0.104 % with
the change, and its model rows by at most 0.7 ns of delay and 0.002 % FS.

Before that, none of these runs was repeated after the sequencer gained its FRAME pins and moved SEL a period into the
reset, or after the logic's work on its current, which changed the RTL's clock gates and the flow but no
output at any clock (the sequencer bench and the gate-level frame check that), and left every analog row of
CI unchanged. The transistor runs set N = 4 at the pins as before, and a swap now leaves the select gates apart for a
period inside the reset, which no ramp time includes. CI's convert, linearity, supply, temperature and startup
figures moved by at most one unit in the last digit printed here before that change. The mismatch, trim-code and crossing runs were made on
the same analog netlists before the sequencer's synchroniser lost its reset and the high-at-release check took in the first two readings, and before the
sequencer was clock-gated and gained the three-period fault (doc/design_notes.rst). The first changes touch only
the first release after a reset and a comparator already high at release. The clock-gated sequencer meets the
same cycle model as the earlier one, apart from the three-period fault, which touches only ramps of under four
periods, and from a comparator high two periods before release and low at it, which the earlier sequencer
faulted (doc/design_notes.rst). No frame that these runs measure contains any of those, and CI's convert,
linearity, supply, temperature and startup figures came out unchanged. They were not rerun.

The mismatch case at the corners' extremes is where the select gates' leak and its mismatch show (largest at ff
and 70 C). The trim runs show that code 0, with every trim group off and floating, now drifts no more than the
other codes (with thin trim switches it drifted 0.200% at ff_hot against 0.095% at code 8). The passives'
crossings pair each MOS corner with the other extreme of res, cap and hbt (signoff/crossings/passives.toml adds
those two corners to the converter's configuration).

### Block benches

These benches are not rows of the specification. `make blocks` runs them with `signoff sim` at each corner (the
drawn cells extracted). The figures are from its run on commit 5b49fb4 (5 min 20 s).

| bench.figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| comparator.td_2p_1v08_ns (delay at the 2 pF slope, 1.08 V) | 15.15 | 16.82 | 13.66 |
| comparator.td_2p_1v32_ns | 14.58 | 15.94 | 13.25 |
| comparator.td_12p_1v08_ns (delay at the 12 pF slope) | 12.10 | 17.61 | 4.27 |
| comparator.td_12p_1v32_ns | 8.22 | 12.95 | 0.22 |
| comparator.idd_ua (bias 0.25 uA, as the loop's sink gives it at tt) | 5.47 | 5.57 | 5.31 |
| switches.rsw_sens_ohm (select gate at 0.3 V; rsw_ref_ohm is equal) | 323 | 658 | 235 |
| switches.reset_residual_mv (12.3 pF after 500 ns of reset) | 0.27 | 0.35 | 0.26 |
| switches.release_charge_fc | 0.062 | -0.010 | 0.152 |
| ref_array.cref_code0_pf | 10.435 | 11.467 | 9.404 |
| ref_array.cref_code8_pf | 12.031 | 13.221 | 10.841 |
| ref_array.cref_code15_pf | 13.427 | 14.755 | 12.099 |
| loop_gain.pm_deg | 69.46 | 70.45 | 69.11 |
| loop_gain.ugf_khz | 598 | 565 | 601 |
| loop_gain.dc_gain_db | 35.1 | 34.4 | 36.0 |
| supply_ramp.high_pct (master current during a 1.2 V/ms rise, against settled) | +0.0006 | +0.0005 | +0.0005 |
| supply_ramp.low_pct | -0.0040 | -0.0048 | -0.0037 |
| supply_step.ramp_change_pct (largest change of a ramp, 0.12 V step in 1 us) | 0.079 | 0.079 | 0.062 |

The comparator's delay at the 2 pF slope changes by at most 0.88 ns from 1.08 to 1.32 V. Its slope-independent
part, the intercept of delay against capacitance, moves by 0.19, 0.01 and 0.43 ns at tt, ss_cold and ff_hot. The
extraction leaves out the coupling between the comparator's interleaved load resistors (a 'tool:' row in
signoff/pending). `python3 -m knitratio.coupling CORNER` puts it back on the schematic comparator and adds
1.14 ns (tt) and 1.32 ns (ss_cold) to the 2 pF delay, within 0.015 ns the same at both supplies.

The supply_step bench steps the supply by 0.12 V toward the middle of the range with 1 us edges, under a
reference ramp and back under a sensor ramp, and compares every ramp with its capacitor's settled time. The
design aims at 0.1%, and the first circuit read +19% and -9% there. About a third of what is left comes through
the bias loop and the mirror (signoff/attempts/startup_5.md), the rest reaches the ramp node directly.

### Bad input

A shorted sensor (leak=1) and an open SENS pin (series=1T) are cases of the convert bench at tt (`make cases`),
each run for 70 us. With the sensor shorted, every sensor ramp times out and raises FAULT, the sequence goes on,
and the reference ramps keep their 3.6226 us. The extractor reports 5 faulted sensor ramps and 4 timed reference
ramps and prints no ratio, so every row on that run is left without a figure. With the pin open, the sensor ramps
charge only the pad and the ramp node and end on the comparator within 115 ns, under one period, so each raises
FAULT: the extractor reports 16 faulted sensor ramps, 12 timed reference ramps of 3.6226 us, and no ratio. Before
the three-period fault those ramps read as a legal ratio of 0.0318. Both runs are of the clock-gated sequencer.

The convert bench's expected ratio takes the sensor's capacitance from the run itself: the deck writes csensor
as the run sets it into csensor.txt, which the extractor reads. A convert run at tt with `--at csensor=2p` gives
a ratio of 0.19712 and a ratio error of 3.05 % against (2 pF + 0.3 pF) / Cref: the ramp node's own 41 fF and the
comparator delay weigh more at 2 pF, and the model, which the model bench checks at 2 pF, holds both. Read
against 5 pF, as the post step did before, the same run would print -55 %.

### Simulation time

One convert run (60 us of simulated time, a frame and the sensor half of the next, with the drawn cells
extracted) took 69.4 s of user CPU at tt and 68.8 s at ss_cold on one thread of this machine
(`/usr/bin/time signoff sim signoff/knitratio.toml convert --corner C --samples 0 -j 1`, both at once on an
otherwise idle machine). One whole_ip run took 1910 s, with 1908 s of user and 20 s of system CPU (`/usr/bin/time
signoff sim signoff/knitratio.toml whole_ip --corner tt --samples 0 -j 1` on commit 4d6fccf), most of it the
transient on one thread. Its minutes are set to 48, 1.5 times that.

The whole of CI (.ci/run on a clean clone of commit 5b49fb4, with an empty HOME and CI=true, on 8 cores) took
2578 s, of which the four sign-off runs took 2490 s with 124.1 min of user and 2.9 min of system CPU time in
their processes. The whole run used 125.6 min of user and 3.0 min of system time (bash's `time` around
.ci/run), so on a machine with 2 cores the same CI needs about 64 min. 184 tests passed, the comparator, mirror
and switches each got SIGNOFF PASS, and knitratio got SIGNOFF PASS with 20 of 20 rows met and 3 of 3 faults
caught (377 s). The whole_ip bench sets the length of the run on 8 cores: it ran from about 10 to 37 minutes
into CI. The rest is mostly
the mismatch rows' 30 convert runs, the linearity, supply, temperature, startup and model benches at three
corners, and the planted faults (377 s, most of it the model bench rerun at three corners with the
comparator-bias fault). The model bench takes about 4 CPU minutes a corner, half of it the two transistor
frames, and the flow about a minute, which the flow, sequencer and whole_ip benches each run.

## Files

| folder | contents |
|---|---|
| analog/ | one leaf block a file (bias_loop, mirror, comparator, switches, ref_array), knitratio.sp that wires them, and gmid/ with the generated gm/ID tables |
| rtl/ | knitratio_sequencer.sv, knitratio_cosim.sv (its d_cosim wrapper) and bench/ with the sequencer's testbench, reset test and the product frame for its power |
| flow/ | the stock flow's configuration, SDC and hooks for the sequencer, route.sh (the flow) and run.sh (the flow, the power and the figures), and the SDF and power scripts of OpenSTA |
| benches/ | the ngspice decks, the sensor model, the converter's bench harness (converter.sp), the whole IP on transistors (whole_ip.sp) and model/ with the model's block decks |
| layout/ | draw.py, the gdstk script of the drawn comparator, mirror and switches |
| knitratio/ | the ramp-time extractor (ramps.py), the model (model.py) and its bench (model_bench.py, blocks.py), the loop-gain reader (margin.py), the multi-case bench runner (cases.py), the sequencer's bench runner (sequencer.py), the gate-level runs and the power report (gatelevel.py), the flow's report reader (flow.py), the routed sequencer as the kit's cells on transistors (routed.py) and the whole-IP bench (whole_ip.py), the check of the comparator's load coupling (coupling.py), the gm/ID table generator (gmid.py) |
| signoff/ | knitratio.toml, the locked knitratio.limits.toml, one configuration a drawn cell, crossings/ for the runs outside CI, the open items and the records of design attempts |
| tests/ | pytest; tests/synthetic.py writes the waveforms with known ramp times that the extractor is tested on, cases/flow holds the report excerpts of the flow tests and a power report that `make flow` wrote, and faults/ the planted faults |
| doc/ | datasheet.rst, design_review.rst (the review table), design_notes.rst (failures met, with cause and fix), the plots and their scripts (plots.py, layout_png.py) |
