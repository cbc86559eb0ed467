# The conditioning cell of the event front end is kept as the RTL placed it.
# Our Schmitt cells look like a plain inverter or nand2 in Liberty, and the
# resizer would otherwise swap them.
set kept {}
foreach inst [[ord::get_db_block] getInsts] {
  set master [[$inst getMaster] getName]
  if { [$inst getName] == "frontend.condition" || [string match "lull_sc__sch*" $master] } {
    $inst setDoNotTouch 1
    lappend kept "[$inst getName] ($master)"
  }
}
if { [llength $kept] == 0 } {
  error "no conditioning cell of the event front end in the netlist"
}
puts "dont_touch: [join $kept {, }]"
