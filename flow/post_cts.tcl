# ----------------------------------------------------------------------------
# post_cts.tcl    port budgets on the built tree, then timing repair
# ----------------------------------------------------------------------------
# The SDC is read again now that the tree exists, so that the host ports
# count from the mean clock arrival. The parasitics are estimated again after
# it, because a load set in this session is timed wrongly until then.
set ::clock_tree_built 1
source $::env(TX_SDC)
estimate_parasitics -placement

repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
  error "detailed placement after the repair failed: $message"
}
check_placement -verbose
estimate_parasitics -placement
