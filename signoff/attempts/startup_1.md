# Start-up attempt 1: the committed bias loop

This is the design as committed: a two-stage Miller OTA whose second stage is an NMOS driver with an 860 kohm rppd pull-up to VDD, and a 2 pF Miller capacitor with a 180 kohm nulling resistor from PB to stage1. Nothing was changed.

PB must follow VDD during a supply rise, while stage1 sits near 0.26 V. The Miller capacitor therefore carries Cc * dVDD/dt = 2.4 nA at 1.2 V/ms, and the first stage can only sink it with an input offset of about 1 mV. The master current runs 0.36 to 0.45% high for as long as the supply rises and settles within 1 us once it stops.

The proxy is the loop_gain bench's circuit closed (bias loop, mirror, comparator cell on PB, RAMP held at 0.3 V behind the 5 pF sensor, VTH from 0.3 V through 10 kohm, the core's wire loads) with the supply fed through 10 ohm and 100 pF. The supply is held at 1.0 V for 5 us, rises at 1.2 V/ms to the corner's VDD and is then held for 20 us. The deviation is the master current (into R_SET) against its mean over the last 5 us, taken at every instant with the source at or above 1.08 V. The static figure is a DC sweep of the same circuit, 1.08 V against the corner's VDD. Each proxy run was made with `python3 /tmp/rise/proxy.py CORNER FOLDER`, which builds the deck from `knitratio.kit.header` and runs it with `kit.run`.

| corner | proxy deviation during the rise | static, 1.08 V against VDD | pm_deg | first_ramp_us |
|---|---|---|---|---|
| tt | +0.398% | -0.028% | 97.3 | 102.49 |
| ss_cold | +0.450% | 0 (VDD is 1.08 V) | 109.8 | not run |
| ff_hot | +0.357% | -0.062% | 79.8 | not run |

The phase margins come from `signoff sim signoff/knitratio.toml loop_gain --corner C --out build/sim_rise -j 1`. The first_ramp_us figure at tt comes from `signoff sim signoff/knitratio.toml startup --corner tt --out build/sim_rise_startup -j 1`, in the rise_1m case. An earlier run of the same design had given 102.24 us.

A smaller Cc alone can't reach the target. The error is Cc * dVDD/dt / gm1, while crossover is gm1 * gm * R_SET / Cc, so the error falls only as fast as crossover rises, and crossover is already 0.6 to 0.94 MHz against an estimated PB pole near 2 MHz.

The proxy script and the loop-gain script named here ran outside the project and are not kept. The same proxy circuit is now the bench supply_ramp (benches/supply_ramp.sp), and `signoff sim signoff/knitratio.toml supply_ramp --corner C` gives high_pct = +0.398, +0.440 and +0.357 at tt, ss_cold and ff_hot for this design, against the proxy's +0.398, +0.450 and +0.357. The difference at ss_cold was not traced.
