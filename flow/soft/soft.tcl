source flow/soft/procs.tcl
source build/template.tcl
source build/soft/settings.tcl

set out build/soft
set utilisation 0.5
set margin_sites 16  ;# room for the power ring and the pins beside the core
set margin_rows 2
set ring_width 0.8
set ring_spacing 0.6
set tech_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
set rcx_rules $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/librelane/openrcx/IHP_rcx_patterns.rules  ;# nominal, as the kit's LibreLane set-up names it
set flow_end "flow/soft finished"  ;# the last line of a finished log

set_thread_count [expr {[info exists ::env(JOBS)] ? $::env(JOBS) : 1}]

# LIBRARY AND NETLIST
read_lef $tech_lef
foreach lef $soft_lefs {
  read_lef $lef
}
if {![file isfile $soft_liberty]} {
  error "no Liberty file $soft_liberty; build it with 'make lib'"
}
read_liberty $soft_liberty
read_verilog $out/$soft_top.v
link_design $soft_top
foreach cell $soft_cells {
  if {[llength [get_lib_cells -quiet $cell]] == 0} {
    error "$soft_liberty has no cell $cell"
  }
}

if {[llength $soft_tap_cells] > 0 || [llength $soft_endcap_cells] > 0} {
  error "the flow inserts no tap or endcap cells yet: $soft_tap_cells $soft_endcap_cells"
}

# FLOORPLAN
# Rows come in mirrored pairs, and the core's corner sits on the site grid and on
# the template's tracks.
set block [ord::get_db_block]
set units [$block getDbUnitsPerMicron]
set site_width [expr {round($template_site_width * $units)}]
set row_height [expr {round($template_row_height * $units)}]
set sites 0
set widest 0
foreach inst [$block getInsts] {
  set width [expr {[[$inst getMaster] getWidth] / $site_width}]
  incr sites $width
  set widest [expr {max($widest, $width)}]
}
set side [expr {sqrt($sites * $site_width * $row_height / $utilisation)}]
set rows [expr {2 * max(1, int(ceil($side / (2.0 * $row_height))))}]
set row_sites [expr {max($widest, int(ceil($sites / ($utilisation * $rows))))}]
set core_x [expr {$margin_sites * $site_width}]
set core_y [expr {$margin_rows * $row_height}]
set core_width [expr {$row_sites * $site_width}]
set core_height [expr {$rows * $row_height}]
set die_width [expr {$core_width + 2 * $core_x}]
set die_height [expr {$core_height + 2 * $core_y}]
initialize_floorplan -site $template_site \
  -die_area [list 0 0 [microns $die_width] [microns $die_height]] \
  -core_area [list [microns $core_x] [microns $core_y] [microns [expr {$core_x + $core_width}]] \
                [microns [expr {$core_y + $core_height}]]]

# TRACKS
make_template_tracks

# POWER
# VDD and VSS follow the Metal1 rails. VDDQ runs on the reserved Metal3 track of
# every row, which a mirrored row carries at the other height. All three reach a
# ring on Metal4 and Metal5, whose sides are the block's supply pins.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VDDQ -pin_pattern {^VDDQ$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS -secondary_power VDDQ
define_pdn_grid -name core -voltage_domains CORE -pins Metal4
add_pdn_ring -grid core -layers {Metal5 Metal4} -widths $ring_width -spacings $ring_spacing \
  -core_offsets $ring_spacing -nets {VDD VSS VDDQ}
add_pdn_stripe -grid core -layer Metal1 -width $template_rail_width -followpins \
  -extend_to_core_ring -nets {VDD VSS}
set pair [expr {2 * $template_row_height}]
foreach offset [list $template_vddq_y [expr {2 * $template_row_height - $template_vddq_y}]] {
  add_pdn_stripe -grid core -layer Metal3 -width $template_vddq_width -pitch $pair -offset $offset \
    -extend_to_core_ring -nets VDDQ
}
add_pdn_connect -grid core -layers {Metal1 Metal4}
add_pdn_connect -grid core -layers {Metal3 Metal4}
add_pdn_connect -grid core -layers {Metal4 Metal5}
pdngen

# PLACEMENT
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -density $utilisation
detailed_placement
if {[llength $soft_fill_cells] > 0} {
  filler_placement $soft_fill_cells
}
check_placement -verbose
check_pins_on_tracks

# ROUTING
set_routing_layers -signal Metal2-Metal5
global_route
detailed_route -output_drc $out/route_drc.rpt
set violations [detailed_route_num_drvs]
if {$violations != 0} {
  error "the detailed router left $violations violations, listed in $out/route_drc.rpt"
}

# VIEWS
write_db $out/$soft_top.odb.partial
write_def $out/$soft_top.def.partial
report_wire_length -net * -detailed_route -file $out/wire_length.csv.partial

# PARASITICS AND TIMING
# OpenRCX orders the routes' wires anew, so the views above are written before it.
# OpenSTA takes its extraction only through a SPEF, which the flow writes and reads
# back.
if {![file isfile $rcx_rules]} {
  error "no OpenRCX rules $rcx_rules in the kit"
}
define_process_corner -ext_model_index 0 nominal
extract_parasitics -ext_model_file $rcx_rules
write_spef $out/$soft_top.spef.partial
read_spef $out/$soft_top.spef.partial
check_parasitics_annotated
set_cmd_units -time ns
report_checks -unconstrained -path_delay max -fields {slew cap} -digits 3
lassign [worst_path] worst_ns worst_start worst_end

# REPORT
set wire_length 0.0
set file [open $out/wire_length.csv.partial]
gets $file
while {[gets $file line] >= 0} {
  set wire_length [expr {$wire_length + [lindex $line 2]}]
}
close $file
set counts [dict create]
foreach inst [$block getInsts] {
  dict incr counts [[$inst getMaster] getName]
}
set report [open $out/report.txt.partial w]
puts $report "die_um [microns $die_width] [microns $die_height]"
puts $report "core_um [microns $core_width] [microns $core_height]"
puts $report "rows $rows"
puts $report "signal_wire_um [format %.2f $wire_length]"
foreach cell $soft_cells {
  puts $report "instances $cell [expr {[dict exists $counts $cell] ? [dict get $counts $cell] : 0}]"
}
puts $report "worst_path_ns [format %.3f $worst_ns] from $worst_start to $worst_end"
puts $report "parasitics OpenRCX on the detailed routes with the kit's nominal rules"
close $report

move_into_place $out/$soft_top.odb $out/$soft_top.def $out/$soft_top.spef $out/wire_length.csv $out/report.txt
puts $flow_end
