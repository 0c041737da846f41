knitratio bias loop gain at the OTA output, two-injection method

* supply and threshold
vdd vdd 0 {vdd}
vth_source vth_in 0 0.3
rvth vth_in vth 10k

* loop broken at PB, between the output stage with its diode and the mirror
xbias vdd 0 vth fb ota_out pc pco icmp bias_loop
vtest pb ota_out dc 0 ac 1
itest 0 ota_out dc 0 ac 0

* mirror, output held at 0.3 V through a closed select gate and the 5 pF sensor
vmaster master fb 0
xmirror vdd pb pc pco master ramp mirror
rselect ramp sensor 1k
csensor sensor 0 5p
rsensor sensor ramp_source 1k
vramp ramp_source 0 0.3
cpad ramp 0 0.3p

* comparator on its own bias line and VTH, input held at the threshold
xcomparator vdd 0 comparator_input vth icmp cmp comparator
rcomparator comparator_input comparator_source 1k
vcomparator comparator_source 0 0.3
ccmp cmp 0 5f

* estimated wire loads of the core
xwire_pb pb 0 cparasitic c=5f
xwire_pco pco 0 cparasitic c=5f
xwire_icmp icmp 0 cparasitic c=5f
xwire_pc pc 0 cparasitic c=5f
xwire_fb fb 0 cparasitic c=3f
xwire_vth vth 0 cparasitic c=6f
xwire_ramp ramp 0 cparasitic c=6f

.control
save v(pb) v(ota_out) i(vtest) i(vmaster)
op
let master_ua = i(vmaster) * 1e6
echo "master_ua = $&master_ua"

* run 1, voltage injection
ac dec 40 1 1g
let tv = -v(ota_out) / v(pb)

* run 2, current injection
alter @vtest[acmag] = 0
alter @itest[acmag] = 1
ac dec 40 1 1g
let forward = -i(vtest)
let ti = (1 - forward) / forward
let tv = ac1.tv

set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt tv ti
.endc
.end
