# SIZES
# W and L in um as in the schematic, then the split into units of equal fingers.
# UNIT is every resistor of the string, XR1 to XR115.
set sizes {
    XM1     nfet_01v8_lvt  100   0.25  10 1
    XM2     pfet_01v8_lvt  200   0.35  1 20
    XM3     pfet_01v8      2     0.5   1 1
    XM4     nfet_01v8      1     0.5   1 1
    UNIT    res_high_po_2p85  2.85  16.3  115 1
}
foreach {name model width length units fingers} $sizes {
    set size($name) [list $model $width $length $units $fingers]
}

source layout/drawing.tcl

# CELL
set ports {VDD VSS EN OUT FB VREF}
set matched {}
file mkdir build/layout
cd build/layout
snap internal
cellname rename (UNNAMED) sucra_divider
load sucra_divider

# PATTERN
# Five rows of 23 units between dummies (D). The 16 units from FB to VREF (B)
# stand in four blocks of two by two, mirrored about both axes of the array,
# so that their centroid is the top units' (T). Row 4 is the top row.
set rows {
    4 DTTTTTBBTTTTTTTTTBBTTTTTD
    3 DTTTTTBBTTTTTTTTTBBTTTTTD
    2 DTTTTTTTTTTTTTTTTTTTTTTTD
    1 DTTTTTBBTTTTTTTTTBBTTTTTD
    0 DTTTTTBBTTTTTTTTTBBTTTTTD
}

# Ends of the string and of the four FB to VREF strings, as net, row, column
# and head (N or S).
set taps {
    TOP  4 1 N    FB   0 23 S
    FB   4 6 S    VREF 3 6 N    FB   4 18 S   VREF 3 18 N
    FB   1 6 S    VREF 0 6 N    FB   1 18 S   VREF 0 18 N
}

# Each block: its upper row, and the two columns, the one whose heads reach FB
# and VREF first. The upper row's units join at N, the lower row's at S, and
# the other column's units join across the channel.
set blocks {4 6 7  4 18 17  1 6 7  1 18 17}

# ARRAY
# The kit's generator draws a row as segments 0.48 um apart. Channels with FB
# and VREF lines are 4 um high, the others 1 um.
lassign $size(UNIT) model width length
set pitch [expr {$width + 0.48}]
set head [expr {$length / 2.0 + 1.0}]
set reach [expr {$length / 2.0 - 0.08 + 2.16}]
set row_cell [magic::gencell_makecell sky130::sky130_fd_pr__$model \
    w $width l $length nx 25 guard 0]
set gaps {0 4.0 1 1.0 2 1.0 3 4.0}
set y 0.0
foreach r {0 1 2 3 4} {
    set row_y($r) $y
    if {$r < 4} { set y [expr {$y + 2 * $reach + [dict get $gaps $r]}] }
}
foreach {r pattern} $rows {
    select cell [getcell $row_cell child 0 0 parent [um 0] [um $row_y($r)]]
    identify row$r
    select clear
}
proc column_x {c} {
    global pitch
    return [expr {($c - 12) * $pitch}]
}
proc head_y {r end} {
    global row_y head
    return [expr {$row_y($r) + ($end eq "N" ? $head : -$head)}]
}

# Metal1 between two heads of one row.
proc bar {r c1 c2 end} {
    set y [head_y $r $end]
    rect m1 [expr {[column_x $c1] - 0.3}] [expr {$y - 0.25}] [expr {[column_x $c2] + 0.3}] [expr {$y + 0.25}]
}

# Metal1 from a row's S head to the N head of the row below.
proc link {r c} {
    set x [column_x $c]
    rect m1 [expr {$x - 0.25}] [head_y [expr {$r - 1}] N] [expr {$x + 0.25}] [head_y $r S]
}

# TOP STRING
# 99 units in series, along each row in turn and down at the row ends. Heads
# of neighbouring units join on metal1, and over a block on metal2.
set direction 1
foreach {r pattern} $rows {
    set chain {}
    for {set c 0} {$c < 25} {incr c} {
        if {[string index $pattern $c] eq "T"} { lappend chain $c }
    }
    if {$direction < 0} { set chain [lreverse $chain] }
    for {set k 0} {$k < [llength $chain] - 1} {incr k} {
        set c1 [lindex $chain $k]
        set c2 [lindex $chain [expr {$k + 1}]]
        set end [expr {$k % 2 ? "N" : "S"}]
        if {abs($c2 - $c1) == 1} {
            bar $r $c1 $c2 $end
        } else {
            set y [head_y $r $end]
            via1 [column_x $c1] $y
            via1 [column_x $c2] $y
            set left [expr {min([column_x $c1], [column_x $c2]) - 0.3}]
            set right [expr {max([column_x $c1], [column_x $c2]) + 0.3}]
            rect m2 $left [expr {$y - 0.2}] $right [expr {$y + 0.2}]
        }
    }
    if {$r > 0} { link $r [lindex $chain end] }
    set direction [expr {-$direction}]
}

