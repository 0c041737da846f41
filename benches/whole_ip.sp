knitratio whole IP: analog core and routed sequencer on transistors from one supply, 5 pF, four ramps a part
.include ../analog/knitratio.sp
.include sensor.sp
* the routed sequencer and the kit's cells, which knitratio.whole_ip writes into the run's folder
.include sequencer.sp

* one supply with its source resistance for the core (VDD) and the logic (VDDD)
* vlogic only measures the logic's share, and reads negative as vdd does.
vdd supply 0 {vdd}
rsupply supply vdd 10
csupply vdd 0 100p
vlogic vddd vdd 0

* current meters: each current into 1 nF beside 1 Mohm, which the extractor reads back as i = C dV/dt + V/R
* The simulator integrates the meters as it integrates every charge. The trapezoid rule over the saved points
* of the supply's current misread the recovery after each clock edge and put the 0.3 us after a release
* 0.24 uA low, while the charge on the 100 pF had not changed.
fsupply_meter supply_meter 0 vdd 1
csupply_meter supply_meter 0 1n
rsupply_meter supply_meter 0 1meg
flogic_meter logic_meter 0 vlogic 1
clogic_meter logic_meter 0 1n
rlogic_meter logic_meter 0 1meg

* power-on reset of the system, released after the bias has settled
vpor rst_n_source 0 pwl(0 0 1u 0 1.002u {vdd})
rpor rst_n_source rst_n 1k

.param csensor=5p tstop=16u leak=1G series=1k code=8 frame=3
xsensor sens 0 sensor c={csensor} leak={leak} series={series}

* threshold source
vthreshold vth_source 0 0.3
rthreshold vth_source vth 10k

* trim code and frame length, static pins through 1 kohm
.param bit0={code - 2 * floor(code / 2)} bit1={floor(code / 2) - 2 * floor(code / 4)}
.param bit2={floor(code / 4) - 2 * floor(code / 8)} bit3={floor(code / 8)}
.param fbit0={frame - 2 * floor(frame / 2)} fbit1={floor(frame / 2)}
bbit0 bit0_source 0 v = bit0 * v(supply)
rbit0 bit0_source t0 1k
bbit1 bit1_source 0 v = bit1 * v(supply)
rbit1 bit1_source t1 1k
bbit2 bit2_source 0 v = bit2 * v(supply)
rbit2 bit2_source t2 1k
bbit3 bit3_source 0 v = bit3 * v(supply)
rbit3 bit3_source t3 1k
bframe0 frame0_source 0 v = fbit0 * v(supply)
rframe0 frame0_source frame0 1k
bframe1 frame1_source 0 v = fbit1 * v(supply)
rframe1 frame1_source frame1 1k

* 8 MHz clock with 2 ns edges through 1 kohm, the convert bench's pulse drawn with a corner every 0.25 ns on
* each edge. Each corner is a breakpoint that keeps the step short while the clock tree switches. With the
* plain pulse, Newton failed at a clock edge within the first 11 us.
vclock clock_source 0 pwl(0 0 10n 0 10.25n {vdd / 8} 10.5n {vdd * 2 / 8} 10.75n {vdd * 3 / 8} 11n {vdd * 4 / 8}
+ 11.25n {vdd * 5 / 8} 11.5n {vdd * 6 / 8} 11.75n {vdd * 7 / 8} 12n {vdd} 72.5n {vdd} 72.75n {vdd * 7 / 8}
+ 73n {vdd * 6 / 8} 73.25n {vdd * 5 / 8} 73.5n {vdd * 4 / 8} 73.75n {vdd * 3 / 8} 74n {vdd * 2 / 8}
+ 74.25n {vdd / 8} 74.5n 0 135n 0) r=10n
rclock clock_source clk 1k
cclock clk 0 10f

xcore vdd 0 vth sens t0 t1 t2 t3 rst sel cmp knitratio
xsequencer clk rst_n cmp frame1 frame0 rst ramp_en sel fault vddd 0 knitratio_sequencer

* KLU and a 5 ns ceiling on the step, since the free clock switches through the whole run. At the default
* truncation error (trtol=7) the synchroniser's second flip-flop took the first one's new value on the same
* edge once in a frame, which released a ramp a period early; trtol=1 keeps the flip-flops' edges resolved.
.option klu trtol=1
.tran 0.1n {tstop} 0 5n

.control
set wr_vecnames
set wr_singlescale
save v(vdd) v(xcore.xswitches.rg) v(cmp) v(sel) v(fault) v(supply_meter) v(logic_meter)
run
wrdata ramps.txt v(vdd) v(xcore.xswitches.rg) v(cmp) v(sel) v(fault) v(supply_meter) v(logic_meter)
.endc
.end
