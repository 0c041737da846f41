model: noise of the charging current
* The mirror output runs into a held ramp node at half the threshold, and a current-
* controlled source turns the probe's current into a voltage for .noise.

vsupply supply 0 {vdd}
rsupply supply vdd 10
vthreshold vth_source 0 dc 0.3 ac 1
rthreshold vth_source vth 10k

xbias vdd 0 vth fb pb pc pco icmp bias_loop
xmirror vdd pb pc pco fb ramp_out mirror
xcomparator vdd 0 ramp vth icmp cmp comparator
vprobe ramp_out ramp 0
vramp ramp 0 0.15
hsense sense 0 vprobe 1
xwire_pb pb 0 cparasitic c=5f
xwire_pc pc 0 cparasitic c=5f
xwire_pco pco 0 cparasitic c=5f
xwire_icmp icmp 0 cparasitic c=5f
xwire_fb fb 0 cparasitic c=3f
xwire_vth vth 0 cparasitic c=6f

.nodeset v(pb)={vdd - 0.45} v(pc)={vdd - 0.75} v(pco)={vdd - 0.75}
* The extracted comparator leaves each rppd body on a node with no DC path, which can stall the
* operating point (all nodes NaN at ss, 0 C and 1.2 V). 1 Tohm from every node to ground gives those
* nodes a level and draws about a picoampere from each.
.option rshunt=1e12

.control
op
print i(vprobe)
noise v(sense) vthreshold dec 40 1 1g
setplot noise1
wrdata current_noise.txt onoise_spectrum
.endc
.end
