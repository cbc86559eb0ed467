# Mirror sum gate, SUM_N = !(A&B&CIN | (A|B|CIN)&COUT_N).
# One line of diffusion in each band with the gate order CIN B A A B CIN COUT_N:
# the parallel A, B and CIN devices on the left, the A B CIN stack in the
# middle and COUT_N beside the output. Neither band has a diffusion break.

lull_frame lull_sc__suminv_1 10

lull_bands 0.63 0.42

# COLUMNS
# n: n3 CIN VGND B n3 A VGND A n2 B n1 CIN SUM_N COUT_N n3, and the same with
# VPWR, p3, p1 and p2 above. The stack's inner nodes need no contact, and
# their widths make room for the poly contacts of the second B and CIN gates.
lassign [lull_columns {c g c g c g c g u:0.40 g u:0.55 g c g c} $gate_edge $diff_edge] \
    mid0 gate_cin1 rail0 gate_b1 mid1 gate_a1 rail1 gate_a2 inner0 gate_b2 inner1 gate_cin2 \
    out gate_cout mid2 diff_end
lull_check_right $gate_cout $gate_edge $diff_end $diff_edge

foreach x [list $gate_cin1 $gate_b1 $gate_a1 $gate_a2 $gate_b2 $gate_cin2 $gate_cout] {
    lull_gate $x $nband nmoslvt $pband pmos
}
lull_diff ndiff $diff_edge $diff_end $nband
lull_diff pdiff $diff_edge $diff_end $pband

# CONTACTS
# The n contacts under the B strap and the first CIN contact hold one cut at
# the bottom of the band, and the p contact of the second VPWR column one cut
# at the top, clear of the A riser below it.
set ncut_full [list [expr {$nlo + 0.06}] [expr {$nhi - 0.06}]]
set ncut_short [list [expr {$nlo + 0.06}] [expr {$nlo + 0.23}]]
set pcut_full [list [expr {$plo + 0.06}] [expr {$phi - 0.06}]]
set pcut_short [list [expr {$phi - 0.23}] [expr {$phi - 0.06}]]
foreach x [list $out $mid2] {
    lull_sd ndc $x {*}$ncut_full
}
foreach x [list $mid0 $rail0 $mid1 $rail1] {
    lull_sd ndc $x {*}$ncut_short
}
foreach x [list $mid0 $rail0 $mid1 $out $mid2] {
    lull_sd pdc $x {*}$pcut_full
}
lull_sd pdc $rail1 {*}$pcut_short

# SUPPLIES
foreach x [list $rail0 $rail1] {
    rect locali $x $tpl(vgnd_li_top) [expr {$x + 0.17}] [expr {$nlo - 0.02}]
}
rect locali $rail0 [expr {[lindex $pcut_full 1] + 0.08}] [expr {$rail0 + 0.17}] $tpl(vpwr_li_bottom)
rect locali $rail1 [expr {[lindex $pcut_short 1] + 0.08}] [expr {$rail1 + 0.17}] $tpl(vpwr_li_bottom)

# INNER NODES n3 AND p3 ON METAL1
# The VGND, VPWR and SUM_N columns lie between the three parts of n3 and p3.
foreach x [list $mid0 $mid1 $mid2] {
    lull_via [expr {$x + 0.085}] 0.495 x
    lull_via [expr {$x + 0.085}] 1.95 x
}
rect metal1 [expr {$mid0 - 0.06}] 0.38 [expr {$mid2 + 0.23}] 0.61
rect metal1 [expr {$mid0 - 0.06}] 1.835 [expr {$mid2 + 0.23}] 2.065

# OUTPUT
rect locali $out [expr {[lindex $ncut_full 0] - 0.08}] [expr {$out + 0.17}] [expr {[lindex $pcut_full 1] + 0.08}]

