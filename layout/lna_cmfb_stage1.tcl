# ==============================================================================
# lna_cmfb_stage1.tcl  -  LNA first-stage common-mode amplifier layout
# ==============================================================================
# Straps run on Metal3, risers on Metal4. The sense row and both tail rows
# are ordered a1, a2, b2, b1, so the sense and reference halves share their
# centroid. The two devices of a tail chain are offset by the width of one
# device, so that the drain of the upper one sits over the source of the lower
# one and their middle node is a straight Metal2 join.

set gds_file build/gds/lna_cmfb_stage1.gds

source layout/draw.tcl

# ==============================================================================
# Cells
# ==============================================================================

set mos {guard 0 viagate 0}
set cell_tail  [generate sg13g2::sg13_lv_pmos w 1 l 2 nf 1 {*}$mos]
set cell_sense [generate sg13g2::sg13_lv_pmos w 4 l 1 nf 1 {*}$mos]
set cell_nmos  [generate sg13g2::sg13_lv_nmos w 1 l 2 nf 1 {*}$mos]
set cell_res   [generate sg13g2::rhigh w 0.5 l 45 bar 0 guard 0]

cellname create lna_cmfb_stage1
load lna_cmfb_stage1

# ==============================================================================
# Placement
# ==============================================================================

# rows
set y_source   21.9
set y_tail     19.5
set y_sense    9.0
set y_mirror   0.0
set y_res     -29.0

set chain_dx   4.0
set stagger    1.19
set sense_dx   9.0
set mirror_dx  4.0
set res_dx     1.2
set res_end    22.78

# tail chains: the upper device sits on vdd, the lower one on its pair
foreach {chain k} {a1 -1.5 a2 -0.5 b2 0.5 b1 1.5} {
    set x [expr {$k * $chain_dx}]
    place ps$chain $cell_tail [expr {$x + $stagger}] $y_source
    place pt$chain $cell_tail [expr {$x - $stagger}] $y_tail
}
place sdum1 $cell_tail [expr {-2.5 * $chain_dx + $stagger}] $y_source
place sdum2 $cell_tail [expr {2.5 * $chain_dx + $stagger}] $y_source
place tdum1 $cell_tail [expr {-2.5 * $chain_dx - $stagger}] $y_tail
place tdum2 $cell_tail [expr {2.5 * $chain_dx - $stagger}] $y_tail
place pd    $cell_tail [expr {3.5 * $chain_dx - $stagger}] $y_tail

foreach {name k} {pa1 -1.5 pa2 -0.5 pb2 0.5 pb1 1.5} {
    place $name $cell_sense [expr {$k * $sense_dx}] $y_sense
}

foreach {name k} {ndum1 -1.5 nd -0.5 nm 0.5 ndum2 1.5} {
    place $name $cell_nmos [expr {$k * $mirror_dx}] $y_mirror
}

# resistor array: dummy, then a and b units alternating, then dummy
set units {}
for {set i 1} {$i <= 12} {incr i} { lappend units rda$i rdb$i }
set units [concat rdum1 $units rdum2]
set k 0
foreach name $units {
    place $name $cell_res [expr {($k - 12.5) * $res_dx}] $y_res
    incr k
}
set y_res_top    [expr {$y_res + $res_end}]
set y_res_bottom [expr {$y_res - $res_end}]

# ------------------------------------------------------------------------------
# Wells and substrate rings
# ------------------------------------------------------------------------------

set tail_ring_x1  -14.3
set tail_ring_x2   16.0
set tail_ring_y1  [expr {$y_tail - 2.4}]
set tail_ring_y2  [expr {$y_source + 2.4}]
set sense_ring_dx  2.3
set sense_ring_dy  3.6
set mirror_ring_x  8.5
set mirror_ring_dy 2.0
set res_ring_x     17.0
set res_ring_y1   [expr {$y_res_bottom - 1.65}]
set res_ring_y2   [expr {$y_res_top + 1.65}]

well [expr {($tail_ring_x1 + $tail_ring_x2) / 2.0}] [expr {($tail_ring_y1 + $tail_ring_y2) / 2.0}] \
     [expr {$tail_ring_x2 - $tail_ring_x1}] [expr {$tail_ring_y2 - $tail_ring_y1}]
foreach name {pa1 pa2 pb2 pb1} {
    well [devx $name] $y_sense [expr {2 * $sense_ring_dx}] [expr {2 * $sense_ring_dy}]
}
ring ptap 0 $y_mirror [expr {2 * $mirror_ring_x}] [expr {2 * $mirror_ring_dy}]
ring ptap 0 $y_res [expr {2 * $res_ring_x}] [expr {$res_ring_y2 - $res_ring_y1}]

