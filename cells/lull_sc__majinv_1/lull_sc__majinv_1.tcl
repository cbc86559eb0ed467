# Mirror carry gate, COUT_N = !(A&B | CIN&(A|B)).
# One line of diffusion in each band with the gate order B A A B CIN, so the two
# A gates share a poly contact and CIN sits next to the output.

lull_frame lull_sc__majinv_1 7

set nband [lull_nband 0.42]
set pband [lull_pband 1.0]
lassign $nband nlo nhi
lassign $pband plo phi

# COLUMNS
# n: VGND B n2 A VGND A n1 B COUT_N CIN n2, and the same with VPWR and p2 above
lassign [lull_columns {c g c g c g u:0.395 g c g c}] \
    vdd0 gate_b1 inner0 gate_a1 vdd1 gate_a2 shared gate_b2 out gate_cin inner1 diff_end
set diff_start $rule(diff_edge)

foreach x [list $gate_b1 $gate_a1 $gate_a2 $gate_b2 $gate_cin] {
    lull_gate $x $nband nmoslvt $pband pmos
}
lull_diff ndiff $diff_start $diff_end $nband
lull_diff pdiff $diff_start $diff_end $pband

# CONTACTS
set ncut {0.335 0.555}
set pcut {1.68 2.385}
foreach x [list $vdd0 $inner0 $vdd1 $out $inner1] {
    lull_sd ndc $x {*}$ncut
    lull_sd pdc $x {*}$pcut
}

# SUPPLIES
foreach x [list $vdd0 $vdd1] {
    rect locali $x $tpl(vgnd_li_top) [expr {$x + 0.17}] [expr {[lindex $ncut 0] - 0.08}]
    rect locali $x [expr {[lindex $pcut 1] + 0.08}] [expr {$x + 0.17}] $tpl(vpwr_li_bottom)
}

# INNER NODES n2 AND p2 ON METAL1
# COUT_N and the supply columns lie between the two halves of n2 and p2, so
# li1 cannot join them.
foreach x [list $inner0 $inner1] {
    lull_via [expr {$x + 0.085}] 0.495 x
    lull_via [expr {$x + 0.085}] 2.085 x
}
rect metal1 [expr {$inner0 - 0.06}] 0.38 [expr {$inner1 + 0.23}] 0.61
rect metal1 [expr {$inner0 - 0.06}] 1.97 [expr {$inner1 + 0.23}] 2.20

# OUTPUT
rect locali $out 0.255 [expr {$out + 0.17}] 2.465

# INPUTS
# The A gates are bridged in poly under one contact. The B contacts sit on the
# gates' outer sides and are joined in li1 above the A contact.
set bridge_x1 $gate_a1
set bridge_x2 [expr {$gate_a2 + 0.15}]
set a_x [expr {($bridge_x1 + $bridge_x2) / 2.0}]
rect poly $bridge_x1 0.81 $bridge_x2 1.14
lull_polycont $a_x 0.96 x

set b1_x [expr {$gate_b1 + 0.075}]
set b2_x [expr {$bridge_x2 + 0.21 + 0.135}]
lull_polycont $b1_x 1.165
lull_polycont $b2_x 1.165
rect locali [expr {$b1_x - 0.085}] 1.22 [expr {$b2_x + 0.085}] 1.39

set cin_x [expr {$out + 0.17 + 0.17 + 0.085 + 0.02}]
lull_polycont $cin_x 1.05

# PINS
lull_pin A [expr {$a_x - 0.165}] 0.875 [expr {$a_x + 0.165}] 1.045 input 5
lull_pin B [expr {$b1_x - 0.085}] 1.22 [expr {$b2_x + 0.085}] 1.39 input 6
lull_pin CIN [expr {$cin_x - 0.085}] 0.885 [expr {$cin_x + 0.085}] 1.215 input 7
lull_pin COUT_N $out 0.80 [expr {$out + 0.17}] 1.40 output 8
lull_port_order {A B CIN VGND VNB VPB VPWR COUT_N}
