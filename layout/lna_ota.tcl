# ==============================================================================
# lna_ota.tcl  -  LNA core layout from the kit's device generators
# ==============================================================================
# Run from the project root through the kit's magicrc (make gds). Metal use:
# devices own Metal1 and Metal2, straps and tracks run on Metal3, risers and
# trunks on Metal4, and the Miller capacitors sit on Metal5 and TopMetal1.
# x = 0 is the axis of symmetry: the outp half is on the left.

set gds_file build/gds/lna_ota.gds

source layout/draw.tcl

# ==============================================================================
# Cells
# ==============================================================================

set mos {guard 0 viagate 0}
set cell_in_n   [generate sg13g2::sg13_lv_nmos w 8.75 l 2 nf 4 conn_gates 1 {*}$mos]
set cell_dum_n  [generate sg13g2::sg13_lv_nmos w 8.75 l 2 nf 1 {*}$mos]
set cell_in_p   [generate sg13g2::sg13_lv_pmos w 8.75 l 2 nf 4 conn_gates 1 {*}$mos]
set cell_dum_p  [generate sg13g2::sg13_lv_pmos w 8.75 l 2 nf 1 {*}$mos]
set cell_tail_p [generate sg13g2::sg13_lv_pmos w 1 l 2 nf 50 conn_gates 1 {*}$mos]
set cell_ctl_t  [generate sg13g2::sg13_lv_pmos w 1 l 2 nf 20 conn_gates 1 {*}$mos]
set cell_ctl_p  [generate sg13g2::sg13_lv_pmos w 1 l 2 nf 10 conn_gates 1 {*}$mos]
set cell_sip    [generate sg13g2::sg13_lv_pmos w 0.3 l 10 nf 1 {*}$mos]
set cell_sense  [generate sg13g2::sg13_lv_pmos w 4 l 1 nf 1 {*}$mos]
set cell_drive  [generate sg13g2::sg13_lv_pmos w 10 l 2 nf 2 conn_gates 1 {*}$mos]
set cell_tail_n [generate sg13g2::sg13_lv_nmos w 2 l 2 nf 35 conn_gates 1 {*}$mos]
set cell_load   [generate sg13g2::sg13_lv_nmos w 1 l 16 nf 1 {*}$mos]
set cell_sdl    [generate sg13g2::sg13_lv_nmos w 0.3 l 10 nf 1 {*}$mos]
set cell_sin    [generate sg13g2::sg13_lv_nmos w 1 l 1 nf 1 {*}$mos]
# the 0.15 um followers need their gate contacts moved out (M1.b)
set cell_follow [generate sg13g2::sg13_lv_nmos w 0.15 l 4 nf 1 gate_to_polycont 0.28 {*}$mos]
set cell_rz     [generate sg13g2::rhigh w 0.5 l 25 bar 0 guard 0]
set cell_cc     [generate sg13g2::cap_cmim w 68 l 68]

cellname create lna_ota
load lna_ota

# ==============================================================================
# Placement
# ==============================================================================

# rows
set y_quad_n   0.0
set y_quad_p   27.78
set y_row_b    46.0
set y_row_a    51.0
set y_row_e   -18.0
set y_cap_1   -62.0
set y_cap_2   -132.6

# quad geometry: half rows and device columns
set quad_dy    5.145
set quad_dx    5.41
set dummy_dx   12.66
set sense_dx   17.5
set drive_dx   28.0
set load_dx    [expr {$drive_dx + 8.19}]
set rz_dx      50.0
set cap_dx     35.3

# input quads: device 1 on the upper left and lower right, a dummy at each row end
proc place_quad {kind cell_in cell_dum y_centre} {
    global quad_dx quad_dy dummy_dx
    set yu [expr {$y_centre + $quad_dy}]
    set yl [expr {$y_centre - $quad_dy}]
    place ${kind}1a $cell_in  -$quad_dx  $yu
    place ${kind}2a $cell_in   $quad_dx  $yu
    place ${kind}2b $cell_in  -$quad_dx  $yl
    place ${kind}1b $cell_in   $quad_dx  $yl
    place ${kind}dum1 $cell_dum -$dummy_dx $yu
    place ${kind}dum2 $cell_dum  $dummy_dx $yu
    place ${kind}dum3 $cell_dum -$dummy_dx $yl
    place ${kind}dum4 $cell_dum  $dummy_dx $yl
}

