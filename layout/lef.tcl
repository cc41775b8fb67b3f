# Magic script: writes build/lef/yelta.lef, the macro's abstract, from build/gds/yelta.gds. The top
# cell's labelled pin boxes become the LEF's pins; -hide covers all other metal with obstructions
gds readonly true
gds read build/gds/yelta.gds
load yelta
select top cell
edit
# REF and IBIAS are analog: REF sets the output's level and feeds the divider's foot, IBIAS takes a
# current into a diode at about 0.3 V; a chip's router must not treat either as a logic net
foreach {pin class use} {
  VDD inout power  VSS inout ground
  INP input signal  INN input signal  TM input signal  EN input signal
  REF input analog  IBIAS input analog
  OUT output analog  TEST output analog
} {
  if {[catch {port $pin class $class; port $pin use $use} message]} {
    puts stderr "lef.tcl: port $pin: $message"
    exit 1
  }
}
lef write build/lef/yelta.lef -hide
quit -noprompt
