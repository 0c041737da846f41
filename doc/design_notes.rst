Design notes
============

Each note is a failure met while the first circuit was built, with its cause and the fix. The figures of the
block notes come from the runs made while each block was designed, some of them stand-alone decks that were not
kept, so they describe the discarded versions and can't all be repeated from the repository. The figures of the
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
   With the supply rising over 1 ms, PB follows VDD and the Miller capacitor carries Cc * dVDD/dt, about
   2.4 nA. The first stage can only supply that with an offset of about 1 mV, so the master current runs
   0.4% high for the whole rise, and no ramp is within 0.1% of its settled time until the rise ends. The
   startup bench's rise_1m case gives 102 us at tt and 185 us at ff_hot against the 50 us row. The bench
   supply_ramp shows the error alone (high_pct, +0.40% at tt). Three changes were tried, and none
   brought the error under 0.1% while keeping the phase margin at 60 degrees: a replica capacitor from
   VDD into the first stage's diode side, an output stage that drives PB as a current so that Cc sits
   between two ground-referred nodes, and Cc into a cascode source that follows VDD. The records are in signoff/attempts, and the row is
   open and listed.

Comparator
----------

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

Sequencer and benches
---------------------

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
