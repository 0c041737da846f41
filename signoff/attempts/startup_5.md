# Start-up attempt 5: a current output stage into a diode on PB, compensated at stage1

The resistor-loaded second stage and the Miller capacitor were replaced. The first stage is kept (PMOS pair, NMOS mirror load, output stage1, both ground-referred), at a tenth of the master current. Its output drives a cascoded NMOS whose drain current goes into a PMOS diode on PB, so PB is a mirror input that follows VDD by itself. The compensation capacitor goes from stage1 to VSS. Neither of its plates has to follow the supply, so a supply ramp or step drives no current through it. The start-up no longer pulls PB: two followers from VDD, gated by start_sense, lift stage1 and the driver's cascode gate until the cascode-bias copy carries current. PCO, ICMP, PC and the start-up sensing are as before.

| device | connection | size | current at tt |
|---|---|---|---|
| xtail | tail PB VDD | pmos w=0.4u l=2u | 0.127 uA |
| xinput_vth, xinput_fb | mirror_gate and stage1 from tail | pmos w=1u l=4u | 63 nA each |
| xload_diode, xload | mirror_gate and stage1 to VSS | nmos w=0.15u l=12u | 63 nA each |
| xstage1_cap | stage1 to VSS | cap_cmim w=25.5u l=25.5u (about 1 pF) | |
| xdriver | drive stage1 VSS | nmos w=1.5u l=12u | 0.53 uA |
| xdriver_cascode | PB driver_cascode drive | nmos w=1u l=1u | 0.53 uA |
| xpb_diode | PB PB VDD | pmos w=2u l=2u | 0.53 uA |
| xdriver_cascode_copy, _top, _bottom | PB copy into two stacked NMOS diodes | pmos w=0.2u l=2u; nmos w=0.15u l=8u and l=6u | 63 nA |
| xstart_push | VDD start_sense stage1 | nmos w=0.5u l=1u | off once running |
| xstart_cascode | VDD start_sense driver_cascode | nmos w=0.15u l=1u | off once running |

A PB copy may not load stage1 or PB. It would close a positive loop through the copy and the driver with a gain near one, because every PB copy runs at the master's gm/ID. This is why the driver's load is a diode and not a current source, and why the second stage of the folded-cascode variant (a PMOS common-source stage from VDD with an NMOS sink biased from PB) was not built.

The netlist is signoff/attempts/startup_5_bias_loop.sp. It is the bias loop now in analog/bias_loop.sp.

## Figures

The figures below come from a copy of the working tree with the drawn comparator, mirror and switches (their layout keys in signoff/knitratio.toml, the GDS from `make layout`) and this bias loop, with the commands named under the table. The bias loop and the reference array are schematics.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| loop_gain.pm_deg | 74.59 | 75.25 | 74.41 |
| loop_gain.ugf_khz | 581.5 | 553.5 | 579.1 |
| loop_gain.dc_gain_db | 35.15 | 34.40 | 36.17 |
| supply_ramp.high_pct | +0.0007 | +0.0001 | +0.0006 |
| supply_ramp.low_pct | -0.0024 | -0.0028 | -0.0038 |
| supply_step.ramp_change_pct | 0.088 | 0.089 | 0.066 |
| supply_step.reference_step_pct | +0.020 | -0.002 | +0.061 |
| supply_step.sensor_step_pct | -0.088 | +0.089 | -0.066 |
| startup.first_ramp_us | 7.50 | 9.65 | 5.85 |

```
signoff sim signoff/knitratio.toml loop_gain --corner C --out build/final_lg_C -j 1
signoff sim signoff/knitratio.toml supply_ramp --corner C --out build/final_sr_C -j 1
signoff sim signoff/knitratio.toml supply_step --corner C --out build/final_supply_step_C -j 1
signoff sim signoff/knitratio.toml startup --corner C --out build/final_startup_C -j 1
signoff sim signoff/knitratio.toml convert --corner tt --samples 0 --out build/final_convert_tt -j 1
```

