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
    # Inputs switch at the specification's hit rate of 10 MHz, once in 50 cycles of clk. stop_out is
    # timed as a 2 ns clock but rises once a hit, and OpenSTA takes a clock's activity from its period
    # alone, so the clock is declared again at 100 ns for the power.
    set_power_activity -input -activity 0.02
    create_clock -name stop -period 100 [get_ports stop_out]
    set_propagated_clock [get_clocks stop]

    # A gated tree takes its activity from the gate's enable. Propagated from the inputs, the hold's
    # enable stays high and the encode's stay low, so the enables are set as they run once the hold is
    # over: high in one clk cycle a word, and the hold's low.
    set word_gates [get_pins {read_gate/GATE stage*_gate/GATE output_gate/GATE}]
    set hold_gate [get_pins hold_gate/GATE]
    if {[llength $word_gates] != 7 || [llength $hold_gate] != 1} {
        error "the routed design lacks the eight clock gates"
    }
    set_power_activity -pins $word_gates -activity 0.04 -duty 0.02
    set_power_activity -pins $hold_gate -activity 0 -duty 0
    puts "## power"
    report_power -digits 6
}
