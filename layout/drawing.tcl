# RULES
# Tracks are metal2 across a row or channel, trunks are metal3 between rows.
set track_pitch 0.56
set track_width 0.38
set trunk_width 0.4
set unit_gap 0.3
set column_gap 1.0
set chopper_pitch 1.4
set tap_space 0.8
set margin 0.3
set edge_margin 0.5
set rail_width 0.5

# DRAWING
proc um {value} { return [format %.3fum [expr {round($value / 0.005) * 0.005}]] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Metal1 to metal3 at a power trunk.
proc stack {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    via1 $x $y
    via2 $x $y
}

# A pin is a labelled rectangle of metal that reaches the cell's boundary.
proc pin {net layer x1 y1 x2 y2} {
    global ports
    rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
    port make [expr {[lsearch $ports $net] + 1}]
    if {$net in {VDD VSS}} {
        port $net class inout
        port $net use [expr {$net eq "VDD" ? "power" : "ground"}]
    }
}

# Tap row of p+ (VSS) or n+ (VDD) from x1 to x2, its metal1 reaching the power rails.
proc tap {y x1 x2 type {reach {}}} {
    global rail_x
    if {$reach eq {}} { set reach [list -$rail_x $rail_x] }
    if {$type eq "n"} { set d nsd; set c nsc } else { set d psd; set c psc }
    rect $d $x1 [expr {$y - 0.145}] $x2 [expr {$y + 0.145}]
    rect $c [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect m1 [lindex $reach 0] [expr {$y - 0.145}] [lindex $reach 1] [expr {$y + 0.145}]
}

# Tap column between two units of a row, from the row's tap to its far edge.
proc column {x y1 y2 type} {
    if {$type eq "n"} { set d nsd; set c nsc } else { set d psd; set c psc }
    set low [expr {min($y1, $y2)}]
    set high [expr {max($y1, $y2)}]
    rect $d [expr {$x - 0.145}] $low [expr {$x + 0.145}] $high
    rect $c [expr {$x - 0.085}] [expr {$low + 0.3}] [expr {$x + 0.085}] [expr {$high - 0.3}]
    rect li [expr {$x - 0.085}] [expr {$low + 0.04}] [expr {$x + 0.085}] [expr {$high - 0.04}]
    rect mcon [expr {$x - 0.085}] [expr {$low + 0.3}] [expr {$x + 0.085}] [expr {$high - 0.3}]
    rect m1 [expr {$x - 0.115}] [expr {$low + 0.14}] [expr {$x + 0.115}] [expr {$high - 0.14}]
}

# DEVICES
# Finger width, finger pitch and gate contact offset of a device's units.
proc geometry {name} {
    global size
    lassign $size($name) model width length units fingers
    set w [expr {double($width) / ($units * $fingers)}]
    set pitch [expr {$length + 0.29}]
    set reach [expr {[string match p* $model] ? 0.32 : 0.275}]
    return [list $model $w $length $fingers $pitch $reach]
}

proc cell_width {name} {
    lassign [geometry $name] model w l nf pitch
    return [expr {$nf * $pitch + 0.29}]
}

proc place {label model w l nf x y contacts} {
    global made
    set topc [expr {$contacts ne "bottom"}]
    set botc [expr {$contacts ne "top"}]
    set key [list $model $w $l $nf $topc $botc]
    if {![info exists made($key)]} {
        # The toolkit's form of gencell that places by the device's own origin.
        set made($key) [magic::gencell_makecell sky130::sky130_fd_pr__$model \
            w $w l $l nf $nf guard 0 topc $topc botc $botc]
    }
    set instance [getcell $made($key) child 0 0 parent [um $x] [um $y]]
    select cell $instance
    identify $label
    select clear
}

# One unit, centred at x, its diffusion starting at the tap side's edge; dir 1
# puts the gate contacts above, -1 below. Strips alternate between nets a and b
# from the left, and a strip on the row's power net runs to the tap.
proc unit {name index x edge dir a b gate} {
    global sd gc power tap_y ty
    lassign [geometry $name] model w l nf pitch reach
    set y [expr {$edge + $dir * $w / 2.0}]
    place ${name}_$index $model $w $l $nf $x $y [expr {$dir > 0 ? "top" : "bottom"}]
    set low [expr {$y - $w / 2.0}]
    set high [expr {$y + $w / 2.0}]
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$x + ($k - $nf / 2.0) * $pitch}]
        set net [expr {$k % 2 ? $b : $a}]
        if {$net eq $power} {
            rect m1 [expr {$xs - 0.115}] $edge [expr {$xs + 0.115}] $tap_y
            continue
        }
        set yt $ty($sd,$net)
        if {$yt < $low + 0.16 || $yt > $high - 0.16} {
            if {($yt - $edge) * $dir > 0} { error "$name: track $net lies beyond the gate" }
            rect m1 [expr {$xs - 0.115}] $edge [expr {$xs + 0.115}] $yt
        }
        via1 $xs $yt
        hit $sd $net $xs
    }

    # Gate contacts joined across the fingers, then one stub to the gate track.
    set yc [expr {$edge + $dir * ($w + $reach)}]
    set half [expr {max($l - 0.16, 0.17) / 2.0 + 0.06}]
    set span [expr {($nf - 1) * $pitch / 2.0 + $half}]
    rect m1 [expr {$x - $span}] [expr {$yc - 0.115}] [expr {$x + $span}] [expr {$yc + 0.115}]
    set yt $ty($gc,$gate)
    if {($yt - $yc) * $dir < 0} { error "$name: gate track $gate lies over the unit" }
    rect m1 [expr {$x - 0.115}] $yc [expr {$x + 0.115}] $yt
    via1 $x $yt
    hit $gc $gate $x
}

