# sta_paths.tcl: the slowest path of each edge pair the NULL study measures, on a routed array
# (env ODB SPEF SDC LIBS OUT), by OpenSTA with the routed parasitics
foreach lib $env(LIBS) {
    read_liberty $lib
}
read_db $env(ODB)
read_spef $env(SPEF)
read_sdc $env(SDC)
set_cmd_units -time ns

set out [open $env(OUT) w]
foreach {name from_edge from to_edge to} {
    data_to_output rise x_t[0] rise z_t[0]
    data_to_ack rise x_t[0] fall x_ack[0]
    null_to_ack fall x_t[0] rise x_ack[0]
} {
    set paths [find_timing_paths -unconstrained -path_delay max \
                   -${from_edge}_from [get_ports $from] -${to_edge}_to [get_ports $to]]
    if {[llength $paths] == 0} {
        puts $out "$name = none"
        continue
    }
    puts $out "$name = [sta::format_time [[lindex $paths 0] data_arrival_time] 4]"
}
close $out
