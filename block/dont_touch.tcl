# Schmitt cells keep their hysteresis only if the resizer leaves them alone.
set schmitt [get_cells -hierarchical -filter "ref_name =~ lull_sc__sch*"]
if { [llength $schmitt] == 0 } {
  error "no Schmitt instance in the netlist"
}
set_dont_touch $schmitt
