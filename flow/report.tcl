# Final figures of a flow run, one corner at a time, from its odb, SDC and SPEF.
# usage: openroad -exit -threads 1 flow/report.tcl, with RESULTS set to the run's results folder
set lib $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib
define_corners slow fast
read_liberty -corner slow $lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
foreach corner {slow fast} {
  foreach side {max min} {
    puts "slack $corner $side = [sta::format_time [sta::worst_slack_scene [sta::find_scene $corner] $side] 4]"
  }
}
# power at the fast corner (1.32 V, -40 C): the flow has no typical one
report_power -corner fast
