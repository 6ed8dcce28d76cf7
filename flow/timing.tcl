set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set results $::env(FLOW_RESULTS)

define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# parasitics from the flow's own extraction
read_spef $results/6_final.spef

check_setup -verbose
report_parasitic_annotation -report_unannotated

# worst slack of every path group (clk, asynchronous) at each corner
foreach corner {slow fast} {
  foreach delay {max min} {
    report_checks -corner $corner -path_delay $delay -format full_clock_expanded -fields {slew cap}
    puts "worst slack by group, $corner $delay"
    report_checks -corner $corner -path_delay $delay -format slack_only -digits 4
  }
}
