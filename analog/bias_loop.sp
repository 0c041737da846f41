* knitratio bias loop
.subckt bias_loop VDD VSS VTH FB PB PC PCO ICMP

* set resistor
* 300 kohm at 260 ohm/sq in ten segments
xrset FB VSS VSS rppd w=0.5u l=58.4u b=9

* threshold decoupling
* 2 pF behind the 10 kohm source settles comparator kickback in 20 ns
xvth_cap VTH VSS cap_cmim w=36.5u l=36.5u

* first stage
* 0.25 uA copy of PB, a single device because the pair's source sits near 0.8 V at ss_cold
xtail tail PB VDD VDD sg13_lv_pmos w=1u l=2u
* gm/ID 15 at 0.125 uA, kept low so that crossover stays below the FB pole, L 4u for offset
xinput_vth mirror_gate VTH tail tail sg13_lv_pmos w=1u l=4u
xinput_fb stage1 FB tail tail sg13_lv_pmos w=1u l=4u
* gm/ID 17, L 4u for gm/gds 50
xload_diode mirror_gate mirror_gate VSS VSS sg13_lv_nmos w=0.5u l=4u
xload stage1 mirror_gate VSS VSS sg13_lv_nmos w=0.5u l=4u

* second stage
* gm/ID 18 at 0.5 uA
xdriver PB stage1 VSS VSS sg13_lv_nmos w=2u l=4u
* A PMOS load gated by PB would be a diode on its own gate and leave this stage with a
* gain near 1, so the load is a resistor. 860 kohm carries 0.5 uA at the unit's VSG.
xpull_up VDD PB VSS rppd w=0.5u l=83u b=19

* compensation
xmiller_cap PB compensation cap_cmim w=36.5u l=36.5u
* 180 kohm, above 1/gm2 at 70 C (130 kohm), so the zero lies in the left half plane
xnull compensation stage1 VSS rppd w=0.5u l=57.7u b=5

* cascode bias
* 0.25 uA copy of PB, mirrored into a strong-inversion diode from VDD
xcascode_copy cascode_mirror PB VDD VDD sg13_lv_pmos w=1u l=2u
xcascode_diode cascode_mirror cascode_mirror VSS VSS sg13_lv_nmos w=0.5u l=4u
xcascode_sink PC cascode_mirror VSS VSS sg13_lv_nmos w=0.5u l=4u
* VSG 0.73 V at 0.3 uA, one cascode VSG plus 0.28 V across the mirror's main devices
xcascode_bias PC PC VDD VDD sg13_lv_pmos w=0.3u l=8u

* bias lines of their own
* The charging output's cascode and the comparator take their bias from copies, so that the
* ramp node's reset step and the comparator's trip don't reach PB and PC.
xoutput_cascode_sink PCO cascode_mirror VSS VSS sg13_lv_nmos w=0.5u l=4u
xoutput_cascode_bias PCO PCO VDD VDD sg13_lv_pmos w=0.3u l=8u
* 1 pF holds PCO to VDD against the cascode's overlap charge at each reset
xoutput_cascode_hold VDD PCO cap_cmim w=25.5u l=25.5u
* 0.5 uA into the comparator's own diode
xcomparator_sink ICMP cascode_mirror VSS VSS sg13_lv_nmos w=0.8u l=4u

* start-up
* The long PMOS pair on VTH pulls start_sense up at all times (60 nA at tt). Once the
* cascode bias carries current, its copy holds start_sense near ground, so the pull on PB
* acts only near zero current. Sensing FB against VTH instead was too weak at ss_cold
* for the operating point to converge.
xstart_load_top start_stack VTH VDD VDD sg13_lv_pmos w=0.15u l=20u
xstart_load start_sense VTH start_stack VDD sg13_lv_pmos w=0.15u l=20u
xstart_sink start_sense cascode_mirror VSS VSS sg13_lv_nmos w=1u l=4u
xstart_pull PB start_sense VSS VSS sg13_lv_nmos w=0.15u l=2u

.ends bias_loop
