# ==============================================================================
# draw.tcl  -  drawing primitives shared by the layout scripts
# ==============================================================================
# Sourced from the project root by every layout script, after the kit's magicrc.

# ------------------------------------------------------------------------------
# Text, rectangles, wires and vias
# ------------------------------------------------------------------------------

proc fmt {value} { return [format %.3f $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [fmt [expr {min($x1, $x2)}]] [fmt [expr {min($y1, $y2)}]] \
               [fmt [expr {max($x1, $x2)}]] [fmt [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# one cut from Metal(n) to Metal(n+1), with 0.3 um pads on both metals
proc via {n x y} {
    set lower m$n
    set upper m[expr {$n + 1}]
    rect $lower [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $upper [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# stacked cuts from Metal(from) up to Metal(to); the middle pads are widened
# to the minimum metal area
proc stack {from to x y} {
    for {set n $from} {$n < $to} {incr n} {
        via $n $x $y
        if {$n > $from} {
            rect m$n [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
        }
    }
}

proc tag {name layer x y {port 1}} {
    box values [fmt $x] [fmt $y] [fmt $x] [fmt $y]
    label $name c $layer
    if {$port} {
        select area label
        port make
        select clear
    }
}

# ------------------------------------------------------------------------------
# Generated devices
# ------------------------------------------------------------------------------
# A generator cell is drawn with its port labels, which give the column and
# gate positions, and the labels are then erased so that no local name such
# as G or S1 reaches the extracted netlist.

array set geometry {}

proc generate {generator args} {
    global geometry
    set cell [magic::gencell_makecell $generator {*}$args doports 1]
    if {[info exists geometry($cell,cols)]} { return $cell }
    set parameters [dict create {*}$args]
    pushstack $cell
    select top cell
    set bounds [box values]
    if {[string match *mos $generator]} {
        set nf [dict get $parameters nf]
        if {$nf == 1} {
            findlabel D; set x0 [lindex [box values] 0]
            findlabel S; set x1 [lindex [box values] 0]
        } else {
            findlabel D0; set x0 [lindex [box values] 0]
            findlabel S1; set x1 [lindex [box values] 0]
        }
        findlabel G; set gate [lindex [box values] 1]
        set cols {}
        for {set k 0} {$k <= $nf} {incr k} { lappend cols [expr {$x0 + $k * ($x1 - $x0)}] }
        set geometry($cell,cols) $cols
        set geometry($cell,gate) $gate
        set geometry($cell,strip) [expr {max([dict get $parameters w] / 2.0 - 0.03, 0.145)}]
    } else {
        set geometry($cell,cols) {}
    }
    set geometry($cell,bounds) $bounds
    select top cell
    erase labels
    popstack
    return $cell
}

array set at {}

# place a generator cell with its origin (the device centre) at x, y
proc place {name cell x y} {
    global geometry at
    lassign $geometry($cell,bounds) x1 y1 x2 y2
    box values [fmt [expr {$x + $x1}]] [fmt [expr {$y + $y1}]] [fmt [expr {$x + $x1}]] [fmt [expr {$y + $y1}]]
    getcell $cell
    identify $name
    select clear
    set at($name) [list $cell $x $y]
}

proc colx {name k} {
    global geometry at
    lassign $at($name) cell x y
    return [expr {$x + [lindex $geometry($cell,cols) $k]}]
}

proc cols {name} {
    global geometry at
    return [llength $geometry([lindex $at($name) 0],cols)]
}

proc gatey {name side} {
    global geometry at
    lassign $at($name) cell x y
    set g $geometry($cell,gate)
    return [expr {$side eq "top" ? $y + $g : $y - $g}]
}

proc devy {name {offset 0}} {
    global at
    return [expr {[lindex $at($name) 2] + $offset}]
}

proc devx {name {offset 0}} {
    global at
    return [expr {[lindex $at($name) 1] + $offset}]
}

# Metal3 strap across a device at height dy, with a Via2 on each column listed,
# drawn on to any further x given in reach
proc strap {name columns dy {width 0.4} {reach {}}} {
    set y [devy $name $dy]
    set xs $reach
    foreach k $columns {
        set x [colx $name $k]
        lappend xs $x
        via 2 $x $y
    }
    hwire m3 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $width
    return $y
}

# Via1 on a gate contact strip and a Metal2 stub from it to a Via2 at height y2
proc gate_stub {name side dx y2} {
    set x [devx $name $dx]
    set y [gatey $name $side]
    via 1 $x $y
    vwire m2 $x $y $y2 0.3
    via 2 $x $y2
    return $x
}

proc even {name} { set out {}; for {set k 0} {$k < [cols $name]} {incr k 2} { lappend out $k }; return $out }
proc odd {name}  { set out {}; for {set k 1} {$k < [cols $name]} {incr k 2} { lappend out $k }; return $out }

# Metal1 and Metal2 added to a single-finger column of a narrow device, which
# alone is below the minimum metal areas (M1.d, M2.d)
proc widen {name k} {
    set x [colx $name $k]
    set y [devy $name]
    set out [expr {$x < [devx $name] ? -1 : 1}]
    rect m1 $x [expr {$y - 0.105}] [expr {$x + $out * 0.45}] [expr {$y + 0.105}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
}

# TopVia1 with its Metal5 pad and a TopMetal1 pad of minimum width
proc topvia {x y} {
    rect m5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect m6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

# TopVia2 with TopMetal1 and TopMetal2 pads of minimum width; Magic cuts one
# 0.9 um via from the 1.9 um contact area
proc topvia2 {x y} {
    rect m6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    rect m7 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    rect via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
}

# ------------------------------------------------------------------------------
# Rings and wells
# ------------------------------------------------------------------------------
# The kit's guard-ring routine draws the tap diffusion, contacts and a closed
# Metal1 ring about the box centre; width and height are to the contact centres.

proc ring {kind x y width height} {
    if {$kind eq "ptap"} {
        set types [dict create plus_diff_type psd plus_contact_type psc sub_type psub]
    } else {
        set types [dict create plus_diff_type nsd plus_contact_type nsc sub_type nwell]
    }
    set parameters [dict merge $sg13g2::ruleset $types [dict create full_metal 1]]
    box values [fmt $x] [fmt $y] [fmt $x] [fmt $y]
    sg13g2::guard_ring $width $height $parameters
}

# n-well ring with the well drawn 1 um beyond its contact centres
proc well {x y width height} {
    ring ntap $x $y $width $height
    set hw [expr {$width / 2.0 + 1.0}]
    set hh [expr {$height / 2.0 + 1.0}]
    rect nwell [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

# ------------------------------------------------------------------------------
# Resistor arrays
# ------------------------------------------------------------------------------

# Metal3 link between the same ends of two resistor units at height y; with a
# nonzero drop each end first runs that far on Metal2, so that a second chain
# interleaved with the first links clear of it
proc res_link {first second y {drop 0}} {
    set y_link [expr {$y + $drop}]
    foreach name [list $first $second] {
        if {$drop != 0} { vwire m2 [devx $name] $y $y_link 0.3 }
        via 2 [devx $name] $y_link
    }
    hwire m3 $y_link [devx $first] [devx $second] 0.3
    return $y_link
}
