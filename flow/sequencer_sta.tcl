# yelta_sequencer's routed result at one corner, with that corner's Liberty alone loaded: the gate
# netlist without filler, the wiring extracted by the platform's RCX rules, the worst setup and hold
# slack, the slew, capacitance and fanout limits, the constraints' own check, and the cells. Run by
# flow/sequencer_flow.py as
#   openroad -exit -no_init flow/sequencer_sta.tcl
# with SEQ_ODB (the routed database), SEQ_SDC, SEQ_LIB (one corner's Liberty), SEQ_RCX (the RCX
# rules), SEQ_SPEF (the extraction's file) and SEQ_NETLIST (where the gate netlist goes) set.
# The script prints "sta: NAME = VALUE" lines and OpenSTA's own reports between "sta: begin NAME"
# and "sta: end NAME"; its last line is "sta: done".
foreach name {SEQ_ODB SEQ_SDC SEQ_LIB SEQ_RCX SEQ_SPEF SEQ_NETLIST} {
  if { ![info exists ::env($name)] } {
    puts "sta: error: $name is not set"
    exit 1
  }
}

read_db $::env(SEQ_ODB)
read_liberty $::env(SEQ_LIB)
read_sdc $::env(SEQ_SDC)
set_propagated_clock [all_clocks]

# filler and decap masters carry no logic
set spacers {}
foreach lib [[ord::get_db] getLibs] {
  foreach master [$lib getMasters] {
    if { [$master getType] eq "CORE_SPACER" } {
      lappend spacers [$master getName]
    }
  }
}
write_verilog -remove_cells $spacers $::env(SEQ_NETLIST)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SEQ_RCX)
write_spef $::env(SEQ_SPEF)
read_spef $::env(SEQ_SPEF)

# "worst slack max N" and "worst slack min N", in the Liberty's unit (ns)
puts "sta: begin slack"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "sta: end slack"
# nothing is printed between the markers unless a limit is broken or a constraint is missing
puts "sta: begin limits"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "sta: end limits"
puts "sta: begin setup"
check_setup -verbose
puts "sta: end setup"

set block [ord::get_db_block]
set cells 0
set area 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [lsearch -exact $spacers [$master getName]] >= 0 } {
    continue
  }
  incr cells
  set area [expr { $area + [$master getWidth] * [$master getHeight] }]
}
set dbu [$block getDbUnitsPerMicron]
set die [$block getDieArea]
puts "sta: cell_count = $cells"
puts "sta: cell_area_um2 = [format %.2f [expr { double($area) / ($dbu * $dbu) }]]"
puts "sta: die_width_um = [format %.2f [expr { double([$die dx]) / $dbu }]]"
puts "sta: die_height_um = [format %.2f [expr { double([$die dy]) / $dbu }]]"
puts "sta: done"
