# ==============================================================================
# lna_network.tcl  -  LNA capacitors, pseudoresistors and settle ties
# ==============================================================================
# Run from the project root through the kit's magicrc (make gds). Metal use:
# devices own Metal1 and Metal2, straps and buses run on Metal3, the plate
# bottoms and their lines on Metal5 and Metal4, and the gate nets on TopMetal2.
# x = 0 is the axis of symmetry: side p (gate_p, out_n) is on the left.

set gds_file build/gds/lna_network.gds

source layout/draw.tcl

# ==============================================================================
# Cells
# ==============================================================================

set mos {guard 0 viagate 0}
# the 0.15 um devices need their gate contacts moved out (M1.b)
set cell_pr     [generate sg13g2::sg13_lv_pmos w 0.15 l 20 nf 1 gate_to_polycont 0.36 {*}$mos]
set cell_pr_mid [generate sg13g2::sg13_lv_pmos w 0.15 l 20 nf 2 conn_gates 1 gate_to_polycont 0.36 {*}$mos]
set cell_follow [generate sg13g2::sg13_lv_nmos w 0.3 l 8 nf 1 {*}$mos]
set cell_tg_n   [generate sg13g2::sg13_lv_nmos w 0.3 l 0.5 nf 1 {*}$mos]
set cell_tg_p   [generate sg13g2::sg13_lv_pmos w 0.3 l 0.5 nf 1 {*}$mos]
set cell_c1     [generate sg13g2::cap_cmim w 70.5 l 70.5]
set cell_c2     [generate sg13g2::cap_cmim w 11.88 l 11.88]

cellname create lna_network
load lna_network

# ==============================================================================
# Capacitor arrays
# ==============================================================================
# Plates sit on a pitch of their Metal5 plus a gap: 2.4 um between columns and
# 6 um between rows, where each plate's bottom takes a Metal5 tab down to its
# Metal4 line. Every array is ringed by dummy strips at the same gaps, whose
# two plates are tied to vss, so that every plate edge sees the same neighbour.

set c1_half   [lindex $geometry($cell_c1,bounds) 2]
set c2_half   [lindex $geometry($cell_c2,bounds) 2]
set col_gap   2.4
set row_gap   6.0

# ring of four dummy strips and four corner ties around an array whose outer
# plate edges (Metal5) are at +-ex, +-ey; strip is the strip's MIM width
proc dummy_ring {name x0 y0 ex ey strip} {
    global col_gap row_gap
    set metal [expr {$strip + 1.2}]
    set xs [expr {$ex + $col_gap + $metal / 2.0}]
    set ys [expr {$ey + $row_gap + $metal / 2.0}]
    set xo [expr {$xs + $metal / 2.0}]
    set long_x [expr {2.0 * $xo - 1.2}]
    set long_y [expr {2.0 * $ey - 1.2}]
    set cell_h [generate sg13g2::cap_cmim w $long_x l $strip]
    set cell_v [generate sg13g2::cap_cmim w $strip l $long_y]
    place ${name}_top    $cell_h $x0 [expr {$y0 + $ys}]
    place ${name}_bottom $cell_h $x0 [expr {$y0 - $ys}]
    place ${name}_left   $cell_v [expr {$x0 - $xs}] $y0
    place ${name}_right  $cell_v [expr {$x0 + $xs}] $y0

    # corners: both plates joined by TopVia1 outside the MIM
    foreach sx {-1 1} {
        foreach sy {-1 1} {
            set xc [expr {$x0 + $sx * $xs}]
            set y_in [expr {$y0 + $sy * $ey}]
            set y_out [expr {$y0 + $sy * ($ey + $row_gap)}]
            rect m5 [expr {$xc - $metal / 2.0}] [expr {$y_in - $sy * 0.6}] [expr {$xc + $metal / 2.0}] [expr {$y_out + $sy * 0.6}]
            rect m6 [expr {$xc - $metal / 2.0 + 0.8}] [expr {$y_in - $sy * 1.4}] [expr {$xc + $metal / 2.0 - 0.8}] [expr {$y_out + $sy * 1.4}]
            set yv [expr {($y_in + $y_out) / 2.0}]
            foreach dy {-1.5 0 1.5} {
                rect via5 [expr {$xc - 0.31}] [expr {$yv + $dy - 0.31}] [expr {$xc + 0.31}] [expr {$yv + $dy + 0.31}]
            }
        }
    }
    return [list $xs $ys $metal]
}

