ref_array: reference capacitance at trim codes 0, 8 and 15

* supply
vsupply supply 0 {vdd}
rsupply supply vdd 1

* RAMP follows REF from its own source, so the AC current of vref counts the array
* and the REF-side junctions of the switches, and none of the ramp node.

* code 0
xarray_code0 ref_code0 0 t0_code0 t1_code0 t2_code0 t3_code0 ref_array
rt0_code0 t0_code0 0 1k
rt1_code0 t1_code0 0 1k
rt2_code0 t2_code0 0 1k
rt3_code0 t3_code0 0 1k
xswitches_code0 vdd 0 ramp_code0 sens_code0 ref_code0 rst_code0 sel_code0 switches
vref_code0 ref_code0 0 dc 0.15 ac 1
vramp_code0 ramp_code0 0 dc 0.15 ac 1
hsense_code0 sense_code0 0 vref_code0 1
csens_code0 sens_code0 0 5.3p
rrst_code0 rst_code0 0 1k
rsel_code0 sel_code0 vdd 1k

* code 8
xarray_code8 ref_code8 0 t0_code8 t1_code8 t2_code8 t3_code8 ref_array
rt0_code8 t0_code8 0 1k
rt1_code8 t1_code8 0 1k
rt2_code8 t2_code8 0 1k
rt3_code8 t3_code8 vdd 1k
xswitches_code8 vdd 0 ramp_code8 sens_code8 ref_code8 rst_code8 sel_code8 switches
vref_code8 ref_code8 0 dc 0.15 ac 1
vramp_code8 ramp_code8 0 dc 0.15 ac 1
hsense_code8 sense_code8 0 vref_code8 1
csens_code8 sens_code8 0 5.3p
rrst_code8 rst_code8 0 1k
rsel_code8 sel_code8 vdd 1k

* code 15
xarray_code15 ref_code15 0 t0_code15 t1_code15 t2_code15 t3_code15 ref_array
rt0_code15 t0_code15 vdd 1k
rt1_code15 t1_code15 vdd 1k
rt2_code15 t2_code15 vdd 1k
rt3_code15 t3_code15 vdd 1k
xswitches_code15 vdd 0 ramp_code15 sens_code15 ref_code15 rst_code15 sel_code15 switches
vref_code15 ref_code15 0 dc 0.15 ac 1
vramp_code15 ramp_code15 0 dc 0.15 ac 1
hsense_code15 sense_code15 0 vref_code15 1
csens_code15 sens_code15 0 5.3p
rrst_code15 rst_code15 0 1k
rsel_code15 sel_code15 vdd 1k

.save v(sense_code0) v(sense_code8) v(sense_code15)
.ac lin 3 99k 101k

.meas ac current_code0 find vi(sense_code0) at=100k
.meas ac cref_code0_pf param='-current_code0/(2*3.14159265*100e3)/1e-12'
.meas ac current_code8 find vi(sense_code8) at=100k
.meas ac cref_code8_pf param='-current_code8/(2*3.14159265*100e3)/1e-12'
.meas ac current_code15 find vi(sense_code15) at=100k
.meas ac cref_code15_pf param='-current_code15/(2*3.14159265*100e3)/1e-12'
.end
