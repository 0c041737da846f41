Design review
=============

The plan was worked through before any circuit was designed, on concrete cases: headroom, range, stability and
start-up at the worst corner with real loads, the logic's sequences and the CPU time of the longest run. Every
fault that a case showed is listed below with that case, and the plan was fixed with no requirement eased. Rows 1
to 10 come from the plan. Rows R1 to R10 come from the first circuit: its netlists, benches and extractor, the
waveforms of a convert run at tt with the bias nodes saved, and operating points at the corners' extremes. Rows
D1 to D6 come from the converter with its comparator, mirror and switches drawn, rows P1 to P5 from the plan
for the IP's power, the drawn core and the modes, rows S1 to S5 from the clock-gated sequencer, rows W1 to W5
from the plan for the IP's current on transistors, row N1 from a first run in a new clone and row N2 from a
power-on run (below). The last column names the test or run that covers each finding.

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
     - The first circuit put an rppd nulling resistor in series with a Miller Cc. Since R3 there is no
       Miller capacitor and no nulling resistor: stage1 drives a cascoded NMOS into a PMOS diode on PB, and
       Cc (1 pF) goes from stage1 to ground, so the loop's dominant pole is at stage1 and the pole at PB,
       with every gate on PB counted, lies well above crossover. loop_gain gives 74.6, 75.3 and 74.4 deg of
       phase margin at tt, ss_cold and ff_hot, with crossover at 581, 553 and 579 kHz and 35.2, 34.4 and
       36.2 dB of DC loop gain.
     - loop_gain bench at every corner (bias_phase_margin, CI; crossover and DC gain from ``make blocks``,
       recorded in the README), and the planted fault tests/faults/compensation_mirror_gate.patch.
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
     - model bench at every corner (model_agreement, within 0.05% at every corner); tests/test_model.py
       checks the equations on an ideal converter, a pure delay, the sensor's ladder, the release charge
       and the leak.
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
   * - R1
     - Off, with 0.3 V across it, the l=0.35u select gate leaks 13 nA at ff and 70 C, 1.2% of the charging
       current, since the kit's NMOS threshold falls as L grows. The nominal leak cancels, but the two gates'
       mismatch (1.2 nA, 1 sigma, 0.11% of the ratio) does not, and the mismatch rows run at tt and 27 C,
       where it is 0.045 nA.
     - risks mismatch_spread_stretch and temperature_drift at ff
     - Select gates back at minimum length (w=4u l=0.13u ng=2): 1.9 nA at ff and 70 C, 658 ohm at 0.3 V and
       ss_cold.
     - ``make mismatch-corners``: the 30-sample mismatch case at ss_cold and ff_hot, recorded in the README.
   * - R2
     - The bottom plates of the off trim groups float and follow REF up to 0.3 V, so their minimum-length
       switches leak off the reference alone at hot. temperature_drift at ff_hot was 0.200% at code 0 against
       0.095% at code 8.
     - risks temperature_drift
     - Thick-oxide sg13_hv_nmos trim switches, about 2 pA a unit at ff and 70 C. Two stacked thin devices cut
       the leak by only 20%.
     - ``make trim-codes``: the temperature bench at codes 0, 8 and 15 at ss_cold and ff_hot, recorded in the
       README.
   * - R3
     - The Miller capacitor joined PB, which follows VDD, to stage1, which is ground-referred. In a 1 ms
       supply rise it carried 2.4 nA, the first stage sank that with 1 mV of offset, the current ran 0.4%
       high, and the first good ramp came 102 to 185 us after the supply passed 1.08 V.
     - startup row missed
     - A new output stage (see the review of the changed bias loop below): stage1 drives a cascoded NMOS
       into a PMOS diode on PB, so PB follows VDD by itself, and the compensation capacitor goes from stage1
       to ground. No capacitor spans the two supply references.
     - startup bench at every corner, with its slow-rise case (1.2 V/ms through the whole operating range);
       supply_ramp bench (``make blocks``), whose high_pct went from +0.40% to under +0.001%.
   * - R4
     - PB and PC were shared with the comparator's tails and x pull-up and with the charging cascode. FB
       jumped from 0.300 to 0.337 V at each trip, dipped to 0.266 V after each reset, and the two paths were
       charged with currents 0.06% apart.
     - risks nonlinearity and model_agreement
     - The comparator takes its bias into a diode of its own (IBIAS), and the charging cascode takes PCO, a
       copy of PC held to VDD by a capacitor (0.26 uA and 0.5 pF since the core's current work; the bias
       nodes at each event are in signoff/attempts/core_current.md).
     - convert bench, which prints FB at each release and its mean over each path (fb_path_pct).
   * - R5
     - The convert figures came from the first frame after power-on, whose first ramp follows no trip
       (0.47 ns long at tt and 5 pF). The start-up figure dropped timed-out ramps before it checked that
       every later ramp was good.
     - biases conversion and startup
     - A frame is the first four ramps of one capacitor and four of the other whose first ramp follows a trip
       on the other capacitor. Every ended ramp counts in the start-up figure, and a timeout is never good.
     - tests/test_ramps.py::test_first_ramp_after_power_on_is_left_out and
       test_timeout_after_settling_counts_against_startup.
   * - R6
     - The OTA load had 0.186 V across it at ff_hot against the 0.154 V it needs, because stage1 rode at the
       driver's gate.
     - minor
     - Removed by R3's OTA: loads and driver run at one current density, and the load keeps 0.087 V above
       VDSsat at ff_hot.
     - Operating point at ss_cold and ff_hot (signoff/attempts/startup_5_margins.py, recorded in
       signoff/attempts/startup_5.md).
   * - R7
     - The bias loop and the mirror carried no wire loads, and the n-wells tied to s1 and to the OTA tail no
       well capacitance.
     - minor
     - Estimates in the bias loop, 15 fF for the input pair's well among them. The mirror and the comparator
       are drawn, so their extraction gives their wiring in place of the estimates.
     - analog/bias_loop.sp; the extracted netlists of the drawn cells.
   * - R8
     - The select and reset gates are single NMOS where the specification names transmission gates.
     - minor
     - Kept as NMOS, with the reason beside them and in the README's block list: RAMP stays below 0.5 V, so a
       PMOS half would see at most 0.3 V of VSG, never conduct, and only add charge and leakage.
     - analog/switches.sp and the README.
   * - R9
     - A 0.12 V supply step with a 1 us edge changed the reference ramp under it by +19% (down) and -9% (up)
       at tt, with no FAULT, because PB was held by Cc to a ground-referred node.
     - risks every reading under a changing field or load
     - R3's fix: PB follows VDD through its own diode.
     - supply_step bench (``make blocks``), recorded at the three corners in the README.
   * - R10
     - This table's row 6 gave the bridges a 4 mV band, benches/linearity.sp could not run, the README's
       "stretch met" held at tt and 27 C only, and the start-up pending line disagreed with the README.
     - minor
     - Row 6 corrected, the unused deck removed, the README says at which corner each figure holds, and the
       start-up row is met and off the list.
     - this table, the README and signoff/pending.

