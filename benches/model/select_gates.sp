model: on-resistance of the two select gates at the threshold
* Each gate is selected in turn through the sequencer's output cell, with 1 mV across it
* at 0.3 V. The idle pin's clamp is on and draws from its own source only.

.param selected=0

vsupply vdd 0 {vdd}
vlogic vddl 0 {vdd}
vrst rst_q 0 0
xdrive_rst rst rst_q vddl 0 sg13g2_buf_1
vsel sel_q 0 {selected * vdd}
xdrive_sel sel sel_q vddl 0 sg13g2_buf_1

xswitches vdd 0 ramp sens ref rst sel switches
vramp ramp 0 0.3
vsens sens 0 0.299
vref ref 0 0.299

.control
op
let sens_current = i(vsens)
let ref_current = i(vref)
print sens_current ref_current
.endc
.end
