knitratio supply step: the supply steps by 0.12 V under a reference ramp and back under a sensor ramp
.include ../analog/knitratio.sp
.include sensor.sp
.include converter.sp

* step toward the middle of 1.08 to 1.32 V, so ss_cold steps up first
.param step={vdd > 1.14 ? -0.12 : 0.12} csensor=5p tstop=48u

* ramp counter
* Every reset that ends a ramp lasts four clock cycles, so 1 uA into 1 pF while rg is high adds
* exactly 0.5 V a ramp. The count starts after the first release, since the power-on reset has
* no set length.
bcount 0 resets i = 1u * u(v(xcore.xswitches.rg) - {vdd / 2}) * u(time - 2.5u)
cresets resets 0 1p
rresets resets 0 1T

* step timers, 1 V/us from the reset before the 7th release (third reference ramp)
* and from the reset before the 10th (second sensor ramp of the next group)
bdown 0 since_down i = 1u * u(v(resets) - 2.9)
cdown since_down 0 1p
rdown since_down 0 1T
bup 0 since_up i = 1u * u(v(resets) - 4.4)
cup since_up 0 1p
rup since_up 0 1T

* supply with its source resistance, 1 us edges 0.9 us into the reference ramp and 0.1 us into the sensor ramp
* The step is added through linear controlled sources. With behavioural voltage sources in series
* with the supplies, source stepping failed to find the operating point at ss_cold.
bshape 0 step_shape i = {step} * 1u * (u2(v(since_down) - 1) - u2(v(since_up) - 0.2))
rshape step_shape 0 1meg
vsupply supply_base 0 {vdd}
estep supply supply_base step_shape 0 1
rsupply supply vdd 10
csupply vdd 0 100p
vlogic logic_base 0 {vdd}
elogic vddl logic_base step_shape 0 1

* power-on reset of the system, released after the bias has settled
vpor rst_n_source 0 pwl(0 0 1u 0 1.002u {vdd})
rpor rst_n_source rst_n 1k

xsensor sens 0 sensor c={csensor}

.tran 5n {tstop}

.control
save v(vdd) v(xcore.xswitches.rg) v(cmp) v(sel) v(resets)
run

* ramps 2 to 13: sensor 2 to 4 and reference 5 and 6 settled, 7 under the first step,
* 8 and 9 at the stepped supply, 10 under the return step, 11 to 13 after it
let rg_level = v(xcore.xswitches.rg) - v(vdd) / 2
let cmp_level = v(cmp) - v(vdd) / 2
let sel_level = v(sel) - v(vdd) / 2
let ramp_time = vector(14) * 0
let reference = vector(14) * 0
let index = 1
while index < 13
  let index = index + 1
  meas tran ramp_release when rg_level=0 fall=$&index
  meas tran ramp_end when cmp_level=0 rise=1 td=$&ramp_release
  let sel_time = ramp_release + 62.5n
  meas tran ramp_sel find sel_level at=$&sel_time
  let ramp_time[index] = ramp_end - ramp_release
  let reference[index] = ramp_sel gt 0
end

* settled times before the first step
let sensor_settled = (ramp_time[2] + ramp_time[3] + ramp_time[4]) / 3
let reference_settled = (ramp_time[5] + ramp_time[6]) / 2
let change = vector(14) * 0
let index = 6
while index < 13
  let index = index + 1
  if reference[index] gt 0
    let change[index] = (ramp_time[index] / reference_settled - 1) * 100
  else
    let change[index] = (ramp_time[index] / sensor_settled - 1) * 100
  end
  let shown = change[index]
  echo "ramp $&index: $&shown %"
end

* the step ramps and their kinds must be where the counter put them
let order = reference[5] + reference[6] + reference[7] + reference[8] - reference[9] - reference[10] - reference[11] - reference[12] + reference[13]
* no figure at all when they are not
if order ne 5
  echo "error: ramps 5 to 8 and 13 must be reference ramps and 9 to 12 sensor ramps"
  quit 1
end
let sensor_us = sensor_settled * 1e6
let reference_us = reference_settled * 1e6
let reference_step_pct = change[7]
let sensor_step_pct = change[10]
let stepped_reference_pct = change[8]
let stepped_sensor_pct = change[9]
let ramp_change_pct = vecmax(abs(change))
echo "sensor_settled_us = $&sensor_us"
echo "reference_settled_us = $&reference_us"
echo "reference_step_pct = $&reference_step_pct"
echo "sensor_step_pct = $&sensor_step_pct"
echo "stepped_reference_pct = $&stepped_reference_pct"
echo "stepped_sensor_pct = $&stepped_sensor_pct"
echo "ramp_change_pct = $&ramp_change_pct"
.endc
.end