place_quad n $cell_in_n $cell_dum_n $y_quad_n
place_quad p $cell_in_p $cell_dum_p $y_quad_p
set yu [expr {$y_quad_p + $quad_dy}]

# stack start-up sense devices share the input well
place sdb $cell_sense -$sense_dx $yu
place sda $cell_sense  $sense_dx $yu

# second stage drivers, each in its own well on t2
place pd1 $cell_drive -$drive_dx $y_quad_p
place pd2 $cell_drive  $drive_dx $y_quad_p

# output loads, five single fingers each
for {set i 0} {$i < 5} {incr i} {
    set y [expr {$y_quad_n + ($i - 2) * 2.3}]
    place nl1_$i $cell_load -$load_dx $y
    place nl2_$i $cell_load  $load_dx $y
}

# PMOS tails and the start-up pull-up source
place ptf $cell_tail_p 0   $y_row_a
place ptc $cell_ctl_t  0   $y_row_b
place pt3 $cell_ctl_p -40  $y_row_b
place sip $cell_sip    36  $y_row_b

# NMOS tail and start-up devices
place nt  $cell_tail_n 0   $y_row_e
place sup $cell_follow -47 $y_row_e
place sun $cell_follow  47 $y_row_e
place sdl $cell_sdl     58 $y_row_e
place sin $cell_sin     67 $y_row_e
place soff $cell_sin   -58 $y_row_e

# nulling resistors, R1 end up
place rz1 $cell_rz -$rz_dx $y_quad_n
place rz2 $cell_rz  $rz_dx $y_quad_n

# Miller capacitors: xcc1 and xcc3 on the left column, xcc2 and xcc4 on the right
place cc1 $cell_cc -$cap_dx $y_cap_1
place cc2 $cell_cc  $cap_dx $y_cap_1
place cc3 $cell_cc -$cap_dx $y_cap_2
place cc4 $cell_cc  $cap_dx $y_cap_2

# ------------------------------------------------------------------------------
# Wells and substrate rings
# ------------------------------------------------------------------------------

# half sizes to the contact centres
set vdd_ring_x    72.86
set vdd_ring_y    4.5
set ps_ring_x     19.65
set quad_ring_x   15.0
set quad_ring_y   10.89
set t2_ring_dx    3.84
set t2_ring_dy    6.37
set load_ring_dx  9.34
set load_ring_y   6.47
set rz_ring_dx    2.0
set rz_ring_dy    14.43
set row_e_ring_x  70.0
set row_e_ring_dy 2.37

well 0 [expr {($y_row_a + $y_row_b) / 2.0}] [expr {2 * $vdd_ring_x}] [expr {2 * $vdd_ring_y}]
well 0 $y_quad_p [expr {2 * $ps_ring_x}] [expr {2 * $quad_ring_y}]
foreach side {-1 1} {
    well [expr {$side * $drive_dx}] $y_quad_p [expr {2 * $t2_ring_dx}] [expr {2 * $t2_ring_dy}]
}

ring ptap 0 $y_quad_n [expr {2 * $quad_ring_x}] [expr {2 * $quad_ring_y}]
foreach side {-1 1} {
    ring ptap [expr {$side * $load_dx}] $y_quad_n [expr {2 * $load_ring_dx}] [expr {2 * $load_ring_y}]
    ring ptap [expr {$side * $rz_dx}] $y_quad_n [expr {2 * $rz_ring_dx}] [expr {2 * $rz_ring_dy}]
}
ring ptap 0 $y_row_e [expr {2 * $row_e_ring_x}] [expr {2 * $row_e_ring_dy}]

# ==============================================================================
# Routing
# ==============================================================================

set row_e_ring_y  [expr {$y_row_e - $row_e_ring_dy}]
set row_e_top_y   [expr {$y_row_e + $row_e_ring_dy}]

# Metal4 columns
set x_s1n_left   -6.6
set x_s1p_left   -4.2
set x_s1n_right   4.2
set x_s1p_right   6.6
set x_gate_trunk  16.0
set x_alarm       18.19
set x_nt_vss      20.0

