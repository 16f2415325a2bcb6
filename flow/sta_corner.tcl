# The routed logic's timing at one corner, that corner's Liberty alone loaded (run by catrak/flow.py
# with `openroad -exit`, once for ss and once for ff). Environment:
#   CATRAK_CORNER   ss or ff (a label for the report)
#   CATRAK_LIBS     the corner's Liberty files (the platform's WC_NLDM_LIB_FILES or BC_NLDM_LIB_FILES)
#   CATRAK_ODB      the flow's routed design (6_final.odb)
#   CATRAK_SPEF     its extracted parasitics (6_final.spef, the flow's OpenRCX run)
#   CATRAK_SDC      the flow's constraints (6_final.sdc)
#   CATRAK_DERATE   on-chip variation derate in percent: late delays times 1 + d/100, early 1 - d/100
# Every section starts with a `catrak-sta` line; catrak.flow.parse_sta reads them and fails when one
# is missing. check_setup's section must be empty: an unclocked register, an unconstrained endpoint,
# a clock missing on a port, a loop or a generated clock without its master ends the flow.
foreach v {CATRAK_CORNER CATRAK_LIBS CATRAK_ODB CATRAK_SPEF CATRAK_SDC CATRAK_DERATE} {
    if {![info exists ::env($v)] || $::env($v) eq ""} {
        puts "catrak-sta error: $v is not set"
        exit 1
    }
}
puts "catrak-sta corner $::env(CATRAK_CORNER)"
foreach lib $::env(CATRAK_LIBS) {
    read_liberty $lib
}
read_db $::env(CATRAK_ODB)
read_sdc $::env(CATRAK_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(CATRAK_SPEF)
set d [expr {$::env(CATRAK_DERATE) / 100.0}]
set_timing_derate -early [expr {1.0 - $d}]
set_timing_derate -late [expr {1.0 + $d}]

# one timing update before the sections, so that its warnings land outside them
report_worst_slack -max -digits 4

puts "catrak-sta units"
report_units
puts "catrak-sta clocks"
report_clock_properties
puts "catrak-sta check_setup"
check_setup -verbose -no_clock -unconstrained_endpoints -multiple_clock -loops -generated_clocks
puts "catrak-sta end check_setup"
puts "catrak-sta derate early [expr {1.0 - $d}] late [expr {1.0 + $d}]"
puts "catrak-sta setup"
report_worst_slack -max -digits 4
puts "catrak-sta hold"
report_worst_slack -min -digits 4
puts "catrak-sta paths"
report_checks -path_delay max -group_path_count 1 -digits 3
report_checks -path_delay min -group_path_count 1 -digits 3
puts "catrak-sta done"
