# Repair after the clock tree

# Read the constraints again with the tree built, so the port delays count from the
# registers' mean clock arrival. The flow has unset SDC_FILE by now.
set ::clock_tree_built 1
read_sdc $::env(ILCM_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
