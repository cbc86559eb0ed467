# Schmitt inverter, Y = !A with hysteresis.
# The stacks form one line of diffusion in each band, VGND A n1 A Y below and
# VPWR A p1 A Y above. The feedback devices MN3 and MP3 share a gate column on
# a second line after one diffusion break.

lull_frame lull_sc__schinv_1 7

lull_bands 0.63 0.42
set feedback_n [list $nlo [expr {$nlo + 0.42}]]

# COLUMNS
# stack: VGND A n1 A Y, and VPWR A p1 A Y above
lassign [lull_columns {c g c g c} $gate_edge $diff_edge] \
    rail gate_a1 inner gate_a2 out stack_end

# feedback: n1 Y VPWR below, p1 Y VGND above, after a diffusion break (diff/tap.3)
set feedback_start [expr {$stack_end + 0.27}]
lassign [lull_columns {c g c} 0 $feedback_start] inner2 gate_y vpwr_n feedback_end
lull_check_right $gate_y $gate_edge $feedback_end $diff_edge

# The p drain of MP3 is contacted one li1 pitch right of the n drain of MN3,
# so the li1 of each can cross the other band to its rail. The p diffusion
# needs only the kit's distance from the side edge.
set vgnd_p [expr {$vpwr_n + 0.34}]
set pdiff_end [expr {$vgnd_p + 0.17 + 0.04}]
if {$cell(width) - $pdiff_end < $tpl(diff_edge) - 1e-6} {
    error "p diffusion of $cell(name) ends too near the right edge"
}

foreach x [list $gate_a1 $gate_a2] {
    lull_gate $x $nband nmoslvt $pband pmos
}
lull_gate $gate_y $feedback_n nmoslvt $pband pmos
lull_diff ndiff $diff_edge $stack_end $nband
lull_diff pdiff $diff_edge $stack_end $pband
lull_diff ndiff $feedback_start $feedback_end $feedback_n
lull_diff pdiff $feedback_start $pdiff_end $pband

# CONTACTS
set ncut [list [expr {$nlo + 0.06}] [expr {$nhi - 0.06}]]
set ncut_feedback [list [expr {$nlo + 0.06}] [expr {[lindex $feedback_n 1] - 0.06}]]
set pcut [list [expr {$plo + 0.06}] [expr {$phi - 0.06}]]
foreach x [list $rail $inner $out] {
    lull_sd ndc $x {*}$ncut
    lull_sd pdc $x {*}$pcut
}
foreach x [list $inner2 $vpwr_n] {
    lull_sd ndc $x {*}$ncut_feedback
}
foreach x [list $inner2 $vgnd_p] {
    lull_sd pdc $x {*}$pcut
}

# SUPPLIES
rect locali $rail $tpl(vgnd_li_top) [expr {$rail + 0.17}] [expr {$nlo - 0.02}]
rect locali $rail [expr {[lindex $pcut 1] + 0.08}] [expr {$rail + 0.17}] $tpl(vpwr_li_bottom)

# MN3 drain to VPWR and MP3 drain to VGND, each on li1 across the other band
rect locali $vpwr_n [expr {[lindex $ncut_feedback 0] - 0.08}] [expr {$vpwr_n + 0.17}] $tpl(vpwr_li_bottom)
rect locali $vgnd_p $tpl(vgnd_li_top) [expr {$vgnd_p + 0.17}] [expr {[lindex $pcut 1] + 0.08}]

# INNER NODES n1 AND p1 ON METAL1
# The output column lies between the two contacts of each inner node.
foreach x [list $inner $inner2] {
    lull_via [expr {$x + 0.085}] 0.495 x
    lull_via [expr {$x + 0.085}] 1.95 x
}
rect metal1 [expr {$inner - 0.06}] 0.38 [expr {$inner2 + 0.23}] 0.61
rect metal1 [expr {$inner - 0.06}] 1.835 [expr {$inner2 + 0.23}] 2.065

# OUTPUT
rect locali $out [expr {[lindex $ncut 0] - 0.08}] [expr {$out + 0.17}] [expr {[lindex $pcut 1] + 0.08}]

# INPUT AND FEEDBACK GATE
# Both poly contacts sit at one height between the bands. The A gates are
# bridged in poly under one contact. The feedback gate reaches left over the
# diffusion break to its contact, which a li1 strap joins to the output.
set contact_y [expr {$contact_high - 0.07}]
set a_x [expr {($gate_a1 + $gate_a2 + 0.15) / 2.0}]
set y_x [expr {$inner2 + 0.085}]

rect poly $gate_a1 [expr {$contact_y - 0.135}] [expr {$gate_a2 + 0.15}] [expr {$contact_y + 0.135}]
lull_polycont $a_x $contact_y x
rect poly [expr {$y_x - 0.165}] [expr {$contact_y - 0.135}] [expr {$gate_y + 0.15}] [expr {$contact_y + 0.135}]
lull_polycont $y_x $contact_y x
rect locali $out [expr {$contact_y - 0.085}] $y_x [expr {$contact_y + 0.085}]

# PINS
lull_pin A [expr {$a_x - 0.165}] [expr {$contact_y - 0.085}] [expr {$a_x + 0.165}] [expr {$contact_y + 0.085}] input 5
lull_pin Y $out 1.1 [expr {$out + 0.17}] 1.6 output 6
lull_port_order {A VGND VNB VPB VPWR Y}
