* knitratio comparator: PMOS preamp with rppd loads, cross-coupled stage and output inverter
.subckt comparator VDD VSS INP INN IBIAS CMP

* bias
* 0.25 uA from the bias loop into a diode of its own, so that the trip kicks this line
* and not the loop's PB. Half the first circuit's width at half its current: the tails carry
* 2.7 uA at tt, against 2.8 uA with 2u at 0.5 uA, since the narrower diode carries a little more
* current for its width.
xbias_diode IBIAS IBIAS VDD VDD sg13_lv_pmos w=1u l=2u

* preamp
* 2.7 uA bias copy at gm/ID 15 (2.3 at ss_cold, 3.0 at ff_hot). A single device, not a
* cascode, because s1 sits at 0.75 V at ss_cold and 1.08 V.
xtail1 s1 IBIAS VDD VDD sg13_lv_pmos w=12u l=2u
* gm/ID 22 at 1.35 uA. L 0.3u keeps the charge drawn from INP near 10 fF.
* The bulk is tied to s1 to save the body effect in headroom.
xin_p a INP s1 s1 sg13_lv_pmos w=4u l=0.3u
xin_n b INN s1 s1 sg13_lv_pmos w=4u l=0.3u
* About 190 kohm, so a and b sit near 0.28 V at balance and the gain is about 6
xload_a a VSS VSS rppd w=0.5u l=384u b=0
xload_b b VSS VSS rppd w=0.5u l=384u b=0

* cross-coupled stage
* 2.7 uA bias copy
xtail2 s2 IBIAS VDD VDD sg13_lv_pmos w=12u l=2u
* gm/ID 19 at 1.35 uA, short to keep the load on a and b small
xpair_y y a s2 s2 sg13_lv_pmos w=2u l=0.26u
xpair_z z b s2 s2 sg13_lv_pmos w=2u l=0.26u
* gm/ID 18 at 0.9 uA
xdiode_y y y VSS VSS sg13_lv_nmos w=1u l=1u
xdiode_z z z VSS VSS sg13_lv_nmos w=1u l=1u
* Half the diode width doubles the gain without hysteresis. At 1.25 and 1.5 times the
* diode width the latch trips 2.5 to 4 mV late and its delay grows by about 4 ns.
xcross_y y z VSS VSS sg13_lv_nmos w=0.5u l=1u
xcross_z z y VSS VSS sg13_lv_nmos w=0.5u l=1u

* output node
* The pull-down mirrors diode_y at twice its width against a 1.8 uA bias copy, so x leaves
* VDD close to balance and falls with up to 3.6 uA. Before the trip y is low and the
* branch draws nothing.
xpull_down x y VSS VSS sg13_lv_nmos w=2u l=1u
xpull_up x IBIAS VDD VDD sg13_lv_pmos w=8u l=2u
* near-minimum inverter, 2:1 so that it trips near VDD/2 and loads x with about 2 fF
xinv_n CMP x VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xinv_p CMP x VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends comparator