# Metal5 tab from a plate's bottom edge to its line, with Via4 cuts on the line
proc bottom_tab {x y_edge y_line half} {
    rect m5 [expr {$x - $half}] [expr {$y_line - 0.5}] [expr {$x + $half}] [expr {$y_edge + 0.1}]
    set step [expr {$half * 0.6}]
    foreach dx [list -$step 0 $step] { via 4 [expr {$x + $dx}] $y_line }
}

# TopVia2 cuts on a plate's top along a TopMetal2 line
proc top_taps {x y offsets} {
    foreach dx $offsets { topvia2 [expr {$x + $dx}] $y }
}

# ------------------------------------------------------------------------------
# C1: n p n p / p p n n / n p n p, six plates a side
# ------------------------------------------------------------------------------
# Each row is its own mirror image with the sides swapped, so that both sides
# have the same neighbours and the same edges on the dummy ring, and the rows
# share one centroid (design note 50).

set c1_pitch_x [expr {2 * $c1_half + $col_gap}]
set c1_pitch_y [expr {2 * $c1_half + $row_gap}]
set c1_pattern {{n p n p} {p p n n} {n p n p}}
set c1_cols    [list [expr {-1.5 * $c1_pitch_x}] [expr {-0.5 * $c1_pitch_x}] [expr {0.5 * $c1_pitch_x}] [expr {1.5 * $c1_pitch_x}]]
set c1_rows    [list $c1_pitch_y 0.0 -$c1_pitch_y]
set c1_ex      [expr {1.5 * $c1_pitch_x + $c1_half}]
set c1_ey      [expr {$c1_pitch_y + $c1_half}]

set plate 0
foreach y $c1_rows pattern $c1_pattern {
    foreach x $c1_cols side $pattern {
        place c1_[incr plate]$side $cell_c1 $x $y
    }
}
lassign [dummy_ring c1_dummy 0 0 $c1_ex $c1_ey 8.0] c1_ring_x c1_ring_y c1_ring_w

# ------------------------------------------------------------------------------
# C2: p n / n p, two 214 fF units a side
# ------------------------------------------------------------------------------

set y_pmos     -150.0
set c2_dy      [expr {$c2_half + $row_gap / 2.0}]
set c2_dx      [expr {$c2_half + $col_gap / 2.0}]
set y_c2       [expr {$y_pmos - 2.5 - $c2_dy}]
set c2_pattern {{p n} {n p}}
set c2_cols    [list -$c2_dx $c2_dx]
set c2_rows    [list [expr {$y_c2 + $c2_dy}] [expr {$y_c2 - $c2_dy}]]
set c2_ex      [expr {$c2_dx + $c2_half}]
set c2_ey      [expr {$c2_dy + $c2_half}]

set plate 0
foreach y $c2_rows pattern $c2_pattern {
    foreach x $c2_cols side $pattern {
        place c2_[incr plate]$side $cell_c2 $x $y
    }
}
lassign [dummy_ring c2_dummy 0 $y_c2 $c2_ex $c2_ey 4.0] c2_ring_x c2_ring_y c2_ring_w

# ==============================================================================
# Pseudoresistors and settle ties
# ==============================================================================
# Each pseudoresistor is placed along u, the distance from its inner end: the
# b device (output side) innermost, the shared middle pair, then the a device
# (gate side) outermost. Every PMOS sits in its own n-well ring tied to its own
# outer terminal. The followers and sinks lie in a row below, each follower
# under the terminal that it follows.

