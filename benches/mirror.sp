mirror: output current against the master with RAMP at 0.3 V

* supply
vsupply supply 0 {vdd}
rsupply supply vdd 1

* bench bias
* 1 uA into a diode of the master's size for PB, 0.3 uA into the bias loop's long
* diodes for PC and PCO
ipb pb 0 1u
xpb_diode pb pb vdd vdd sg13_lv_pmos w=4u l=2u
ipc pc 0 0.3u
xpc_diode pc pc vdd vdd sg13_lv_pmos w=0.3u l=8u
ipco pco 0 0.3u
xpco_diode pco pco vdd vdd sg13_lv_pmos w=0.3u l=8u

* device, master into R_SET and the output into a held ramp node
xdut vdd pb pc pco fb ramp mirror
vmaster fb fb_load 0
* R_SET as the bias loop draws it, 300 kohm of rppd
xrset fb_load 0 0 rppd w=0.5u l=58.4u b=9
voutput ramp ramp_load 0
rsource ramp_load ramp_source 1k
vramp ramp_source 0 0.3

.control
op
let master_ua = i(vmaster)*1e6
let output_ua = i(voutput)*1e6
let ratio_error = (i(voutput)/i(vmaster)-1)*100
echo "master_ua = $&master_ua"
echo "output_ua = $&output_ua"
let fb_v = v(fb)
echo "fb_v = $&fb_v"
echo "ratio_error_pct = $&ratio_error"
.endc
.end
