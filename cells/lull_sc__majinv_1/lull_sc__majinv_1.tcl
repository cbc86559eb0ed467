# Mirror carry gate, COUT_N = !(A&B | CIN&(A|B)).
# One line of diffusion in each band with the gate order B A A B CIN, so the two
# A gates share a poly contact and CIN sits next to the output.

lull_frame lull_sc__majinv_1 8

lull_bands 0.63 0.42

# COLUMNS
# n: VGND B n2 A VGND A n1 B COUT_N CIN n2, and the same with VPWR and p2 above
lassign [lull_columns {c g c g c g u:0.395 g c g c} $gate_edge $diff_edge] \
    rail0 gate_b1 inner0 gate_a1 rail1 gate_a2 shared gate_b2 out gate_cin inner1 diff_end
lull_check_right $gate_cin $gate_edge $diff_end $diff_edge

foreach x [list $gate_b1 $gate_a1 $gate_a2 $gate_b2 $gate_cin] {
    lull_gate $x $nband nmoslvt $pband pmos
}
lull_diff ndiff $diff_edge $diff_end $nband
lull_diff pdiff $diff_edge $diff_end $pband

# CONTACTS
# The n contacts under and beside the B strap hold one cut at the bottom of
# the band.
set ncut_full [list [expr {$nlo + 0.06}] [expr {$nhi - 0.06}]]
set ncut_short [list [expr {$nlo + 0.06}] [expr {$nlo + 0.23}]]
set pcut [list [expr {$plo + 0.06}] [expr {$phi - 0.06}]]
foreach x [list $out $inner1] {
    lull_sd ndc $x {*}$ncut_full
}
foreach x [list $rail0 $inner0 $rail1] {
    lull_sd ndc $x {*}$ncut_short
}
foreach x [list $rail0 $inner0 $rail1 $out $inner1] {
    lull_sd pdc $x {*}$pcut
}

# SUPPLIES
foreach x [list $rail0 $rail1] {
    rect locali $x $tpl(vgnd_li_top) [expr {$x + 0.17}] [expr {$nlo - 0.02}]
    rect locali $x [expr {[lindex $pcut 1] + 0.08}] [expr {$x + 0.17}] $tpl(vpwr_li_bottom)
}

# INNER NODES n2 AND p2 ON METAL1
# COUT_N and the supply columns lie between the two halves of n2 and p2, so
# li1 cannot join them.
foreach x [list $inner0 $inner1] {
    lull_via [expr {$x + 0.085}] 0.495 x
    lull_via [expr {$x + 0.085}] 1.95 x
}
rect metal1 [expr {$inner0 - 0.06}] 0.38 [expr {$inner1 + 0.23}] 0.61
rect metal1 [expr {$inner0 - 0.06}] 1.835 [expr {$inner1 + 0.23}] 2.065

# OUTPUT
rect locali $out [expr {[lindex $ncut_full 0] - 0.08}] [expr {$out + 0.17}] [expr {[lindex $pcut 1] + 0.08}]

# INPUTS
# Every poly contact sits at one height in the window between the bands. The
# A gates are bridged in poly under one contact, and the B contacts are joined
# by a li1 strap over the top of the n band.
set contact_y [expr {$contact_high - 0.07}]
set strap [list [expr {$nhi - 0.15}] [expr {$nhi + 0.02}]]

set bridge_x2 [expr {$gate_a2 + 0.15}]
set b1_x [expr {$gate_b1 + 0.075}]
set b2_x [expr {$out - 0.17 - 0.085}]
# The A contact keeps npc.2 (0.27 um) from the second B contact.
set a_x [expr {min(($gate_a1 + $bridge_x2) / 2.0, $b2_x - 0.64)}]

rect poly $gate_a1 [expr {$contact_y - 0.135}] $bridge_x2 [expr {$contact_y + 0.135}]
lull_polycont $a_x $contact_y x
lull_polycont $b1_x $contact_y y
lull_polycont $b2_x $contact_y y
rect locali [expr {$b1_x - 0.085}] [lindex $strap 0] [expr {$b1_x + 0.085}] $contact_y
rect locali [expr {$b2_x - 0.085}] [lindex $strap 0] [expr {$b2_x + 0.085}] $contact_y
rect locali [expr {$b1_x - 0.085}] [lindex $strap 0] [expr {$b2_x + 0.085}] [lindex $strap 1]

set cin_x [expr {$out + 0.17 + 0.17 + 0.165}]
lull_polycont $cin_x $contact_y x

# PINS
lull_pin A [expr {$a_x - 0.165}] [expr {$contact_y - 0.085}] [expr {$a_x + 0.165}] [expr {$contact_y + 0.085}] input 5
lull_pin B [expr {$b1_x - 0.085}] [lindex $strap 0] [expr {$b2_x + 0.085}] [lindex $strap 1] input 6
lull_pin CIN [expr {$cin_x - 0.165}] [expr {$contact_y - 0.085}] [expr {$cin_x + 0.165}] [expr {$contact_y + 0.085}] input 7
lull_pin COUT_N $out 1.1 [expr {$out + 0.17}] 1.6 output 8
lull_port_order {A B CIN VGND VNB VPB VPWR COUT_N}