set y_nmos     [expr {$y_pmos - 10.0}]
set pr_x0      45.0
set u_b        0.0
set u_mid      39.1
set u_a        78.2
set pr_col     [lindex $geometry($cell_pr,cols) 1]
set mid_col    [lindex $geometry($cell_pr_mid,cols) 2]
set fol_col    [lindex $geometry($cell_follow,cols) 1]
set pr_gate    $geometry($cell_pr,gate)
set fol_gate   $geometry($cell_follow,gate)
set ring_dx    [expr {$pr_col + 1.68}]
set ring_mid   [expr {$mid_col + 1.76}]
set ring_dy    2.2

proc ux {side u} {
    global pr_x0
    return [expr {$side * ($pr_x0 + $u)}]
}

# followers (f) and sinks (s) along u, and the ends of their row
set nmos_row {
    fa  89.42
    sa  80.42
    fm  40.1
    sm  49.1
    fb -11.22
    sb  -2.22
}
set u_lo [expr {-11.22 - $fol_col - 1.8}]
set u_hi [expr {89.42 + $fol_col + 1.8}]

foreach {side tag} {-1 p 1 n} {
    place pa$tag $cell_pr     [ux $side $u_a]   $y_pmos
    place pm$tag $cell_pr_mid [ux $side $u_mid] $y_pmos
    place pb$tag $cell_pr     [ux $side $u_b]   $y_pmos
    foreach {name u} $nmos_row {
        place $name$tag $cell_follow [ux $side $u] $y_nmos
    }
}

# settle ties: NMOS on the outer side, PMOS in its own well
set y_tie   [expr {$y_nmos - 40.0}]
set tie_x   150.0
set tie_dx  2.5
foreach {name x side} [list tgp -$tie_x -1 tgn $tie_x 1 to 0 -1] {
    place ${name}_n $cell_tg_n [expr {$x + $side * $tie_dx}] $y_tie
    place ${name}_p $cell_tg_p [expr {$x - $side * $tie_dx}] $y_tie
}

# ------------------------------------------------------------------------------
# Wells and substrate rings
# ------------------------------------------------------------------------------

foreach side {-1 1} {
    foreach {u dx} [list $u_a $ring_dx $u_mid $ring_mid $u_b $ring_dx] {
        well [ux $side $u] $y_pmos [expr {2 * $dx}] [expr {2 * $ring_dy}]
    }
    ring ptap [ux $side [expr {($u_lo + $u_hi) / 2.0}]] $y_nmos [expr {$u_hi - $u_lo}] 4.0
}

set tie_ring_dx 2.2
set tie_ring_dy 2.0
set tie_guard_dy 4.0

# The substrate ring goes first: the kit's ring routine repaints the substrate
# inside it, which would turn the well's own ring into a p tap.
foreach {name x side} [list tgp -$tie_x -1 tgn $tie_x 1 to 0 -1] {
    set xn [devx ${name}_n]
    set xp [devx ${name}_p]
    set x_lo [expr {min($xn - 1.8, $xp - $tie_ring_dx - 2.0)}]
    set x_hi [expr {max($xn + 1.8, $xp + $tie_ring_dx + 2.0)}]
    ring ptap [expr {($x_lo + $x_hi) / 2.0}] $y_tie [expr {$x_hi - $x_lo}] [expr {2 * $tie_guard_dy}]
    well $xp $y_tie [expr {2 * $tie_ring_dx}] [expr {2 * $tie_ring_dy}]
}

# ==============================================================================
# Routing
# ==============================================================================

# Metal3 buses below the settle ties: vdd, then vss, the two switching lines
# and vss again, so that a vss track lies between the ties and the lines
set y_vdd_bus    [expr {$y_tie - 5.5}]
set y_vss_bus    [expr {$y_tie - 6.5}]
set y_settle     [expr {$y_tie - 7.5}]
set y_settle_b   [expr {$y_tie - 8.5}]
set y_vss_low    [expr {$y_tie - 9.5}]
set y_vg_ref     [expr {$y_tie + 4.5}]
set y_pr_vdd     [expr {$y_nmos - 3.5}]
set y_pr_bias    [expr {$y_nmos - 4.5}]
set y_gate_bus   -142.0
set x_gate_trunk 170.0
set x_in_trunk   162.0
set x_out        [expr {$pr_x0 - $ring_dx}]