# FB TO VREF STRINGS
foreach {upper first second} $blocks {
    set lower [expr {$upper - 1}]
    bar $upper $first $second N
    link $upper $second
    bar $lower $first $second S
}

# DUMMIES
# Both heads of every dummy on a metal1 spine up to the tap's rail, so that
# each dummy is shorted to VSS.
set spine_low [head_y 0 S]
set spine_x [list [column_x 0] [column_x 24]]

# LINES
# FB and VREF run on wide metal3 in the channels under rows 4 and 1, FB at the
# top of a channel and VREF at its foot, and FB under row 0. A head reaches its
# line on metal1 and a stack.
proc line_y {net r end} {
    global row_y reach
    set upper [expr {$end eq "S" ? $r : $r + 1}]
    if {$upper == 0} { return [expr {$row_y(0) - $reach - 1.5}] }
    if {$net eq "FB"} { return [expr {$row_y($upper) - $reach - 1.0}] }
    return [expr {$row_y([expr {$upper - 1}]) + $reach + 1.0}]
}
foreach {net r c end} $taps {
    if {$net eq "TOP"} continue
    set x [column_x $c]
    set y [line_y $net $r $end]
    rect m1 [expr {$x - 0.25}] [expr {min($y, [head_y $r $end])}] [expr {$x + 0.25}] [expr {max($y, [head_y $r $end])}]
    stack $x $y
    lappend reached($net,$y) $x
}

set west_x [expr {[column_x 0] - $width / 2.0}]
set vref_trunk [expr {$west_x - 2.5}]
set fb_trunk [expr {$west_x - 5.0}]
set line_width 1.2
set half [expr {$line_width / 2.0}]
foreach key [array names reached] {
    lassign [split $key ,] net y
    set east [expr {[lindex [lsort -real $reached($key)] end] + 0.6}]
    set start [expr {($net eq "FB" ? $fb_trunk : $vref_trunk) - $half}]
    rect m3 $start [expr {$y - $half}] $east [expr {$y + $half}]
    if {$net eq "VREF"} {
        via3 [expr {$vref_trunk - 0.2}] $y
        via3 [expr {$vref_trunk + 0.2}] $y
    }
    lappend line_ys($net) $y
}

# Trunks: FB on metal3, VREF on metal4 over the FB lines.
foreach {net layer x} [list FB m3 $fb_trunk VREF m4 $vref_trunk] {
    set ys [lsort -real $line_ys($net)]
    rect $layer [expr {$x - $half}] [expr {[lindex $ys 0] - $half}] [expr {$x + $half}] [expr {[lindex $ys end] + $half}]
}

# POWER-DOWN SWITCH
# Above the array at the OUT end of the string: the nfets and the inverter's
# nfet over a tap, gates up, the pfets under the well's tap, gates down.
set power VSS
set tap_y [expr {[head_y 4 N] + 3.0}]
set vss_y $tap_y
set sd NS
set y [expr {$tap_y + 0.6}]
foreach net {TOP OUT ENB} {
    track NS $net $y
    set y [expr {$y + $track_pitch}]
}
set edge [expr {$y - $track_pitch + 0.5}]
set tallest 0.0
foreach name {XM1 XM4} { set tallest [expr {max($tallest, [lindex [geometry $name] 1])}] }
set gc G
set y [expr {$edge + $tallest + 0.275 + 0.625}]
foreach net {EN ENB} {
    track G $net $y
    set y [expr {$y + $track_pitch}]
}
set gate_top [expr {$y - $track_pitch}]

proc switch_row {names x edge dir nets gates} {
    global size placed unit_gap
    foreach name $names {
        set half [expr {[cell_width $name] / 2.0}]
        set units [lindex $size($name) 3]
        for {set k 0} {$k < $units} {incr k} {
            set x [expr {$x + $half}]
            unit $name [incr placed($name)] $x $edge $dir {*}[dict get $nets $name] [dict get $gates $name]
            set x [expr {$x + $half + ($k < $units - 1 ? $unit_gap : 1.0)}]
        }
    }
    return [expr {$x - 1.0}]
}

set switch_x [expr {[column_x 0] - 0.5}]
set nets {XM1 {OUT TOP} XM4 {VSS ENB} XM2 {OUT TOP} XM3 {VDD ENB}}
set gates {XM1 EN XM4 EN XM2 ENB XM3 EN}
set n_east [switch_row {XM4 XM1} $switch_x $edge 1 $nets $gates]

