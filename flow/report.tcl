# the routed design at one Liberty corner, with the flow's SDC and its nominal extraction
read_liberty $::env(BADTICK_LIB)
read_db $::env(BADTICK_ODB)
set ::clock_tree_built 1
read_sdc $::env(BADTICK_SDC)
read_spef $::env(BADTICK_SPEF)

# slack
puts "## setup"
report_checks -path_delay max -digits 4
puts "## hold"
report_checks -path_delay min -digits 4
write_sdc -no_timestamp $::env(BADTICK_WRITTEN_SDC)

# cell area, fillers aside
set area 0
set block [ord::get_db_block]
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] eq "CORE_SPACER"} continue
    set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}
set microns [$block getDbUnitsPerMicron]
puts "## area"
puts [format "core cell area %.3f um2" [expr {$area / double($microns * $microns)}]]

if {[info exists ::env(BADTICK_POWER)]} {
    # Inputs switch at the specification's hit rate of 10 MHz, once in 50 cycles of clk, while the clock
    # trees run at their full rate.
    set_power_activity -input -activity 0.02
    puts "## power"
    report_power -digits 6
}
