# ==============================================================================
# lna_gate_servo.tcl  -  LNA input-gate servo layout
# ==============================================================================
# Straps and channel tracks run on Metal3, risers on Metal4, the hold node on
# Metal5 and vss on the TopMetal1 plates. drive_p keeps to the left edge and
# drive_n to the right, each on a Metal4 riser at x = -62 and 62, and settle
# stays on a short Metal3 stub near the middle of xsw, away from both.

set gds_file build/gds/lna_gate_servo.gds

source layout/draw.tcl

# ==============================================================================
# Cells
# ==============================================================================

set mos {guard 0 viagate 0}
set narrow {gate_to_polycont 0.28}
set cell_sink   [generate sg13g2::sg13_lv_nmos w 0.6 l 120 nf 1 {*}$mos]
set cell_switch [generate sg13g2::sg13_lv_nmos w 0.3 l 60 nf 1 {*}$mos]
set cell_shift  [generate sg13g2::sg13_lv_nmos w 4 l 2 nf 1 {*}$mos]
set cell_lift   [generate sg13g2::sg13_lv_nmos w 2 l 8 nf 1 {*}$mos]
set cell_nf     [generate sg13g2::sg13_lv_nmos w 1 l 8 nf 1 {*}$mos]
set cell_nr     [generate sg13g2::sg13_lv_nmos w 10 l 1 nf 4 conn_gates 1 {*}$mos]
set cell_ns     [generate sg13g2::sg13_lv_nmos w 2 l 2 nf 1 {*}$mos]
set cell_nm     [generate sg13g2::sg13_lv_nmos w 0.15 l 16 nf 1 {*}$narrow {*}$mos]
set cell_source [generate sg13g2::sg13_lv_pmos w 0.3 l 60 nf 1 {*}$mos]
set cell_pair   [generate sg13g2::sg13_lv_pmos w 2 l 2 nf 1 {*}$mos]
set cell_bias   [generate sg13g2::sg13_lv_pmos w 2 l 4 nf 1 {*}$mos]
set cell_pd     [generate sg13g2::sg13_lv_pmos w 10 l 1 nf 4 conn_gates 1 {*}$mos]
set cell_rh     [generate sg13g2::sg13_lv_pmos w 0.15 l 20 nf 1 {*}$narrow {*}$mos]
set cell_res    [generate sg13g2::rhigh w 0.5 l 45 bar 0 guard 0]
set cell_cap    [generate sg13g2::cap_cmim w 70.14 l 70.14]

cellname create lna_gate_servo
load lna_gate_servo

# ==============================================================================
# Placement
# ==============================================================================

# rows
set y_cap      46.53
set y_dummy1   88.5
set y_kp       90.9
set y_kn       93.3
set y_dummy2   95.7
set y_switch   103.0
set y_core     110.0
set y_rh       127.0
set y_source   136.0
set y_pair     143.0
set y_res      120.0

set cap_pitch  73.54
set cap_x     -19.7
set res_x     -95.0
set res_dx     1.2
set res_end    22.78

# hold capacitors
foreach {name i j} {cha -1 0 chb 1 0 chc -1 -1 chd 1 -1} {
    place $name $cell_cap [expr {$cap_x + $i * $cap_pitch / 2.0}] [expr {$y_cap + $j * $cap_pitch}]
}

# The sinks are single 120 um gates, so they are stacked between dummy strips
# rather than interleaved. kp uses its left column as drain and kn its right
# one, which keeps drive_p and drive_n on opposite edges.
place kdum1 $cell_sink 0 $y_dummy1
place kp    $cell_sink 0 $y_kp
place kn    $cell_sink 0 $y_kn
place kdum2 $cell_sink 0 $y_dummy2

place sw $cell_switch 0 $y_switch

# core row
place dh $cell_shift -44 $y_core
place dk $cell_shift -39 $y_core
place dm $cell_lift  -28 $y_core
place nl $cell_lift  -16 $y_core
place nr $cell_nr     -4 $y_core
place nf $cell_nf      8 $y_core
place ns $cell_ns     18 $y_core
place nm $cell_nm     32 $y_core

# integrator device in its own well
place rh $cell_rh -30 $y_rh

# PMOS rows: sources, then the sense quad, bias devices and the source diode
place sp $cell_source -31 $y_source
place sn $cell_source  31 $y_source
foreach {name x} {pdum1 -50 ps1 -46 pr1 -42 pr2 -38 ps2 -34 pdum2 -30} {
    place $name $cell_pair $x $y_pair
}
place pt $cell_bias -20 $y_pair
place pf $cell_bias -13 $y_pair
place pl $cell_bias  -6 $y_pair
place pd $cell_pd    12 $y_pair

