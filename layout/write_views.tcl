# Draws one cell and writes its .mag, GDS and LEF.
# Environment: CELL, and MAG_DIR, GDS_DIR, LEF_DIR for the outputs.

# Magic reports a script error and still exits 0, so every error is caught
# here and turned into a failing exit status.
if {[catch {
    set root [file normalize [file join [file dirname [info script]] ..]]
    set magdir [file normalize $env(MAG_DIR)]
    set gdsdir [file normalize $env(GDS_DIR)]
    set lefdir [file normalize $env(LEF_DIR)]
    file mkdir $gdsdir $lefdir

    source [file join $root layout template.tcl]
    source [file join $root cells $env(CELL) $env(CELL).tcl]

    lull_finish $magdir
    gds write [file join $gdsdir $env(CELL).gds]
    lef write [file join $lefdir $env(CELL).lef]
} problem]} {
    puts stderr "write_views: $env(CELL): $problem"
    exit 1
}
quit -noprompt