# Metal3 tracks: above the PMOS quad, between the quads, below the NMOS quad
# and below the tail row
set y_t2         40.5
set y_gate_top   41.5
set y_tail_ctl   42.4
set y_vbp        48.5
set y_inn_mid    12.4
set y_inp_mid    13.4
set y_s1p        14.4
set y_s1n        15.4
set y_inn_low   -12.3
set y_inp_low   -13.3
set y_cmo       -14.3
set y_vdd_low   -19.6
set y_vbn       -21.5
set y_alarm     -22.5
set y_rescue    -23.5
set y_settle    -24.5
set y_plate     -25.8

# ------------------------------------------------------------------------------
# Input quads: sources, drains and dummies
# ------------------------------------------------------------------------------
# Each row carries its source strap 1.5 um above the row centre and its two
# drain straps 1.5 um below it; the drain straps stop short of x = 0, where
# the ns and ps risers pass.

foreach {left right} {n1a n2a n2b n1b} {
    strap $left  [even $left]  1.5 0.6 [list [colx $right 4]]
    strap $right [even $right] 1.5 0.6
    strap $left  [odd $left]  -1.5 0.6
    strap $right [odd $right] -1.5 0.6
}
foreach dummy {ndum1 ndum2 ndum3 ndum4} {
    set side [expr {[devx $dummy] < 0 ? -1 : 1}]
    set y [strap $dummy {0 1} 1.5 0.6 [list [expr {$side * $quad_ring_x}]]]
    stack 1 3 [expr {$side * $quad_ring_x}] $y
    gate_stub $dummy top 0 $y
}

foreach {left right} {p1a p2a p2b p1b} {
    set reach {}
    if {$left eq "p2b"} { set reach [list -$ps_ring_x $ps_ring_x] }
    if {$left eq "p1a"} { set reach [list [colx sdb 1] [colx sda 0]] }
    set y [strap $left [even $left] 1.5 0.6 [concat [list [colx $right 4]] $reach]]
    strap $right [even $right] 1.5 0.6
    strap $left  [odd $left]  -1.5 0.6
    strap $right [odd $right] -1.5 0.6
}
set y_ps_tie [devy p2b 1.5]
stack 1 3 -$ps_ring_x $y_ps_tie
stack 1 3  $ps_ring_x $y_ps_tie
foreach dummy {pdum1 pdum2 pdum3 pdum4} {
    strap $dummy {0 1} 1.5 0.6
    gate_stub $dummy top 0 [devy $dummy 1.5]
}
via 2 [colx sdb 1] [devy sdb 1.5]
via 2 [colx sda 0] [devy sda 1.5]

# ns and ps risers on the axis
vwire m4 0 [devy n1a 1.5] [devy nt -0.5]
foreach y [list [devy n1a 1.5] [devy n2b 1.5] [devy nt -0.5]] { via 3 0 $y }
vwire m4 0 [devy p2b 1.5] [devy ptf -0.325]
foreach y [list [devy p2b 1.5] [devy p1a 1.5] [devy ptc -0.325] [devy ptf -0.325]] { via 3 0 $y }

# s1n and s1p risers join the quads' drains at the tracks between them
foreach {x top bottom y} [list \
        $x_s1n_left  p1a n1a $y_s1n  $x_s1n_right p1b n1b $y_s1n \
        $x_s1p_left  p2b n2b $y_s1p  $x_s1p_right p2a n2a $y_s1p] {
    set y1 [devy $top -1.5]
    set y2 [devy $bottom -1.5]
    vwire m4 $x $y1 $y2
    via 3 $x $y1
    via 3 $x $y2
    via 3 $x $y
}
hwire m3 $y_s1n -$rz_dx $x_s1n_right
hwire m3 $y_s1p $x_s1p_left $rz_dx

# ------------------------------------------------------------------------------
# Input gates
# ------------------------------------------------------------------------------
# Upper rows take their top gate strips and lower rows their bottom ones. The
# NMOS stubs leave from the outer finger gaps and the PMOS stubs from the
# inner ones, so that stubs from above and below never share an x.