# degeneration array: dummy, then s and r units alternating, then dummy
set units {}
for {set i 1} {$i <= 6} {incr i} { lappend units rs$i rr$i }
set units [concat rdum1 $units rdum2]
set k 0
foreach name $units {
    place $name $cell_res [expr {$res_x + ($k - 6.5) * $res_dx}] $y_res
    incr k
}
set y_res_top    [expr {$y_res + $res_end}]
set y_res_bottom [expr {$y_res - $res_end}]

# ------------------------------------------------------------------------------
# Wells and substrate rings
# ------------------------------------------------------------------------------

set ring_x       66.0
set nmos_ring_y1 85.5
set nmos_ring_y2 122.0
set pmos_ring_y1 133.0
set pmos_ring_y2 149.5
set rh_ring_dx   12.0
set rh_ring_dy   1.7
set res_ring_dx  10.4
set res_ring_y1  [expr {$y_res_bottom - 1.65}]
set res_ring_y2  [expr {$y_res_top + 1.65}]

ring ptap 0 [expr {($nmos_ring_y1 + $nmos_ring_y2) / 2.0}] [expr {2 * $ring_x}] [expr {$nmos_ring_y2 - $nmos_ring_y1}]
well 0 [expr {($pmos_ring_y1 + $pmos_ring_y2) / 2.0}] [expr {2 * $ring_x}] [expr {$pmos_ring_y2 - $pmos_ring_y1}]
well [devx rh] $y_rh [expr {2 * $rh_ring_dx}] [expr {2 * $rh_ring_dy}]
ring ptap $res_x $y_res [expr {2 * $res_ring_dx}] [expr {$res_ring_y2 - $res_ring_y1}]
hwire m1 100.0 [expr {$res_x + $res_ring_dx}] -$ring_x 0.5

foreach name {kdum1 kp kn kdum2 sw nm sp sn rh} {
    widen $name 0
    widen $name 1
}

# ==============================================================================
# Routing
# ==============================================================================

# channel tracks above the core row
set y_shift      116.5
set y_sink_gate  117.5
set y_follow     118.5
set y_sense_load 119.5
set y_source_gate 120.5

# risers
set x_drive      62.0
set x_lift_sink  58.0
set x_sink_gate -41.5
set x_lift      -10.0
set x_rest_sw    28.5
set x_hold      -50.0

# ------------------------------------------------------------------------------
# Sinks
# ------------------------------------------------------------------------------

# drains out to the drive risers, sources in to the lift track
set y_lift 87.2
foreach {name k side} {kp 0 -1 kn 1 1} {
    set x [colx $name $k]
    set y [devy $name]
    via 2 $x $y
    hwire m3 $y $x [expr {$side * $x_drive}] 0.3
    via 3 [expr {$side * $x_drive}] $y

    set x_lift_end [colx $name [expr {1 - $k}]]
    via 2 $x_lift_end $y
    hwire m3 $y $x_lift_end [expr {-$side * $x_lift_sink}] 0.3
    via 3 [expr {-$side * $x_lift_sink}] $y
    vwire m4 [expr {-$side * $x_lift_sink}] $y $y_lift
    via 3 [expr {-$side * $x_lift_sink}] $y_lift
}
hwire m3 $y_lift -$x_lift_sink $x_lift_sink 0.3

# dummies to the ring
foreach name {kdum1 kdum2} {
    set y [devy $name]
    foreach side {-1 1} {
        via 2 [colx $name [expr {$side < 0 ? 0 : 1}]] $y
        gate_stub $name top [expr {$side * 59.0}] $y
        hwire m3 $y [expr {$side * 59.0}] [expr {$side * $ring_x}] 0.3
        stack 1 3 [expr {$side * $ring_x}] $y
    }
}

# sink_gate: both gate strips joined between the rows
set y_join [expr {($y_kp + $y_kn) / 2.0}]
via 1 $x_sink_gate [gatey kp top]
via 1 $x_sink_gate [gatey kn bottom]
vwire m2 $x_sink_gate [gatey kp top] [gatey kn bottom] 0.3
stack 2 4 $x_sink_gate $y_join
vwire m4 $x_sink_gate $y_join [devy pr1 -0.6]
foreach y [list $y_sink_gate [devy pr1 -0.6]] { via 3 $x_sink_gate $y }

