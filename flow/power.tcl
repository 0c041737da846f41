# Power of the routed sequencer at the typical corner, with the activity of a gate-level simulation of one
# product frame at 5 pF (knitratio.gatelevel)

source [file join [file dirname [info script]] typical.tcl]

# activity
# Every pin of the netlist takes its activity from the VCD, which spans the frame alone, from its first
# release to the release that starts the next frame.
read_vcd -scope $::env(VCD_SCOPE) $::env(VCD)
report_activity_annotation
report_power
report_power -instances [get_cells *]
