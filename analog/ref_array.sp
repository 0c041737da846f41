* knitratio reference capacitor, 52 base units and binary trim
.subckt ref_array REF VSS T0 T1 T2 T3

* base, 52 units of 0.200 pF
xbase0 REF VSS cap_cmim w=11.5u l=11.5u
xbase1 REF VSS cap_cmim w=11.5u l=11.5u
xbase2 REF VSS cap_cmim w=11.5u l=11.5u
xbase3 REF VSS cap_cmim w=11.5u l=11.5u
xbase4 REF VSS cap_cmim w=11.5u l=11.5u
xbase5 REF VSS cap_cmim w=11.5u l=11.5u
xbase6 REF VSS cap_cmim w=11.5u l=11.5u
xbase7 REF VSS cap_cmim w=11.5u l=11.5u
xbase8 REF VSS cap_cmim w=11.5u l=11.5u
xbase9 REF VSS cap_cmim w=11.5u l=11.5u
xbase10 REF VSS cap_cmim w=11.5u l=11.5u
xbase11 REF VSS cap_cmim w=11.5u l=11.5u
xbase12 REF VSS cap_cmim w=11.5u l=11.5u
xbase13 REF VSS cap_cmim w=11.5u l=11.5u
xbase14 REF VSS cap_cmim w=11.5u l=11.5u
xbase15 REF VSS cap_cmim w=11.5u l=11.5u
xbase16 REF VSS cap_cmim w=11.5u l=11.5u
xbase17 REF VSS cap_cmim w=11.5u l=11.5u
xbase18 REF VSS cap_cmim w=11.5u l=11.5u
xbase19 REF VSS cap_cmim w=11.5u l=11.5u
xbase20 REF VSS cap_cmim w=11.5u l=11.5u
xbase21 REF VSS cap_cmim w=11.5u l=11.5u
xbase22 REF VSS cap_cmim w=11.5u l=11.5u
xbase23 REF VSS cap_cmim w=11.5u l=11.5u
xbase24 REF VSS cap_cmim w=11.5u l=11.5u
xbase25 REF VSS cap_cmim w=11.5u l=11.5u
xbase26 REF VSS cap_cmim w=11.5u l=11.5u
xbase27 REF VSS cap_cmim w=11.5u l=11.5u
xbase28 REF VSS cap_cmim w=11.5u l=11.5u
xbase29 REF VSS cap_cmim w=11.5u l=11.5u
xbase30 REF VSS cap_cmim w=11.5u l=11.5u
xbase31 REF VSS cap_cmim w=11.5u l=11.5u
xbase32 REF VSS cap_cmim w=11.5u l=11.5u
xbase33 REF VSS cap_cmim w=11.5u l=11.5u
xbase34 REF VSS cap_cmim w=11.5u l=11.5u
xbase35 REF VSS cap_cmim w=11.5u l=11.5u
xbase36 REF VSS cap_cmim w=11.5u l=11.5u
xbase37 REF VSS cap_cmim w=11.5u l=11.5u
xbase38 REF VSS cap_cmim w=11.5u l=11.5u
xbase39 REF VSS cap_cmim w=11.5u l=11.5u
xbase40 REF VSS cap_cmim w=11.5u l=11.5u
xbase41 REF VSS cap_cmim w=11.5u l=11.5u
xbase42 REF VSS cap_cmim w=11.5u l=11.5u
xbase43 REF VSS cap_cmim w=11.5u l=11.5u
xbase44 REF VSS cap_cmim w=11.5u l=11.5u
xbase45 REF VSS cap_cmim w=11.5u l=11.5u
xbase46 REF VSS cap_cmim w=11.5u l=11.5u
xbase47 REF VSS cap_cmim w=11.5u l=11.5u
xbase48 REF VSS cap_cmim w=11.5u l=11.5u
xbase49 REF VSS cap_cmim w=11.5u l=11.5u
xbase50 REF VSS cap_cmim w=11.5u l=11.5u
xbase51 REF VSS cap_cmim w=11.5u l=11.5u

* trim groups
* An off group's bottom plate follows REF up to 0.3 V, so its switch leaks off the reference
* alone. Thick-oxide switches leak about 2 pA for one unit at ff and 70 C, where a thin
* minimum device leaks 200 pA. Widths follow the group size, about 23 kohm for one unit at
* ss_cold, a 5 ns time constant on every group. The wire load on each bottom plate is its
* metal to substrate, about 0.6 fF a unit, and only counts while the group is off.

* trim T0, 1 unit
xtrim0_0 REF bottom0 cap_cmim w=11.5u l=11.5u
xswitch0 bottom0 T0 VSS VSS sg13_hv_nmos w=0.3u l=0.45u
xwire_bottom0 bottom0 VSS cparasitic c=0.6f

* trim T1, 2 units
xtrim1_0 REF bottom1 cap_cmim w=11.5u l=11.5u
xtrim1_1 REF bottom1 cap_cmim w=11.5u l=11.5u
xswitch1 bottom1 T1 VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xwire_bottom1 bottom1 VSS cparasitic c=1.2f

* trim T2, 4 units
xtrim2_0 REF bottom2 cap_cmim w=11.5u l=11.5u
xtrim2_1 REF bottom2 cap_cmim w=11.5u l=11.5u
xtrim2_2 REF bottom2 cap_cmim w=11.5u l=11.5u
xtrim2_3 REF bottom2 cap_cmim w=11.5u l=11.5u
xswitch2 bottom2 T2 VSS VSS sg13_hv_nmos w=1.2u l=0.45u
xwire_bottom2 bottom2 VSS cparasitic c=2.4f

* trim T3, 8 units
xtrim3_0 REF bottom3 cap_cmim w=11.5u l=11.5u
xtrim3_1 REF bottom3 cap_cmim w=11.5u l=11.5u
xtrim3_2 REF bottom3 cap_cmim w=11.5u l=11.5u
xtrim3_3 REF bottom3 cap_cmim w=11.5u l=11.5u
xtrim3_4 REF bottom3 cap_cmim w=11.5u l=11.5u
xtrim3_5 REF bottom3 cap_cmim w=11.5u l=11.5u
xtrim3_6 REF bottom3 cap_cmim w=11.5u l=11.5u
xtrim3_7 REF bottom3 cap_cmim w=11.5u l=11.5u
xswitch3 bottom3 T3 VSS VSS sg13_hv_nmos w=2.4u l=0.45u ng=2
xwire_bottom3 bottom3 VSS cparasitic c=4.8f

* wire loads
xwire_ref REF VSS cparasitic c=5f
.ends ref_array
