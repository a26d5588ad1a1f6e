# =============================================================================
# signoff_sta.tcl  one-corner timing of the routed sequencer
# =============================================================================

# -----------------------------------------------------------------------------
# Design and parasitics
# -----------------------------------------------------------------------------

read_liberty $::env(SEQ_LIB)
read_db $::env(SEQ_ODB)

# The flow extracts with nominal rules only. The corner's copy scales the
# capacitance unit by the spread of the kit's minimum and maximum rule sets.
set source [open $::env(SEQ_SPEF)]
set text [read $source]
close $source
if {[regsub {\*C_UNIT 1 PF} $text "*C_UNIT $::env(SEQ_CAP_SCALE) PF" text] != 1} {
    error "no capacitance unit of 1 PF in $::env(SEQ_SPEF)"
}
set spef [file join $::env(SEQ_OUT) corner.spef]
set sink [open $spef w]
puts -nonewline $sink $text
close $sink
read_spef $spef

# -----------------------------------------------------------------------------
# Constraints
# -----------------------------------------------------------------------------

read_sdc $::env(SEQ_SDC)
set_propagated_clock [all_clocks]

# -----------------------------------------------------------------------------
# Annotation and constraint checks
# -----------------------------------------------------------------------------

# Clock tree dummy loads drive no net, so they have nothing to annotate.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
set unannotated 0
foreach line [split $annotation "\n"] {
    set name [string trim $line]
    if {$name eq "" || [string match "Found *" $name]} continue
    set pin [get_pins -quiet $name]
    if {$pin eq ""} { incr unannotated; continue }
    set net [$pin net]
    if {$net eq "NULL"} continue
    if {[llength [get_pins -of_objects $net]] + [llength [get_ports -quiet -of_objects $net]] > 1} { incr unannotated }
}

sta::redirect_string_begin
check_setup -verbose
set problems [string trim [sta::redirect_string_end]]

# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

set report [file join $::env(SEQ_OUT) timing.rpt]
set sink [open $report w]
puts $sink [string trim $annotation]
puts $sink "unannotated loaded drivers = $unannotated"
puts $sink "check_setup issues = [llength [lsearch -all -regexp [split $problems "\n"] {\S}]]"
if {$problems ne ""} { puts $sink $problems }
close $sink

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded >> $report
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded >> $report
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
