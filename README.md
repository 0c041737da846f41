# knitratio

knitratio is the capacitance-to-time converter of a batteryless, wirelessly powered pressure implant, on IHP
SG13G2 with 1.2 V sg13_lv devices. It reads a capacitive sensor of 2 to 12 pF as the ratio of two ramp times:
one cascoded PMOS current source charges the sensor and then an on-chip 12 pF reference, each from ground, and
one comparator ends both ramps at the same 0.3 V threshold. The current, the mirror's curvature and the
comparator's offset scale both ramps alike and cancel in the ratio Tsens / Tref, which is the converter's
output.

```
                 VTH (0.3 V)
                  |                         \
       +----------v---------+                \ INN
       | bias_loop          |  PB, PC         \
       | OTA, start-up,     |---------+    +---v--------+
       | R_SET = 300 kohm   |<-FB--+  |    | comparator |--CMP--> sequencer (SystemVerilog)
       +--------------------+      |  |    +---^--------+            |  RST, SEL
                          +--------+--v+       | INP                 |
                          | mirror      |------+ RAMP                |
                          | master, out |      |                     |
                          +-------------+ +----+-----+               |
           SENS pin (sensor) -------------| switches |<--------------+
           REF (ref_array, T[3:0]) -------|          |
                                          +----------+
```

The sequencer holds the ramp node at ground for four 8 MHz cycles, releases a ramp on a clock edge and ends it
when the comparator output, read through two flip-flops, rises. After four ramps on one capacitor (64 in the
product) it selects the other. A ramp that has not ended after 64 cycles (8 us) raises FAULT and the sequence
goes on, so a shorted sensor never stops the reference ramps.

## Running it

```
make convert      # installs numpy, scipy and pytest, builds the sequencer, runs one frame at tt with 5 pF and prints the ratio
make test         # pytest, then signoff run on every configuration in signoff/, then the open items
```

`make convert CORNER=ss_cold` runs another corner. The tools below come with the machine and are not installed
by the project:

| tool | use |
|---|---|
| `signoff` | the project's sign-off command; `signoff run signoff/knitratio.toml` judges every locked row |
| ngspice 45 with XSPICE d_cosim and ivlng | every bench |
| Icarus Verilog 13 | the sequencer, through d_cosim |
| IHP SG13G2 in `$PDK_ROOT` | device models (cornerMOSlv, cornerRES, cornerCAP) and the standard cell sg13g2_buf_1 |
| Python 3.11 with numpy, scipy and pytest | the ramp-time extractor, the loop-gain reader, the gm/ID tables and the tests |

Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed
is on the list of open items, signoff/pending, which CI prints after the verdict. That list also names every part
of the specification that is not built yet.

## Results

Every figure below is from the schematic: the leaf blocks as hand-written transistor netlists with estimated
wire loads, the sequencer in Icarus through d_cosim, and no layout yet. The rows' figures are those of
`signoff run signoff/knitratio.toml` in a run of .ci/run on a clean clone (the mismatch rows' 30 samples are
at tt). The supply current at ss_cold and ff_hot, which no row asks for, and the block figures further down
come from `signoff sim signoff/knitratio.toml BENCH --corner CORNER --samples 0`.

| row (bench.figure) | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| conversion (convert.ratio_error_pct) | -5 to 5 % | 0.936 | 1.014 | 0.845 | met |
| nonlinearity, 2 to 12 pF (linearity.inl_pct_fs) | 0.3 % FS | 0.025 | 0.021 | 0.040 | met on the schematic; the row asks for extracted layout |
| mismatch spread at 5 pF (convert.ratio, sigma/mean of 30 samples) | 0.002 (stretch 0.001) | 0.000136 | | | met, stretch met |
| supply shift, 1.08 to 1.32 V (supply.shift_pct) | 0.2 % | 0.038 | 0.015 | 0.047 | met |
| temperature drift, 0 to 70 C (temperature.drift_pct) | 0.3 % | 0.080 | 0.103 | 0.095 | met |
| supply current (convert.idd_ua) | 12 uA at tt | 9.55 | 8.69 | 10.65 | met |
| first good ramp after 1.08 V (startup.first_ramp_us) | 50 us | 102.5 | 14.9 | 184.7 | missed at tt and ff_hot, in the 1 ms rise; listed in signoff/pending |
| bias-loop phase margin (loop_gain.pm_deg) | 55 deg | 97.3 | 109.8 | 79.8 | met |
| model against transistors, resolution, sequencer bench and flow | | | | | not built yet, listed in signoff/pending |

