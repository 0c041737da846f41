# Start-up attempt 3: a current output stage with the Miller capacitor between two ground-referred nodes

The 860 kohm pull-up was replaced by an output stage that drives PB as a current. The NMOS driver now has a PMOS current-source load gated by PB, so its output (stage2) sits at a level set by currents, not by VDD. An NMOS on stage2 sinks 0.5 uA from a PMOS diode on PB. The Miller capacitor and its nulling resistor go from stage2 to stage1, and neither plate has to follow the supply. This adds an inversion, so the pair's inputs were swapped (FB on the diode side). The tail, start-up and cascode bias were left as in attempt 1.

| device | connection | size | current at tt |
|---|---|---|---|
| xinput_fb | mirror_gate FB tail | pmos w=1u l=4u | 0.125 uA |
| xinput_vth | stage1 VTH tail | pmos w=1u l=4u | 0.125 uA |
| xdriver | stage2 stage1 VSS | nmos w=1u l=4u | 0.25 uA |
| xdriver_load | stage2 PB VDD | pmos w=1u l=2u | 0.25 uA |
| xsink | PB stage2 VSS | nmos w=2u l=4u | 0.5 uA |
| xpb_diode | PB PB VDD | pmos w=2u l=2u | 0.5 uA |
| xmiller_cap | stage2 compensation | cap_cmim w=65u l=65u (about 6.3 pF) | |
| xnull | compensation stage1 | rppd w=0.5u l=85u b=5 (about 265 kohm) | |

With the 3 pF and 180 kohm of attempt 1 the loop oscillated and fell into a state near 0.1 uA (pm_deg -35 at tt). Seventeen pairs of capacitor and resistor sizes were scanned at tt. The table holds the best of them, which is stable in the transient at every corner.

| corner | proxy deviation, every instant at 1.08 V or above | pm_deg |
|---|---|---|
| tt | +0.029% | 51.4 |
| ss_cold | +0.031% | 51.2 |
| ff_hot | +0.026% | 32.5 |

The supply rise is no longer visible in the master current. What is left (0.02 to 0.03%) is static and also present after the rise. The deviations come from `python3 /tmp/rise/proxy.py CORNER FOLDER bias_loop.sp mirror.sp comparator.sp` and the phase margins from `python3 /tmp/rise/lg.py CORNER bias_loop.sp`. The phase margin misses the 60 degree target at every corner and the 55 degree row at ff_hot. Crossover stays at 0.75 to 1.65 MHz whatever the capacitor, because above the resistor's zero the loop gain is flat, while the PB diode (an estimated 7.5 uA/V into about 0.8 pF of gates) puts a pole near 1.5 MHz. The stage also adds about 0.3 uA to the supply. The start-up benches were not run on this version.

The proxy script, the loop-gain script and this attempt's netlist were kept outside the project and are not part of it, so the figures above can't be repeated from the repository. The proxy's circuit is now the bench supply_ramp (benches/supply_ramp.sp), which a later attempt can use on its own netlist.