Review of the changed bias loop
-------------------------------

The new output stage changed the bias loop's architecture, so the same cases were worked through it again on
transistors: stability and start-up at each corner with the drawn cells in place, headroom at ss_cold and
ff_hot, and the supply's slow rise and steps.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A second stage biased from a copy of PB (a PMOS common-source stage with an NMOS sink, or a current
       source load on the driver) closes a positive loop through the copy with a gain near one, because every
       PB copy runs at the master's gm/ID.
     - blocks bias_phase_margin
     - The driver's load is a diode on PB, and no PB copy loads stage1 or PB.
     - loop_gain bench at every corner.
   * - C2
     - With the drawn cells, the start-up's pull on PB left the operating point at ss_cold to ngspice's
       transient fallback, which stopped at 44 nA. A follower into stage1 fixed that, but the pull let go at
       about 5% of the current, and the first stage needed some 40 us to charge the capacitor from its
       0.1 uA tail (47.9 us at ss_cold).
     - blocks startup
     - The pull on PB is gone, and a follower from VDD gated by start_sense lifts stage1.
     - startup bench at every corner (held case).
   * - C3
     - The driver's cascode gate comes from a PB copy, so with PB at VDD the cascode stayed off and the
       lifted stage1 could not pull PB. The rise from zero gave 35 us at ss_cold, 49 ramps timed out.
     - blocks startup
     - A second follower lifts the cascode gate. Both carry under 0.05 nA once the loop runs.
     - startup bench at every corner (rise from zero).
   * - C4
     - The driver at minimum headroom sat in triode at ss_cold (VDS 0.086 V against 0.175 V) with its
       cascode gate from one diode.
     - risks supply_shift at ss_cold
     - The cascode gate is two stacked diodes on a 50 nA copy: 0.093 V of margin for the cascode at ss_cold
       and 0.089 V for the driver at ff_hot.
     - Operating point at ss_cold and ff_hot (signoff/attempts/startup_5_margins.py).

