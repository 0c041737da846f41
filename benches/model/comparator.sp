model: comparator delay against the slope of a current-driven capacitor
* The ramp is a bench current into a bench capacitor, reset and released twice, so the
* measured ramp follows a trip as in the converter. The comparator keeps its own bias line
* from the bias loop and drives a flip-flop's input.

.param ccharge=2.3p icharge=1u trelease=3u
.param tramp={ccharge * 0.3 / icharge}
.param treset={trelease + tramp + 0.35u}
.param trelease2={treset + 0.5u}
.param tstop={trelease2 + 1.3 * tramp + 0.3u}

vsupply supply 0 {vdd}
rsupply supply vdd 10
vlogic vddl 0 {vdd}
vthreshold vth_source 0 0.3
rthreshold vth_source vth 10k

* bias and mirror, the charging output into a held node
xbias vdd 0 vth fb pb pc pco icmp bias_loop
xmirror vdd pb pc pco fb sink mirror
vsink sink 0 0.15

* current-driven ramp
* An ideal source and capacitor are enough here, because the delay is taken from INP's own crossing. The
* mirror's output and the gates' charge are in the ramp-node bench.
icharge 0 inp {icharge}
ccharge inp 0 {ccharge}
* the converter's reset gate, so that INP is released as RAMP is
xreset inp rst 0 0 sg13_lv_nmos w=2u l=0.13u
vrst rst_drive 0 pwl(0 {vdd} {trelease} {vdd} {trelease + 1n} 0 {treset} 0 {treset + 1n} {vdd}
+ {trelease2} {vdd} {trelease2 + 1n} 0)
rrst rst_drive rst 1k

xcomparator vdd 0 inp vth icmp cmp comparator
xload_cmp cmp_logic cmp vddl 0 sg13g2_buf_1

* wire estimates of the core
xwire_inp inp 0 cparasitic c=6f
xwire_vth vth 0 cparasitic c=6f
xwire_pb pb 0 cparasitic c=5f
xwire_pc pc 0 cparasitic c=5f
xwire_pco pco 0 cparasitic c=5f
xwire_icmp icmp 0 cparasitic c=5f
xwire_fb fb 0 cparasitic c=3f
xwire_cmp cmp 0 cparasitic c=3f

* The loop has a zero-current state, so the operating point starts from the one that the start-up leaves.
.nodeset v(pb)={vdd - 0.45} v(pc)={vdd - 0.75} v(pco)={vdd - 0.75}
* The extracted comparator leaves each rppd body on a node with no DC path, which can stall the
* operating point (all nodes NaN at ss, 0 C and 1.2 V). 1 Tohm from every node to ground gives those
* nodes a level and draws about a picoampere from each.
.option rshunt=1e12

.tran 1n {tstop}
.meas tran t_low when v(inp)=0.29 rise=2
.meas tran t_cross when v(inp)=0.3 rise=2
.meas tran t_high when v(inp)=0.31 rise=2
.meas tran t_cmp when v(cmp)={vdd / 2} rise=2
.meas tran slope param='0.02 / (t_high - t_low)'
.meas tran delay param='t_cmp - t_cross'
.end
