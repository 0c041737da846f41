# Start-up attempt 2: replica capacitor on the mirror diode

A second cap_cmim of the Miller capacitor's size (w=36.5u l=36.5u) was added from VDD to mirror_gate. Its ramp current enters the diode side of the first stage, is mirrored into a sink on stage1 and cancels the Miller capacitor's 2.4 nA there, so the pair needs no offset to carry it. The rest of the loop was left as in attempt 1.

While the supply rises, the master current stays within -0.04 to +0.03% of its settled value. When the rise stops, the Miller capacitor's current stops at once, but the replica's share decays through the mirror pole (2 pF on a 2 uA/V diode, about 1 us). The current then dips by 0.25 to 0.31% for about 1.5 us. Averaged over a 1.6 us ramp (5 pF sensor at tt), the dip is still -0.18%, so the ramp in progress at the end of the rise would fail the 0.1% test and the first good ramp would stay near 100 us. The replica's doublet also costs phase margin.

| corner | steady deviation during the rise | worst instant (the dip) | worst 1.6 us mean | pm_deg |
|---|---|---|---|---|
| tt | -0.003 to +0.024% | -0.291% | -0.182% | 63.3 |
| ss_cold | none above 1.08 V | -0.287% | -0.194% | 77.8 |
| ff_hot | -0.037 to +0.025% | -0.311% | -0.183% | 47.0 |

The deviations come from `python3 /tmp/rise/proxy.py CORNER FOLDER bias_loop.sp mirror.sp comparator.sp`, the phase margins from `python3 /tmp/rise/lg.py CORNER bias_loop.sp`, which runs benches/loop_gain.sp with `kit.header` and `kit.run` and reads it with `knitratio.margin`. It gives the same 97.3 degrees as signoff for the committed loop at tt. At ss_cold the supply reaches 1.08 V only where its rise ends, so only the dip counts there. The full start-up bench was not run.

A scan of the same idea with smaller parts was run with the same two commands. Each row is the worst instant over the three corners and the phase margins at tt, ss_cold and ff_hot.

| Cc | replica | worst deviation | pm_deg (tt, ss_cold, ff_hot) |
|---|---|---|---|
| 2.0 pF | 1.0 pF | +0.238% | 68.0, 81.7, 51.5 |
| 1.4 pF | none | +0.315% | 86.8, 97.6, 70.6 |
| 1.4 pF | 0.7 pF | +0.167% | 59.0, 71.6, 43.7 |
| 1.0 pF | none | +0.226% | 74.7, 84.3, 60.0 |
| 1.0 pF | 0.5 pF | +0.120% | 48.7, 60.2, 34.9 |

Every point that keeps 60 degrees at ss_cold and ff_hot stays above 0.2%, so the attempt was dropped.

The proxy script, the loop-gain script and this attempt's netlist were kept outside the project and are not part of it, so the figures above can't be repeated from the repository. The proxy's circuit is now the bench supply_ramp (benches/supply_ramp.sp), which a later attempt can use on its own netlist.