Review of the drawn converter
-----------------------------

The converter with its comparator, mirror and switches drawn, read as at a design review: netlists, layout
script, benches, model and datasheet, operating points at the corners' extremes and the waveforms of a CI run
at tt. Row D4 is answered by work not built yet and says so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The analog core draws 9.87 uA at tt and 1.2 V, but the routed sequencer, with every one of its 26
       flip-flops on the free 8 MHz clock, drew 21.2 uW (17.7 uA) in the flow's power report, so the IP drew
       about 27.6 uA against the specification's 12 uA.
     - the IP misses its supply current
     - The sequencer is clock-gated: only the comparator synchroniser, a 3-bit divider and two sg13g2_lgcp_1
       run on the free clock, the state and outputs on a gated clock open a few periods a ramp, and the ramp
       count on a gate of its own. The supply_current row now holds the whole IP on transistors from one
       supply (whole_ip.idd_ua), with the logic's share on its own pin (whole_ip.idd_logic_ua) and the core's
       in the convert frame (convert.idd_ua), each against its budget.
     - whole_ip bench at tt (supply_current, ip_current, logic_current) and convert (core_current); the logic
       and the core meet their budgets (figures in the README, from CI).
   * - D2
     - The logic's drivers hang on an ideal supply of their own, so no run sees the clock's charge on the
       core's supply.
     - risks nonlinearity and supply_shift unseen
     - The logic has supply pins of its own (VDDD, VSSD). The whole_ip bench joins them with VDD and VSS at
       one source through the bench's 10 ohm and 100 pF, and prints the second sensor ramp and the first
       reference ramp beside the same ramps of the convert frame, where the logic runs in d_cosim on an ideal
       supply.
     - whole_ip bench at tt: sensor_ramp_us, reference_ramp_us and ratio_shift_pct against the d_cosim frame.
   * - D3
     - With SENS open the sensor ramps charge only the pad and the ramp node (0.115 us at tt), no ramp was
       faulted, and the ratio read 0.032, a legal-looking pressure.
     - a broken bond gives a legal-looking value
     - A ramp that ends within three periods of its release raises FAULT: the sequencer reads the divider's
       count at the trip, and a first reading at a count below 5 was sampled within three periods of the
       release edge. The shortest legal ramp (2 pF and the pad at ff_hot) lasts 0.63 us, five periods.
     - ``make cases`` at tt: with SENS open all 16 sensor ramps (115 ns) end with FAULT, the 12 reference
       ramps keep their 3.6226 us, and no ratio is printed (recorded in the README); the sequencer bench's
       case early_trips (trips in each of the first five periods, FAULT in the first three);
       tests/test_ramps.py::test_open_pin_faults_its_sensor_ramps_and_keeps_the_references.
   * - D4
     - sign-off labels every row on the schematic while the bias loop, the reference array and the kit's
       buffer have no layout, the nonlinearity row too, whose limit says extracted.
     - the specification's "extracted" is not shown
     - Not built yet: the bias loop and the reference array drawn, the buffer from the kit's layout.
     - not yet.
   * - D5
     - Row 1 of this table described a 180 kohm nulling resistor in series with Cc that the bias loop has
       not had since R3.
     - minor
     - Row 1 now states the compensation in place, with the loop_gain figures.
     - this table.
   * - D6
     - The convert bench's post step passed --sensor-pf 5 whatever csensor was, so a run at another sensor
       printed its error against 5 pF.
     - minor (misleads a user)
     - The deck writes the sensor's capacitance as the run sets it (csensor.txt, through .csparam), and the
       extractor reads it from there unless --sensor-pf is given.
     - tests/test_ramps.py::test_error_is_against_the_runs_own_sensor and
       test_missing_sensor_capacitance_fails; a convert run at tt with csensor=2p (recorded in the README).

Review of the plan for power, the drawn core and the modes
----------------------------------------------------------

