* knitratio charging mirror
.subckt mirror VDD PB PC PCO FB RAMP

* master into R_SET
* unit: 1 uA in w=4u at gm/ID 15, L 2u for gm/gds 330 and matching
xmaster master_drain PB VDD VDD sg13_lv_pmos w=4u l=2u
* cascode at gm/ID 17, L 1u keeps the ramp node small
xmaster_cascode FB PC master_drain VDD sg13_lv_pmos w=4u l=1u

* charging output, same sizes as the master for 1:1
xoutput output_drain PB VDD VDD sg13_lv_pmos w=4u l=2u
* its cascode gate is a line of its own, away from the master's PC
xoutput_cascode RAMP PCO output_drain VDD sg13_lv_pmos w=4u l=1u
.ends mirror
