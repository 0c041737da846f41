knitratio linearity: one frame at each of 2, 4, 6, 8, 10 and 12 pF
.include ../analog/knitratio.sp
.include sensor.sp
.include converter.sp

.param csensor=2p

vdd supply 0 {vdd}
rsupply supply vdd 10
csupply vdd 0 100p
vlogic vddl 0 {vdd}
vpor rst_n_source 0 pwl(0 0 1u 0 1.002u {vdd})
rpor rst_n_source rst_n 1k

xsensor sens 0 sensor c={csensor}

.control
set wr_vecnames
set wr_singlescale
save v(vdd) v(xcore.xswitches.rg) v(cmp) v(sel) v(fault)

* Each stop covers one frame at ss_cold, where the current is 0.91 uA and the reference 13.2 pF.
alterparam csensor=2p
reset
tran 5n 32u
wrdata ramps_2p.txt v(vdd) v(xcore.xswitches.rg) v(cmp) v(sel) v(fault)

alterparam csensor=4p
reset
tran 5n 35u
wrdata ramps_4p.txt v(vdd) v(xcore.xswitches.rg) v(cmp) v(sel) v(fault)

alterparam csensor=6p
reset
tran 5n 38u
wrdata ramps_6p.txt v(vdd) v(xcore.xswitches.rg) v(cmp) v(sel) v(fault)

alterparam csensor=8p
reset
tran 5n 40u
wrdata ramps_8p.txt v(vdd) v(xcore.xswitches.rg) v(cmp) v(sel) v(fault)

alterparam csensor=10p
reset
tran 5n 43u
wrdata ramps_10p.txt v(vdd) v(xcore.xswitches.rg) v(cmp) v(sel) v(fault)

alterparam csensor=12p
reset
tran 5n 46u
wrdata ramps_12p.txt v(vdd) v(xcore.xswitches.rg) v(cmp) v(sel) v(fault)
.endc
.end
