Design review
=============

The plan was worked through before any circuit was designed, on concrete cases: headroom, range, stability and
start-up at the worst corner with real loads, the logic's sequences and the CPU time of the longest run. Every
fault that a case showed is listed below with that case, and the plan was fixed with no requirement eased. Rows 1
to 10 come from the plan. Rows R1 to R10 come from the first circuit: its netlists, benches and extractor, the
waveforms of a convert run at tt with the bias nodes saved, and operating points at the corners' extremes. The
last column names the test or run that covers each finding, and says where that is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The mirror and R_SET add a gain gm * R_SET inside the bias loop, so crossover moves up while a plain
       Miller zero stays at gm2 / Cc. With a 0.25/0.5 uA OTA the zero sits at a fifth of crossover at
       ss_cold and costs most of the phase margin, whatever Cc is.
     - risks bias_phase_margin
     - Cc has an rppd nulling resistor in series (180 kohm, above 1/gm2 at 70 C), and the PB pole is placed
       with every gate on PB counted.
     - loop_gain bench at every corner (bias_phase_margin). The planted fault in the compensation is not
       built yet and is listed in signoff/pending.
   * - 2
     - Opening the loop at the OTA output with one voltage source lets the ideal source drive PB, which hides
       the second pole. Loops with 46 to 61 degrees read 77 to 79.
     - risks bias_phase_margin (false pass)
     - The loop is opened by two injections, a voltage and a current, at the OTA output with every real load
       in place (mirror, comparator tail, R_SET, the 10 kohm VTH source).
     - loop_gain bench; tests/test_margin.py checks the extraction on a known two-pole loop with finite
       impedances at the break.
   * - 3
     - The output inverter trips near VDD/2, so the comparator's second stage travels 0.12 V further at
       1.32 V than at 1.08 V. At 1.5 uA into 12 to 20 fF that is up to 1.6 ns, most of the supply row's
       allowance at 2 pF.
     - risks supply_shift
     - The node that drives the inverter rests at VDD and is pulled down by up to 4 uA, which is above the
       0.24 V/ns the budget asks for.
     - comparator bench (delay at the 2 pF and 12 pF slopes, at 1.08 and 1.32 V), run with ``signoff sim``
       and recorded in the block-bench table of the README; supply bench.
   * - 4
     - At ss_cold the supply reaches 1.08 V only at the end of its rise, so a measured crossing does not
       exist. Ramps released while the loop starts end by timeout with no comparator edge, and an extractor
       that fails on a missing edge prints no figure.
     - blocks startup
     - t0 is the time the supply source is programmed to pass 1.08 V. A release ended by FAULT is a legal
       event with no ramp time. Edges are taken at half the instantaneous VDD. RST_N is released at 0.9 V.
     - startup bench at every corner; tests/test_ramps.py with a timed-out ramp and with a supply that only
       touches 1.08 V.
   * - 5
     - A model that leaves out the sensor's 1 kohm and pad, the comparator's input charge, the RAMP wire and
       the reset gate's release charge is off by 0.1 to 0.5% at the ends of the range.
     - blocks model_agreement
     - Each path is modelled with its own elements, with Cp and the release charge from one bench of the
       assembled ramp node and td from a current-driven capacitor.
     - Not built yet: the model and its bench come with the model work and are listed in signoff/pending.
   * - 6
     - An adc_bridge gives an unknown between in_low and in_high, and Icarus takes 0 to x and x to 1 as two
       rising edges. The logic is clocked twice, reset becomes 250 ns and the ss_cold reference ramps time
       out.
     - blocks every row at ss_cold
     - The bridges into d_cosim decide at VDD/2 with no band between in_low and in_high
       (benches/converter.sp), and the extractor fails on a reset that is not four clock cycles long. A band
       of 4 mV still let one time point on a clock edge double-clock a reset to 375 ns.
     - convert bench; tests/test_ramps.py::test_short_reset_fails.
   * - 7
     - A 10 x 10 um unit is 151.6 fF with its perimeter term, so at cap bcs code 15 gave 11.88 pF, below
       12 pF.
     - minor
     - 11.5 x 11.5 um unit of 0.200 pF, a base of 52 units, code 8 at 12.0 pF.
     - ref_array bench (AC at codes 0, 8 and 15) run at tt, ss_cold and ff_hot and recorded in the README.
   * - 8
     - The CPU budget counted a 36 us frame at ss_cold (it is 42 us), left out the start-up and the model's
       block runs, and so undercounted CI.
     - minor
     - Budget recounted, every mismatch sample a run of its own, and the CPU time of one frame measured.
     - CPU time of one frame at tt and ss_cold in the README, beside the duration of CI.
   * - 9
     - A minimum-length select gate of 2 kohm at ss_cold mismatches by about 156 ohm (1 sigma), against the
       150 ohm that 0.05% allows.
     - risks mismatch_spread_stretch
     - Select gates below 1 kohm at ss_cold. They were first drawn at 0.35 um length (658 ohm). Leakage at
       ff and 70 C (R1) brought them back to minimum length, w=4u ng=2, 658 ohm at ss_cold.
     - The mismatch run (30 samples) of mismatch_spread and mismatch_spread_stretch.
   * - 10
     - The start-up bench raises VDD in 10 us from an all-zero state, so PB starts low and the supply edge
       itself turns the mirror on. The loop would settle with the start-up circuit disconnected, and the
       bench would pass. A supply that rises over 1 ms, or sags and returns, can leave PB following VDD at
       zero current.
     - risks startup (false pass)
     - The startup bench adds a run with VDD already up and the loop in its zero-current state (PB, PC and
       the bias lines of their own at VDD, every other node discharged) and a run whose supply rises at
       1.2 V/ms through the whole operating range, and reports the worst of the three.
     - startup bench at every corner (benches/startup.sp with the cases in knitratio/cases.py).
