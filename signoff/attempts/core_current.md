# The analog core's current: attempts at 9.0 uA

The project's row core_current holds convert.idd_ua, the analog core's mean current over the convert frame at
tt and 1.2 V, to the 9.0 uA that the supply budget gives the core (knitratio architecture, section Budgets),
so that with the logic's 2.40 uA the whole IP meets the budget's 11.5 uA (ip_current) and the
specification's 12 uA (supply_current). Before this work the core drew 9.87 uA (CI of 79e093c).

## Where the current went

signoff/attempts/core_current_op.py prints every transistor's current and saturation margin in the
operating point of the loop_gain bench (the loop closed, RAMP and the comparator's input held at 0.3 V). That
state has the comparator at balance, where its output branch conducts, so the supply's figure there reads
about 1.9 uA above the convert frame's mean; it serves to compare attempts. Before the work, at tt, in uA:

| part | devices | uA |
|---|---|---|
| master and charging output | xmaster, xoutput | 2.00 |
| comparator tails (preamp and second stage) | xtail1, xtail2 | 5.60 |
| comparator's own diode | xbias_diode, from xcomparator_sink | 0.51 |
| driver and its PB diode | xdriver | 0.53 |
| cascode copy of PB and its NMOS diode | xcascode_copy | 0.29 |
| PC and PCO, each a sink into a PMOS diode | xcascode_sink, xoutput_cascode_sink | 0.61 |
| first stage's tail | xtail | 0.13 |
| driver cascode's bias stack, start-up sense | xdriver_cascode_copy, xstart_load | 0.13 |

The plan names the cascode copies (0.3 uA each) and the comparator's diode (0.5 uA) as carrying more than
they need. The comparator's tails are ratioed to its diode, so the diode's current can only go with the
diode's width. The driver was not named, but it sets only the pole at PB: the loop's crossover depends on the
ratio of the driver's gm to the PB diode's, which stays the same when both halve.

## Attempts

Each attempt is a patch on 72b53e7 (`git apply signoff/attempts/core_current_N.patch` on a checkout of it)
and the runs named beside it, each one bench at one corner with `signoff sim signoff/knitratio.toml BENCH
--corner CORNER --samples 0 --out build/attempts/NAME -j 1`, or the comparator's own sign-off
(`signoff run signoff/comparator.toml`). The operating-point figures come from `python3
signoff/attempts/core_current_op.py CORNER` on the patched tree.

| attempt | change | static, tt (uA) | convert.idd_ua at tt (uA) |
|---|---|---|---|
| 0 | before the work | 11.74 | 9.873 (CI) |
| 1 | PC, PCO and the cascode copy at 0.1 uA from narrow devices (copy w=0.3u, NMOS mirror 0.2u), driver halved | 11.23 | not run |
| 2 | copy w=1u l=5u (0.12 uA); NMOS mirror of 0.2u fingers; comparator's diode and sink halved; driver halved | 10.36 | 8.640 |
| 3 | attempt 2 with 0.5 pF in place of 1 pF on PCO | 10.36 | 8.640 |

Attempt 1 (core_current_1.patch, operating points only) failed on its corners. A PMOS copy of the master at
w=0.3u carried 0.086, 0.098 and 0.115 of the master's current at ss_cold, tt and ff_hot, where the first
circuit's w=1u copy carried 0.284 to 0.302 of it: a narrow device's threshold moves with the corner. The
comparator's sink, five 0.2u fingers into its unchanged 2u diode, then gave tails of 2.24, 2.92 and 3.86 uA
against 2.55, 2.80 and 3.08 before, so the tt current barely fell and the ss_cold delay would have grown.
A single 0.4u sink was tried as well: its current fell from ss_cold to ff_hot.

Attempt 2 (core_current_2.patch) took a copy that is neither narrow nor short, w=1u l=5u, at 0.118, 0.121
and 0.124 of the master; every NMOS copy is a whole number of 0.2u fingers of the cascode diode; the
comparator's diode is 1u (half) on a two-finger sink (0.23, 0.26 and 0.31 uA), and the comparator is drawn
again with it. The PMOS diodes of PC and PCO keep their VSG at 0.12 uA with l=20u in place of 8u. Its runs:

- convert at tt: idd_ua 8.6398, ratio_error_pct 0.7278 (0.726 before).
- loop_gain: pm_deg 70.43, 69.44 and 69.09 at ss_cold, tt and ff_hot (75.3, 74.6 and 74.4 before). With the
  driver and its PB diode at their old sizes and every other change in place, loop_gain at tt gave 73.64, so the
  halved driver costs about 4 degrees and the copies about 1.
- comparator's sign-off: SIGNOFF PASS, its bench at 0.25 uA giving 16.82, 15.15 and 13.66 ns at 1.08 V and
  15.94, 14.58 and 13.25 ns at 1.32 V (16.43, 14.71 and 13.19 ns at 1.08 V before, at 0.5 uA into 2u). The
  step from 1.08 to 1.32 V stays 0.88 ns at ss_cold.
- startup at ss_cold: first_ramp_us 14.28 (held) and 12.40 (rise_10u), against 6.53 and 4.65 before. The
  first ramp lasted 5.39 us instead of 2.94 us, and the next two were 1% and 0.2% long: PCO's 1 pF, held to
  VDD at power-on, slews at the sink's 0.09 uA for about 8 us at ss_cold.

Attempt 3 (the design, core_current_3.patch) puts 0.5 pF on PCO. The reset's kick on PCO doubles to about
1 mV and settles as fast as before (0.5 pF over the diode's gm is about 0.6 us, as 1 pF over the first
circuit's was). Its runs:

- convert at tt: idd_ua 8.6397, ratio_error_pct 0.7274, fb_path_pct 0.00037.
- startup at ss_cold: first_ramp_us 9.40 (held), 7.65 (rise_10u), 0.98 (rise_slow).
- model at ss_cold: delay_ns 17.55 (16.89 before), resolution_pct 0.04499 (0.0442 before), ratio_error_pct
  0.0032, inl_pct_fs 0.0081.
- linearity at ss_cold: inl_pct_fs 0.0059. temperature at ff_hot: drift_pct 0.104.
- supply at ss_cold: the 12 pF frame at 1.32 V stopped with 'timestep too small' at a clock edge 21.3 us in,
  inside a reset. benches/convert.sp now has rshunt=1e12, as the model's decks have (doc/design_notes.rst),
  and the rerun gave shift_pct 0.0133. The model, linearity and temperature runs above were made before that
  line; CI reruns every row with it.

The figures of the design at every corner are those of the CI run named in the README.

## The bias nodes at each trip, reset and release

`python3 signoff/attempts/core_current_nodes.py build/attempts/NAME/spec/convert/tt` reruns a convert run's
deck with the bias nodes saved and prints each node's largest move within 300 ns of each event, against its
value 2 ns before it, and its spread over the releases after the first. In mV, at tt, 5 pF:

| node | trip | reset | release | spread at releases |
|---|---|---|---|---|
| VDD - PB, before | +0.041 | +0.037 | -0.020 | 0.001 |
| VDD - PB, attempt 3 | +0.044 | +0.039 | -0.018 | 0.001 |
| VDD - PC, before | +0.136 | -0.098 | -0.088 | 0.004 |
| VDD - PC, attempt 3 | +0.055 | +0.046 | -0.056 | 0.003 |
| VDD - PCO, before | +0.510 | +0.517 | -0.368 | 0.027 |
| VDD - PCO, attempt 3 | +0.923 | +0.958 | -1.062 | 0.203 |
| VDD - ICMP, before | -19.06 | -10.45 | -0.025 | 0.010 |
| VDD - ICMP, attempt 3 | -19.20 | -11.11 | +0.281 | 0.031 |
| FB, before | +0.111 | -0.101 | -0.039 | 0.002 |
| FB, attempt 3 | +0.146 | +0.133 | -0.041 | 0.003 |
| stage1, before | -0.007 | -0.020 | +0.003 | 0.000 |
| stage1, attempt 3 | -0.007 | -0.026 | +0.005 | 0.000 |

The "before" rows are the same script on the convert run of the clean-clone CI of 72b53e7. PCO's spread at
the releases is its settling over the first part after the bench's operating point: PCO moves 4 mV over the
first 8 us and then stays within 0.04 mV at every release. A millivolt on PCO moves the output's drain by
about as much, which at the output device's gm/gds of 330 and gm/ID of 15 changes its current by about
0.005%, on both paths alike. The trip's kick stays on ICMP, and FB moves by at most 0.15 mV at any event.

## Margins at the corners' extremes

core_current_op.py on the design at ss_cold, tt and ff_hot. The smallest margins of devices that must be in
saturation, in V (VDS - VDSsat):

| device | ss_cold | tt | ff_hot | before, worst |
|---|---|---|---|---|
| xdriver_cascode_bottom (a diode) | 0.224 | 0.137 | 0.038 | 0.038 at ff_hot |
| xdriver | 0.216 | 0.150 | 0.084 | 0.089 at ff_hot |
| xdriver_cascode | 0.099 | 0.312 | 0.519 | 0.093 at ss_cold |
| xload | 0.223 | 0.165 | 0.093 | 0.087 at ff_hot |
| xmaster, xoutput | 0.130 | 0.148 | 0.170 | 0.124 at ss_cold |
| xcascode_sink, xoutput_cascode_sink | 0.177 | 0.304 | 0.423 | 0.189 at ss_cold |
| xcomparator_sink | 0.456 | 0.613 | 0.773 | 0.454 at ss_cold |
| xcomparator.xtail1 | 0.212 | 0.379 | 0.556 | 0.206 at ss_cold |
| xcomparator.xtail2 | 0.232 | 0.387 | 0.558 | 0.203 at ss_cold |

The start-up's devices are off or in triode by design (xstart_push and xstart_cascode carry 0.0 nA at every
corner), and the comparator's pull-down is in triode at balance, as before.
