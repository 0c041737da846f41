model: the assembled ramp node, charged by the mirror into a known capacitor
* Bias loop, mirror, comparator, switches and reference array at code 8, with the core's
* wire estimates, and the mirror's output current brought out through a probe. A bench
* capacitor on SENS is reset, released, tripped, reset and released again, as the
* sequencer does, and the second ramp is measured from the reset gate's release.

.param cknown=2p trelease=3u
.param tramp={(cknown + 0.05p) * 0.3 / 0.85u}
.param treset={trelease + tramp + 0.35u}
.param trelease2={treset + 0.5u}
.param tstop={trelease2 + tramp + 0.3u}

vsupply supply 0 {vdd}
rsupply supply vdd 10
vlogic vddl 0 {vdd}
vthreshold vth_source 0 0.3
rthreshold vth_source vth 10k

xbias vdd 0 vth fb pb pc pco icmp bias_loop
xmirror vdd pb pc pco fb ramp_out mirror
vprobe ramp_out ramp 0
xcomparator vdd 0 ramp vth icmp cmp comparator
xswitches vdd 0 ramp sens ref rst sel switches
xref ref 0 0 0 0 vddl ref_array
xload_cmp cmp_logic cmp vddl 0 sg13g2_buf_1

* known capacitor
* An ideal capacitor, so that the charge it holds is known exactly and the rest is the node's.
cknown sens 0 {cknown}

* reset and select through the sequencer's output cells, 1 ns edges
vrst rst_q 0 pwl(0 {vdd} {trelease} {vdd} {trelease + 1n} 0 {treset} 0 {treset + 1n} {vdd}
+ {trelease2} {vdd} {trelease2 + 1n} 0)
xdrive_rst rst rst_q vddl 0 sg13g2_buf_1
vsel sel_q 0 0
xdrive_sel sel sel_q vddl 0 sg13g2_buf_1

* wire estimates of the core
xwire_ramp ramp 0 cparasitic c=6f
xwire_pb pb 0 cparasitic c=5f
xwire_pc pc 0 cparasitic c=5f
xwire_pco pco 0 cparasitic c=5f
xwire_icmp icmp 0 cparasitic c=5f
xwire_fb fb 0 cparasitic c=3f
xwire_vth vth 0 cparasitic c=6f
xwire_ref ref 0 cparasitic c=4f
xwire_sens sens 0 cparasitic c=4f
xwire_cmp cmp 0 cparasitic c=3f

* The loop has a zero-current state, so the operating point starts from the one that the start-up leaves.
.nodeset v(pb)={vdd - 0.45} v(pc)={vdd - 0.75} v(pco)={vdd - 0.75}
* The extracted comparator leaves each rppd body on a node with no DC path, which can stall the
* operating point (all nodes NaN at ss, 0 C and 1.2 V). 1 Tohm from every node to ground gives those
* nodes a level and draws about a picoampere from each.
.option rshunt=1e12

.tran 1n {tstop}

.control
save v(vdd) v(xswitches.rg) v(ramp) v(cmp) v(sens) i(vprobe)
run
let half = v(vdd)[0] / 2
meas tran t_release when v(xswitches.rg)=$&half fall=2
meas tran t_half when v(ramp)=0.15 rise=2
meas tran t_cross when v(ramp)=0.3 rise=2
meas tran t_cmp when v(cmp)=$&half rise=2
meas tran charge integ i(vprobe) from=$&t_release to=$&t_cross
let before = t_release - 10n
meas tran sens_in_reset find v(sens) at=$&before
meas tran sens_at_half find v(sens) at=$&t_half
meas tran sens_at_cross find v(sens) at=$&t_cross
.endc
.end
