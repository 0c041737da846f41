knitratio supply ramp: bias loop and mirror while the supply rises at 1.2 V/ms
.include ../analog/knitratio.sp

* supply held at 1.0 V, raised at 1.2 V/ms to VDD, then held for 20 us
.param slope=1.2e3 start=1.0 t1=5u
.param t2={t1 + (vdd - start) / slope} t3={t2 + 20u} t108={t1 + (1.08 - start) / slope}
vsupply supply 0 pwl(0 {start} {t1} {start} {t2} {vdd} {t3} {vdd})
rsupply supply vdd 10
csupply vdd 0 100p

* threshold through its 10 kohm source
vthreshold vth_source 0 0.3
rthreshold vth_source vth 10k

* bias loop with its real loads: the mirror charging a 5 pF sensor held at 0.3 V, the comparator on its own bias line
xbias vdd 0 vth fb pb pc pco icmp bias_loop
vmaster master fb 0
xmirror vdd pb pc pco master ramp mirror
rselect ramp sensor 1k
csensor sensor 0 5p
rhold sensor ramp_source 1k
vramp ramp_source 0 0.3
cpad ramp 0 0.3p
xcomparator vdd 0 comparator_input vth icmp cmp comparator
rcomparator comparator_input comparator_source 1k
vcomparator comparator_source 0 0.3
ccmp cmp 0 5f
xwire_pb pb 0 cparasitic c=5f
xwire_pco pco 0 cparasitic c=5f
xwire_icmp icmp 0 cparasitic c=5f
xwire_pc pc 0 cparasitic c=5f
xwire_fb fb 0 cparasitic c=3f
xwire_vth vth 0 cparasitic c=6f
xwire_ramp ramp 0 cparasitic c=6f

.tran 20n {t3} 0 200n
.meas tran master_settled avg i(vmaster) from={t3 - 5u} to={t3}
.meas tran master_high max i(vmaster) from={t108} to={t3}
.meas tran master_low min i(vmaster) from={t108} to={t3}
.meas tran master_ua param='master_settled * 1e6'
.meas tran high_pct param='(master_high / master_settled - 1) * 100'
.meas tran low_pct param='(master_low / master_settled - 1) * 100'
.save v(supply) i(vmaster)
.end