# ------------------------------------------------------------------------------
# C1 bottoms: in_p and in_n lines under each row
# ------------------------------------------------------------------------------

set lines_p {}
set lines_n {}
foreach y $c1_rows pattern $c1_pattern {
    set edge [expr {$y - $c1_half}]
    set y_p [expr {$edge - 1.5}]
    set y_n [expr {$edge - 3.5}]
    set xs_p {}
    set xs_n {}
    foreach x $c1_cols side $pattern {
        bottom_tab $x $edge [set y_$side] 5.0
        lappend xs_$side $x
    }
    hwire m4 $y_p -$x_in_trunk [expr {[tcl::mathfunc::max {*}$xs_p] + 5.0}] 1.0
    hwire m4 $y_n [expr {[tcl::mathfunc::min {*}$xs_n] - 5.0}] $x_in_trunk 1.0
    lappend lines_p $y_p
    lappend lines_n $y_n
}
vwire m4 -$x_in_trunk [lindex $lines_p 0] [lindex $lines_p end] 1.0
vwire m4  $x_in_trunk [lindex $lines_n 0] [lindex $lines_n end] 1.0

# ------------------------------------------------------------------------------
# C1 tops: gate lines on TopMetal2 over each row
# ------------------------------------------------------------------------------
# Both gate lines cross the whole row, gate_p leaving to the left trunk and
# gate_n to the right one, so that the two nets see the same plates.

set c1_taps {-24 -12 0 12 24}
foreach y $c1_rows pattern $c1_pattern {
    set y_p [expr {$y + 17.0}]
    set y_n [expr {$y - 17.0}]
    hwire m7 $y_p -$x_gate_trunk [expr {$c1_ex - 0.8}] 2.0
    hwire m7 $y_n [expr {-$c1_ex + 0.8}] $x_gate_trunk 2.0
    foreach x $c1_cols side $pattern {
        top_taps $x [set y_$side] $c1_taps
    }
}

# both trunks run the same length, so the two gate nets carry equal loads
set y_trunk_top [expr {[lindex $c1_rows 0] + 17.0}]
vwire m7 -$x_gate_trunk $y_trunk_top $y_tie 2.0
vwire m7  $x_gate_trunk $y_trunk_top $y_tie 2.0

# ------------------------------------------------------------------------------
# Dummy rings to vss
# ------------------------------------------------------------------------------

# C1 ring to the C2 ring on Metal5, and the C2 ring down to the vss bus
set y_c1_ring_low [expr {-$c1_ring_y - $c1_ring_w / 2.0}]
set y_c2_ring_top [expr {$y_c2 + $c2_ring_y + $c2_ring_w / 2.0}]
rect m5 -2.0 [expr {$y_c2_ring_top - 0.5}] 2.0 [expr {$y_c1_ring_low + 0.5}]
set y_c2_ring_low [expr {$y_c2 - $c2_ring_y - $c2_ring_w / 2.0}]
foreach side {-1 1} {
    set x [expr {$side * $c2_ring_x}]
    rect m5 [expr {$x - 1.0}] [expr {$y_c2_ring_low - 2.5}] [expr {$x + 1.0}] [expr {$y_c2_ring_low + 0.5}]
    via 4 $x [expr {$y_c2_ring_low - 2.0}]
    vwire m4 $x [expr {$y_c2_ring_low - 2.0}] $y_vss_bus
    via 3 $x $y_vss_bus
}

# ------------------------------------------------------------------------------
# C2 bottoms and tops
# ------------------------------------------------------------------------------

