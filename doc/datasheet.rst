knitratio capacitance-to-time converter
=======================================

knitratio reads a capacitive pressure sensor of 2 to 12 pF in a batteryless, wirelessly powered implant. It is
built on IHP SG13G2 with 1.2 V sg13_lv devices and runs from 1.08 to 1.32 V between 0 and 70 C. One cascoded
PMOS current source charges the sensor and then an on-chip 12 pF reference, each from ground, and one
comparator ends both ramps at the same 0.3 V threshold. The output is the ratio of the two ramp times,
Tsens / Tref. The charging current, the mirror's curvature and the comparator's offset scale both ramps alike
and cancel in the ratio, so what is left is the comparator's delay and whatever differs between the two paths.

.. code-block:: text

                    VTH (0.3 V)
                     |                               \
          +----------v---------+                      \ INN
          | bias_loop          |  PB, PC, PCO          \
          | OTA, start-up,     |---------+   ICMP  +----v-------+
          | R_SET = 300 kohm   |---------|-------->| comparator |--CMP--> sequencer
          +--------------------+<-FB--+  |         +----^-------+            |  RST, SEL
                             +--------+--v+             | INP                 |
                             | mirror      |------------+ RAMP                |
                             | master, out |            |                     |
                             +-------------+      +-----+----+                |
              SENS pin (sensor) ------------------| switches |<---------------+
              REF (ref_array, T[3:0]) ------------|          |
                                                  +----------+

Operation
---------

The sequencer runs from an 8 MHz clock. It holds the ramp node RAMP and the selected capacitor at ground for
four cycles (500 ns), then releases the ramp on a rising clock edge. The mirror's 1 uA charges the capacitor
through its select gate until RAMP crosses VTH and the comparator output CMP rises. CMP reaches the sequencer
through two flip-flops, which assert reset again two to three cycles later. After N ramps of one capacitor
(a frame part) the sequencer selects the other, one period into the reset that follows, so that the two select
gates never conduct together. N is set at FRAME[1:0] and taken when the next frame begins (64 in the product). A ramp that has not ended after 64 cycles (8 us) raises FAULT
for that ramp, and the sequence goes on, so a shorted sensor never stops the reference ramps. A comparator
that is already high at release raises FAULT too, and so does a ramp that ends within three clock periods of
its release: an open SENS pin, whose ramps charge only the pad and the ramp node (0.115 us at tt), reads as a
fault and not as a pressure. The shortest legal ramp, 2 pF and the pad at ff_hot, lasts five periods.

A ramp time is measured from the falling edge of the reset gate drive to the rising edge of CMP, both at half
the supply. At tt a 5 pF sensor gives Tsens = 1.6084 us and the reference at code 8 gives Tref = 3.6226 us
(convert bench). A product frame of 64 ramps of each capacitor lasts 0.4 to 0.7 ms. The first frame after RST_N
rises holds the ramps that come before the first good ramp (see Characteristics), so it reads wrong with FAULT
low and must be discarded.

.. image:: frame.png

Transfer function
-----------------

A ramp lasts

.. code-block:: text

    T = [ Qrel + Cp (VTH - V0) + sum_i C_i (V_i - V0) ] / (I - I_leak) + td(s)

where I is the charging current, V0 the level that the reset leaves (0.33 mV at tt), Cp the ramp node's own
capacitance with the comparator's input, Qrel the reset gate's release charge, C_i and V_i the capacitors of the
path and their voltages when RAMP reaches VTH, I_leak the current that the off gates and the sensor's leakage
draw, and td the comparator's delay at the ramp's slope s. The path's capacitors lag RAMP through the select
gate and the sensor's series resistance, each by s times the resistance and the capacitance beyond it. For an
ideal converter the ratio is (Csensor + Cpad) / Cref. knitratio/model.py holds these terms, and its parameters
come from block simulations (see Model).

