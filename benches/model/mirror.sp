model: charging current against the ramp node's voltage
* bias loop, mirror and comparator as the core wires them, the ramp node held by a source

vsupply supply 0 {vdd}
rsupply supply vdd 10
vthreshold vth_source 0 0.3
rthreshold vth_source vth 10k

xbias vdd 0 vth fb pb pc pco icmp bias_loop
xmirror vdd pb pc pco fb ramp_out mirror
xcomparator vdd 0 ramp vth icmp cmp comparator
vprobe ramp_out ramp 0
vramp ramp 0 0

* The loop has a zero-current state, so the sweep starts from the one that the start-up leaves.
.nodeset v(pb)={vdd - 0.45} v(pc)={vdd - 0.75} v(pco)={vdd - 0.75}
* The extracted comparator leaves each rppd body on a node with no DC path, which can stall the
* operating point (all nodes NaN at ss, 0 C and 1.2 V). 1 Tohm from every node to ground gives those
* nodes a level and draws about a picoampere from each.
.option rshunt=1e12

.control
dc vramp 0 0.45 0.005
wrdata mirror.txt i(vprobe) v(fb)
.endc
.end
