define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

check_setup -verbose

# PER CORNER
foreach corner {slow fast} {
    puts "\n==== corner $corner"
    report_checks -corner $corner -path_delay max -format full_clock_expanded -digits 3
    report_checks -corner $corner -path_delay min -format full_clock_expanded -digits 3
    set setup [sta::worst_slack -corner $corner -max]
    set hold [sta::worst_slack -corner $corner -min]
    puts [format "slack %s setup_ns %.4f hold_ns %.4f" $corner $setup $hold]
}

# OUTPUT DELAYS
# From the CLK rising edge at the port to each output, with the SDC's 20 fF load: the latest at
# the slow corner gives DOUT valid, the earliest at the fast corner its hold (make output-timing).
foreach corner {slow fast} {
    foreach kind {max min} {
        puts "\n==== outputs $corner $kind"
        report_checks -to [get_ports {DOUT[*] DRDY}] -corner $corner -path_delay $kind \
            -group_path_count 11 -format end -digits 3
    }
}