The start-up figure is the worst of three cases. From an all-zero state with the supply rising in 10 us, the
first good ramp ends 5.2 us (tt), 5.6 us (ss_cold) and 4.8 us (ff_hot) after the supply passes 1.08 V. With the
supply already up and the loop held in its zero-current state (PB and PC at VDD), it ends after 7.1, 14.9 and
5.6 us. With a 1 ms rise, the master current runs about 0.4% high while the supply still rises, so the first
ramp within 0.1% of the settled ramp time comes only when the rise ends. At ss_cold the supply reaches 1.08 V
at the end of its rise, which is why that corner meets the row.

At tt, one frame of 5 pF (four sensor and four reference ramps) gives Tsens = 1.606 us and Tref = 3.609 us. The
ratio is 0.445 against (5 pF + 0.3 pF) / Cref = 0.441. The 0.9% difference is the ramp node's own
capacitance and the comparator delay, which the model is to account for. The converter draws 9.55 uA from VDD,
of which the comparator takes 5.8 uA.

### Block benches

These benches are not rows of the specification. They were run with `signoff sim` at each corner (`make blocks`
repeats them).

| bench.figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| comparator.td_2p_1v08_ns (delay at the 2 pF slope, 1.08 V) | 13.63 | 13.89 | 14.09 |
| comparator.td_2p_1v32_ns | 13.13 | 13.05 | 13.74 |
| comparator.td_12p_1v08_ns (delay at the 12 pF slope) | 5.45 | 3.97 | 8.09 |
| comparator.td_12p_1v32_ns | 1.76 | -0.39 | 4.18 |
| comparator.idd_ua | 5.77 | 5.73 | 5.80 |
| ref_array.cref_code0_pf | 10.443 | 11.474 | 9.415 |
| ref_array.cref_code8_pf | 12.037 | 13.226 | 10.849 |
| ref_array.cref_code15_pf | 13.431 | 14.759 | 12.104 |
| switches.rsw_sens_ohm (select gate at 0.3 V; rsw_ref_ohm is equal) | 473 | 658 | 437 |
| switches.reset_residual_mv (12.3 pF after 500 ns of reset) | 0.27 | 0.35 | 0.27 |
| switches.release_charge_fc | 0.013 | -0.092 | 0.112 |
| loop_gain.ugf_khz | 718 | 941 | 599 |
| loop_gain.dc_gain_db | 37.8 | 36.3 | 40.5 |
| supply_ramp.high_pct (master current during a 1.2 V/ms rise, against settled) | +0.398 | +0.440 | +0.357 |

The comparator's delay changes by at most 0.84 ns from 1.08 to 1.32 V at the 2 pF slope. Its slope-independent
part, taken as the intercept of delay against capacitance, moves by 0.47 ns at most. The trim range covers
12 pF at both capacitor corners (code 0 is below it at cap wcs, code 15 above it at cap bcs, with 0.1 pF to
spare).

### Bad input

A shorted sensor (leak=1) and an open SENS pin (series=1T) are cases of the convert bench at tt (`make cases`).
With the sensor shorted, every sensor ramp times out and raises FAULT, the sequence goes on, and the
reference ramps keep their 3.609 us. The extractor reports 6 faulted sensor ramps and 4 timed reference ramps
in the 70 us run and prints no ratio, so every row on that run is left without a figure. With the pin open, the
sensor ramps charge only the pad and the ramp node (0.119 us), none is faulted, and the ratio is 0.033.

### Simulation time

One convert run (50 us of simulated time, one frame and its start) took 38.4 s of CPU at tt and 37.3 s at
ss_cold, on one thread of this machine (`time signoff sim ... convert --samples 0`). The whole of CI (.ci/run on a clean clone, on 8 cores) took
1089 s, of which the sign-off's spec check took 1068 s. Its longest bench is startup at ss_cold, whose 1 ms
supply rise alone takes about 15 CPU minutes.

## Files

| folder | contents |
|---|---|
| analog/ | one leaf block a file (bias_loop, mirror, comparator, switches, ref_array), knitratio.sp that wires them, and gmid/ with the generated gm/ID tables |
| rtl/ | knitratio_sequencer.sv and knitratio_cosim.sv, its d_cosim wrapper with four ramps a capacitor |
| benches/ | the ngspice decks, the sensor model and the converter's bench harness (converter.sp) |
| knitratio/ | the ramp-time extractor (ramps.py), the loop-gain reader (margin.py), the multi-case bench runner (cases.py), the gm/ID table generator (gmid.py) |
| signoff/ | knitratio.toml, the locked knitratio.limits.toml, the open items and the records of attempts |
| tests/ | pytest; tests/synthetic.py writes the waveforms with known ramp times that the extractor is tested on |
| doc/ | design_review.rst (the review table) and design_notes.rst (failures met, with cause and fix) |