The convert bench at tt gives a ratio of 0.4440 (ratio_error_pct 0.726, Tsens 1.6084 us, Tref 3.6226 us) and idd_ua = 9.873. FB at the releases of the two paths agrees within 0.0004 %. A rerun of that deck with the bias nodes saved (a run outside the project, not kept) shows that VDD - PB moves by at most +58 uV and FB by -140 to +103 uV within 300 ns of a comparator trip or a reset, and by 20 uV and 38 uV at a release. The trip's kick lands on ICMP (-15 to +4 mV).

The startup figure is the worst of its three cases. At tt, ss_cold and ff_hot the first good ramp ends 3.50, 4.65 and 3.29 us after t0 in the 10 us rise from zero, 7.50, 9.65 and 5.85 us in the held dead state, and 0.84, 0.61 and 0.69 us in the slow rise through 1.08 V, with no ramp timed out. In the held case the bench's initial conditions leave the internal node of the PCO hold capacitor at 0 V, so PCO starts near 1.9 V and the first ramp lasts 5.9 us at ss_cold. The loop itself is up within about 1 us.

The supply_step bench steps the supply by 0.12 V with 1 us edges, toward the middle of 1.08 to 1.32 V (down at tt and ff_hot, up at ss_cold), 0.9 us into the third reference ramp, and back 0.1 us into the second sensor ramp of the next group. Each ramp is compared with the settled time of its capacitor before the first step. Part of what remains is not the bias loop's. `python3 signoff/attempts/startup_5_step_share.py C` holds the charging output at 0.3 V and applies the same step to the bias loop and the mirror alone. The output current over the sensor ramp then moves by +0.026 % at tt, -0.022 % at ss_cold and +0.031 % at ff_hot (over the reference ramp by -0.010, +0.008 and -0.013 %), against the bench's sensor ramp change of -0.088, +0.089 and -0.066 %. Those runs use the schematic mirror and comparator, and a faster current makes a shorter ramp. The rest reaches the ramp node without passing through the bias loop. An estimate puts most of it in the select gate's channel charge (its gate is driven from VDD, about 1 fC for 0.12 V, or 0.06 % of a 5 pF ramp) and in the output cascode's drain junction to its n-well (about 0.4 fC). This split was not simulated. The ramps that run wholly at the stepped supply (supply_step.stepped_reference_pct and stepped_sensor_pct) move by up to 0.045 % from the settled time, and that static part is in the figure as well.

## Saturation margins

VDS - VDSsat in the operating point of the loop_gain bench, from `python3 signoff/attempts/startup_5_margins.py C` (schematic mirror). The start-up's load stack and sink are meant to be in triode and are left out.

| device | ss_cold (V) | ff_hot (V) |
|---|---|---|
| xbias.xtail | +0.211 | +0.536 |
| xbias.xinput_vth | +0.221 | +0.196 |
| xbias.xinput_fb | +0.245 | +0.162 |
| xbias.xload_diode | +0.236 | +0.053 |
| xbias.xload | +0.212 | +0.087 |
| xbias.xdriver | +0.226 | +0.089 |
| xbias.xdriver_cascode | +0.093 | +0.521 |
| xbias.xpb_diode | +0.359 | +0.210 |
| xbias.xdriver_cascode_copy | +0.177 | +0.630 |
| xbias.xdriver_cascode_top | +0.269 | +0.076 |
| xbias.xdriver_cascode_bottom | +0.224 | +0.038 |
| xbias.xcascode_copy | +0.576 | +0.893 |
| xbias.xcascode_diode | +0.236 | +0.088 |
| xbias.xcascode_sink | +0.189 | +0.431 |
| xbias.xcascode_bias | +0.462 | +0.332 |
| xbias.xoutput_cascode_sink | +0.189 | +0.431 |
| xbias.xoutput_cascode_bias | +0.462 | +0.332 |
| xbias.xcomparator_sink | +0.454 | +0.779 |
| xbias.xstart_push | +0.600 | +0.884 |
| xbias.xstart_cascode | +0.206 | +0.680 |
| xmirror.xmaster | +0.124 | +0.166 |
| xmirror.xmaster_cascode | +0.410 | +0.551 |
| xmirror.xoutput | +0.124 | +0.166 |
| xmirror.xoutput_cascode | +0.408 | +0.549 |