set power VDD
set tallest 0.0
foreach name {XM2 XM3} { set tallest [expr {max($tallest, [lindex [geometry $name] 1])}] }
set edge [expr {$gate_top + 0.625 + 0.32 + $tallest}]
set sd PS
set y [expr {$edge + 0.5}]
foreach net {ENB OUT TOP} {
    track PS $net $y
    set y [expr {$y + $track_pitch}]
}
set tap_y [expr {$y - $track_pitch + 0.6}]
set vdd_y $tap_y
set p_east [switch_row {XM3 XM2} $switch_x $edge -1 $nets $gates]
set switch_east [expr {max($n_east, $p_east)}]

# TOP from the string's first head, OUT up to the north edge, ENB between the rows.
lassign [lrange $taps 1 3] r c end
set top_x [column_x $c]
stack $top_x [head_y $r $end]
trunk TOP $top_x {NS PS}
rect m3 [expr {$top_x - 0.2}] [expr {[head_y $r $end] - 0.25}] [expr {$top_x + 0.2}] $ty(NS,TOP)
set out_x [expr {$switch_east + 1.5}]
trunk ENB [expr {$switch_x + 3.0}] {NS G PS}

# CELL BOUNDARY
set west [expr {$fb_trunk - $half - $edge_margin}]
set en_x [expr {[column_x 24] + $width / 2.0 + 2.0}]
set east [expr {$en_x + 0.2 + $edge_margin}]
set south [expr {[line_y FB 0 S] - $half - $edge_margin}]
set north [expr {$vdd_y + 0.5 + $edge_margin}]

hit G EN $en_x
foreach channel {NS PS} {
    via2 [expr {$out_x - 0.25}] $ty($channel,OUT)
    via2 [expr {$out_x + 0.25}] $ty($channel,OUT)
    hit $channel OUT [expr {$out_x + 0.25}]
}
draw_tracks

# LABELS
foreach {net channel} {TOP NS ENB NS} {
    set x [expr {[lindex [lsort -real $tx($channel,$net)] 0] - 0.25}]
    box [um $x] [um $ty($channel,$net)] [um $x] [um $ty($channel,$net)]
    label $net c m2
}

# TAPS AND WELL
# The VSS tap's rail runs over the array to meet the dummies' spines.
set rail_east [expr {[column_x 24] + 0.5}]
tap $vss_y [expr {$switch_x - 0.5}] [expr {$switch_east + 0.5}] p [list [expr {$switch_x - 0.5}] $rail_east]
foreach x $spine_x {
    rect m1 [expr {$x - 0.25}] $spine_low [expr {$x + 0.25}] $vss_y
}
set vdd_x [expr {$out_x + 2.0}]
tap $vdd_y [expr {$switch_x - 0.5}] [expr {$vdd_x + 0.5}] n [list [expr {$switch_x - 0.5}] [expr {$vdd_x + 0.5}]]
rect nwell [expr {$switch_x - 1.0}] [expr {$gate_top + 0.45}] [expr {$vdd_x + 1.0}] [expr {$vdd_y + 0.5}]

# PORTS
# FB and VREF from their lowest lines to the west edge.
set y [lindex [lsort -real $line_ys(FB)] 0]
rect m3 $west [expr {$y - $half}] $fb_trunk [expr {$y + $half}]
pin FB m3 $west [expr {$y - $half}] [expr {$west + 0.6}] [expr {$y + $half}]
set y [lindex [lsort -real $line_ys(VREF)] 0]
rect m4 $west [expr {$y - $half}] $vref_trunk [expr {$y + $half}]
pin VREF m4 $west [expr {$y - $half}] [expr {$west + 0.6}] [expr {$y + $half}]

# OUT to the north edge, 2 um wide.
rect m3 [expr {$out_x - 1.0}] [expr {$ty(NS,OUT) - 0.2}] [expr {$out_x + 1.0}] $north
pin OUT m3 [expr {$out_x - 1.0}] [expr {$north - 0.6}] [expr {$out_x + 1.0}] $north

# EN down the east side to the south edge.
via2 $en_x $ty(G,EN)
rect m3 [expr {$en_x - 0.2}] $south [expr {$en_x + 0.2}] [expr {$ty(G,EN) + 0.2}]
pin EN m3 [expr {$en_x - 0.2}] $south [expr {$en_x + 0.2}] [expr {$south + 0.6}]

# Supplies from the taps to the north edge.
foreach {net x y} [list VSS [expr {$rail_east - 0.5}] $vss_y VDD $vdd_x $vdd_y] {
    stack $x $y
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] $north
    pin $net m3 [expr {$x - 0.2}] [expr {$north - 0.6}] [expr {$x + 0.2}] $north
}

select top cell
save sucra_divider
writeall force
quit -noprompt
