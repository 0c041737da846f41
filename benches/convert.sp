knitratio convert: 5 pF sensor, trim code 8, one frame
.include ../analog/knitratio.sp
.include sensor.sp
.include converter.sp

* supply with its source resistance
vdd supply 0 {vdd}
rsupply supply vdd 10
csupply vdd 0 100p
vlogic vddl 0 {vdd}

* power-on reset of the system, released after the bias has settled
vpor rst_n_source 0 pwl(0 0 1u 0 1.002u {vdd})
rpor rst_n_source rst_n 1k

* A frame and the sensor half of the next fit in 60 us at ss_cold with a 5 pF sensor. A shorted
* sensor is leak=1 and an open SENS pin is series=1T, each with tstop=70u for the timed-out ramps.
.param csensor=5p tstop=60u leak=1G series=1k
xsensor sens 0 sensor c={csensor} leak={leak} series={series}
* the sensor's capacitance as this run sets it, for the ratio's expected value
.csparam sensor_farad={csensor}

* separate reference array at code 8, charged at 0.1 V/us for the capacitance it should give
xreference reference_top 0 0 0 0 vddl ref_array
vreference reference_top 0 pwl(0 0 0.5u 0 3.5u 0.3 3.6u 0.3)

* 1 Tohm from every node to ground, as in the model's decks, gives any node without a DC path a
* level and draws about a picoampere from each. Without it the 12 pF frame at ss, 0 C and 1.32 V
* stopped with 'timestep too small' at a clock edge 21.3 us in, inside a reset; abstol=1e-13 or
* reltol=5e-5 also let that run through, and trtol=1 or maxord=2 did not.
.option rshunt=1e12
.tran 5n {tstop}

.control
set wr_vecnames
set wr_singlescale
save v(vdd) v(xcore.xswitches.rg) v(cmp) v(sel) v(fault) v(xcore.fb) v(xcore.ramp) i(vdd) i(vreference)
run
meas tran reference_current avg i(vreference) from=1u to=3u
let cref = -reference_current / 0.1e6
print cref
echo $&cref > cref.txt
echo $&sensor_farad > csensor.txt
wrdata ramps.txt v(vdd) v(xcore.xswitches.rg) v(cmp) v(sel) v(fault) v(xcore.fb) v(xcore.ramp) i(vdd)
.endc
.end