set x_inner [gate_stub p1a top     3.57 $y_gate_top]
gate_stub p2a top    -3.57 $y_gate_top
gate_stub p2b bottom  3.57 $y_inn_mid
gate_stub p1b bottom -3.57 $y_inp_mid
set x_outer [gate_stub n1a top    -3.57 $y_inp_mid]
gate_stub n2a top     3.57 $y_inn_mid
gate_stub n2b bottom -3.57 $y_inn_low
gate_stub n1b bottom  3.57 $y_inp_low

foreach {y x1 x2} [list \
        $y_gate_top -$x_gate_trunk $x_inner   $y_gate_top [expr {-$x_inner}] $x_gate_trunk \
        $y_inp_mid  -$x_gate_trunk [expr {-$x_inner}]   $y_inn_mid $x_inner $x_gate_trunk \
        $y_inp_low  [colx sup 1] [expr {-$x_outer}]     $y_inn_low $x_outer [colx sun 0]] {
    hwire m3 $y $x1 $x2
}
foreach {x ys} [list -$x_gate_trunk [list $y_gate_top $y_inp_mid $y_inp_low] \
                      $x_gate_trunk [list $y_gate_top $y_inn_mid $y_inn_low]] {
    vwire m4 $x [lindex $ys 0] [lindex $ys end]
    foreach y $ys { via 3 $x $y }
}

# gate followers of the stack start-up: sources on the gate tracks
foreach {name k y} [list sup 1 $y_inp_low sun 0 $y_inn_low] {
    set x [colx $name $k]
    widen $name $k
    stack 2 4 $x [devy $name]
    vwire m4 $x [devy $name] $y
    via 3 $x $y
}

# ------------------------------------------------------------------------------
# Second stage
# ------------------------------------------------------------------------------
# Driver sources (outer fingers) on t2, drains (middle) on the output risers,
# which run straight down through the load drains to the capacitor plates.

foreach {name side y_gate} [list pd1 -1 $y_s1n pd2 1 $y_s1p] {
    set ring [expr {$side * ($drive_dx + $t2_ring_dx)}]
    set y [strap $name {0 2} 1.5 0.6 [list $ring]]
    stack 1 3 $ring $y
    strap $name {1} -1.5 0.6
    gate_stub $name bottom [expr {-$side * 1.19}] $y_gate
}
set x_t2_left  [colx pd1 0]
set x_t2_right [colx pd2 2]
vwire m4 $x_t2_left [devy pd1 1.5] [devy pt3 -0.325]
foreach y [list [devy pd1 1.5] $y_t2 [devy pt3 -0.325]] { via 3 $x_t2_left $y }
vwire m4 $x_t2_right [devy pd2 1.5] $y_t2
foreach y [list [devy pd2 1.5] $y_t2] { via 3 $x_t2_right $y }
hwire m3 $y_t2 $x_t2_left $x_t2_right

# loads: drains on the output riser, sources on a vss riser tied to the ring,
# gates on a Metal2 spine down to the cmo track
foreach {prefix side} {nl1 -1 nl2 1} {
    set x_out [expr {$side * $drive_dx}]
    set x_vss [expr {$side * ($load_dx + 8.19)}]
    set x_gate [expr {$side * $load_dx}]
    for {set i 0} {$i < 5} {incr i} {
        set name ${prefix}_$i
        stack 2 4 $x_out [devy $name]
        stack 2 4 $x_vss [devy $name]
        via 1 $x_gate [gatey $name top]
    }
    vwire m4 $x_vss [devy ${prefix}_0] $load_ring_y
    stack 1 4 $x_vss $load_ring_y
    vwire m2 $x_gate [gatey ${prefix}_4 top] $y_cmo 0.3
    via 2 $x_gate $y_cmo
}
hwire m3 $y_cmo -$load_dx $load_dx
vwire m4 -$drive_dx [devy pd1 -1.5] $y_plate
vwire m4  $drive_dx [devy pd2 -1.5] $y_plate
via 3 -$drive_dx [devy pd1 -1.5]
via 3  $drive_dx [devy pd2 -1.5]

# ------------------------------------------------------------------------------
# PMOS tails and bias gates
# ------------------------------------------------------------------------------
# Narrow fingers take two straps, 0.65 um apart: vdd above, drain below.

