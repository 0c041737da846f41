# Start-up attempt 4: Miller capacitor into a cascode source that follows VDD

The output stage of attempt 1 was kept, and the Miller capacitor was moved from stage1 to the source of a PMOS cascode (miller_source). The cascode is fed by a 0.125 uA PB copy from VDD and drains into stage1, and an equal copy and cascode feed mirror_gate so that the pair stays balanced. The cascode gate is a PMOS diode from VDD (w=0.3u l=8u) fed by an NMOS gated by VTH (w=0.15u l=4u), so the gate follows VDD and does not move with PB. PC could not serve as the gate because it follows PB with a gain of about 2.7, which would turn the Miller capacitor negative. Both plates of the capacitor now follow VDD, and the nulling resistor was removed.

| corner | pm_deg | proxy result |
|---|---|---|
| tt | -67.5 | unstable, master current 42% off |
| ss_cold | -68.3 | unstable, master current 60% off |
| ff_hot | -54.2 | -0.12% (static -0.13%) |

The phase margins come from `python3 /tmp/rise/lg.py CORNER bias_loop.sp` and the proxy from `python3 /tmp/rise/proxy.py CORNER FOLDER bias_loop.sp mirror.sp comparator.sp`. The cascode's 1/gm (about 450 kohm) in series with Cc puts a zero at gm_cascode / Cc, near 175 kHz, below the 0.7 MHz crossover, and the loop gain stays at +5 dB up to a resonance near 5 MHz. Moving that zero above crossover needs gm_cascode of about twice gm1 * gm * R_SET, roughly 0.5 uA in each cascode, which the 10 uA supply limit does not allow. The master current also settled 1% high at tt (1.011 uA in the operating point), which was not traced further.

No attempt met the target while keeping the phase margin, so analog/bias_loop.sp was left as in attempt 1.

The proxy script, the loop-gain script and this attempt's netlist were kept outside the project and are not part of it, so the figures above can't be repeated from the repository. The proxy's circuit is now the bench supply_ramp (benches/supply_ramp.sp), which a later attempt can use on its own netlist.