# The CIN strap and the inner-node straps leave the router no room for a via
# on the output column. A li1 spur takes the output right, under the end of
# the CIN strap, to a metal1 pad that holds a via to metal2.
set spur_x [expr {$out + 0.175}]
rect locali $out 0.765 [expr {$spur_x + 0.085}] 0.965
lull_via $spur_x 0.865 x
rect metal1 [expr {$spur_x - 0.145}] 0.75 [expr {$spur_x + 0.175}] 1.01

# INPUTS
# Every poly contact sits at one height in the window between the bands.
# The two A gates share one contact over the VGND and VPWR column between them.
# The B contacts are joined by a li1 strap over the top of the n band, and the
# CIN contacts, which lie outside the B pair, on metal1. A and B each rise on
# li1 to a spot above the CIN strap, where they can still be reached on metal1.
set contact_y [expr {$contact_low + 0.015}]
set strap [list [expr {$nhi - 0.15}] [expr {$nhi + 0.02}]]
set reach_top [expr {[lindex $pcut_short 0] - 0.08 - 0.185}]

# A contact and its riser
set a_x [expr {$rail1 + 0.085}]
lull_polycont $a_x $contact_y x
rect locali [expr {$a_x - 0.085}] $contact_y [expr {$a_x + 0.085}] $reach_top

# B contacts, strap and riser
set b1_x [expr {$gate_b1 + 0.075}]
set b2_x [expr {$gate_b2 + 0.075}]
lull_polycont $b1_x $contact_y y
lull_polycont $b2_x $contact_y y
rect locali [expr {$b1_x - 0.085}] [lindex $strap 0] [expr {$b1_x + 0.085}] $contact_y
rect locali [expr {$b2_x - 0.085}] [lindex $strap 0] [expr {$b2_x + 0.085}] $reach_top
rect locali [expr {$b1_x - 0.085}] [lindex $strap 0] [expr {$b2_x + 0.085}] [lindex $strap 1]

# CIN contacts, the first left of its gate, clear of the first B contact, and
# the second left of its gate, clear of the SUM_N column. The metal1 strap
# stays low enough that a router's via stack on A or B (a metal1 pad 0.26 um
# tall, centred on the metal1 track at 1.53 um) keeps 0.14 um from it.
set cin1_x [expr {$gate_cin1 + 0.15 + 0.01 - 0.165}]
set cin2_x [expr {$out - 0.17 - 0.085}]
set strap_top [expr {$reach_top - 0.17 - 0.03 - 0.14 - 0.07}]
set via_y [expr {$strap_top - 0.03 - 0.085}]
lull_polycont $cin1_x $contact_y x
lull_polycont $cin2_x $contact_y y
rect locali [expr {$cin1_x - 0.085}] [expr {$via_y - 0.085}] [expr {$cin1_x + 0.085}] $contact_y
foreach x [list $cin1_x $cin2_x] {
    lull_via $x $via_y x
}
rect metal1 [expr {$cin1_x - 0.145}] [expr {$via_y - 0.115}] [expr {$cin2_x + 0.145}] $strap_top

# COUT_N contact right of its gate
set cout_x [expr {$out + 0.17 + 0.17 + 0.165}]
lull_polycont $cout_x $contact_y x

# PINS
lull_pin A [expr {$a_x - 0.085}] [expr {$reach_top - 0.2}] [expr {$a_x + 0.085}] $reach_top input 5
lull_pin B [expr {$b2_x - 0.085}] [expr {$reach_top - 0.2}] [expr {$b2_x + 0.085}] $reach_top input 6
lull_pin CIN [expr {$cin1_x - 0.165}] [expr {$contact_y - 0.085}] [expr {$cin1_x + 0.165}] [expr {$contact_y + 0.085}] input 7
lull_pin COUT_N [expr {$cout_x - 0.165}] [expr {$contact_y - 0.085}] [expr {$cout_x + 0.165}] [expr {$contact_y + 0.085}] input 8
lull_pin SUM_N $out 1.1 [expr {$out + 0.17}] 1.6 output 9
lull_port_order {A B CIN COUT_N VGND VNB VPB VPWR SUM_N}
