# Draws one cell and writes its .mag, GDS and LEF.
# Environment: CELL, and MAG_DIR, GDS_DIR, LEF_DIR for the outputs.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout template.tcl]
source [file join $root cells $env(CELL) $env(CELL).tcl]

set magdir [file normalize $env(MAG_DIR)]
set gdsdir [file normalize $env(GDS_DIR)]
set lefdir [file normalize $env(LEF_DIR)]
file mkdir $gdsdir $lefdir

lull_finish $magdir
gds write [file join $gdsdir $env(CELL).gds]
lef write [file join $lefdir $env(CELL).lef]
quit -noprompt
