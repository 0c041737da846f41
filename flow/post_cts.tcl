# Timing repair against the built clock tree

# The SDC is read again once the tree exists, so that its port delays refer to the registers' mean clock
# arrival. SDC_FILE is no longer set at this stage, hence the project's own variable.
set ::clock_tree_built 1
source $::env(KNITRATIO_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
