# ==============================================================================
# sta.tcl  Routed decoder timed at one corner
# ==============================================================================
# Sign-off loads each corner on its own, so the flow's mixed-corner session
# is not reused. RESULTS, LIBERTY and SDC come from run.py.

read_db      $::env(RESULTS)/6_final.odb
read_liberty $::env(LIBERTY)
read_sdc     $::env(SDC)
read_spef    $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# ---------------------------------------------------------------- slack
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

# ---------------------------------------------------------------- clock gates
# The gates' enable checks are part of the worst slack above. They are also
# reported alone, so that run.py finds both gates and can compare.
set gates [get_cells -filter "ref_name == sg13g2_lgcp_1"]
puts "clock gates [llength $gates]"
foreach kind {max min} {
    puts "== gates $kind"
    foreach gate $gates {
        report_checks -to [get_pins [get_full_name $gate]/GATE] -path_delay $kind -format end -digits 4
    }
}
