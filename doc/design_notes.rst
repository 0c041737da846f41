Design notes
============

Each note is a failure met while the circuit was built, with its cause and the fix. The figures of the block
notes come from the runs made while each block was designed, some of them stand-alone decks that were not kept,
so they describe the discarded versions and can't all be repeated from the repository. The figures of the
current design are those of the benches named in the README.

Bias loop
---------

Start-up current into FB
   The first start-up sourced current from PB into FB. That current flowed into R_SET and raised FB, so the
   OTA saw the loop as already running and stayed starved. The start-up now pulls PB down and injects
   nothing into FB.

Start-up latched on stage1
   A PMOS from VTH into the first stage's output conducted backwards once stage1 rose above VTH, and held it
   there. It was replaced by a pull on PB that is switched off by a copy of the cascode-bias current.

Start-up too weak at ss_cold
   Sensing FB against VTH left at most 0.3 V of gate drive, about 10 nA at ss_cold. The operating point
   then failed over to ngspice's transient fallback and stopped in a slow low-current state. Sensing the
   cascode-bias current instead fixed the ss_cold operating point.

Start-up pull-up too strong
   A single w=0.15u l=20u pull-up drew 0.16 to 0.2 uA and stayed partly on at ss and 1.32 V. Two in series
   against a sink twice as strong keep it at 63 nA at tt and turn the pull on PB off (57 pA at tt).

Slow supply rise
   With the supply rising over 1 ms, PB followed VDD and the Miller capacitor, from PB to stage1, carried
   Cc * dVDD/dt, about 2.4 nA. The first stage could only supply that with an offset of about 1 mV, so the
   master current ran 0.4% high for the whole rise, and no ramp was within 0.1% of its settled time until
   the rise ended (102 us at tt and 185 us at ff_hot against the 50 us row). The same capacitor held PB to
   stage1 when the supply stepped, and a 0.12 V step moved the ramp under it by up to 19%. Three changes
   kept a capacitor across the two supply references or lost the phase margin (signoff/attempts,
   startup_2 to startup_4). The loop now drives PB as a current into a diode of its own, which follows VDD,
   and the compensation capacitor goes from stage1 to ground (startup_5). The master current moves by under
   0.004% in a 1.2 V/ms rise, and a 0.12 V step moves a ramp by under 0.09%.

Start-up with the new output stage
   The pull on PB that started the old loop left the new one's operating point at ss_cold to ngspice's
   transient fallback with the drawn cells in place, and it let go at about 5% of the current, so the
   first stage then took some 40 us to charge its capacitor from the 0.1 uA tail. The pull is gone, and
   followers from VDD, gated by start_sense, lift stage1 and the driver's cascode gate. The cascode gate
   needs its own follower because it comes from a PB copy, which is off in the dead state.

Comparator and charging cascode on the loop's lines
   The comparator's tails and its x pull-up hung on PB, and the charging output's cascode on PC. In the
   convert run at tt (5 pF) FB rose from 0.300 to 0.337 V within 20 ns of each comparator trip and dipped to
   0.266 V after each reset edge, and it was still 0.3011 V at the next release. Averaged over each ramp the
   two paths were charged with currents 0.06% apart. The comparator now takes 0.5 uA from a sink of the
   bias loop into a diode of its own (port IBIAS), and the charging cascode takes PCO, a copy of PC held to
   VDD by 1 pF. With that change alone, FB moved by at most 0.2 mV at a trip and the first ramp after
   power-on, which follows no trip, came within 0.01 ns of the later ones (it was 0.47 ns longer). With the
   new output stage as well, FB moves by -0.14 to +0.10 mV within 300 ns of a trip or a reset (a convert
   run at tt with the bias nodes saved, not kept), the trip's kick stays on ICMP, and the two paths' mean
   FB agree to 0.0004% (fb_path_pct of the convert bench).

Comparator sink drew more than planned
   The first comparator sink was twice the cascode diode's width and carried 0.64 uA, not 0.5 uA, because
   that diode runs at 0.29 uA. The comparator's tails then carried 3.6 uA each, and the converter drew
   11.7 uA at tt against the 12 uA limit. At 1.6 times the diode's width the sink carries 0.52 uA and the
   converter draws 10.2 uA.