# lift up to the core row
set y_lift_core [devy nr -3.5]
vwire m4 $x_lift $y_lift $y_lift_core
via 3 $x_lift $y_lift
via 3 $x_lift $y_lift_core

# ------------------------------------------------------------------------------
# Switch: hold on the left end, rest on the right, settle in the middle
# ------------------------------------------------------------------------------

stack 2 5 [colx sw 0] $y_switch
hwire m5 $y_switch $x_hold [colx sw 0] 0.6
via 2 [colx sw 1] $y_switch
hwire m3 $y_switch $x_rest_sw [colx sw 1] 0.3
via 3 $x_rest_sw $y_switch
set y_settle [expr {$y_switch - 1.5}]
gate_stub sw bottom 15.0 $y_settle
hwire m3 $y_settle 15.0 17.0 0.3

# ------------------------------------------------------------------------------
# Core row
# ------------------------------------------------------------------------------

set y_vss_core 105.0
set y_rest     [devy nr 3.5]

# column extensions: up to a channel track, or down to lift or vss
foreach {name k y} [list \
        dh 0 $y_follow  dh 1 $y_shift  dk 0 $y_sink_gate  dk 1 $y_shift  dm 0 $y_shift \
        nf 0 $y_follow  ns 0 $y_sense_load  nm 0 $y_source_gate \
        nl 0 $y_lift_core  dm 1 $y_vss_core  nl 1 $y_vss_core  nf 1 $y_vss_core \
        ns 1 $y_vss_core  nm 1 $y_vss_core] {
    set x [colx $name $k]
    vwire m2 $x [devy $name] $y 0.3
    via 2 $x $y
}

# gates
gate_stub dk top 0 $y_sink_gate
gate_stub dm bottom 0 $y_lift_core
gate_stub nl bottom 0 $y_lift_core
gate_stub nf top -2.0 $y_follow
gate_stub ns top 0 $y_sense_load
gate_stub nm top 0 $y_sense_load
set y_hold_gate [expr {$y_core - 4.0}]
gate_stub dh bottom 0 $y_hold_gate
stack 3 5 [devx dh] $y_hold_gate
rect m3 [devx dh -0.15] [expr {$y_hold_gate - 0.3}] [devx dh 0.15] [expr {$y_hold_gate + 0.3}]
hwire m5 $y_hold_gate $x_hold [devx dh] 0.6

# xnr: rest on the drains and gate, lift on the sources
strap nr {0 2 4} 3.5 0.3 [list [colx pl 0] $x_rest_sw]
strap nr {1 3} -3.5 0.3 [list [devx dm] [colx nl 0]]
gate_stub nr top -0.69 $y_rest
via 3 $x_rest_sw $y_rest
vwire m4 $x_rest_sw $y_switch $y_rest

# channel tracks
hwire m3 $y_shift       [colx dh 1] [colx dm 0] 0.3
hwire m3 $y_sink_gate   $x_sink_gate -19.0 0.3
hwire m3 $y_follow      [colx dh 0] [devx nf -2.0] 0.3
hwire m3 $y_sense_load  -36.0 [devx nm] 0.3
hwire m3 $y_source_gate 9.24 [colx nm 0] 0.3
hwire m3 $y_vss_core    [colx dm 1] $ring_x 0.3
stack 1 3 $ring_x $y_vss_core

# ------------------------------------------------------------------------------
# Integrator device: drain on hold, source and well on sink_gate, gate on shift
# ------------------------------------------------------------------------------

stack 2 5 [colx rh 0] $y_rh
hwire m5 $y_rh $x_hold [colx rh 0] 0.6
set x_rh_ring [expr {[devx rh] + $rh_ring_dx}]
via 2 [colx rh 1] $y_rh
hwire m3 $y_rh [colx rh 1] $x_rh_ring 0.3
stack 1 3 $x_rh_ring $y_rh
via 3 -19.0 $y_rh
via 3 -19.0 $y_sink_gate
vwire m4 -19.0 $y_sink_gate $y_rh

set y_shift_stub [expr {$y_rh - 2.5}]
gate_stub rh bottom -5.0 $y_shift_stub
set x_shift [devx rh -5.0]
via 3 $x_shift $y_shift_stub
rect m3 [expr {$x_shift - 0.15}] [expr {$y_shift_stub - 0.3}] [expr {$x_shift + 0.15}] [expr {$y_shift_stub + 0.3}]
via 3 $x_shift $y_shift
vwire m4 $x_shift $y_shift $y_shift_stub

