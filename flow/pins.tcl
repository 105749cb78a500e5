# ==============================================================================
# pins.tcl  Slack of the decoder's pins at one corner and clock
# ==============================================================================
# RESULTS, LIBERTY and SDC come from pins.py.

read_db      $::env(RESULTS)/6_final.odb
read_liberty $::env(LIBERTY)
read_sdc     $::env(SDC)
read_spef    $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# ---------------------------------------------------------------- inputs
foreach {group pins} {d {d[*]} twos_complement {twos_complement} test_en {test_en} test_sel {test_sel[*]}
                      standby {standby} power_down {power_down} rst_n {rst_n}} {
    foreach kind {max min} {
        puts "== $group $kind"
        report_checks -from [get_ports $pins] -path_delay $kind -digits 4
    }
}

# ---------------------------------------------------------------- outputs
foreach kind {max min} {
    puts "== q $kind"
    report_checks -to [all_outputs] -path_delay $kind -digits 4
}