foreach y $c2_rows pattern $c2_pattern {
    set edge [expr {$y - $c2_half}]
    set y_p [expr {$edge - 1.5}]
    set y_n [expr {$edge - 3.5}]
    foreach x $c2_cols side $pattern {
        bottom_tab $x $edge [set y_$side] 3.0
    }
    hwire m4 $y_p -$x_out [expr {$c2_dx + 3.0}] 1.0
    hwire m4 $y_n [expr {-$c2_dx - 3.0}] $x_out 1.0

    set y_gp [expr {$y + 2.5}]
    set y_gn [expr {$y - 2.5}]
    hwire m7 $y_gp -$c2_ring_x [expr {$c2_ex - 0.5}] 2.0
    hwire m7 $y_gn [expr {-$c2_ex + 0.5}] $c2_ring_x 2.0
    foreach x $c2_cols side $pattern {
        top_taps $x [set y_g$side] {-2.0 2.0}
    }
}
set y_c2_low [expr {[lindex $c2_rows 1] - 2.5}]
vwire m7 -$c2_ring_x $y_gate_bus $y_c2_low 2.0
vwire m7  $c2_ring_x $y_gate_bus $y_c2_low 2.0
hwire m7 $y_gate_bus -$x_gate_trunk -$c2_ring_x 2.0
hwire m7 $y_gate_bus  $c2_ring_x $x_gate_trunk 2.0

# ------------------------------------------------------------------------------
# Pseudoresistors
# ------------------------------------------------------------------------------

# column of one single-finger device that faces another
proc facing {name other} {
    return [expr {[devx $other] > [devx $name] ? 1 : 0}]
}

# Metal2 pad on a narrow column, the minimum area that a Via2 needs (M2.d)
proc pad {x y} {
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
}

