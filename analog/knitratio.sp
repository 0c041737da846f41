* knitratio core: bias loop, mirror, comparator, switches and reference array
.include bias_loop.sp
.include mirror.sp
.include comparator.sp
.include switches.sp
.include ref_array.sp

.subckt knitratio VDD VSS VTH SENS T0 T1 T2 T3 RST SEL CMP
xbias VDD VSS VTH FB PB PC PCO ICMP bias_loop
xmirror VDD PB PC PCO FB RAMP mirror
xcomparator VDD VSS RAMP VTH ICMP CMP comparator
xswitches VDD VSS RAMP SENS REF RST SEL switches
xref REF VSS T0 T1 T2 T3 ref_array

* estimated wire loads
* RAMP joins the mirror output, both select gates, the reset gate and the comparator input (about 60 um)
xwire_ramp RAMP VSS cparasitic c=6f
* PB and PC run from the bias loop to the mirror (about 50 um), PCO beside them, and ICMP to the comparator
xwire_pb PB VSS cparasitic c=5f
xwire_pc PC VSS cparasitic c=5f
xwire_pco PCO VSS cparasitic c=5f
xwire_icmp ICMP VSS cparasitic c=5f
xwire_fb FB VSS cparasitic c=3f
xwire_vth VTH VSS cparasitic c=6f
xwire_ref REF VSS cparasitic c=4f
xwire_sens SENS VSS cparasitic c=4f
xwire_cmp CMP VSS cparasitic c=3f
.ends
