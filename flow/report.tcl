# Final figures of a flow run, one corner at a time, from its odb, SDC and SPEF.
# usage: openroad -exit -threads 1 flow/report.tcl, with RESULTS set to the run's
# results folder and ACTIVITY to a VCD of the routed netlist (flow/activity.sv)
set lib $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib
# slack at the flow's slow and fast corners; power at the kit's typical Liberty
define_corners slow fast typ
read_liberty -corner slow $lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_liberty -corner typ $lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
foreach corner {slow fast} {
  foreach side {max min} {
    puts "slack $corner $side = [sta::format_time [sta::worst_slack_scene [sta::find_scene $corner] $side] 4]"
  }
}
# power at 1.2 V, 25 C with the switching activity of ten conversions
read_vcd -scope model_run/ctrl $::env(ACTIVITY)
report_power -corner typ