The plan's newer parts, read by one reviewer with the specification and the plan, with the built netlists for
facts. Rows P2 and P3 are answered by work not built yet and say so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - With only the synchroniser and the gate on the free clock and the gate opened by a trip, a shorted
       sensor never trips, so the state never gets a clock: no timeout, no FAULT, no reference ramps, and no
       count of the periods for the open-pin and high-at-release checks.
     - blocks sequencer_bench
     - A 3-bit divider on the free clock counts the periods since the state last changed (it is cleared at
       each release and each ramp's end, and counts the reset), and the state clock opens on each of its
       ticks in RAMP, so eight ticks make the 64-cycle timeout. The count at a trip, {ticks, divider}, gives
       the open-pin and high-at-release checks.
     - sequencer bench: case never_rises_gated (every ramp times out on the ticks alone) and early_trips;
       ``make cases`` at tt with the sensor shorted: every sensor ramp times out with FAULT and the reference
       ramps keep their 3.6226 us (recorded in the README).
   * - P2
     - Switching the comparator's threshold back to VTH after a voltage part kicks the bias loop.
     - risks the sensor ratio with the voltage part on
     - Not built yet (the voltage channel).
     - not yet.
   * - P3
     - The voltage range's bottom at ff_hot leaves the preamp little headroom and a ramp under the
       three-period fault.
     - risks the voltage channel's error and spread
     - Not built yet (the voltage channel).
     - not yet.
   * - P4
     - A Liberty count puts the free clock's synchroniser, divider and gate at about 2.0 uW and the gated
       domain at 1.6 uW, over the logic's 3.0 uW.
     - risks the IP's supply current
     - The ramp count on a gate of its own, the reset counted by the divider so that the state clock opens in
       RESET only at the release edge, a Gray-coded divider, and a clock tree on the free clock alone. The
       logic's budget is now held on transistors, on its own supply pin in the whole_ip bench (W4). The
       analog core gives up 1.23 uA: PC, PCO and their PMOS copy run at 0.12 uA in place of 0.3 uA, the
       comparator's diode at 0.26 uA in place of 0.5 uA with half its width (the tails keep 2.7 uA), and the
       loop's driver at half its current (signoff/attempts/core_current.md).
     - convert bench at tt: core_current; whole_ip bench at tt: logic_current, ip_current and supply_current
       (figures in the README, from CI).
   * - P5
     - The whole-IP bench with about 1,400 logic MOSFETs is too slow for CI as first planned.
     - blocks the whole-IP row; risks CI's 30 minutes
     - The bench runs from the operating point to the end of the first whole reference cycle at N = 4 (W2),
       at tt alone, saves only the supplies and the sequencer's outputs, and was timed before it entered CI
       (see the README's Simulation time).
     - the whole_ip bench's recorded CPU time in the README, and its minutes in signoff/knitratio.toml.

Review of the clock-gated sequencer
-----------------------------------

The clock-gated sequencer and its power from a simulated frame, read as at a design review: the RTL, its three
benches, the gate-level frame, the flow's settings and OpenSTA's power code, with a lockstep run against a plain
synchronous sequencer and a bench of odd comparator inputs on the RTL and the routed netlist.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - SEL changed on the edge that ended the ramp. The routed netlist moved SEL 0.94 ns after that edge and
       RST 1.08 ns after it, so both select gates were on together for a fraction of a nanosecond at each swap.
     - minor here; a slower driver or a third path widens it
     - The last ramp of a part flags a swap, and SEL moves on the count clock at the next edge, a period after
       RST rose and three before the release. The reset keeps its four cycles.
     - sequencer bench: every SEL change is checked to come with RST high for at least a period, on the RTL
       and on the routed netlist at three SDF corners (SEL moves 125 ns after RST there).
   * - S2
     - The routed netlist ran only a clean product frame. No timeout, early trip, WAIT timeout or reset in a
       gated ramp ran on it, and the reset test ran on the RTL alone.
     - risks the logic as built
     - The sequencer bench runs the flow itself and then the self-checking bench and the reset test on the
       RTL and on the routed netlist with its slow, typical and fast SDF, at each FRAME setting. Their
       failures and unknown outputs add into sequencer.failures and sequencer.unknown_outputs.
     - sequencer bench (sequencer_bench, sequencer_reset).
   * - S3
     - The power report among the test inputs was an earlier free-clock report with activity lines typed in.
     - minor
     - tests/cases/flow/power_typical.rpt is the report that ``make flow`` wrote, unchanged, and
       tests/cases/flow/README.rst names the command.
     - tests/test_flow.py.
   * - S4
     - OpenSTA sums every internal_power group of an input pin and takes a group without a when condition
       at a duty of one, so a flip-flop's clock pin is counted twice: a quiet dfrbpq_1 is 0.43 uW in the
       report and 0.155 uW on the kit's transistors.
     - the logic's power reads high
     - The flow's power report stays a printed figure with its record (flow.power_typ_uw) and no limit. The
       logic's current is taken on transistors, on its own supply pin.
     - flow bench (printed); whole_ip bench (logic_current).
   * - S5
     - The documents left out WAIT's timeout, FAULT's timing and the capacitance below which a sensor faults.
     - minor (an integrator needs them)
     - The datasheet gives FAULT's timing, WAIT's 64-period timeout and the fault's threshold in pF at each
       corner, from the model.
     - datasheet, section Faults.

Review of the plan for the IP's current on transistors
------------------------------------------------------

The change that puts the whole IP on transistors under the supply current, read with the specification, the
limits and the built project, by reading and arithmetic. Row W5 is answered by work not built yet and says so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The flow routed the sequencer with 64 ramps a part fixed in the RTL, so the first reference cycle of
       the routed netlist on transistors would end near 159 us, about 130 CPU minutes.
     - blocks supply_current
     - FRAME[1:0] sets N at the pins. The transistor runs set 11 (N = 4), so the whole_ip bench runs the
       product's routed netlist and the convert frame runs the product's RTL.
     - whole_ip bench on the product's routed netlist; sequencer bench at every FRAME setting.
   * - W2
     - The bench was asked for a ratio that skips the first sensor part, which doubles its length.
     - risks the bench's time-out and CI's time
     - The bench runs to the end of the first whole reference cycle and takes the current over the second
       sensor cycle and that reference cycle, weighted as a frame weights them.
     - whole_ip bench; tests/test_whole_ip.py.
   * - W3
     - A divider's stage used as a clock would pass the slack rows unchecked, and a clear decoded from its own
       count releases itself.
     - risks the logic as built
     - No divider stage is used as a clock. Every clock made inside the logic is the output of the kit's
       clock gate (sg13g2_lgcp_1, marked as one in the Liberty), so OpenSTA propagates clk through it and
       times every path of the gated registers against clk, the gates' enables with their own checks. The two
       count gates hang off the state clock and are timed the same way (the path into SEL runs through the
       clock buffer, the state gate and the part gate). The divider's asynchronous clear is the reset
       synchroniser's register, and its clears decoded from the count are synchronous. The routed netlist's
       gate-level runs use the slow, typical and fast SDF.
     - flow bench (setup and hold slack); OpenSTA's check_setup -unconstrained_endpoints -no_clock -loops on
       the routed netlist at the slow corner, run once, reported nothing; sequencer bench at three SDF corners.
   * - W4
     - The flow's report reads 1.56 times the transistors, so a logic that meets its 2.5 uA on transistors
       would still miss a 3.0 uW row on the report.
     - a row that a design within budget can't meet
     - The logic's 2.5 uA is held on its own supply pin in the whole_ip transient (logic_current). The flow's
       report is printed with no limit.
     - whole_ip bench (logic_current); flow bench (printed).
   * - W5
     - The voltage channel's threshold gates would be schematic cells and undo the extracted labels.
     - undoes the extracted label
     - Not built yet (the voltage channel).
     - not yet.

Tried as a new user would
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - ``make convert`` in a new clone stopped after two seconds, since its target did not build the layouts
       that the bench simulates (``make blocks`` and ``make cases`` too).
     - the first thing a user runs fails
     - Every target that runs a bench builds what that bench reads. ``make convert`` runs the frame as the
       bench frame, which no row judges, so a missed row can't stop it (``make test`` judges the rows).
     - .ci/run runs ``make convert`` on the clean clone before ``make test``.
   * - N2
     - The first frame after RST_N holds start-up ramps and reads wrong with FAULT low; no document said so.
     - wrong reading, no flag
     - Datasheet and README: discard it.
     - No bench; the startup bench times only the first good ramp.