Narrow bias copies moved with the corner
   The first cut at the core's 9.0 uA took the cascode copy of PB down to 0.1 uA as a w=0.3u copy of the
   master's length, with an NMOS mirror of 0.2u devices. The copy carried 0.086, 0.098 and 0.115 of the
   master's current at ss_cold, tt and ff_hot, against 0.284 to 0.302 for the first circuit's w=1u copy, and a
   single 0.4u comparator sink carried less at ff_hot than at ss_cold. The comparator's tails would have
   spread from 2.24 to 3.86 uA. The copy is now w=1u l=5u (0.118 to 0.124 of the master), and every NMOS copy
   is a whole number of fingers of the cascode diode's 0.2u (signoff/attempts/core_current.md, attempt 1).

PCO slow at power-on
   With PC and PCO at 0.12 uA the start-up bench at ss_cold gave its first good ramp 14.3 us after t0, against
   6.5 us before. PCO's 1 pF starts at VDD and its sink slews it at 0.09 uA for about 8 us, so the first ramp
   lasted 5.4 us and the next two were 1% and 0.2% long. 0.5 pF halves that, and settles a reset's kick as
   fast as 1 pF at 0.3 uA did: 9.4 us (attempt 3).

Comparator
----------

Wiring on the preamp nodes
   The first drawn comparator ran its nets on tracks the width of the cell. They put about 30 fF on a, b,
   y, z and x, and the delay at the 2 pF slope came out at 37 ns. Short local wires brought it to 14.7 ns
   at tt (16.4 ns at ss_cold), against the 20 ns target.

Load resistors drawn straight
   The schematic's loads were rppd with b=9, ten bent segments of 38 um. They are drawn as ten straight
   segments of 38.4 um, interleaved ABBA with a grounded dummy at each side, and the schematic now names
   one straight device of l=384u, which LVS compares with the ten segments in series. The extraction makes
   each resistor body a floating node, so the coupling between neighbouring A and B segments is not in the
   extracted netlist. knitratio/coupling.py puts it back on a segmented schematic comparator: it adds
   1.13 ns to the 2 pF delay at tt and 1.32 ns at ss_cold, and the same within 0.015 ns at 1.32 V, so it
   barely moves with the supply. The item stays on the open list as a tool row.

Output inverter driven from a mirror-loaded stage
   The first cut drove the inverter from a mirror-loaded second stage. That node rests at a + VSG, about
   0.7 V, not at VDD, and it sinks as INP approaches INN. At 1.32 V it fell below VDD/2 before the trip, so
   CMP rose early (td of -7 ns at 2 pF and -83 ns at 12 pF at tt). The cross-coupled stage now drives a
   node x that is pulled up by a PB copy and rests at VDD until the trip.

Latch ratio
   With the cross-coupled pair at 1.25 or 1.5 times the diode width the stage latched 2.5 to 4 mV late and
   the slope-independent delay grew from about 16 to 20.7 ns. Half the diode width keeps the gain boost
   without hysteresis.

Input charge
   An input pair of l=0.5u drew 15.7 fF from INP. At l=0.3u it draws 10.5 fF, the figure the ramp-node
   budget counts on.

Switches
--------

Release charge
   The bare reset gate pushed -1.56 fC into RAMP at its release at tt, more than the 1 fC the error budget
   allows. A dummy device on RAMP, driven from rg through one more inverter, takes the charge back. At half
   the reset width it overshot to +0.4 fC, and at 0.8 um it stays within 0.11 fC at every corner.

Release charge read as leakage
   Taking RAMP 900 ns after the release gave +3.7 fC at ff_hot. That was gate leakage of the closed select
   gate, about 1.5 nA. The switches bench now fits the drift from 150 to 250 ns and extrapolates it back to
   the rg edge.

Select gates leaking at hot
   The select gates were drawn at l=0.35u for matching. The kit's NMOS threshold falls as L grows, so off,
   with 0.3 V across it, that gate leaked 13 nA at ff and 70 C, 1.2% of the charging current, against
   1.9 nA at minimum length. The nominal leak cancels, since each phase has one off gate on RAMP, but the
   two gates' mismatch does not (about 0.11% of the ratio, 1 sigma, at ff and 70 C). The gates are back at
   minimum length, w=4u ng=2, 658 ohm at 0.3 V and ss_cold and 235 ohm at ff_hot.

Trim switches leaking off the reference
   An off trim group's bottom plate floats and follows REF up to 0.3 V, so its switch leaks charge off the
   reference alone. With thin minimum-length switches the temperature drift at ff_hot was 0.200% at code 0,
   where all four groups are off, against 0.095% at code 8. Stacking two thin devices cut that leak by only
   20%, since the narrow device's channel leak barely falls with width. Thick-oxide sg13_hv_nmos switches
   leak about 2 pA for one unit at ff and 70 C, where a thin one leaks 200 pA, and the drift at ff_hot and
   code 0 is now 0.093%.