The reference is 52 units of 0.200 pF with binary trim groups of 1, 2, 4 and 8 units on T[3:0], so code 8 is
12.0 pF and one code step is 1.66 % of Cref.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 10 60

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - analog core, 1.08 to 1.32 V
   * - VDDD, VSSD
     - supply
     - sequencer, from the same rail as VDD and VSS in the system
   * - VTH
     - in
     - 0.3 V threshold (a 10 kohm source in the benches)
   * - SENS
     - analog
     - sensor terminal, sensor to ground
   * - T[3:0]
     - in
     - reference trim, static
   * - FRAME[1:0]
     - in
     - ramps a part N: 64 (00), 16 (01), 256 (10), 4 (11), static; a change takes effect at the next frame
   * - CLK
     - in
     - 8 MHz clock of the sequencer, into one sg13g2_buf_1 that drives every free-running sink
   * - RST_N
     - in
     - asynchronous reset of the sequencer, from the system's power-on reset
   * - CMP
     - out
     - comparator output, ends each ramp
   * - RAMP_EN
     - out
     - high while a ramp runs
   * - SEL
     - out
     - 0 sensor, 1 reference; changes one period after RST rises
   * - FAULT
     - out
     - the ramp just ended timed out, ended within three periods of its release (an open SENS pin), or the
       comparator was high at release

Faults
------

FAULT is registered at the end of a faulted ramp and stays high until the next release, which is the four
periods of the reset (500 ns). A reader samples it with RAMP_EN low. A ramp faults when it reaches the 64-period
timeout (a shorted or leaking sensor), when the comparator is already high at release, or when the comparator
trips within three periods (375 ns) of the release edge (an open SENS pin). Out of reset the sequencer waits
with the ramp node held until CMP reads low. If CMP stays high for 64 periods (8 us), WAIT ends with FAULT and
the sequence starts, and every ramp then ends on its first readings with FAULT until CMP falls.

The three-period fault sets a smallest sensor. Below the capacitance in the table the sensor's ramps end within
375 ns and fault, and between it and 2 pF a sensor reads a ratio below the range with no FAULT. The figures come
from the model (``python3 -m knitratio.model RUN/parameters.json``) on the parameters of the model bench at each
corner (``signoff sim signoff/knitratio.toml model --corner tt,ss_cold,ff_hot --samples 0 --at frames=0``), with
the comparator's delay above its fastest measured slope, 0.62 V/us, held at that slope's.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Smallest sensor that does not fault
     - tt
     - ss_cold
     - ff_hot
   * - Sensor capacitance (pF)
     - 0.86
     - 0.75
     - 0.99

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Condition
     - Range
     - Note
   * - Supply
     - 1.08 to 1.32 V
     -
   * - Temperature
     - 0 to 70 C
     -
   * - Sensor capacitance
     - 2 to 12 pF
     - with 0.3 pF of pad, 1 kohm in series and 1 Gohm of leakage, as the benches model it
   * - Threshold VTH
     - 0.3 V
     - from a 10 kohm source
   * - Clock
     - 8 MHz
     - 2 ns edges through 1 kohm in the benches
   * - Trim code
     - 0 to 15
     - 8 is nominal

Characteristics
---------------

Each figure is given at the three corners: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C, resistors and
capacitors at their high extreme) and ff_hot (ff, 1.32 V, 70 C, at their low extreme). Figures marked
extracted come from the converter with the comparator, the mirror and the switches as extracted from their
layout, and the bias loop and the reference array as schematics with estimated wire loads. Figures marked
model come from knitratio/model.py with parameters from block runs of the same corner. The run column names
the run that made each figure. CI is .ci/run on a clean clone of commit 5b49fb4, whose ``signoff run`` on
signoff/knitratio.toml holds every row and ended in SIGNOFF PASS. The runs outside CI are make targets recorded
in the README.

