# Magic procedures for lull_sc cells on the sky130_fd_sc_hd row.
# Kit-derived numbers come from template_numbers.tcl, which lullcarry.template writes.

source [file join [file dirname [info script]] template_numbers.tcl]

# DESIGN RULES USED BY THE PROCEDURES (um)
set rule(poly_l) 0.15         ;# gate length of every device
set rule(endcap) 0.13         ;# poly past diffusion
set rule(licon) 0.17
set rule(licon_gate) 0.055    ;# diffusion contact to gate
set rule(diff_licon) 0.04     ;# diffusion around a contact, along the strip
set rule(diff_licon_end) 0.06 ;# diffusion around a contact, across the strip
set rule(poly_licon) 0.05
set rule(poly_licon_end) 0.08
set rule(li_licon_end) 0.08
set rule(m1_mcon) 0.03
set rule(m1_mcon_end) 0.06
set rule(poly_space) 0.21
set rule(lvtn_gate) 0.18      ;# lvtn grown from an lvt gate by Magic
set rule(implant_width) 0.38  ;# lvtn.1a, lvtn.2, hvtp.1, hvtp.2
set rule(lvtn_hvtp) 0.38      ;# lvtn.9
set rule(hvtp_pfet) 0.18      ;# hvtp.4
set rule(nwell_pdiff) 0.18
set rule(implant_diff) 0.125  ;# nsdm and psdm around diffusion (n/psd.5a)
set rule(poly_licon_psdm) 0.11 ;# licon.9
set rule(poly_licon_diff) 0.19 ;# licon.14
set rule(ndiff_nwell) 0.34    ;# diff/tap.9

# Diffusion keeps the kit's distance from the side edges, so that two cells
# abutted in any flip keep diff/tap.3.
set rule(diff_edge) $tpl(diff_edge)

# IMPLANT PLAN
# Every kit cell draws hvtp from edge to edge up to the VPWR edge, and no lvtn.
# A cell of ours without hvtp there would leave kit hvtp in neighbouring rows
# touching at a corner only (hvtp.1, hvtp.2), so ours draw an hvtp band of the
# minimum width along the VPWR edge, and the p devices keep hvtp.4 below it.
set rule(hvtp_bottom) [expr {$tpl(height) - $rule(implant_width)}]
set rule(pdev_top) [expr {$rule(hvtp_bottom) - $rule(hvtp_pfet)}]
set rule(pdev_bottom) [expr {$tpl(nwell_bottom) + $rule(nwell_pdiff)}]

# Magic grows lvtn 0.18 um around each lvt gate. The n devices start high
# enough that the lvtn of a cell in the flipped row below lies lvtn.2 away, so
# lvtn never reaches a cell edge and never meets another cell's lvtn.
set rule(ndev_bottom) [expr {$rule(implant_width) / 2.0 + $rule(lvtn_gate)}]

# UNITS
proc um {value} {
    return "[format %.3f $value]um"
}

