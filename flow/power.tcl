source $::env(KAIRN_ROOT)/flow/load.tcl

read_vcd -scope kairn_sar_activity/dut $::env(ACTIVITY)
report_activity_annotation
report_power -digits 6
report_design_area
set die [[ord::get_db_block] getDieArea]
set micron [[ord::get_db_block] getDbUnitsPerMicron]
puts "die_area_um2 = [expr {double([$die dx]) * [$die dy] / $micron / $micron}]"

# clock buffers by cell, hold cells by the names that hold repair gives them
set clock_buffers 0
set hold_cells 0
foreach inst [[ord::get_db_block] getInsts] {
  if {[string match sky130_fd_sc_hd__clkbuf_* [[$inst getMaster] getName]]} { incr clock_buffers }
  if {[string match hold* [$inst getName]]} { incr hold_cells }
}
puts "clock_buffers = $clock_buffers"
puts "hold_cells = $hold_cells"
