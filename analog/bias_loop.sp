* knitratio bias loop
.subckt bias_loop VDD VSS VTH FB PB PC PCO ICMP

* set resistor
* 300 kohm at 260 ohm/sq in ten segments
xrset FB VSS VSS rppd w=0.5u l=58.4u b=9

* threshold decoupling
* 2 pF behind the 10 kohm source settles comparator kickback in 20 ns
xvth_cap VTH VSS cap_cmim w=36.5u l=36.5u

* first stage
* 0.1 uA copy of PB, so that 1 pF of compensation sets crossover near 0.6 MHz
xtail tail PB VDD VDD sg13_lv_pmos w=0.4u l=2u
xinput_vth mirror_gate VTH tail tail sg13_lv_pmos w=1u l=4u
xinput_fb stage1 FB tail tail sg13_lv_pmos w=1u l=4u
* Loads and driver run at one current density in moderate inversion (l=12u), so stage1 rests
* near the diode's 0.3 V even at ff_hot and the load keeps 0.09 V above VDSsat.
xload_diode mirror_gate mirror_gate VSS VSS sg13_lv_nmos w=0.15u l=12u
xload stage1 mirror_gate VSS VSS sg13_lv_nmos w=0.15u l=12u

* compensation
* Cc holds stage1 to ground. PB follows VDD through its own diode, so neither a slow supply
* rise nor a step drives current through Cc.
xstage1_cap stage1 VSS cap_cmim w=25.5u l=25.5u

* output stage
* The driver sinks 0.29 uA at tt from a PMOS diode on PB, which the master mirrors at four times
* the width. The driver runs at the loads' current density, so stage1 still rests at the diode's
* voltage. Driver and diode share one current, so their gm ratio and the crossover stay where they
* were at 0.5 uA; only the pole at PB moves down, which cost 4 degrees of phase margin at tt.
* No copy of PB may load stage1 or PB here: it would close a positive loop with a gain near one.
xdriver drive stage1 VSS VSS sg13_lv_nmos w=0.75u l=12u
* Cascoded because an NMOS of this kit has gm/gds near 50 at any length, and a 0.12 V supply
* step would otherwise move the driver current by 2%.
xdriver_cascode PB driver_cascode drive VSS sg13_lv_nmos w=0.5u l=1u
xpb_diode PB PB VDD VDD sg13_lv_pmos w=1u l=2u

* driver cascode gate
* Two stacked diodes on a 50 nA copy keep about 0.09 V above VDSsat for the driver at ff_hot
* and for the cascode at ss_cold, where PB sits only 0.59 V above ground.
xdriver_cascode_copy driver_cascode PB VDD VDD sg13_lv_pmos w=0.2u l=2u
xdriver_cascode_top driver_cascode driver_cascode cascode_stack VSS sg13_lv_nmos w=0.15u l=8u
xdriver_cascode_bottom cascode_stack cascode_stack VSS VSS sg13_lv_nmos w=0.15u l=6u

* cascode bias
* 0.12 uA copy of PB (0.118, 0.121 and 0.124 of the master at ss_cold, tt and ff_hot). A copy
* of the master's length at w=0.3u gave 0.086 to 0.115, since a narrow device's threshold moves
* with the corner; at w=1u and l=5u the copy is neither narrow nor short.
xcascode_copy cascode_mirror PB VDD VDD sg13_lv_pmos w=1u l=5u
* The NMOS copies are 0.2u wide, and a sink that needs more takes whole fingers of that width.
xcascode_diode cascode_mirror cascode_mirror VSS VSS sg13_lv_nmos w=0.2u l=4u
xcascode_sink PC cascode_mirror VSS VSS sg13_lv_nmos w=0.2u l=4u
* VSG 0.74 V at 0.125 uA: one cascode VSG plus 0.29 V across the mirror's main devices. At the
* 0.3 uA of the first circuit the same VSG took l=8u; the length scales with the current.
xcascode_bias PC PC VDD VDD sg13_lv_pmos w=0.3u l=20u

* bias lines of their own
* The charging output's cascode and the comparator take their bias from copies, so that the
* ramp node's reset step and the comparator's trip don't reach PB and PC.
xoutput_cascode_sink PCO cascode_mirror VSS VSS sg13_lv_nmos w=0.2u l=4u
xoutput_cascode_bias PCO PCO VDD VDD sg13_lv_pmos w=0.3u l=20u
* 0.5 pF holds PCO to VDD against the cascode's overlap charge at each reset (about 1 mV of
* kick, settling with 0.6 us). 1 pF at 0.12 uA took 8 us to slew PCO at power-on, which
* doubled the start-up time at ss_cold.
xoutput_cascode_hold VDD PCO cap_cmim w=18.2u l=18.2u
* 0.26 uA into the comparator's own diode (0.23 at ss_cold, 0.31 at ff_hot), two fingers of the
* cascode diode's width. A single 0.4u device gave a current that fell from ss_cold to ff_hot.
xcomparator_sink ICMP cascode_mirror VSS VSS sg13_lv_nmos w=0.4u l=4u ng=2

* start-up
* The long PMOS pair on VTH pulls start_sense up at all times (60 nA at tt). Once the
* cascode bias carries current, its copy holds start_sense near ground. Until then two
* followers lift stage1 and the driver's cascode gate, so that the driver itself pulls PB
* down and the start-up lets go only when the loop runs. A pull on PB let go at about 5% of
* the current at ss_cold, and the first stage then took 40 us to charge Cc from its small tail.
xstart_load_top start_stack VTH VDD VDD sg13_lv_pmos w=0.15u l=20u
xstart_load start_sense VTH start_stack VDD sg13_lv_pmos w=0.15u l=20u
* five fingers of the cascode diode, 0.6 uA once the cascode bias runs against the 60 nA sense
xstart_sink start_sense cascode_mirror VSS VSS sg13_lv_nmos w=1u l=4u ng=5
xstart_push VDD start_sense stage1 VSS sg13_lv_nmos w=0.5u l=1u
xstart_cascode VDD start_sense driver_cascode VSS sg13_lv_nmos w=0.15u l=1u

* wire loads
* estimates until the block is drawn: about 0.1 fF/um of routing, PB and cascode_mirror each
* reaching five or six gates
xwire_tail tail VSS cparasitic c=1f
xwire_mirror_gate mirror_gate VSS cparasitic c=1f
xwire_stage1 stage1 VSS cparasitic c=2f
xwire_drive drive VSS cparasitic c=1f
xwire_pb PB VSS cparasitic c=2f
xwire_driver_cascode driver_cascode VSS cparasitic c=1f
xwire_cascode_mirror cascode_mirror VSS cparasitic c=3f
xwire_start_sense start_sense VSS cparasitic c=1f
* The input pair's n-well is tied to tail. About 6 x 7 um of well at the kit's 0.07 fF/um^2
* and 0.47 fF/um of edge comes to 15 fF.
xwell_input tail VSS cparasitic c=15f

.ends bias_loop