.. list-table::
   :header-rows: 1
   :widths: 34 12 9 9 9 10 17

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
     - Run
   * - Ratio against (5 pF + 0.3 pF) / Cref
     - -5 to 5 %
     - 0.728
     - 0.815
     - 0.660
     - extracted
     - CI, convert
   * - Nonlinearity, 2 to 12 pF in 2 pF steps (% FS)
     - 0.3
     - 0.014
     - 0.005
     - 0.030
     - extracted
     - CI, linearity
   * - Nonlinearity, 64 sensors from 2 to 12 pF (% FS)
     - 0.3
     - 0.017
     - 0.008
     - 0.036
     - model
     - CI, model
   * - Ratio spread at 5 pF, 3 sigma of 30 mismatch samples (%)
     - 0.6 (stretch 0.3)
     - 0.048
     - 0.064
     - 0.106
     - extracted
     - CI at tt; ``make mismatch-corners``
   * - Ratio shift from 1.08 to 1.32 V (%)
     - 0.2
     - 0.016
     - 0.013
     - 0.027
     - extracted
     - CI, supply
   * - Ratio drift from 0 to 70 C (%)
     - 0.3
     - 0.095
     - 0.076
     - 0.104
     - extracted
     - CI, temperature
   * - Supply current of the whole IP (uA)
     - 12 at tt
     - 11.01
     -
     -
     - extracted, logic on transistors
     - CI, whole_ip
   * - Supply current of the analog core (uA)
     - 9.0 at tt (budget)
     - 8.64
     - 7.59
     - 9.86
     - extracted
     - CI, convert
   * - First good ramp after the supply passes 1.08 V (us)
     - 50
     - 7.50
     - 9.40
     - 5.79
     - extracted
     - CI, startup
   * - Bias-loop phase margin (deg)
     - 55
     - 69.5
     - 70.5
     - 69.1
     - schematic loop, extracted loads
     - CI, loop_gain
   * - Model against transistors, ratio at 2 and 12 pF (%)
     - 0.2
     - 0.009
     - 0.002
     - 0.049
     - model and extracted
     - CI, model
   * - Resolution over a 64-ramp frame, worst of 2 and 12 pF (% rms)
     - stretch 0.05
     - 0.045
     - 0.045
     - 0.045
     - model, estimate from .noise
     - CI, model
   * - Comparator delay at the 2 pF slope (ns)
     - 20
     - 14.7
     - 17.5
     - 12.6
     - model parameter, extracted comparator
     - CI, model
   * - Charging current (uA)
     -
     - 1.000
     - 0.914
     - 1.101
     - model parameter
     - CI, model
   * - Reference at code 0 / 8 / 15 (pF)
     -
     - 10.43 / 12.02 / 13.42
     - 11.46 / 13.21 / 14.75
     - 9.40 / 10.83 / 12.09
     - schematic
     - CI, model
   * - Sequencer: failures against its cycle model, unknown outputs after reset
     - 0, 0
     - 0, 0
     -
     -
     - RTL, and the routed netlist with its slow, typical and fast SDF, in Icarus
     - CI, sequencer
   * - Sequencer routed at 8 MHz: violations, worst setup and hold slack (ns)
     - 0, 0, 0
     - 0, 9.66, 0.058
     -
     -
     - stock flow, slow and fast corners, 5 % derate
     - CI, flow
   * - Sequencer power at 1.2 V and 25 C in the flow's report, a simulated product frame at 5 pF (uW)
     - none (printed)
     - 4.97
     -
     -
     - the kit's typical Liberty in OpenSTA
     - CI, flow

The ss_cold and ff_hot figures of the ratio spread come from ``make mismatch-corners`` on commit 5b49fb4. The stretch row on
the ratio spread is met at all three corners. The resolution's stretch row is met at all
three corners as an estimate. ngspice's transient runs carry no device noise and it has no periodic noise
analysis, so the resolution comes from .noise runs of the comparator and the charging current, weighted by the
frame's pattern of trips and ramps (see Model).

The comparator's delay at the 2 pF slope is a design target of the error budget (a change of 1 ns moves the
2 pF ratio by about 0.11 %), not a row of the specification.

The supply current is the IP's, analog core and logic from one supply. The whole_ip bench runs the routed
sequencer as the kit's standard cells on transistors, with each routed net's capacitance, beside the analog
core from one source through 10 ohm and 100 pF, at N = 4 and 5 pF, and takes the mean over one sensor cycle and
one reference cycle as a frame weights them:

.. list-table::
   :header-rows: 1
   :widths: 30 14 56

   * - Supply current at tt, 1.2 V
     - uA
     - Source and run
   * - Analog core (budget 9.0)
     - 8.61
     - transistors, drawn cells extracted: whole_ip.idd_core_ua, CI (convert.idd_ua 8.64, the core_current row)
   * - Logic, on VDDD (budget 2.5)
     - 2.40
     - transistors, routed netlist as the kit's cells with its wiring: whole_ip.idd_logic_ua, CI
   * - Whole IP (budget 11.5, specification 12)
     - 11.01
     - transistors, one supply: whole_ip.idd_ua, CI
   * - Logic in the flow's report
     - 4.14
     - the flow's report: flow.power_typ_uw (4.97 uW) / 1.2 V, CI; printed with no limit

The IP meets the specification's 12 uA and the budget's 11.5 uA, the core its 9.0 uA and the logic its 2.5 uA.
The flow's power report gives the logic
4.97 uW (4.14 uA), since OpenSTA adds each flip-flop's unconditional clock-pin group of the Liberty to its
state-dependent ones. A quiet flip-flop costs 0.45 uW in the report and 0.155 uW on the kit's transistors, so
the report is printed with no limit.

Frame length
------------

FRAME[1:0] trades the frame's length and energy against resolution. The resolution is the model's estimate from
.noise at tt, worst of 2 and 12 pF, and the frame's length comes from the model's ramp times at 5 pF (both
printed by ``python3 -m knitratio.model`` on the tt parameters of CI's model bench). The frame lasts N sensor
cycles and N reference cycles of 19 and 35 periods of 125 ns at 5 pF, and its energy is the whole IP's 11.01 uA
(CI, whole_ip) at 1.2 V over it. The energy a step is the frame's energy over the number of steps that the
resolution gives it, 1 / resolution, which is the frame's energy times the resolution. For the product frame:
64 x (19 + 35) x 125 ns = 432 us; 11.01 uA x 1.2 V x 432 us = 5.71 nJ; 1 / 0.000445 = 2247 steps; 5.71 nJ /
2247 = 2.54 pJ.

.. list-table::
   :header-rows: 1
   :widths: 16 16 20 20 20

   * - FRAME, N
     - Frame at 5 pF (us)
     - Resolution (% rms)
     - Frame energy (nJ)
     - Energy a step (pJ)
   * - 11, 4
     - 27
     - 0.1036
     - 0.36
     - 0.37
   * - 01, 16
     - 108
     - 0.0611
     - 1.43
     - 0.87
   * - 00, 64
     - 432
     - 0.0445
     - 5.71
     - 2.54
   * - 10, 256
     - 1728
     - 0.0393
     - 22.84
     - 8.98

Sensitivities
-------------

These come from the model at tt (``python3 -m knitratio.model`` on the parameters of the CI's model run at tt),
and they are what an integrator needs to budget the sensor's connection.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Change
     - Effect on the ratio
   * - Gain at 5 pF
     - 0.0822 per pF
   * - Zero of the endpoint line
     - -0.397 pF of sensor
   * - Sensor series resistance, +1 kohm, at 12 pF
     - -0.32 %
   * - Sensor leakage of 100 Mohm in place of 1 Gohm, at 12 pF
     - +0.13 %
   * - Pad capacitance, +0.1 pF, at 2 pF
     - +4.2 %
   * - Comparator delay, +1 ns, at 2 pF
     - +0.11 %
   * - One trim code up from code 8
     - -1.63 % (Cref +1.66 %)

The sensor's series resistance and leakage are gain errors that a two-point calibration removes, but they
differ from part to part, so they must stay within the bench model's 1 kohm and 1 Gohm for the figures above
to hold.

Model
-----

The model computes each ramp path by path. Its parameters come from block simulations at the same corner,
made by the model's own bench (``python3 -m knitratio.model_bench``, the model bench of signoff/knitratio.toml),
which lists its blocks and simulates them through the netlists that signoff gives it:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Parameter
     - Block run
   * - Charging current against the ramp node's voltage
     - DC sweep of the bias loop and mirror with the comparator's bias load
   * - Comparator delay against slope
     - the comparator with its bias loop, on a bench current into a bench capacitor, at seven slopes from 0.056
       to 0.62 V/us, each ramp following a trip
   * - Ramp node capacitance, release charge, off-gate leak, reset level
     - the assembled ramp node (bias loop, mirror, comparator, switches, reference at code 8, estimated
       wires), charging a known capacitor of 2 pF and of 12 pF, fitted to the time taken to reach 0.15 and
       0.3 V
   * - Select gates' resistance
     - each gate on, 1 mV across it at 0.3 V
   * - Reference capacitance at every code
     - charge drawn from 0 to 0.3 V in 3 us
   * - Comparator and current noise
     - .noise at the comparator's trip point and of the mirror's output current (without KLU); the bench
       checks that R_SET's rppd gives 4kTR

The parameters of CI's model runs are:

.. list-table::
   :header-rows: 1
   :widths: 46 14 14 14

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - Charging current at 0.3 V (uA)
     - 0.9997
     - 0.9135
     - 1.1008
   * - Ramp node capacitance Cp, with the comparator's input (fF)
     - 40.7
     - 40.7
     - 46.5
   * - Release charge Qrel (fC)
     - 0.57
     - 0.40
     - -0.88
   * - Reset level V0 (mV)
     - 0.33
     - 0.37
     - 0.36
   * - Current drawn from RAMP by the off gates, as fitted (nA)
     - -0.06
     - -0.03
     - 1.24
   * - Select gate at 0.3 V (ohm)
     - 323
     - 654
     - 235
   * - Reference at code 8 (pF)
     - 12.024
     - 13.214
     - 10.834
   * - Comparator delay at the 2 pF slope (ns)
     - 14.4
     - 16.9
     - 12.5

The fitted leak also takes up the small difference between the mirror's current just after a release and its
DC value, which is why it is slightly negative at tt and ss_cold.

The same bench runs the converter on transistors at 2 and 12 pF and compares the ratios. At tt the model's
ramps are within 0.008 % of the transistors' at 2 pF and 0.002 % at 12 pF, and the reference within 0.0001 %.
The worst disagreement is at ff_hot and 2 pF (0.047 %), where the off gates leak 1.2 nA.

The noise estimate combines three parts. The comparator's input noise, seen through the preamp's bandwidth,
moves each trip by the noise over the slope. The charging current's noise is averaged over each ramp. Each
release leaves kT/C on the ramp node and the path. Noise slower than the frame moves both halves alike and
cancels, so the spectra are weighted by the frame's own pattern of trips and ramps, with 1/f noise correlated
across it. At tt and 64 ramps the current gives 0.036 % rms at 2 pF, the comparator 0.025 % and the reset
0.002 %.

The records that are too long for CI come from the model, at each corner's supply and temperature extremes
(``make model-records``, the model bench without its transistor frames). Over 64 sensors from 2 to 12 pF the
model's nonlinearity is 0.018, 0.010 and 0.038 % FS at tt, ss_cold and ff_hot. Its ratio shift from 1.08 to
1.32 V is 0.021, 0.003 and 0.036 %, and its drift from 0 to 70 C 0.098, 0.088 and 0.131 %, within 0.03 % of the
transistor runs' figures in the table before the analog core's current work (commit 5b49fb4). These records and
the plots below come from runs on the netlists before that work, which were not repeated on it; CI's rows moved
by at most 0.008 % (shift and drift) and 0.002 % FS (nonlinearity over 64 sensors) with it. The plots name the
runs that made them and are written by doc/plots.py (``make datasheet-plots``).

.. image:: ratio.png

.. image:: supply_temperature.png

.. image:: model_agreement.png

.. image:: resolution.png

Layout
------

The comparator, the mirror and the switches are drawn by layout/draw.py. Each passes the kit's DRC deck and
LVS, and every bench simulates its extracted netlist. The bias loop and the reference array are not drawn.

.. image:: layout_comparator.png

.. image:: layout_mirror.png

.. image:: layout_switches.png

Open items
----------

The extraction leaves out the coupling between the comparator's interleaved load resistors, which adds about
1.1 ns (tt) and 1.3 ns (ss_cold) to the 2 pF delay on the schematic (``python3 -m knitratio.coupling``). The
IP's 11.01 uA meets the specification's 12 uA and the budget's 11.5 uA. The bias loop and the reference array are not drawn, so every
row is labelled on the schematic. Every open item is listed in signoff/pending.