set y_vdd_a [strap ptf [even ptf] 0.325 0.29 [list -$vdd_ring_x $vdd_ring_x]]
strap ptf [odd ptf] -0.325 0.29
stack 1 4 -$vdd_ring_x $y_vdd_a
stack 1 4  $vdd_ring_x $y_vdd_a
strap ptc [even ptc] 0.325 0.29
strap ptc [odd ptc] -0.325 0.29
strap pt3 [even pt3] 0.325 0.29
strap pt3 [odd pt3] -0.325 0.29 [list $x_t2_left]
widen sip 0
widen sip 1
stack 2 4 [colx sip 0] [devy sip]
stack 2 4 [colx sip 1] [devy sip]

# vdd risers from row B to the tail row
foreach {x y} [list -44 [devy pt3 0.325] -6 [devy ptc 0.325] 6 [devy ptc 0.325] [colx sip 0] [devy sip]] {
    vwire m4 $x $y $y_vdd_a
    via 3 $x $y
    via 3 $x $y_vdd_a
}

# vbp: tail gates from below, row B gates from above
set x_vbp_left  [gate_stub ptf bottom [expr {-15 * 2.38 + 1.19}] $y_vbp]
set x_vbp_right [gate_stub ptf bottom [expr {15 * 2.38 - 1.19}] $y_vbp]
gate_stub pt3 top -1.19 $y_vbp
gate_stub sip top 0 $y_vbp
hwire m3 $y_vbp [colx pt3 0] [devx sip]

# tail_ctl
set x_tail_ctl [gate_stub ptc bottom 3.57 $y_tail_ctl]
rect m3 [expr {$x_tail_ctl - 0.4}] [expr {$y_tail_ctl - 0.3}] [expr {$x_tail_ctl + 0.4}] [expr {$y_tail_ctl + 0.3}]

# ------------------------------------------------------------------------------
# NMOS tail and start-up
# ------------------------------------------------------------------------------

strap nt [even nt] 0.5
strap nt [odd nt] -0.5
foreach x [list -$x_nt_vss $x_nt_vss] {
    vwire m4 $x [devy nt 0.5] $row_e_ring_y
    via 3 $x [devy nt 0.5]
    stack 1 4 $x $row_e_ring_y
}
foreach dx {-11.9 11.9} { gate_stub nt bottom $dx $y_vbn }

# followers: drains to vdd below the devices, gates to rescue
foreach {name side} {sup -1 sun 1} {
    set x [colx $name [expr {$side < 0 ? 0 : 1}]]
    widen $name [expr {$side < 0 ? 0 : 1}]
    vwire m2 $x [devy $name] $y_vdd_low 0.3
    via 2 $x $y_vdd_low
    set trunk [expr {$side * $vdd_ring_x}]
    hwire m3 $y_vdd_low $x $trunk
    via 3 $trunk $y_vdd_low
    vwire m4 $trunk $y_vdd_a $y_vdd_low
    gate_stub $name bottom 0 $y_rescue
}

# alarm and rescue
foreach {name k} {sdb 0 sda 1} {
    set x [colx $name $k]
    stack 2 4 $x [devy $name -1.5]
    vwire m4 $x [devy $name -1.5] $y_alarm
    via 3 $x $y_alarm
    gate_stub $name bottom 0 [expr {$name eq "sdb" ? $y_s1n : $y_s1p}]
}
widen sdl 0
widen sdl 1
foreach {name k y} [list sdl 0 $y_alarm sin 0 $y_rescue soff 0 $y_rescue sip 1 $y_rescue] {
    set x [colx $name $k]
    if {$name ne "sip"} { stack 2 4 $x [devy $name] }
    vwire m4 $x [devy $name] $y
    via 3 $x $y
}
foreach name {sdl sin soff} {
    set x [colx $name 1]
    stack 2 4 $x [devy $name]
    vwire m4 $x [devy $name] $row_e_ring_y
    stack 1 4 $x $row_e_ring_y
}
gate_stub sdl bottom 0 $y_vbn
gate_stub sin bottom 0 $y_alarm
gate_stub soff bottom 0 $y_settle
hwire m3 $y_settle [devx soff -1.0] [devx soff 1.0]
hwire m3 $y_vbn -11.9 [devx sdl]
hwire m3 $y_alarm -$x_alarm [devx sin]
hwire m3 $y_rescue [colx soff 0] [colx sin 0]

