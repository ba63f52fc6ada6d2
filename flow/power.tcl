# ==============================================================================
# power.tcl -- routed logic's power at typical
# ==============================================================================
foreach name {FLOW_LIBERTY FLOW_RESULTS FLOW_SDC} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set" }
}

# ------------------------------------------------------------------------------
# Routed design
# ------------------------------------------------------------------------------
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_spef $::env(FLOW_RESULTS)/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)

# ------------------------------------------------------------------------------
# Searching and stopped
# ------------------------------------------------------------------------------
# While searching, the inputs toggle at the default activity of 0.1 a clock.
# Once done, the clock stops and only leakage is left.
set_power_activity -input -activity 0.1
report_power -digits 4
