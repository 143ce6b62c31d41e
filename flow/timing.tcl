# one corner a session, so a generated or divided clock's latency never mixes corners
foreach lib $::env(TIMING_LIBS) { read_liberty $lib }
read_db $::env(TIMING_ODB)

# the SDC's port delays follow the built tree; the SPEF is read after its set_load
set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)
set_propagated_clock [all_clocks]

report_checks -path_delay max -group_path_count 3 -format end
report_checks -path_delay min -group_path_count 3 -format end
puts "clocks = [llength [all_clocks]]"
puts "setup_ps = [format %.3f [worst_slack -max]]"
puts "hold_ps = [format %.3f [worst_slack -min]]"
