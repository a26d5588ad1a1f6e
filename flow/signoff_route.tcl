# =============================================================================
# signoff_route.tcl  antenna and open-net checks of the final layout
# =============================================================================

read_db $::env(SEQ_ODB)

set report [file join $::env(SEQ_OUT) route.rpt]
check_antennas -report_file [file join $::env(SEQ_OUT) antennas.rpt]

# A signal net with two or more pins and no wire is open.
set open 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    if {[$net getWire] eq "NULL"} { incr open }
}

set sink [open $report w]
puts $sink "antenna net violations = [ant::antenna_violation_count]"
puts $sink "unrouted nets = $open"
close $sink
