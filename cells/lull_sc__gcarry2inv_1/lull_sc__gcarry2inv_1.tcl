# Group carry gate, COUT_N = !(G1 | P1&(G0 | P0&CIN)).
# One line of diffusion in each band with the gate order G1 P1 G0 P0 CIN and
# no break. The order is an Euler trail of both networks, so each band has
# one node in two places: pd1 in the n band, pu1 and pu2 in the p band.

lull_frame lull_sc__gcarry2inv_1 8

lull_bands 0.63 0.42

# COLUMNS
# n: VGND G1 COUT_N P1 pd1 G0 VGND P0 pd2 CIN pd1
# p: VPWR G1 pu1 P1 COUT_N G0 pu2 P0 pu1 CIN pu2
# The u columns only widen the diffusion. Beside column2, which carries COUT_N
# across the window, they let its li1 pass between the P1 and G0 poly
# contacts, and beside column3 they keep the G0 and P0 contacts apart. The n
# band has no contact in column4 (pd2).
lassign [lull_columns {c g c g u:0.14 c u:0.18 g c u:0.105 g c g c} $gate_edge $diff_edge] \
    column0 gate_g1 column1 gate_p1 gap column2 gap gate_g0 column3 gap gate_p0 column4 gate_cin column5 diff_end
lull_check_right $gate_cin $gate_edge $diff_end $diff_edge

foreach x [list $gate_g1 $gate_p1 $gate_g0 $gate_p0 $gate_cin] {
    lull_gate $x $nband nmoslvt $pband pmos
}
lull_diff ndiff $diff_edge $diff_end $nband
lull_diff pdiff $diff_edge $diff_end $pband

# CONTACTS
# The n contact under the output strap and the p contact under the pu2 strap
# hold one cut, at the far side of the band from the strap.
set ncut_full [list [expr {$nlo + 0.06}] [expr {$nhi - 0.06}]]
set ncut_short [list [expr {$nlo + 0.06}] [expr {$nlo + 0.23}]]
set pcut_full [list [expr {$plo + 0.06}] [expr {$phi - 0.06}]]
set pcut_short [list [expr {$plo + 0.06}] [expr {$plo + 0.23}]]
foreach x [list $column0 $column1 $column3 $column5] {
    lull_sd ndc $x {*}$ncut_full
}
lull_sd ndc $column2 {*}$ncut_short
foreach x [list $column0 $column1 $column2 $column3 $column5] {
    lull_sd pdc $x {*}$pcut_full
}
lull_sd pdc $column4 {*}$pcut_short

# SUPPLIES
foreach x [list $column0 $column3] {
    rect locali $x $tpl(vgnd_li_top) [expr {$x + 0.17}] [expr {$nlo - 0.02}]
}
rect locali $column0 [expr {[lindex $pcut_full 1] + 0.08}] [expr {$column0 + 0.17}] $tpl(vpwr_li_bottom)

# OUTPUT
# COUT_N leaves the n band in column1 and enters the p band in column2, so a
# li1 strap over the top of the n band joins the two columns.
set out_strap [list [expr {$nhi - 0.15}] [expr {$nhi + 0.02}]]
rect locali $column1 [lindex $out_strap 0] [expr {$column2 + 0.17}] [lindex $out_strap 1]
rect locali $column2 [lindex $out_strap 0] [expr {$column2 + 0.17}] [expr {[lindex $pcut_full 0] - 0.08}]

# INNER NODE pu2 OVER THE P BAND
set pu2_strap [list [expr {$phi + 0.12}] [expr {$phi + 0.29}]]
foreach x [list $column3 $column5] {
    rect locali $x [lindex $pcut_full 1] [expr {$x + 0.17}] [lindex $pu2_strap 1]
}
rect locali $column3 [lindex $pu2_strap 0] [expr {$column5 + 0.17}] [lindex $pu2_strap 1]

# INNER NODES pd1 AND pu1 ON METAL1
# The output strap lies over pd1 in the n band, and the pu2 strap over pu1 in
# the p band, so li1 cannot join them.
set pd1_y [expr {([lindex $ncut_short 0] + [lindex $ncut_short 1]) / 2.0}]
set pu1_y [expr {([lindex $pcut_short 0] + [lindex $pcut_short 1]) / 2.0}]
foreach x [list $column2 $column5] {
    lull_via [expr {$x + 0.085}] $pd1_y x
}
foreach x [list $column1 $column4] {
    lull_via [expr {$x + 0.085}] $pu1_y x
}
rect metal1 [expr {$column2 - 0.06}] [expr {$pd1_y - 0.115}] [expr {$column5 + 0.23}] [expr {$pd1_y + 0.115}]
rect metal1 [expr {$column1 - 0.06}] [expr {$pu1_y - 0.115}] [expr {$column4 + 0.23}] [expr {$pu1_y + 0.115}]

# INPUTS
# Every poly contact sits at one height, high enough in the window that the
# li1 of the P1 contact keeps its spacing from the output strap below it. The
# outer contacts reach out from their gates, G1 to the left and CIN to the
# right, and the middle three sit on their gates. Every pin's li1 stands
# upright, so that a router's via stacks on neighbouring pins keep apart.
set contact_y [expr {$contact_high - 0.05}]
set g1_x [expr {$gate_g1 + 0.15 - 0.165}]
set p1_x [expr {$gate_p1 + 0.075}]
set g0_x [expr {$gate_g0 + 0.075}]
set p0_x [expr {$gate_p0 + 0.075}]
set cin_x [expr {$gate_cin + 0.165}]
lull_polycont $g1_x $contact_y x y
lull_polycont $p1_x $contact_y y
lull_polycont $g0_x $contact_y y
lull_polycont $p0_x $contact_y y
lull_polycont $cin_x $contact_y x y

# PINS
lull_pin_along G1 $g1_x $contact_y 5
lull_pin_along P1 $p1_x $contact_y 6
lull_pin_along G0 $g0_x $contact_y 7
lull_pin_along P0 $p0_x $contact_y 8
lull_pin_along CIN $cin_x $contact_y 9
lull_pin COUT_N $column2 1.1 [expr {$column2 + 0.17}] 1.6 output 10
lull_port_order {G1 P1 G0 P0 CIN VGND VNB VPB VPWR COUT_N}