foreach {side tag} {-1 p 1 n} {
    set yp $y_pmos
    set yn $y_nmos

    # column contacts grown up to the gate contact spacing (M1.d)
    foreach device [list pa$tag pm$tag pb$tag] {
        for {set k 0} {$k < [cols $device]} {incr k} {
            set x [colx $device $k]
            rect m1 [expr {$x - 0.15}] [expr {$yp - 0.17}] [expr {$x + 0.15}] [expr {$yp + 0.17}]
        }
    }

    # a and b: outer columns tied to their own ring sides
    set x_a  [ux $side [expr {$u_a + $pr_col}]]
    set x_ra [ux $side [expr {$u_a + $ring_dx}]]
    set x_b  [ux $side [expr {$u_b - $pr_col}]]
    set x_rb [ux $side [expr {$u_b - $ring_dx}]]
    foreach {x ring} [list $x_a $x_ra $x_b $x_rb] {
        hwire m2 $yp $x $ring 0.3
        via 1 $ring $yp
    }

    # inner nodes across the well gap on Metal3
    foreach {u1 u2} [list [expr {$u_a - $pr_col}] [expr {$u_mid + $mid_col}] \
                          [expr {$u_mid - $mid_col}] [expr {$u_b + $pr_col}]] {
        foreach u [list $u1 $u2] {
            pad [ux $side $u] $yp
            via 2 [ux $side $u] $yp
        }
        hwire m3 $yp [ux $side $u1] [ux $side $u2]
    }

    # mid column up to its ring
    set x_mid [ux $side $u_mid]
    vwire m2 $x_mid $yp [expr {$yp + $ring_dy}] 0.3
    via 1 $x_mid [expr {$yp + $ring_dy}]

    # followers: gate stub up to the followed terminal
    foreach {name u_term} [list fa [expr {$u_a + $pr_col}] fm $u_mid fb [expr {$u_b - $pr_col}]] {
        set x [ux $side $u_term]
        via 1 $x [expr {$yn + $fol_gate}]
        vwire m2 $x [expr {$yn + $fol_gate}] $yp 0.3
    }

    # PMOS gates down to the follower-sink joints
    foreach {follower sink u_stub} {fa sa 84.92 fm sm 44.6 fb sb -6.72} {
        set x [ux $side $u_stub]
        set x1 [colx $follower$tag [facing $follower$tag $sink$tag]]
        set x2 [colx $sink$tag [facing $sink$tag $follower$tag]]
        rect m1 [expr {min($x1, $x2) - 0.13}] [expr {$yn - 0.105}] [expr {max($x1, $x2) + 0.13}] [expr {$yn + 0.105}]
        rect m2 [expr {min($x1, $x2) - 0.15}] [expr {$yn - 0.25}] [expr {max($x1, $x2) + 0.15}] [expr {$yn + 0.25}]
        via 1 $x [expr {$yp - $pr_gate}]
        vwire m2 $x [expr {$yp - $pr_gate}] $yn 0.3
    }

    # follower drains to vdd, sink sources to the ring, sink gates to the bias
    set ring_low [expr {$yn - 2.0}]
    foreach {follower sink} {fa sa fm sm fb sb} {
        set outer_f [expr {1 - [facing $follower$tag $sink$tag]}]
        set outer_s [expr {1 - [facing $sink$tag $follower$tag]}]
        set x [colx $follower$tag $outer_f]
        widen $follower$tag $outer_f
        vwire m2 $x $yn $y_pr_vdd 0.3
        via 2 $x $y_pr_vdd
        set x [colx $sink$tag $outer_s]
        widen $sink$tag $outer_s
        vwire m2 $x $yn $ring_low 0.3
        via 1 $x $ring_low
        set x [devx $sink$tag]
        via 1 $x [expr {$yn - $fol_gate}]
        vwire m2 $x [expr {$yn - $fol_gate}] $y_pr_bias 0.3
        via 2 $x $y_pr_bias
    }

    # gate net from the TopMetal2 bus down onto the a ring
    stack 1 5 $x_ra $yp
    topvia $x_ra $yp
    topvia2 $x_ra $yp
    vwire m7 $x_ra $yp $y_gate_bus 2.0

    # output net: b ring up a Metal4 riser that joins the C2 lines
    set x [expr {$side * $x_out}]
    stack 1 4 $x $yp
    vwire m4 $x $yp $y_tie 1.0

    # ring of the NMOS row to vss at its outer end
    set x [ux $side $u_hi]
    stack 1 4 $x $y_nmos
    vwire m4 $x $y_nmos $y_vss_bus 1.0
    via 3 $x $y_vss_bus

    # vdd line down to the bus
    set x [ux $side [expr {$u_hi + 1.6}]]
    via 3 $x $y_pr_vdd
    vwire m4 $x $y_pr_vdd $y_vdd_bus 1.0
    via 3 $x $y_vdd_bus
}
hwire m3 $y_pr_vdd  [ux -1 [expr {$u_hi + 1.6}]] [ux 1 [expr {$u_hi + 1.6}]]
hwire m3 $y_pr_bias [devx sap] [devx san]

# ------------------------------------------------------------------------------
# Settle ties
# ------------------------------------------------------------------------------
# Column a (outer, or the output on the right for the output short) takes a
# Metal3 strap at the device row; column b joins on Metal2 above the devices.

