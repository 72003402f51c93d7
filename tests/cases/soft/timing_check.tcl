source flow/soft/procs.tcl

read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef lef/indels_site.lef
read_lef lef/dly_hf1.lef
read_lef lef/dly_hf2.lef
read_liberty lib/indels_typ_1p20V_25C.lib
read_verilog $::env(NETLIST)
link_design $::env(TOP)
if {$::env(SPEF) ne ""} {
  read_spef $::env(SPEF)
}

if {[catch {check_parasitics_annotated} message]} {
  puts "annotation: $message"
} else {
  puts "annotation: complete"
}
if {[catch {worst_path} path]} {
  puts "no worst path: $path"
} else {
  puts "worst path: $path"
}
puts "timing check done"