# hold trunk down into the capacitor plates
vwire m5 $x_hold [expr {$y_cap + 30.0}] $y_rh 0.6
set y_cap_gap [expr {$y_cap - $cap_pitch / 2.0}]
foreach j {0 -1} {
    set y [expr {$y_cap + $j * $cap_pitch}]
    rect m5 [expr {$cap_x - 1.2}] [expr {$y - 20.0}] [expr {$cap_x + 1.2}] [expr {$y + 20.0}]
    rect m6 [expr {$cap_x - 2.0}] [expr {$y - 10.0}] [expr {$cap_x + 2.0}] [expr {$y + 10.0}]
}
foreach i {-1 1} {
    set x [expr {$cap_x + $i * $cap_pitch / 2.0}]
    rect m5 [expr {$x - 20.0}] [expr {$y_cap_gap - 1.2}] [expr {$x + 20.0}] [expr {$y_cap_gap + 1.2}]
    rect m6 [expr {$x - 10.0}] [expr {$y_cap_gap - 2.0}] [expr {$x + 10.0}] [expr {$y_cap_gap + 2.0}]
}

# vss from the top plates to the sink ring
set x_vss 20.0
vwire m6 $x_vss [expr {$y_cap + 30.0}] $nmos_ring_y1 2.0
topvia $x_vss $nmos_ring_y1
via 4 $x_vss $nmos_ring_y1
stack 1 4 $x_vss $nmos_ring_y1
rect m4 [expr {$x_vss - 0.15}] [expr {$nmos_ring_y1 - 0.3}] [expr {$x_vss + 0.15}] [expr {$nmos_ring_y1 + 0.3}]

# ------------------------------------------------------------------------------
# Current sources: drive risers and the shared gate
# ------------------------------------------------------------------------------

foreach {name k side} {sp 0 -1 sn 1 1} {
    set x [colx $name $k]
    via 2 $x $y_source
    hwire m3 $y_source $x [expr {$side * $x_drive}] 0.3
    via 3 [expr {$side * $x_drive}] $y_source
    vwire m4 [expr {$side * $x_drive}] [devy [expr {$side < 0 ? "kp" : "kn"}]] $y_source
}
via 2 [colx sp 1] $y_source
via 2 [colx sn 0] $y_source
hwire m3 $y_source [colx sp 1] [colx sn 0] 0.3
via 3 0 $y_source

set y_source_gate_top [expr {$y_source + 1.5}]
gate_stub sp top 25.0 $y_source_gate_top
gate_stub sn top -25.0 $y_source_gate_top
hwire m3 $y_source_gate_top [devx sp 25.0] 9.24 0.3

# ------------------------------------------------------------------------------
# Sense quad: tail_s above the centre, tail_r on it, sink_gate below
# ------------------------------------------------------------------------------

strap ps1 {1} 0.6 0.3 [list [colx ps2 1]]
via 2 [colx ps2 1] [devy ps2 0.6]
strap pr1 {1} 0.0 0.3 [list [colx pr2 1]]
via 2 [colx pr2 1] [devy pr2 0.0]
strap pr1 {0} -0.6 0.3 [list [colx pr2 0] $x_sink_gate]
via 2 [colx pr2 0] [devy pr2 -0.6]

# sense_load below the row
set y_sense_load_top [expr {$y_pair - 2.0}]
foreach name {ps1 ps2} {
    vwire m2 [colx $name 0] $y_pair $y_sense_load_top 0.3
    via 2 [colx $name 0] $y_sense_load_top
}
hwire m3 $y_sense_load_top [colx ps1 0] [colx ps2 0] 0.3
via 3 -36.0 $y_sense_load_top
via 3 -36.0 $y_sense_load
vwire m4 -36.0 $y_sense_load $y_sense_load_top

# gates
set y_gate [expr {$y_pair - 3.5}]
foreach name {ps1 pr1 pr2 ps2} { gate_stub $name bottom 0 $y_gate }
hwire m3 $y_gate [devx pr1] [devx pr2] 0.3
hwire m3 $y_gate [devx ps1 -1.2] [devx ps1] 0.3
hwire m3 $y_gate [devx ps2] [devx ps2 1.2] 0.3

# dummies and bias sources on vdd
set y_vdd_upper [strap pdum1 {0 1} 0.6 0.3 [list -$ring_x]]
stack 1 3 -$ring_x $y_vdd_upper
strap pdum2 {0 1} 0.6 0.3 [list [colx pt 1]]
via 2 [colx pt 1] $y_vdd_upper
foreach name {pdum1 pdum2} { gate_stub $name top 0 $y_vdd_upper }