# ==============================================================================
# Routing
# ==============================================================================

set y_vbp_top    [expr {$y_source + 1.6}]
set y_vbp_bottom [expr {$y_tail - 1.6}]
set x_vbp        -13.0
set y_gate       [expr {$y_sense - 5.5}]
set y_dsen_gate  [expr {$y_mirror + 1.6}]

# ------------------------------------------------------------------------------
# Tails
# ------------------------------------------------------------------------------

foreach name {sdum1 psa1 psa2 psb2 psb1 sdum2 tdum1 pta1 pta2 ptb2 ptb1 tdum2 pd} {
    widen $name 0
    widen $name 1
}

# vdd on the upper row sources, the dummies and pd's source
set y_vdd [strap sdum1 {0 1} 0.325 0.29 [list $tail_ring_x1 $tail_ring_x2]]
foreach name {psa1 psa2 psb2 psb1} { strap $name {1} 0.325 0.29 }
strap sdum2 {0 1} 0.325 0.29
set y_vdd_low [strap tdum1 {0 1} 0.325 0.29 [list $tail_ring_x1]]
strap tdum2 {0 1} 0.325 0.29 [list $tail_ring_x2]
strap pd {1} 0.325 0.29
foreach y [list $y_vdd $y_vdd_low] {
    stack 1 3 $tail_ring_x1 $y
    stack 1 3 $tail_ring_x2 $y
}
foreach name {sdum1 sdum2 tdum1 tdum2} { gate_stub $name top 0 [devy $name 0.325] }

# middle nodes sa1 to sb2
foreach chain {a1 a2 b2 b1} {
    vwire m2 [colx ps$chain 0] $y_tail $y_source 0.3
}

# vbp from above and below, joined at the left
foreach chain {a1 a2 b2 b1} {
    gate_stub ps$chain top 0 $y_vbp_top
    gate_stub pt$chain bottom 0 $y_vbp_bottom
}
hwire m3 $y_vbp_top $x_vbp [devx psb1] 0.3
hwire m3 $y_vbp_bottom $x_vbp [devx ptb1] 0.3
vwire m4 $x_vbp $y_vbp_bottom $y_vbp_top
via 3 $x_vbp $y_vbp_top
via 3 $x_vbp $y_vbp_bottom

# tail_ctl diode
set x_tail_ctl [colx pd 0]
set y_tail_ctl [devy pd -0.325]
via 2 $x_tail_ctl $y_tail_ctl
gate_stub pd bottom 0 $y_tail_ctl
hwire m3 $y_tail_ctl $x_tail_ctl [devx pd] 0.3

# ------------------------------------------------------------------------------
# Sense devices: each source joins its own well ring
# ------------------------------------------------------------------------------

set y_outer   [expr {$y_sense + 1.2}]
set y_inner   [expr {$y_sense + 0.4}]
set y_vss_top [expr {$y_sense - 0.4}]
set y_dsen    [expr {$y_sense - 1.2}]

# sources: a riser from the tail above, another down to the resistor array
array set array_x {a1 -10.0 a2 -5.4 b2 1.0 b1 9.0}
foreach {chain sense y ring_side} [list a1 pa1 $y_outer 1 a2 pa2 $y_inner -1 b2 pb2 $y_inner -1 b1 pb1 $y_outer -1] {
    set x_tail [colx pt$chain 0]
    set x_ring [expr {[devx $sense] + $ring_side * $sense_ring_dx}]
    strap $sense {1} [expr {$y - $y_sense}] 0.3 [list $x_tail $x_ring $array_x($chain)]
    stack 1 3 $x_ring $y
    stack 2 4 $x_tail [devy pt$chain -0.325]
    vwire m4 $x_tail [devy pt$chain -0.325] $y
    via 3 $x_tail $y
    via 3 $array_x($chain) $y
}

# drains
strap pa1 {0} -1.2 0.3 [list [colx pb1 0]]
via 2 [colx pb1 0] $y_dsen
strap pa2 {0} -0.4 0.3 [list [colx pb2 0]]
via 2 [colx pb2 0] $y_vss_top

# gates
foreach name {pa1 pa2 pb2 pb1} { gate_stub $name bottom 0 $y_gate }
hwire m3 $y_gate [devx pa2] [devx pb2] 0.3
hwire m3 $y_gate [devx pa1 -1.0] [devx pa1] 0.3
hwire m3 $y_gate [devx pb1] [devx pb1 1.0] 0.3

# ------------------------------------------------------------------------------
# Mirror
# ------------------------------------------------------------------------------

