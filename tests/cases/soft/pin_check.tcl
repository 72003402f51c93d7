source flow/soft/procs.tcl
source $::env(TEMPLATE)

read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef $::env(SITE_LEF)
read_lef tests/cases/soft/pin_cells.lef
read_verilog $::env(NETLIST)
link_design $::env(TOP)
initialize_floorplan -site $template_site -die_area {0 0 9.6 10.08} -core_area {0.96 0 8.64 10.08}
make_template_tracks

# PLACEMENTS
# Each entry is an instance, the lower left corner of its box in microns and its
# orientation.
set block [ord::get_db_block]
foreach {name x y orient} $::env(PLACEMENTS) {
  set inst [$block findInst $name]
  $inst setOrient $orient
  $inst setLocation [expr {round($x * 1000)}] [expr {round($y * 1000)}]
  $inst setPlacementStatus PLACED
}

foreach fault [pins_off_tracks] {
  puts "off track: $fault"
}
puts "pin check done"
