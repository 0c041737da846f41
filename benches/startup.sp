knitratio startup: supply rise from an all-zero state, or VDD up with the loop in its zero-current state
.include ../analog/knitratio.sp
.include sensor.sp
.include converter.sp

.param rise=10u held=0 tstop=90u knee={vdd} slope=1.2e3

* supply programmed from 0 to the knee in rise and on at slope to VDD, or already up when held
vdd supply 0 pwl(0 {held * vdd} {rise} {knee} {rise + 1n + (vdd - knee) / slope} {vdd})
rsupply supply vdd 10
csupply vdd 0 100p
vlogic vddl 0 pwl(0 {held * vdd} {rise} {knee} {rise + 1n + (vdd - knee) / slope} {vdd})

* power-on reset of the system, released once the supply passes 0.9 V
bpor rst_n_source 0 v = v(supply) * u(v(supply) - 0.9) * u(time - 200n)
rpor rst_n_source rst_n 1k
cpor rst_n 0 2p

xsensor sens 0 sensor c=5p

* held: PB, PC and the bias lines of their own at VDD with every other node discharged, the loop's dead state
* PCO is left out: its hold capacitor to VDD carries it up with the supply.
.ic v(vdd)={held * vdd} v(xcore.pb)={held * vdd} v(xcore.pc)={held * vdd} v(xcore.icmp)={held * vdd}

.tran 5n {tstop} uic

.control
set wr_vecnames
set wr_singlescale
save v(vdd) v(xcore.xswitches.rg) v(cmp) v(sel) v(fault)
run
wrdata ramps.txt v(vdd) v(xcore.xswitches.rg) v(cmp) v(sel) v(fault)
.endc
.end