foreach {name x side} [list tgp -$tie_x -1 tgn $tie_x 1 to 0 -1] {
    set n ${name}_n
    set p ${name}_p
    set k_out [expr {$side < 0 ? 0 : 1}]
    set k_in  [expr {1 - $k_out}]
    set x_an [colx $n $k_out]
    set x_ap [colx $p $k_out]
    set x_bn [colx $n $k_in]
    set x_bp [colx $p $k_in]
    foreach {dev k} [list $n 0 $n 1 $p 0 $p 1] { widen $dev $k }
    via 2 $x_an $y_tie
    via 2 $x_ap $y_tie
    set y_b [expr {$y_tie + 1.2}]
    vwire m2 $x_bn $y_tie $y_b 0.3
    vwire m2 $x_bp $y_tie $y_b 0.3
    hwire m2 $y_b $x_bn $x_bp 0.3

    # gates: a Metal1 tail below the gate contact keeps the via off the
    # columns, and one above gives the unused contact its area
    foreach {dev y_line} [list $n $y_settle $p $y_settle_b] {
        set xg [devx $dev]
        set yg [expr {$y_tie - $fol_gate}]
        vwire m1 $xg [expr {$y_tie + $fol_gate}] [expr {$y_tie + 0.8}] 0.2
        vwire m1 $xg $yg [expr {$y_tie - 0.95}] 0.2
        via 1 $xg [expr {$y_tie - 0.95}]
        vwire m2 $xg [expr {$y_tie - 0.95}] $y_line 0.3
        via 2 $xg $y_line
    }

    # wells to vdd, rings to vss
    set xw [expr {[devx $p] + 1.0}]
    via 1 $xw [expr {$y_tie - $tie_ring_dy}]
    set xr [expr {[devx $n] + $side * 1.0}]
    via 1 $xr [expr {$y_tie - $tie_guard_dy}]
    vwire m2 $xr [expr {$y_tie - $tie_guard_dy}] $y_vss_bus 0.3
    via 2 $xr $y_vss_bus
    vwire m2 $xw [expr {$y_tie - $tie_ring_dy}] $y_vdd_bus 0.3
    via 2 $xw $y_vdd_bus

    if {$name eq "to"} {
        # output short: a to out_p on the right, b to out_n on the left
        hwire m3 $y_tie $x_an $x_out
        via 3 $x_out $y_tie
        via 2 $x_bn $y_b
        hwire m3 $y_b -$x_out $x_bn
        via 3 -$x_out $y_b
    } else {
        # a to the gate trunk, b to vg_ref
        set x_stack [expr {$side * ($tie_x + 6.0)}]
        hwire m3 $y_tie $x_stack $x_ap
        stack 3 5 $x_stack $y_tie
        topvia $x_stack $y_tie
        topvia2 $x_stack $y_tie
        hwire m7 $y_tie $x_stack [expr {$side * $x_gate_trunk}] 2.0
        vwire m2 $x_bp $y_b $y_vg_ref 0.3
        via 2 $x_bp $y_vg_ref
    }
}

hwire m3 $y_vg_ref   [colx tgp_p 1] [colx tgn_p 0]
hwire m3 $y_settle   [devx tgp_n] [devx tgn_n]
hwire m3 $y_settle_b [devx tgp_p] [devx tgn_p]
hwire m3 $y_vdd_bus  [expr {-$tie_x - 4.0}] [expr {$tie_x + 4.0}]
hwire m3 $y_vss_bus  [expr {-$tie_x - 4.0}] [expr {$tie_x + 4.0}]
hwire m3 $y_vss_low  [expr {-$tie_x - 4.0}] [expr {$tie_x + 4.0}]
foreach x [list [expr {-$tie_x - 4.0}] [expr {$tie_x + 4.0}]] {
    vwire m4 $x $y_vss_bus $y_vss_low 1.0
    via 3 $x $y_vss_bus
    via 3 $x $y_vss_low
}

# ------------------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------------------

tag vdd      m3 0 $y_vdd_bus
tag vss      m3 0 $y_vss_bus
tag in_p     m4 -$x_in_trunk 0
tag in_n     m4  $x_in_trunk 0
tag gate_p   m7 -$x_gate_trunk 0
tag gate_n   m7  $x_gate_trunk 0
tag out_p    m4  $x_out [expr {$y_tie + 2.5}]
tag out_n    m4 -$x_out [expr {$y_tie + 2.5}]
tag settle   m3 0 $y_settle
tag settle_b m3 0 $y_settle_b
tag vg_ref   m3 0 $y_vg_ref
tag vb_prl   m3 0 $y_pr_bias

# ==============================================================================
# Output
# ==============================================================================

file mkdir [file dirname $gds_file]
gds write $gds_file
quit -noprompt
