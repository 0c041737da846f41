switches: select gate resistance, reset residual and release charge

* supply
vsupply supply 0 {vdd}
rsupply supply vdd 1

* select gate resistance
* Both capacitor pins are held at 0.3 V and the mirror current flows from RAMP through
* the closed gate. SEL is low for the sensor path and high for the reference path.
xdut_rsw vdd 0 ramp_rsw sens_rsw ref_rsw rst_rsw sel_rsw switches
ihold_rsw 0 ramp_rsw 1u
vhold_sens hold_sens 0 0.3
rhold_sens hold_sens sens_rsw 10
vhold_ref hold_ref 0 0.3
rhold_ref hold_ref ref_rsw 10
vrst_rsw drive_rst_rsw 0 0
rrst_rsw drive_rst_rsw rst_rsw 1k
vsel_rsw drive_sel_rsw 0 pulse(0 {vdd} 1u 2n 2n 10u 20u)
rsel_rsw drive_sel_rsw sel_rsw 1k

* reset residual
* The sensor side starts at 0.46 V and the mirror current keeps flowing during the 500 ns reset.
xdut_reset vdd 0 ramp_reset sens_reset ref_reset rst_reset sel_reset switches
isource_reset 0 ramp_reset 1u
csens_reset sens_reset 0 12.3p
cref_reset ref_reset 0 12p
vrst_reset drive_rst_reset 0 pulse(0 {vdd} 20n 2n 2n 498n 10u)
rrst_reset drive_rst_reset rst_reset 1k
vsel_reset drive_sel_reset 0 0
rsel_reset drive_sel_reset sel_reset 1k
.ic v(sens_reset)=0.46 v(ramp_reset)=0.46

* release charge
* No current flows here, so the step of RAMP after release is the injected charge over
* the 2.3 pF of the smallest sensor and its pad.
xdut_release vdd 0 ramp_release sens_release ref_release rst_release sel_release switches
rsensor_release sens_release sensor_release 1k
csensor_release sensor_release 0 2p
rleak_release sensor_release 0 1g
cpad_release sens_release 0 0.3p
xref_release ref_release 0 t0_release t1_release t2_release t3_release ref_array
rt0_release t0_release 0 1k
rt1_release t1_release 0 1k
rt2_release t2_release 0 1k
rt3_release t3_release vdd 1k
vrst_release drive_rst_release 0 pulse({vdd} 0 100n 2n 2n 10u 20u)
rrst_release drive_rst_release rst_release 1k
vsel_release drive_sel_release 0 0
rsel_release drive_sel_release sel_release 1k

.save v(ramp_rsw) v(sens_rsw) v(ref_rsw) v(sens_reset) v(xdut_reset.rg) v(ramp_release) v(xdut_release.rg)
.tran 0.2n 2u

.meas tran rsw_sens_ohm find par('(v(ramp_rsw)-v(sens_rsw))/1u') at=0.9u
.meas tran rsw_ref_ohm find par('(v(ramp_rsw)-v(ref_rsw))/1u') at=1.9u
.meas tran reset_residual_mv find par('v(sens_reset)*1e3') when v(xdut_reset.rg)={vdd/2} fall=1
* Gate leakage of the closed select gate charges RAMP by a few nA at ff_hot, so the
* step is taken from the drift line after release, extrapolated back to the rg edge.
.meas tran release_time when v(xdut_release.rg)={vdd/2} fall=1
.meas tran ramp_before_release find v(ramp_release) at=90n
.meas tran ramp_early find v(ramp_release) at=150n
.meas tran ramp_late find v(ramp_release) at=250n
.meas tran release_charge_fc param='(ramp_early-(ramp_late-ramp_early)*(150n-release_time)/100n-ramp_before_release)*2.3e-12/1e-15'
.end
