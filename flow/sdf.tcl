# Delays of the routed sequencer at the typical corner, as SDF for its gate-level simulation

source [file join [file dirname [info script]] typical.tcl]
write_sdf -divider . -include_typ -no_timestamp $::env(SDF)
