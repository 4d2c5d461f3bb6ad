# the routed design at the typical corner
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design hibsar_ctrl
read_sdc $::env(SDC)
read_spef $::env(SPEF)
puts "== parasitics"
report_parasitic_annotation

# delays for Icarus, which takes the typical value of each triple
if { [info exists ::env(SDF)] } {
  write_sdf -divider / -include_typ -no_timestamp -no_version $::env(SDF)
  exit
}

# activity of one scenario's window
puts "== vcd"
read_vcd -scope $::env(SCOPE) $::env(VCD)
puts "== annotation"
report_activity_annotation
puts "== power"
report_power -digits 6