# A dummy finger with every terminal on the tap, through one block of metal1.
proc dummy {name x edge dir} {
    global tap_y dummies
    lassign [geometry $name] model w l nf pitch
    place ${name}_dummy[incr dummies($name)] $model $w $l 1 $x [expr {$edge + $dir * $w / 2.0}] both
    set half [expr {$pitch / 2.0 + 0.115}]
    rect m1 [expr {$x - $half}] $edge [expr {$x + $half}] $tap_y
}

# Centres of a row of cells, centred on x = 0.
proc row_x {widths gap} {
    set total [expr {([llength $widths] - 1) * $gap}]
    foreach w $widths { set total [expr {$total + $w}] }
    set x [expr {-$total / 2.0}]
    set centres {}
    foreach w $widths {
        lappend centres [expr {$x + $w / 2.0}]
        set x [expr {$x + $w + $gap}]
    }
    return $centres
}

# A matched row: dummies at both ends, the pattern between them, and with
# columns a tap between every two cells, since tall units would stand too far
# from the row's tap for latch-up.
proc row_widths {pattern} {
    set dummy_width [expr {[lindex [geometry [lindex $pattern 0]] 4] + 0.29}]
    set widths [list $dummy_width]
    foreach name $pattern { lappend widths [cell_width $name] }
    return [lappend widths $dummy_width]
}

proc row_half {pattern columns} {
    global unit_gap column_gap
    set widths [row_widths $pattern]
    set centres [row_x $widths [expr {$columns ? $column_gap : $unit_gap}]]
    return [expr {[lindex $centres end] + [lindex $widths end] / 2.0}]
}

proc matched_row {pattern edge dir nets gates {columns 0} {beyond {}}} {
    global unit_gap column_gap power tap_y placed
    set widths [row_widths $pattern]
    set centres [row_x $widths [expr {$columns ? $column_gap : $unit_gap}]]
    dummy [lindex $pattern 0] [lindex $centres 0] $edge $dir
    dummy [lindex $pattern 0] [lindex $centres end] $edge $dir
    foreach name $pattern x [lrange $centres 1 end-1] {
        unit $name [incr placed($name)] $x $edge $dir {*}[dict get $nets $name] [dict get $gates $name]
    }
    if {$columns} {
        set far [expr {$edge + $dir * [lindex [geometry [lindex $pattern 0]] 1]}]
        foreach x [lrange $centres 0 end-1] w [lrange $widths 0 end-1] {
            set xc [expr {$x + ($w + $column_gap) / 2.0}]
            column $xc $tap_y $far [expr {$power eq "VDD" ? "n" : "p"}]
            if {$beyond ne {}} {
                rect m1 [expr {$xc - 0.115}] $far [expr {$xc + 0.115}] $beyond
            }
        }
    }
    return [expr {[lindex $centres end] + [lindex $widths end] / 2.0}]
}

# ROUTING
proc track {channel net y} {
    global ty tx
    set ty($channel,$net) $y
    set tx($channel,$net) {}
}

proc hit {channel net x} {
    global tx
    lappend tx($channel,$net) $x
}

proc trunk {net x channels} {
    global ty trunk_width
    set ys {}
    foreach channel $channels {
        set y $ty($channel,$net)
        via2 $x $y
        hit $channel $net $x
        lappend ys $y
    }
    set ys [lsort -real $ys]
    set half [expr {$trunk_width / 2.0}]
    rect m3 [expr {$x - $half}] [expr {[lindex $ys 0] - $half}] \
        [expr {$x + $half}] [expr {[lindex $ys end] + $half}]
}

# A track ends at its last connection, so that a track that reaches only gates
# carries no more metal than it needs. The nets of a matched group share one
# length in every channel, the longest of the group's.
proc draw_tracks {} {
    global ty tx margin track_width matched
    foreach key [array names ty] {
        if {[llength $tx($key)] == 0} { error "track $key joins nothing" }
        set xs [lsort -real $tx($key)]
        set low($key) [lindex $xs 0]
        set high($key) [lindex $xs end]
    }
    foreach key [array names ty] {
        lassign [split $key ,] channel net
        set left $low($key)
        set right $high($key)
        foreach group $matched {
            if {$net ni $group} continue
            foreach other $group {
                if {![info exists low($channel,$other)]} continue
                set left [expr {min($left, $low($channel,$other))}]
                set right [expr {max($right, $high($channel,$other))}]
            }
        }
        set half [expr {$track_width / 2.0}]
        rect m2 [expr {$left - $margin}] [expr {$ty($key) - $half}] \
            [expr {$right + $margin}] [expr {$ty($key) + $half}]
    }
}

# Internal nets are labelled on their first track, clear of its vias.
proc label_tracks {} {
    global ty tx ports
    foreach key [lsort [array names ty]] {
        lassign [split $key ,] channel net
        if {$net in $ports || [info exists labelled($net)]} continue
        set labelled($net) 1
        set x [expr {[lindex [lsort -real $tx($key)] 0] - 0.25}]
        box [um $x] [um $ty($key)] [um $x] [um $ty($key)]
        label $net c m2
    }
}