xload_diode and xdriver_cascode_bottom are diode-connected, so their small figures at ff_hot only say that they run near weak inversion there. Of the devices that could leave saturation, the driver (0.089 V at ff_hot) and its cascode (0.093 V at ss_cold) have the least. The start-up followers carry under 0.05 nA once the loop runs, at all three corners.

## Steps on the way

The first cut had the same topology with a 2 pF capacitor, the cascode gate from a single NMOS diode (w=0.15u l=20u), the start-up pull on PB and no wire loads. At ss_cold the driver sat in triode (VDS 0.086 V against a VDSsat of 0.175 V), so the cascode gate became two stacked diodes. These runs were made in a copy of the working tree taken at the start of this work, with every block a schematic. With the 2 pF capacitor and the wire loads, pm_deg was 82.6, 83.1 and 82.5 at 308, 290 and 309 kHz. With 1 pF (the capacitor of the final netlist) it was 74.5, 75.2 and 74.4 at 594, 563 and 591 kHz, and with about 0.5 pF (w=l=18u) 61.3, 62.2 and 61.4 at 1.05, 1.01 and 1.03 MHz (`signoff sim signoff/knitratio.toml loop_gain --corner C` with xstage1_cap edited). 1 pF keeps 15 degrees above the target and more than halves the loop's share of the supply step against 2 pF (+0.026 % against +0.063 % over the sensor ramp in startup_5_step_share.py at tt). With 2 pF, supply_step.ramp_change_pct at tt was 0.159 %, with 1 pF 0.122 %. A driver and diode at 1 uA instead of 0.5 uA (xdriver w=3u, xdriver_cascode w=2u, xpb_diode w=4u, with 2 pF) gave 0.157 %, so 0.5 uA was kept.

In those schematic runs the loop still had the start-up pull on PB. With the drawn cells, the operating point of loop_gain at ss_cold then failed, and ngspice's transient fallback stopped at 44 nA (pm_deg could not be read). A follower from start_sense into stage1 (w=0.15u l=1u) beside the pull made the operating point converge, but startup at ss_cold gave 47.87 us (held) and 45.87 us (rise_10u), with five ramps timed out. The pull on PB let go at about 5 % of the current, and the first stage then needed some 40 us to charge the capacitor from its small tail. With the pull removed and the follower widened to w=0.5u, the loop came up within about 1 us from the held state at ss_cold, and the supply_step figures were 0.089 %, 0.090 % and 0.067 % at tt, ss_cold and ff_hot. The rise from zero then gave 35.0 us at ss_cold with 49 ramps timed out: the driver's cascode gate comes from a PB copy, so with PB at VDD the cascode stayed off and the lifted stage1 could not pull PB until leakage started the copies some 25 us later. The second follower, on the cascode gate, removed that.

## Fault

tests/faults/compensation_mirror_gate.patch moves the capacitor from stage1 to mirror_gate. In a copy with the patch applied, `signoff sim signoff/knitratio.toml loop_gain --corner C --out build/fault_lg_C -j 1` gives pm_deg = 40.73, 41.10 and 40.07 at tt, ss_cold and ff_hot, crossing over at 1.88, 2.04 and 1.64 MHz, so the bias_phase_margin row fails at every corner.

## After this record

The held case of benches/startup.sp no longer sets PCO with .ic. Its hold capacitor to VDD now carries PCO up with the supply, as in a real dead state, so the first ramp of that case no longer starts with PCO near 1.9 V. The startup figures of the converter as committed are those of the CI run named in the README.
