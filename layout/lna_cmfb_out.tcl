# ==============================================================================
# lna_cmfb_out.tcl  -  LNA output common-mode amplifier layout
# ==============================================================================
# Straps run on Metal3, risers on Metal4. The input row is laid out as
# dummy, pa1, pa2, pb2, pb1, dummy, so the sense and reference halves share
# their centroid.

set gds_file build/gds/lna_cmfb_out.gds

source layout/draw.tcl

# ==============================================================================
# Cells
# ==============================================================================

set mos {guard 0 viagate 0}
set cell_pair [generate sg13g2::sg13_lv_pmos w 2 l 1 nf 1 {*}$mos]
set cell_tail [generate sg13g2::sg13_lv_pmos w 1 l 2 nf 1 {*}$mos]
set cell_load [generate sg13g2::sg13_lv_nmos w 1 l 16 nf 1 {*}$mos]

cellname create lna_cmfb_out
load lna_cmfb_out

# ==============================================================================
# Placement
# ==============================================================================

set y_pair     0.0
set y_tail     4.0
set pair_dx    3.0
set tail_dx    1.9
set load_dy    2.3
set y_load     -6.5

foreach {name k} {pdum1 -5 pa1 -3 pa2 -1 pb2 1 pb1 3 pdum2 5} {
    place $name $cell_pair [expr {$k * $pair_dx / 2.0}] $y_pair
}
foreach {name k} {tdum1 -3 pt1 -1 pt2 1 tdum2 3} {
    place $name $cell_tail [expr {$k * $tail_dx}] $y_tail
}
foreach {name k} {ldum1 0 ns 1 nr 2 ldum2 3} {
    place $name $cell_load 0 [expr {$y_load - $k * $load_dy}]
}

# ------------------------------------------------------------------------------
# Well and substrate ring
# ------------------------------------------------------------------------------

set ring_x     9.5
set well_y1   -2.2
set well_y2    6.6
set sub_y1    [expr {$y_load - 3 * $load_dy - 1.4}]
set sub_y2    -4.9

well 0 [expr {($well_y1 + $well_y2) / 2.0}] [expr {2 * $ring_x}] [expr {$well_y2 - $well_y1}]
ring ptap 0 [expr {($sub_y1 + $sub_y2) / 2.0}] [expr {2 * $ring_x}] [expr {$sub_y2 - $sub_y1}]

# ==============================================================================
# Routing
# ==============================================================================

set y_gate   [expr {$y_pair + 2.0}]
set y_vbp    [expr {$y_tail + 1.6}]

# ------------------------------------------------------------------------------
# Input row: ta and tb above the centre, cmo on it, sense below
# ------------------------------------------------------------------------------

set x_tb [colx pt2 0]
strap pa1 {1} 0.6 0.3 [list [colx pa2 1]]
via 2 [colx pa2 1] [devy pa2 0.6]
strap pb2 {1} 0.6 0.3 [list [colx pb1 1] $x_tb]
via 2 [colx pb1 1] [devy pb1 0.6]
strap pa2 {0} 0.0 0.3 [list [colx pb2 0]]
via 2 [colx pb2 0] [devy pb2 0.0]
strap pa1 {0} -0.6 0.3 [list [colx pb1 0]]
via 2 [colx pb1 0] [devy pb1 -0.6]

foreach {dummy side} {pdum1 -1 pdum2 1} {
    set y [strap $dummy {0 1} 0.6 0.3 [list [expr {$side * $ring_x}]]]
    gate_stub $dummy top 0 $y
    stack 1 3 [expr {$side * $ring_x}] $y
}

# gates
foreach name {pa1 pa2 pb2 pb1} { gate_stub $name top 0 $y_gate }
hwire m3 $y_gate [devx pa2] [devx pb2] 0.3
hwire m3 $y_gate [devx pa1 -1.2] [devx pa1] 0.3
hwire m3 $y_gate [devx pb1] [devx pb1 1.2] 0.3

# ------------------------------------------------------------------------------
# Tails
# ------------------------------------------------------------------------------

foreach name {tdum1 pt1 pt2 tdum2} {
    widen $name 0
    widen $name 1
}
set y_vdd [strap pt1 {1} 0.325 0.29 [list -$ring_x $ring_x]]
strap pt2 {1} 0.325 0.29
strap tdum1 {0 1} 0.325 0.29
strap tdum2 {0 1} 0.325 0.29
stack 1 3 -$ring_x $y_vdd
stack 1 3  $ring_x $y_vdd
gate_stub tdum1 top 0 $y_vdd
gate_stub tdum2 top 0 $y_vdd

foreach {name y} [list pt1 [devy pa1 0.6] pt2 [devy pb2 0.6]] {
    set x [colx $name 0]
    stack 2 4 $x [devy $name -0.325]
    vwire m4 $x [devy $name -0.325] $y
    via 3 $x $y
}

gate_stub pt1 top 0 $y_vbp
gate_stub pt2 top 0 $y_vbp
hwire m3 $y_vbp [devx pt1] [devx pt2] 0.3

# ------------------------------------------------------------------------------
# Loads: each drain joins its gate on Metal3, sources to the ring
# ------------------------------------------------------------------------------

set x_sense -4.0
set x_cmo   -1.0
foreach {name x y_top} [list ns $x_sense [devy pa1 -0.6] nr $x_cmo [devy pa2 0.0]] {
    set y [devy $name]
    via 2 [colx $name 0] $y
    gate_stub $name top [expr {$x - [devx $name]}] $y
    hwire m3 $y [colx $name 0] $x 0.3
    via 3 $x $y
    via 3 $x $y_top
    vwire m4 $x $y $y_top
}
foreach name {ldum1 ns nr ldum2} {
    set columns [expr {[string match ldum* $name] ? {0 1} : {1}}]
    set y [strap $name $columns 0 0.3 [list $ring_x]]
    stack 1 3 $ring_x $y
    if {[string match ldum* $name]} { gate_stub $name top 0 $y }
}

# ------------------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------------------

tag vdd    m3 0 $y_vdd
tag vss    m1 0 $sub_y1
tag outp   m3 [devx pa1 -1.0] $y_gate
tag outn   m3 [devx pb1 1.0] $y_gate
tag vg_ref m3 0 $y_gate
tag vbp    m3 0 $y_vbp
tag cmo    m4 $x_cmo -3.0
tag sense  m4 $x_sense -3.0 0
tag ta     m3 [devx pa1 2.5] [devy pa1 0.6] 0
tag tb     m3 [devx pb2 1.5] [devy pb2 0.6] 0

# ==============================================================================
# Output
# ==============================================================================

file mkdir [file dirname $gds_file]
gds write $gds_file
quit -noprompt
