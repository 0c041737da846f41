model: comparator noise at its trip point
* INP is set where CMP sits at half the supply, found by a DC sweep, and the noise of CMP
* and of the preamp's output pair is referred to INP. .noise runs without KLU, which
* breaks it.

vsupply supply 0 {vdd}
rsupply supply vdd 10
vlogic vddl 0 {vdd}
vthreshold vth_source 0 0.3
rthreshold vth_source vth 10k

xbias vdd 0 vth fb pb pc pco icmp bias_loop
xmirror vdd pb pc pco fb sink mirror
vsink sink 0 0.15

vinput inp 0 dc 0.3 ac 1
xcomparator vdd 0 inp vth icmp cmp comparator
xload_cmp cmp_logic cmp vddl 0 sg13g2_buf_1
xwire_inp inp 0 cparasitic c=6f
xwire_vth vth 0 cparasitic c=6f
xwire_icmp icmp 0 cparasitic c=5f
xwire_cmp cmp 0 cparasitic c=3f

.nodeset v(pb)={vdd - 0.45} v(pc)={vdd - 0.75} v(pco)={vdd - 0.75}
* The extracted comparator leaves each rppd body on a node with no DC path, which can stall the
* operating point (all nodes NaN at ss, 0 C and 1.2 V). 1 Tohm from every node to ground gives those
* nodes a level and draws about a picoampere from each.
.option rshunt=1e12

.control
dc vinput 0.25 0.35 0.00001
meas dc trip when v(cmp)={vdd / 2} cross=1
print trip
alter vinput dc = $&trip
op
print v(cmp) v(xcomparator.a) v(xcomparator.b)
noise v(cmp) vinput dec 40 1 1g
setplot noise1
wrdata comparator_noise_cmp.txt onoise_spectrum inoise_spectrum
noise v(xcomparator.a, xcomparator.b) vinput dec 40 1 1g
setplot noise3
wrdata comparator_noise_preamp.txt onoise_spectrum inoise_spectrum
.endc
.end