Sequencer and benches
---------------------

WAIT read a cleared synchroniser
   The comparator's synchroniser was cleared with the rest of the sequencer, so it read low on the first
   cycle out of reset, and WAIT released the first ramp whatever CMP was. The sequencer bench caught it with
   CMP held high through and after reset (the first ramp started with CMP high) and with CMP high for 70
   cycles (WAIT never timed out). The synchroniser now has no reset and samples through the system's reset,
   so WAIT sees the comparator as it is.

High at release judged two cycles early
   The high-at-release flag took the synchroniser's output at the release edge, which is CMP as it was two
   cycles before. A comparator that rose in the last two cycles of reset ended its ramp one or two cycles
   after release with no FAULT, which a reader would take for a very short ramp. The first two readings in
   RAMP were sampled at or before the release edge, so a trip seen there now raises FAULT too.

Clock tree on a gated sequencer
   With the stock CTS settings the flow built a tree on all three clocks of the clock-gated sequencer: a root
   of sg13g2_buf_4, leaves of sg13g2_buf_8, and delay buffers and dummy loads that balanced the gates'
   sinks against the free clock's. For seven sinks at 8 MHz that tree took 2.8 of 7.35 uW. CTS now builds
   a tree of sg13g2_buf_1 on the free clock alone, and each gate drives its own flip-flops, which took the
   sequencer to 5.52 uW; the flow's hold repair covers the gate's delay. Leaving the free clock without a
   tree cost more (5.98 uW), because its flip-flops then see the bench's 2 ns edges.

High at release from the first readings alone
   The earlier sequencer also kept the synchroniser's reading at the release edge, which is CMP two periods
   before release, and faulted the ramp if it was high, even when the comparator had fallen again by the
   release and the ramp then ran and tripped normally. The clock-gated sequencer has no such register: a
   comparator counts as high at release when the first two readings after release see it, and a ramp that
   starts from a held node and trips later is timed. The cycle model never had that register, so the
   sequencer bench did not cover the difference; it touches no frame that a bench measures.

Reset count on the state clock
   The plan ran the reset count on the state clock, which kept that clock open for all four reset cycles of
   every ramp, about a quarter of the periods. The divider now counts the reset too (it is cleared whenever
   the state changes), and the state clock opens in RESET only at the release edge.

SDF that Icarus could not read
   OpenSTA writes conditional paths of the mux and AOI cells as COND entries such as
   "A0 == 1'b1 & A1 == 1'b0", which Icarus's SDF reader rejects, and with them the whole annotation; the
   header's voltage and temperature come as min::max, which Icarus reports as an error. Icarus ignores every
   COND entry it can read, so knitratio/gatelevel.py leaves the conditional entries out, which keeps each
   arc's unconditional delay, and gives the header triples their typical value. Icarus also needs
   -ginterconnect for the INTERCONNECT delays.

Reset unknown for one clock in the frame bench
   The first frame bench held RST_N low from time 0. The declaration's value raises no event, so the RTL's
   asynchronous reset took effect only at the first clock, while the netlist's primitives took it at once,
   and the two runs' outputs differed before the first edge. RST_N now starts unknown and falls at 1 ns, as
   it would while the supply comes up.

Flip-flops' clock pins in the power report
   The flow's report charges a quiet sg13g2_dfrbpq_1 0.45 uW at 8 MHz. OpenSTA adds the typical Liberty's
   unconditional internal_power group of the CLK pin (0.25 uW) at a duty of 1 on top of the state-dependent
   groups (0.18 uW); the kit's transistor netlist draws 0.155 uW (signoff/attempts/sequencer_power_cells.py).
   The row keeps the report as it is, and signoff/attempts/sequencer_power.md gives the figure without those
   groups (3.79 uW) beside it.

Select gates made before they broke
   SEL changed on the edge that ended a part's last ramp, the same edge that raised RST. On the routed
   netlist SEL moved 0.94 ns after that edge and RST 1.08 ns after it, so for a fraction of a nanosecond the
   ramp was still released while the other capacitor's select gate turned on. SEL now moves on the count
   clock at the next edge, a period into the reset, and the sequencer bench checks every change of SEL.