set y_mirror_vss [strap ndum1 {0 1} 0.325 0.29 [list -$mirror_ring_x $mirror_ring_x]]
strap nd {1} 0.325 0.29
strap nm {1} 0.325 0.29
strap ndum2 {0 1} 0.325 0.29
stack 1 3 -$mirror_ring_x $y_mirror_vss
stack 1 3  $mirror_ring_x $y_mirror_vss
gate_stub ndum1 top 0 $y_mirror_vss
gate_stub ndum2 top 0 $y_mirror_vss
foreach name {ndum1 nd nm ndum2} {
    widen $name 0
    widen $name 1
}

# dsen: the diode's drain, both gates and the sense drains
set x_dsen [colx nd 0]
stack 2 4 $x_dsen [devy nd -0.325]
gate_stub nd top 0 $y_dsen_gate
gate_stub nm top 0 $y_dsen_gate
hwire m3 $y_dsen_gate $x_dsen [devx nm] 0.3
via 3 $x_dsen $y_dsen_gate
vwire m4 $x_dsen [devy nd -0.325] $y_dsen
via 3 $x_dsen $y_dsen

# tail_ctl from the copy's drain to pd
via 2 [colx nm 0] [devy nm -0.325]
hwire m3 [devy nm -0.325] [colx nm 0] $x_tail_ctl 0.3
via 3 $x_tail_ctl [devy nm -0.325]
via 3 $x_tail_ctl $y_tail_ctl
vwire m4 $x_tail_ctl [devy nm -0.325] $y_tail_ctl

# reference drains to the mirror ring
set x_vss 3.5
via 3 $x_vss $y_vss_top
vwire m4 $x_vss $y_vss_top $mirror_ring_dy
stack 1 4 $x_vss $mirror_ring_dy

# the two substrate rings
foreach side {-1 1} {
    set x [expr {$side * 6.0}]
    rect m1 [expr {$x - 0.25}] $res_ring_y2 [expr {$x + 0.25}] -$mirror_ring_dy
}

# ------------------------------------------------------------------------------
# Resistor array
# ------------------------------------------------------------------------------
# Links of the a units run on Metal3 at the end contacts; those of the b units
# drop 1 um further out on Metal2 first, so the two chains never meet. Each
# link carries its schematic name, which the extracted netlist keeps.

foreach name $units {
    foreach y [list $y_res_top $y_res_bottom] {
        rect m2 [devx $name -0.18] [expr {$y - 0.3}] [devx $name 0.18] [expr {$y + 0.3}]
    }
}
foreach name {rdum1 rdum2} {
    vwire m1 [devx $name] $y_res_top $res_ring_y2 0.3
    vwire m1 [devx $name] $y_res_bottom $res_ring_y1 0.3
}

foreach chain {rda rdb} {
    set drop [expr {$chain eq "rdb" ? 1.0 : 0.0}]
    for {set i 1} {$i < 12} {incr i} {
        set next $chain[expr {$i + 1}]
        if {$i % 2} {
            set y [res_link $chain$i $next $y_res_bottom -$drop]
        } else {
            set y [res_link $chain$i $next $y_res_top $drop]
        }
        tag $chain$i m3 [expr {([devx $chain$i] + [devx $next]) / 2.0}] $y 0
    }
}

# outer ends to the sense risers
foreach {name chain level} {rda1 a1 2.0 rdb1 b1 2.6 rda12 a2 3.2 rdb12 b2 2.0} {
    set x [devx $name]
    set y [expr {$y_res_top + $level}]
    vwire m2 $x $y_res_top $y 0.3
    via 2 $x $y
    hwire m3 $y $x $array_x($chain) 0.3
    via 3 $array_x($chain) $y
    vwire m4 $array_x($chain) $y [expr {$chain in {a1 b1} ? $y_outer : $y_inner}]
}

# ------------------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------------------

tag vdd      m3 0 $y_vdd
tag vss      m1 0 $res_ring_y1
tag s1p      m3 [devx pa1 -0.8] $y_gate
tag s1n      m3 [devx pb1 0.8] $y_gate
tag vg_ref   m3 0 $y_gate
tag vbp      m3 0 $y_vbp_top
tag tail_ctl m4 $x_tail_ctl 5.0
tag dsen     m4 $x_dsen 4.0 0
tag ta1      m4 $array_x(a1) 4.0 0
tag ta2      m4 $array_x(a2) 4.0 0
tag tb1      m4 $array_x(b1) 4.0 0
tag tb2      m4 $array_x(b2) 4.0 0

# ==============================================================================
# Output
# ==============================================================================

file mkdir [file dirname $gds_file]
gds write $gds_file
quit -noprompt