proc internal {value} {
    return [expr {round($value * 200.0)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# CELL FRAME
proc lull_frame {name sites} {
    global tpl rule cell
    set width [expr {$sites * $tpl(site)}]
    set cell(name) $name
    set cell(width) $width

    drc off
    snap internal
    cellname rename (UNNAMED) $name
    load $name

    # rails and their li1 beneath
    rect metal1 0 $tpl(vgnd_m1_bottom) $width $tpl(vgnd_m1_top)
    rect metal1 0 $tpl(vpwr_m1_bottom) $width $tpl(vpwr_m1_top)
    rect locali 0 $tpl(vgnd_li_bottom) $width $tpl(vgnd_li_top)
    rect locali 0 $tpl(vpwr_li_bottom) $width $tpl(vpwr_li_top)
    for {set site 0} {$site < $sites} {incr site} {
        set x [expr {$site * $tpl(site) + ($tpl(site) - 0.17) / 2.0}]
        rect mcon $x $tpl(vgnd_li_bottom) [expr {$x + 0.17}] $tpl(vgnd_li_top)
        rect mcon $x $tpl(vpwr_li_bottom) [expr {$x + 0.17}] $tpl(vpwr_li_top)
    }

    # wells; lull_nband raises the nwell above tall n devices
    lull_nwell $tpl(nwell_bottom)
    rect pwell 0 $tpl(vgnd_li_bottom) $width $tpl(nsdm_edge_top)

    # implants edge to edge; lull_pband moves psdm down to the p devices
    set cell(psdm_bottom) $tpl(psdm_edge_bottom)
    lull_hints

    # supply ports
    set x [expr {($tpl(site) - 0.17) / 2.0}]
    lull_port VPWR metal1 $x $tpl(vpwr_li_bottom) [expr {$x + 0.17}] $tpl(vpwr_li_top) inout power 1
    lull_port VGND metal1 $x $tpl(vgnd_li_bottom) [expr {$x + 0.17}] $tpl(vgnd_li_top) inout ground 2
    lull_port VPB nwell $x $tpl(vpwr_li_bottom) [expr {$x + 0.17}] $tpl(vpwr_li_top) inout power 3
    lull_port VNB pwell $x $tpl(vgnd_li_bottom) [expr {$x + 0.17}] $tpl(vgnd_li_top) inout ground 4

    property LEFclass CORE
    property LEFsite unithd
    property LEFsymmetry "X Y"
    property FIXED_BBOX "0 0 [internal $width] [internal $tpl(height)]"
}

proc lull_port {name layer x1 y1 x2 y2 direction use index} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port $name make $index
    port $name class $direction
    port $name use $use
    if {$use eq "power" || $use eq "ground"} {
        if {$layer eq "metal1"} {port $name shape abutment}
    }
}

# Port numbers in the order of the schematic's .subckt line
proc lull_port_order {names} {
    box values 0 0 0 0
    set index 1
    foreach name $names {
        port $name index $index
        incr index
    }
}

# DEVICE BANDS
# n devices from the lowest lvtn-safe height, p devices up to the hvtp band.
# nsdm runs edge to edge as in the kit's cells, and Magic grows the rest
# around the diffusion. psdm runs edge to edge down to the p devices' own
# implant edge, which keeps licon.9 for the poly contacts below it.
proc lull_nband {width} {
    global tpl rule cell
    set top [expr {$rule(ndev_bottom) + $width}]
    set nwell_bottom [expr {$top + $rule(ndiff_nwell)}]
    if {$nwell_bottom > $tpl(nwell_bottom)} {lull_nwell $nwell_bottom}
    rect pwell 0 $tpl(vgnd_li_bottom) $cell(width) [expr {max($tpl(nsdm_edge_top), $top + $rule(implant_diff))}]
    return [list $rule(ndev_bottom) $top]
}

proc lull_nwell {bottom} {
    global tpl cell
    box values [um [expr {-$tpl(nwell_overhang)}]] 0 [um [expr {$cell(width) + $tpl(nwell_overhang)}]] [um $tpl(height)]
    erase nwell
    rect nwell [expr {-$tpl(nwell_overhang)}] $bottom \
        [expr {$cell(width) + $tpl(nwell_overhang)}] $tpl(nwell_top)
}

# Least distance of diffusion from a side edge for an n band. An n band taller
# than the kit's must keep diff/tap.9 from a kit neighbour's nwell, which
# reaches past the edge, and its nsdm must keep nsdm spacing from a neighbour's
# nsdm that starts one nsdm spacing above the kit's nsdm edge (a tap's n tap).
proc lull_diff_edge {nband} {
    global tpl rule
    set top [lindex $nband 1]
    set edge $rule(diff_edge)
    set rise [expr {$tpl(nwell_bottom) - $top}]
    if {$rise < $rule(ndiff_nwell)} {
        set reach [expr {sqrt($rule(ndiff_nwell) ** 2 - max($rise, 0) ** 2)}]
        set edge [expr {max($edge, $tpl(nwell_overhang) + $reach)}]
    }
    set implant_top [expr {$top + $rule(implant_diff)}]
    set neighbour [expr {$tpl(nsdm_edge_top) + $rule(implant_width)}]
    set rise [expr {$neighbour - $implant_top}]
    if {$implant_top > $tpl(nsdm_edge_top) && $rise < $rule(implant_width)} {
        set reach [expr {sqrt($rule(implant_width) ** 2 - max($rise, 0) ** 2)}]
        set edge [expr {max($edge, $rule(implant_diff) + $reach)}]
    }
    return [expr {ceil($edge / 0.005 - 1e-6) * 0.005}]
}

proc lull_pband {width} {
    global tpl rule cell
    set bottom [expr {$rule(pdev_top) - $width}]
    if {$bottom < $rule(pdev_bottom) - 1e-6} {
        error "a p device $width um wide does not fit under the hvtp band"
    }
    set cell(psdm_bottom) [expr {$bottom - $rule(implant_diff)}]
    lull_hints
    return [list $bottom $rule(pdev_top)]
}

proc lull_hints {} {
    global tpl rule cell
    set width [internal $cell(width)]
    set cell(hints) [list \
        MASKHINTS_NSDM "0 [internal $tpl(nsdm_edge_bottom)] $width [internal $tpl(nsdm_edge_top)]" \
        MASKHINTS_PSDM "0 [internal $cell(psdm_bottom)] $width [internal $tpl(psdm_edge_top)]" \
        MASKHINTS_HVTP "0 [internal $rule(hvtp_bottom)] $width [internal $tpl(height)]"]
}

# Both device bands of a cell, with the distances and the contact window that
# follow from them. Sets nband, pband, nlo, nhi, plo, phi, gate_edge,
# diff_edge, contact_low and contact_high in the caller.
proc lull_bands {nwidth pwidth} {
    upvar 1 nband nband pband pband nlo nlo nhi nhi plo plo phi phi \
        gate_edge gate_edge diff_edge diff_edge contact_low contact_low contact_high contact_high
    set nband [lull_nband $nwidth]
    set pband [lull_pband $pwidth]
    lassign $nband nlo nhi
    lassign $pband plo phi
    set gate_edge [lull_gate_edge $nband]
    set diff_edge [lull_diff_edge $nband]
    lassign [lull_contact_window $nband] contact_low contact_high
}

# Range of poly contact centres between the bands: licon.14 from the n
# diffusion, and licon.9 from psdm, which lies below the p diffusion
proc lull_contact_window {nband} {
    global rule cell
    set half [expr {$rule(licon) / 2.0}]
    set low [expr {[lindex $nband 1] + $rule(poly_licon_diff) + $half}]
    set high [expr {$cell(psdm_bottom) - $rule(poly_licon_psdm) - $half}]
    if {$high < $low - 1e-6} {error "no room for poly contacts between the bands"}
    return [list $low $high]
}

# Least distance of a gate from a side edge for an n band. Every gate keeps the
# kit's distance of its hvt pFET gates, which keeps Magic's device rules
# (lvtn.3a, lvtn.3b, lvtn.9, hvtp.4) against any kit neighbour. The lvtn grown
# from the outer gates must also keep lvtn.9 from the kit's hvtp, which starts
# at the side edge, and neither tool checks that on the drawn layers.
proc lull_gate_edge {nband} {
    global tpl rule
    set lvtn_top [expr {[lindex $nband 1] + $rule(lvtn_gate)}]
    set rise [expr {$tpl(hvtp_edge_bottom) - $lvtn_top}]
    set edge $tpl(hvt_gate_edge)
    if {$rise < $rule(lvtn_hvtp)} {
        set reach [expr {sqrt($rule(lvtn_hvtp) ** 2 - max($rise, 0) ** 2)}]
        set edge [expr {max($edge, $rule(lvtn_gate) + $reach)}]
    }
    return [expr {ceil($edge / 0.005 - 1e-6) * 0.005}]
}

# Columns of one diffusion line from diff_edge: c is a contacted source or
# drain, u:WIDTH a shared one without contact, g a gate. The first gate keeps
# gate_edge from the side edge. Returns the left edge of every column, and the
# right end of the diffusion last.
proc lull_columns {pattern gate_edge diff_edge} {
    global rule
    set x $diff_edge
    set edges {}
    set previous ""
    foreach token $pattern {
        lassign [split $token :] kind width
        switch $kind {
            c {
                if {$previous eq "g"} {
                    set x [expr {$x + $rule(licon_gate)}]
                } else {
                    set x [expr {$x + $rule(diff_licon)}]
                }
                lappend edges $x
                set x [expr {$x + $rule(licon)}]
            }
            u {
                if {$width eq ""} {set width $rule(poly_space)}
                lappend edges $x
                set x [expr {$x + $width}]
            }
            g {
                if {$previous eq ""} {error "a line of diffusion must start with a contact"}
                if {$previous eq "c"} {set x [expr {$x + $rule(licon_gate)}]}
                if {[llength $edges] == 1} {set x [expr {max($x, $gate_edge)}]}
                lappend edges $x
                set x [expr {$x + $rule(poly_l)}]
            }
            default {error "unknown column $token"}
        }
        set previous $kind
    }
    if {$previous ne "c"} {error "a line of diffusion must end with a contact"}
    lappend edges [expr {$x + $rule(diff_licon)}]
    return $edges
}

# The last gate and the diffusion's end keep the same distances from the right edge
proc lull_check_right {last_gate gate_edge diff_end diff_edge} {
    global rule cell
    set space [expr {$cell(width) - $last_gate - $rule(poly_l)}]
    if {$space < $gate_edge - 1e-6} {
        error "last gate of $cell(name) lies $space um from the right edge, under $gate_edge um"
    }
    set space [expr {$cell(width) - $diff_end}]
    if {$space < $diff_edge - 1e-6} {
        error "diffusion of $cell(name) ends $space um from the right edge, under $diff_edge um"
    }
}

# Diffusion strip from x1 to x2 in a band
proc lull_diff {type x1 x2 band} {
    lassign $band y1 y2
    rect $type $x1 $y1 $x2 $y2
}

# Gate column with its left edge at x, across both bands
proc lull_gate {x nband ntype pband ptype} {
    global rule
    set x2 [expr {$x + $rule(poly_l)}]
    lassign $nband ny1 ny2
    lassign $pband py1 py2
    rect poly $x [expr {$ny1 - $rule(endcap)}] $x2 [expr {$py2 + $rule(endcap)}]
    rect $ntype $x $ny1 $x2 $ny2
    rect $ptype $x $py1 $x2 $py2
}

# Source or drain contact column from y1 to y2, left edge at x, with li1 past both ends
proc lull_sd {type x y1 y2} {
    global rule
    set x2 [expr {$x + $rule(licon)}]
    rect $type $x $y1 $x2 $y2
    rect locali $x [expr {$y1 - $rule(li_licon_end)}] $x2 [expr {$y2 + $rule(li_licon_end)}]
}

# Poly contact, cut centred at (xc, yc), with poly and li1 pads long in x or y;
# the li1 pad may lie the other way to the poly pad
proc lull_polycont {xc yc {along y} {li ""}} {
    global rule
    set half [expr {$rule(licon) / 2.0}]
    if {$li eq ""} {
        set li $along
    }
    if {$along eq "x"} {
        set px $rule(poly_licon_end); set py $rule(poly_licon)
    } else {
        set px $rule(poly_licon); set py $rule(poly_licon_end)
    }
    if {$li eq "x"} {
        set lx $rule(li_licon_end); set ly 0
    } else {
        set lx 0; set ly $rule(li_licon_end)
    }
    rect poly [expr {$xc - $half - $px}] [expr {$yc - $half - $py}] [expr {$xc + $half + $px}] [expr {$yc + $half + $py}]
    rect pc [expr {$xc - $half}] [expr {$yc - $half}] [expr {$xc + $half}] [expr {$yc + $half}]
    rect locali [expr {$xc - $half - $lx}] [expr {$yc - $half - $ly}] [expr {$xc + $half + $lx}] [expr {$yc + $half + $ly}]
}

# li1 to metal1 via, cut centred at (xc, yc), metal1 pad long in x or y
proc lull_via {xc yc {along x}} {
    global rule
    set half [expr {$rule(licon) / 2.0}]
    rect mcon [expr {$xc - $half}] [expr {$yc - $half}] [expr {$xc + $half}] [expr {$yc + $half}]
    if {$along eq "x"} {
        set ex $rule(m1_mcon_end)
        set ey $rule(m1_mcon)
    } else {
        set ex $rule(m1_mcon)
        set ey $rule(m1_mcon_end)
    }
    rect metal1 [expr {$xc - $half - $ex}] [expr {$yc - $half - $ey}] [expr {$xc + $half + $ex}] [expr {$yc + $half + $ey}]
}

# Signal pin on li1
proc lull_pin {name x1 y1 x2 y2 direction index} {
    lull_port $name locali $x1 $y1 $x2 $y2 $direction signal $index
}

# Input pin on the li1 pad of a poly contact long in x (across) or in y (along)
proc lull_pin_across {name xc yc index} {
    lull_pin $name [expr {$xc - 0.165}] [expr {$yc - 0.085}] [expr {$xc + 0.165}] [expr {$yc + 0.085}] input $index
}

proc lull_pin_along {name xc yc index} {
    lull_pin $name [expr {$xc - 0.085}] [expr {$yc - 0.165}] [expr {$xc + 0.085}] [expr {$yc + 0.165}] input $index
}

# FINISH
# Magic 8.3.629 saves a MASKHINTS property set by the property command with no
# value, and drops it on the next load. The hints are therefore written into
# the saved .mag and the cell is read back, so the GDS and every later reader
# of the .mag see the same implants. The timestamp is fixed at 0 so that a
# rebuilt .mag equals the committed one.
proc lull_finish {folder} {
    global cell
    file mkdir $folder
    cd $folder
    set path $cell(name).mag
    select top cell
    save $cell(name)

    set handle [open $path r]
    set lines [split [string trimright [read $handle] "\n"] "\n"]
    close $handle
    set text {}
    foreach line $lines {
        if {[string match "timestamp *" $line]} {
            set line "timestamp 0"
        }
        if {[string match "string MASKHINTS_*" $line]} {
            continue
        }
        if {$line eq "<< end >>"} {
            foreach {key value} $cell(hints) {
                lappend text "string $key $value"
            }
        }
        lappend text $line
    }
    set handle [open $path w]
    puts $handle [join $text "\n"]
    close $handle

    flush $cell(name)
    load $cell(name)
}