set y_vdd [strap pt {1} -0.6 0.3 [list $ring_x]]
foreach name {pf pl} { strap $name {1} -0.6 0.3 }
strap pd {1 3} -0.6 0.3
stack 1 3 $ring_x $y_vdd
via 3 0 $y_vdd
vwire m4 0 $y_source $y_vdd

# vbp
set y_vbp [expr {$y_pair + 2.2}]
foreach name {pt pf pl} { gate_stub $name top 0 $y_vbp }
hwire m3 $y_vbp [devx pt] [devx pl] 0.3

# tail, follow and rest
vwire m2 [colx pt 0] $y_pair [expr {$y_res_top + 3.2}] 0.3
via 2 [colx pt 0] [expr {$y_res_top + 3.2}]
foreach {name y_down} [list pf $y_follow pl $y_rest] {
    set x [colx $name 0]
    stack 2 4 $x [devy $name 0.6]
    vwire m4 $x [devy $name 0.6] $y_down
    via 3 $x $y_down
}

# source diode: drains and gate on source_gate
strap pd {0 2 4} 3.0 0.3
gate_stub pd top 0.69 [devy pd 3.0]
stack 2 4 [colx pd 0] [devy pd 3.0]
vwire m4 [colx pd 0] $y_source_gate [devy pd 3.0]
via 3 [colx pd 0] $y_source_gate
via 3 [colx pd 0] $y_source_gate_top

# ------------------------------------------------------------------------------
# Degeneration array
# ------------------------------------------------------------------------------
# Links of the s units run on Metal3 at the end contacts; those of the r units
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

foreach chain {rs rr} {
    set drop [expr {$chain eq "rr" ? 1.0 : 0.0}]
    for {set i 1} {$i < 6} {incr i} {
        set next $chain[expr {$i + 1}]
        if {$i % 2} {
            set y [res_link $chain$i $next $y_res_bottom -$drop]
        } else {
            set y [res_link $chain$i $next $y_res_top $drop]
        }
        tag $chain$i m3 [expr {([devx $chain$i] + [devx $next]) / 2.0}] $y 0
    }
}

# outer ends: tail to xpt, tail_s and tail_r down to the quad straps
set y_tail [expr {$y_res_top + 3.2}]
foreach {name level x_end} [list rs1 3.2 [colx pt 0] rr1 3.2 {} rs6 3.8 -33.5 rr6 4.4 -38.0] {
    set x [devx $name]
    set y [expr {$y_res_top + $level}]
    vwire m2 $x $y_res_top $y 0.3
    via 2 $x $y
    if {$x_end ne {}} { hwire m3 $y $x $x_end 0.3 }
}
via 3 -33.5 [expr {$y_res_top + 3.8}]
via 3 -33.5 [devy ps1 0.6]
vwire m4 -33.5 [devy ps1 0.6] [expr {$y_res_top + 3.8}]
via 3 -38.0 [expr {$y_res_top + 4.4}]
via 3 -38.0 [devy pr1 0.0]
vwire m4 -38.0 [devy pr1 0.0] [expr {$y_res_top + 4.4}]

# ------------------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------------------

tag vdd         m3 -8.0 $y_vdd
tag vss         m1 -30.0 $nmos_ring_y1
tag sense_p     m3 [devx ps1 -0.8] $y_gate
tag sense_n     m3 [devx ps2 0.8] $y_gate
tag vg_ref      m3 -40.0 $y_gate
tag vbp         m3 -10.0 $y_vbp
tag settle      m3 16.0 $y_settle
tag drive_p     m4 -$x_drive 115.0
tag drive_n     m4  $x_drive 115.0
tag hold        m5 $x_hold 95.0 0
tag sink_gate   m4 $x_sink_gate 100.0 0
tag lift        m4 $x_lift 98.0 0
tag rest        m4 $x_rest_sw 108.0 0
tag shift       m3 -34.0 $y_shift 0
tag follow      m3 -10.0 $y_follow 0
tag sense_load  m3 0.0 $y_sense_load 0
tag source_gate m3 15.0 $y_source_gate 0
tag tail        m3 -60.0 $y_tail 0

# ==============================================================================
# Output
# ==============================================================================

file mkdir [file dirname $gds_file]
gds write $gds_file
quit -noprompt
