define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(RESULTS)/6_final.odb
foreach corner {slow fast} {
    read_spef -corner $corner $::env(RESULTS)/6_final.spef
}
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

if { ![check_setup -verbose] } {
    error "the constraints leave paths unchecked"
}

foreach corner {slow fast} {
    puts "setup_slack_${corner}_ns = [worst_slack -corner $corner -max]"
    puts "hold_slack_${corner}_ns = [worst_slack -corner $corner -min]"
}
puts "antenna_violations = [check_antennas]"
