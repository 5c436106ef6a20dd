# ============================================================================
# encoder_sta.tcl   Derated slack of the routed encoder at one corner
# ============================================================================

set corner $::env(LATIF_CORNER)
set out    $::env(LATIF_OUT)
file mkdir $out

# ----------------------------------------------------------------------------
# Design, one Liberty corner, extracted parasitics
# ----------------------------------------------------------------------------

read_liberty $::env(LATIF_LIBERTY)
read_db      $::env(LATIF_ODB)
read_sdc     $::env(LATIF_SDC)
read_spef    $::env(LATIF_SPEF)
set_propagated_clock [all_clocks]

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

check_setup -verbose
report_checks -path_delay max -group_path_count 5 -fields {slew cap input_pins} -digits 3 > $out/setup.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap input_pins} -digits 3 > $out/hold.rpt
report_checks -path_delay min -from [get_ports {therm[*] tc[*]}] -digits 3 > $out/latch_hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out/electrical.rpt

# Worst slack in ns. An unconstrained design reports an infinite slack, which
# must not pass as a figure.
set figures [open $out/slack.txt w]
foreach {check path} {setup max hold min} {
    set slack [sta::time_sta_ui [sta::worst_slack_cmd $path]]
    if {abs($slack) > 1e6} {
        error "no constrained $check path at the $corner corner"
    }
    puts $figures [format "%s_slack_%s_ns = %.3f" $check $corner $slack]
}
close $figures
