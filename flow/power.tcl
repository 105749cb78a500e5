# ==============================================================================
# power.tcl  Routed decoder's power with activity from a simulation
# ==============================================================================
# RESULTS, LIBERTY, SDC, VCD, SCOPE and CLOCK_STOPPED come from power.py.

read_db      $::env(RESULTS)/6_final.odb
read_liberty $::env(LIBERTY)
read_sdc     $::env(SDC)
read_spef    $::env(RESULTS)/6_final.spef

set_propagated_clock [all_clocks]

# ---------------------------------------------------------------- activity
read_vcd -scope $::env(SCOPE) $::env(VCD)
report_activity_annotation

# The constraints' clock would set the activity of the clock network, so a
# stopped clock is deleted once the VCD is read, which needs a clock.
if {$::env(CLOCK_STOPPED)} {
    delete_clock [all_clocks]
}

# ---------------------------------------------------------------- power
report_power -digits 6
