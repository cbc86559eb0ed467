# global_connect leaves a dont_touch instance's supply pins unconnected, so the
# conditioning cell is released for the power grid and kept again after it.
foreach inst [[ord::get_db_block] getInsts] {
  if { [$inst isDoNotTouch] } {
    $inst setDoNotTouch 0
    puts "released for the power grid: [$inst getName]"
  }
}
