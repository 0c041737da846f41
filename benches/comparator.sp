comparator: delay from a current-driven ramp at 1.08 and 1.32 V

.param vsup={vdd}
.param csens=2p
.param trelease=0.5u
.param tramp='(csens+0.3p)*0.3/1u'
.param treset='trelease+tramp+0.3u'
.param trelease2='treset+0.5u'

* supply
vsupply supply 0 {vsup}
rsupply supply vdd 1
vsense vdd vdd_cmp 0

* bias current from an ideal source at every corner: 0.25 uA, near the 0.26 uA that the bias loop's
* sink draws at tt (0.23 at ss_cold, 0.31 at ff_hot). The converter's benches and the model bench run
* the comparator on the loop's own sink.
ibias ibias 0 0.25u

* threshold with the bias loop's decoupling
vth th_source 0 0.3
rth th_source inn 10k
xdecouple inn 0 cap_cmim w=36u l=36u

* ramp node
* The sensor is reset, released, tripped, reset again and released a second time, so
* the measured ramp starts from the state that the previous trip left behind.
iramp 0 inp 1u
csens inp 0 {csens}
cpad inp 0 0.3p
xreset inp rst 0 0 sg13_lv_nmos w=2u l=0.13u
vrst rst_drive 0 pwl(0 {vsup} {trelease} {vsup} {trelease+2n} 0 {treset} 0 {treset+2n} {vsup}
+ {trelease2} {vsup} {trelease2+2n} 0)
rrst rst_drive rst 1k

* device and its load
xdut vdd_cmp 0 inp inn ibias cmp comparator
xwire cmp 0 cparasitic c=10f
* the kit orders the buffer pins X A VDD VSS
xnext next cmp vdd 0 sg13g2_buf_1

.control
save v(inp) v(inn) v(cmp) v(rst) i(vsense)

* idle current at the corner supply
tran 1n 1.1u
meas tran idd_mean avg i(vsense) from=0.6u to=1.0u
let idd = idd_mean*1e6
echo "idd_ua = $&idd"

* 2 pF at 1.08 V
alterparam vsup=1.08
alterparam csens=2p
reset
tran 1n 3.4u
meas tran t_inp_2p_1v08 when v(inp)=v(inn) rise=2
meas tran t_cmp_2p_1v08 when v(cmp)=0.54 rise=2
meas tran t_reset_2p_1v08 when v(rst)=0.54 rise=1
meas tran t_clear_2p_1v08 when v(cmp)=0.54 fall=1
let td_2p_1v08 = (t_cmp_2p_1v08-t_inp_2p_1v08)*1e9
let clear_2p_1v08 = (t_clear_2p_1v08-t_reset_2p_1v08)*1e9
echo "td_2p_1v08_ns = $&td_2p_1v08"
echo "clear_2p_1v08_ns = $&clear_2p_1v08"

* 2 pF at 1.32 V
alterparam vsup=1.32
alterparam csens=2p
reset
tran 1n 3.4u
meas tran t_inp_2p_1v32 when v(inp)=v(inn) rise=2
meas tran t_cmp_2p_1v32 when v(cmp)=0.66 rise=2
meas tran t_reset_2p_1v32 when v(rst)=0.66 rise=1
meas tran t_clear_2p_1v32 when v(cmp)=0.66 fall=1
let td_2p_1v32 = (t_cmp_2p_1v32-t_inp_2p_1v32)*1e9
let clear_2p_1v32 = (t_clear_2p_1v32-t_reset_2p_1v32)*1e9
echo "td_2p_1v32_ns = $&td_2p_1v32"
echo "clear_2p_1v32_ns = $&clear_2p_1v32"

* 12 pF at 1.08 V
alterparam vsup=1.08
alterparam csens=12p
reset
tran 1n 9.6u
meas tran t_inp_12p_1v08 when v(inp)=v(inn) rise=2
meas tran t_cmp_12p_1v08 when v(cmp)=0.54 rise=2
meas tran t_reset_12p_1v08 when v(rst)=0.54 rise=1
meas tran t_clear_12p_1v08 when v(cmp)=0.54 fall=1
let td_12p_1v08 = (t_cmp_12p_1v08-t_inp_12p_1v08)*1e9
let clear_12p_1v08 = (t_clear_12p_1v08-t_reset_12p_1v08)*1e9
echo "td_12p_1v08_ns = $&td_12p_1v08"
echo "clear_12p_1v08_ns = $&clear_12p_1v08"

* 12 pF at 1.32 V
alterparam vsup=1.32
alterparam csens=12p
reset
tran 1n 9.6u
meas tran t_inp_12p_1v32 when v(inp)=v(inn) rise=2
meas tran t_cmp_12p_1v32 when v(cmp)=0.66 rise=2
meas tran t_reset_12p_1v32 when v(rst)=0.66 rise=1
meas tran t_clear_12p_1v32 when v(cmp)=0.66 fall=1
let td_12p_1v32 = (t_cmp_12p_1v32-t_inp_12p_1v32)*1e9
let clear_12p_1v32 = (t_clear_12p_1v32-t_reset_12p_1v32)*1e9
echo "td_12p_1v32_ns = $&td_12p_1v32"
echo "clear_12p_1v32_ns = $&clear_12p_1v32"
.endc
.end
