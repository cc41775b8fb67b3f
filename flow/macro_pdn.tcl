# the macro's abstract placed alone in a floorplan and powered by the kit's OpenROAD grid: a core
# grid as the platform's pdn.tcl draws it, and a macro grid joining it to the macro's power pins.
# inputs from the environment: MACRO_LEF, MACRO_CELL, MACRO_POWER and MACRO_GROUND (pin names, or
# alternatives as in a regular expression: VDD!|VDDARRAY!),
# PDN_DIR (work folder); flow/macro_pdn.py runs it and judges the log
proc need {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "macro_pdn: $name is not set"
  }
  return $::env($name)
}
proc need_file {path} {
  if {![file readable $path]} {
    error "macro_pdn: $path is missing"
  }
  return $path
}

set platform [file join [need FLOW_HOME] platforms ihp-sg13g2]
set macro_lef [need_file [need MACRO_LEF]]
set cell [need MACRO_CELL]
set power [need MACRO_POWER]
set ground [need MACRO_GROUND]
set dir [need PDN_DIR]
file mkdir $dir

read_lef [need_file [file join $platform lef sg13g2_tech.lef]]
read_lef [need_file [file join $platform lef sg13g2_stdcell.lef]]
read_lef $macro_lef

set master [[ord::get_db] findMaster $cell]
if {$master eq "NULL"} {
  error "macro_pdn: $macro_lef holds no macro $cell"
}
set width [ord::dbu_to_microns [$master getWidth]]
set height [ord::dbu_to_microns [$master getHeight]]

# the power pins' layers, from the abstract itself
set pin_layers {}
foreach mterm [$master getMTerms] {
  if {![regexp "^(${power}|${ground})\$" [$mterm getName]]} {
    continue
  }
  foreach mpin [$mterm getMPins] {
    foreach box [$mpin getGeometry] {
      set layer [[$box getTechLayer] getName]
      if {$layer ni $pin_layers} {
        lappend pin_layers $layer
      }
    }
  }
}
if {$pin_layers eq {}} {
  error "macro_pdn: $cell has no shape on $power or $ground"
}
puts "macro_pdn: $cell $width x $height um, power pins on $pin_layers"
set names {}
foreach mterm [$master getMTerms] {
  lappend names [$mterm getName]
}
puts "macro_pdn: pins [lsort $names]"

# a one-instance top
set netlist [file join $dir top.v]
set out [open $netlist w]
puts $out "module top ();\n  $cell u_macro ();\nendmodule"
close $out
read_verilog $netlist
link_design top

# the macro off the stripes' pitch, with room for the core ring around it
set margin 60.0
set die_w [expr {ceil($width + 2 * $margin + 37.8)}]
set die_h [expr {ceil($height + 2 * $margin + 37.8)}]
initialize_floorplan -die_area [list 0 0 $die_w $die_h] -core_area [list 20 20 [expr {$die_w - 20}] [expr {$die_h - 20}]] -site CoreSite
place_inst -name u_macro -location [list [expr {$margin + 17.3}] [expr {$margin + 11.9}]] -status FIRM

add_global_connection -net VDD -inst_pattern .* -pin_pattern "^(${power})\$" -power
add_global_connection -net VSS -inst_pattern .* -pin_pattern "^(${ground})\$" -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS

# the platform's core grid
define_pdn_grid -name grid -voltage_domains CORE -pins {TopMetal1 TopMetal2}
add_pdn_ring -grid grid -layers {TopMetal1 TopMetal2} -widths 5.0 -spacings 2.0 -core_offsets 4.5
add_pdn_stripe -grid grid -layer Metal1 -width 0.44 -pitch 7.56 -offset 0 -followpins -extend_to_core_ring
add_pdn_stripe -grid grid -layer TopMetal1 -width 2.200 -pitch 75.6 -offset 13.600 -extend_to_core_ring
add_pdn_stripe -grid grid -layer TopMetal2 -width 2.200 -pitch 75.6 -offset 13.600 -extend_to_core_ring
add_pdn_connect -grid grid -layers {Metal1 TopMetal1}
add_pdn_connect -grid grid -layers {TopMetal1 TopMetal2}

# the macro grid: the core grid's top layers down to each layer the power pins are on
define_pdn_grid -name macro -voltage_domains CORE -macro -cells $cell -grid_over_boundary
foreach layer $pin_layers {
  foreach upper {TopMetal1 TopMetal2} {
    if {$layer ne $upper} {
      add_pdn_connect -grid macro -layers [list $layer $upper]
    }
  }
}

pdngen

foreach net {VDD VSS} {
  set report [file join $dir unconnected_$net.txt]
  file delete -force $report
  puts "macro_pdn: check $net"
  if {[catch {check_power_grid -net $net -error_file $report} message]} {
    puts "macro_pdn: check $net failed: $message"
  }
  puts "macro_pdn: checked $net"
}
puts "macro_pdn: done"