SDF at the fast corner
   The fast library's SDF header gives its temperature as -40.000::-40.000, which the header rewrite did not
   match, and Icarus stopped with "Chosen value not defined". The rewrite now takes a signed number. Without
   -gspecify Icarus drops an SDF with only a note, so the sequencer bench fails on any SDF message other than
   the known one about timing checks.

Reset test on the routed netlist
   Checked 30 ns after each edge, as the routed netlist needs, the reset test read the gate latches 2.5 ns
   after a reset was applied and counted two unknown outputs that the reset had not yet reached. A clock now
   counts only when the reset was applied before its edge.

Newton lost at the clock's edges on transistors
   The whole-IP transient (the routed sequencer as the kit's cells with the core) stopped with "timestep too
   small" 0.6 to 0.8 ns into a clock edge, where the first clock buffer switches, somewhere between 10 ns and
   11 us. The node it named was only the first in the node order. Looser and tighter tolerances (vntol, abstol,
   gmin, rshunt, cshunt, itl4, maxord, chgtol), a 2 ns or 1 ns step ceiling, the trapezoidal method and the
   sparse solver in place of KLU each moved the failure or slowed the run and none finished, and the
   sequencer alone on the same supply failed as well. The clock is now the same 2 ns edges drawn as a
   piecewise-linear source with a corner every 0.25 ns, so that each edge is a run of breakpoints. Together
   with trtol=1 the run went through, in 1654 s of CPU to 17 us. These were runs of the bench's own deck
   with one option changed at a time, not kept.

A flip-flop that took its neighbour's new value
   With the breakpoints and the default trtol the run finished in 1058 s, but once in the frame the
   synchroniser's second flip-flop took the first one's new value on the same edge, and a ramp was released
   a period early. The routed netlist has 100 ps of hold margin there, so this was the integration, not the
   design. The bench runs at trtol=1, and it compares each release with the d_cosim frame's, which caught it.

Supply current read from spikes
   The trapezoid rule over the saved points of the supply's current read the 0.3 us after a release 0.24 uA
   low, and over the same span the 100 pF read 0.24 uA while its charge did not change. The clock edges' spikes
   recover through the supply's 10 ohm between points that the integration spaces widely. The whole-IP bench
   now feeds each current it measures into 1 nF beside 1 Mohm, which the simulator integrates with every other
   charge, and reads the mean back as C dV/dt + V/R. The convert bench's reading, where the logic is not on
   the core's supply, agrees with a sum of the blocks' own supply currents to 1 nA.

Sensor of the convert bench's expected ratio
   The convert bench's post step passed --sensor-pf 5 whatever the run's csensor was, so a run at 2 pF
   would print -55 % (the ratio of a convert run at tt and 2 pF against 5.3 pF over Cref) for a converter
   within 0.03 % FS of its line. The deck now writes the sensor's capacitance
   as the run sets it (csensor.txt), and the extractor reads it.

Icarus runs once in a process
   Icarus's engine is single-shot in a process. The convert deck first measured Cref with an AC analysis,
   and the following transient found a sequencer with no ports ("mismatched XSPICE/co-simulator input
   counts: 3/0"). Cref is now measured in the same transient, by charging a separate ref_array at
   0.1 V/us. The benches that need several transients (linearity, supply, temperature, startup) run one
   ngspice per case through knitratio/cases.py.

Unknown band of the bridges
   With in_low and in_high 4 mV apart at VDD/2, one clock edge in a frame of the supply bench at 1.08 V
   landed a time point inside the band. Icarus took 0 to x and x to 1 as two rising edges, and the reset
   after that ramp lasted three cycles (375 ns). The extractor refused the frame. The bridges now decide at
   VDD/2 with no band.

Edges during the supply rise
   While the supply rose from 0, the reset drive crossed half of VDD at a few hundred mV and the extractor
   read a reset of 6.25 us. Edges below the 0.9 V of the power-on reset are not the sequencer's and are now
   ignored.

First frame after power-on
   The convert figures used the first frame after power-on, whose first ramp follows no comparator trip. At
   tt and 5 pF it was 0.47 ns longer than the later ones, and 1.5 ns at ff_hot and 2 pF. The extractor now
   takes the first window of four ramps of one capacitor and four of the other whose first ramp follows a
   trip on the other capacitor, which is the reference half of the first frame with the sensor half of the
   next. The benches run 8 to 20 us longer for it.

Late timeouts forgiven at start-up
   The start-up figure dropped timed-out ramps before it checked that every later ramp was good, so a ramp
   that timed out after the loop had settled did not count. Every ramp that has ended now counts, and a
   timeout is never a good ramp.

Trim code from the command line
   signoff hands a parameter given with --at to a command bench as SIGNOFF_CODE=0.0, and to the decks'
   header as .param code=0.0, which the convert harness's own .param code=8 follows. knitratio/cases.py puts
   the code at the end of each case's deck, so the trim runs of the temperature bench take it.

Three buffers for seven sinks
   CTS split the free clock's seven sinks between two leaves of sg13g2_buf_1 under a root, whatever the
   clustering settings, and the three buffers drew 0.70 uA of the logic's 2.86 uA on transistors, more than
   any group but the five free flip-flops. The post-CTS hook now takes the leaves out and moves their sinks
   onto the root's net, which left 0.46 uA for the one buffer (signoff/attempts/logic_current.md).

remove_buffers took every buffer
   The first hook called remove_buffers with the two leaves. OpenROAD 26Q2 removed 21 buffers, every clock
   buffer and the port buffers with them, and the router then added fanout buffers. The hook now moves the
   leaves' sinks and deletes the two instances through OpenDB.

Die below the power grid's width
   At 70% utilisation the core was 55.7 um wide, and the platform's grid found 52.9 um for its TopMetal2
   straps, which need 53.6, and stopped (PDN-0185). The floorplan uses 62%, which gives a 95 um die against
   114 um before.

Count gate over its fanout limit
   With the FRAME pins the count gate drove 13 flip-flops, and moving the reset synchroniser onto it made
   14, against the Liberty's limit of eight on sg13g2_lgcp_1. The flow's finish report counted one max
   fanout violation in both, which no row reads. The frame's registers and the reset synchroniser now have
   a gate of their own beside the ramp count's, both on the state clock.

Timestep too small in the 12 pF frame at ss and 1.32 V
   After the core's current work the supply bench's 12 pF frame at ss, 0 C and 1.32 V stopped with
   'timestep too small' at 21.3 us, at a clock edge inside a reset, with the cause unrecorded; the same frame
   had run before the change. The deck run alone with one option added: abstol=1e-13, reltol=5e-5 or
   rshunt=1e12 each let it through, and trtol=1 or maxord=2 did not. The convert deck, which every frame
   bench builds on, now puts 1 Tohm from every node to ground, as the model's decks already did. Those were
   runs of the case's own deck, not kept.

Model
-----

Reset level left out of the node's charge
   In reset the mirror's current flows through the reset gate and leaves 0.33 mV on RAMP and on the selected
   capacitor at tt, which is 4 fC on 12 pF. Taking the known capacitor's charge from 0 V made the node's
   charge 3.4 fC larger with 2 pF than with 12 pF, which the fit read as a leak of -1.1 nA. The ramp-node
   bench now reads the capacitor 10 ns before release, and the model starts every path from that level.

Current after release
   Just after release the mirror delivers less than its DC current: over a 2 pF ramp it averaged 0.99869 uA
   and over a 12 pF ramp 0.99960 uA, against 0.99978 uA in the DC sweep at tt, about 0.66 fC in all. The
   node's parameters are therefore fitted to the time that the mirror takes to reach each level, not to the
   charge through the probe, so the shortfall is counted with the node's own charge.

Convergence notes read as failures
   The mirror's DC sweep at ss_cold passed through failed gmin stepping before it converged, and the
   extracted comparator's floating rppd bodies gave singular-matrix warnings at ff_hot. The block runner
   took both for failures. It now fails on an aborted run, a failed measure, a missing value or a current
   far from 1 uA, and not on ngspice's convergence notes.

Operating point lost at ss and 1.2 V
   The ramp-node run of the records at ss, 0 C and 1.2 V ended its operating point with every node at NaN,
   and the same run at 1.08 and 1.32 V converged. The extracted comparator leaves each rppd body on a node
   with no DC path (the tool row in signoff/pending). The model's decks now put 1 Tohm from every node to
   ground, which gives those nodes a level, draws about a picoampere, and moved the delay at tt by 0.01 ns.

Trip point outside the noise sweep
   The comparator's noise is taken where CMP sits at half the supply, found by a DC sweep of INP. The sweep
   covered 0.295 to 0.305 V, and with the planted comparator-bias fault the trip moved to 0.285 V at ff_hot,
   so the bench stopped there instead of printing the fault's figures. The sweep now covers 0.25 to 0.35 V
   in 10 uV steps.