# ------------------------------------------------------------------------------
# Substrate ring links
# ------------------------------------------------------------------------------

foreach side {-1 1} {
    hwire m1 $y_quad_n [expr {$side * ($rz_dx - $rz_ring_dx)}] [expr {$side * ($load_dx + $load_ring_dx)}] 0.5
    hwire m1 $y_quad_n [expr {$side * ($load_dx - $load_ring_dx)}] [expr {$side * $quad_ring_x}] 0.5
    vwire m1 [expr {$side * 14.0}] [expr {$y_quad_n - $quad_ring_y}] $row_e_top_y 0.5
    vwire m1 [expr {$side * 40.0}] [expr {$y_quad_n - $load_ring_y}] $row_e_top_y 0.5
}

# ------------------------------------------------------------------------------
# Nulling resistors and Miller capacitors
# ------------------------------------------------------------------------------
# R1 ends join s1n and s1p; R2 ends drop to a TopVia1 on the top plates, whose
# TopMetal1 crosses the bottom plate edge. The outputs reach the bottom plates
# through a Metal5 tab.

foreach {side y_track} [list -1 $y_s1n 1 $y_s1p] {
    set x [expr {$side * $rz_dx}]
    set name [expr {$side < 0 ? "rz1" : "rz2"}]
    set y_top [devy $name 12.78]
    set y_bottom [devy $name -12.78]
    # the generator's end pads alone are below the Metal2 minimum area
    foreach y [list $y_top $y_bottom] { rect m2 [expr {$x - 0.18}] [expr {$y - 0.3}] [expr {$x + 0.18}] [expr {$y + 0.3}] }
    stack 2 4 $x $y_top
    vwire m4 $x $y_top $y_track
    via 3 $x $y_track
    stack 2 4 $x $y_bottom
    vwire m4 $x $y_bottom $y_plate
    via 4 $x $y_plate
    topvia $x $y_plate
    vwire m6 $x $y_plate [expr {$y_cap_1 + 30.0}] 2.0

    set x_out [expr {$side * $drive_dx}]
    via 4 $x_out $y_plate
    rect m5 [expr {$x_out - 0.4}] [expr {$y_cap_1 + 34.0}] [expr {$x_out + 0.4}] [expr {$y_plate + 0.15}]

    set x_cap [expr {$side * $cap_dx}]
    set gap [expr {($y_cap_1 + $y_cap_2) / 2.0}]
    rect m5 [expr {$x_cap - 15}] [expr {$gap - 1.2}] [expr {$x_cap + 15}] [expr {$gap + 1.2}]
    rect m6 [expr {$x_cap - 15}] [expr {$gap - 3.0}] [expr {$x_cap + 15}] [expr {$gap + 3.0}]
}

# ------------------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------------------

tag vdd      m3 -20 $y_vdd_a
tag vss      m1 0 $row_e_ring_y
tag inp      m4 -$x_gate_trunk 0
tag inn      m4  $x_gate_trunk 0
tag outp     m4 -$drive_dx -10
tag outn     m4  $drive_dx -10
tag cmo      m3 0 $y_cmo
tag vbn      m3 0 $y_vbn
tag vbp      m3 0 $y_vbp
tag s1p      m3 [expr {$x_s1p_left + 1.0}] $y_s1p
tag s1n      m3 [expr {$x_s1n_left - 1.0}] $y_s1n
tag tail_ctl m3 $x_tail_ctl $y_tail_ctl
tag settle   m3 [devx soff] $y_settle
tag ps       m4 0 [devy p1a 4.0] 0
tag ns       m4 0 [devy nt 2.5] 0
tag t2       m3 0 $y_t2 0
tag alarm    m3 0 $y_alarm 0
tag rescue   m3 0 $y_rescue 0
tag zp       m4 -$rz_dx -20 0
tag zn       m4  $rz_dx -20 0

# ==============================================================================
# Output
# ==============================================================================

file mkdir [file dirname $gds_file]
gds write $gds_file
quit -noprompt
