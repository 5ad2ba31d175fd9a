# SIZES
# W and L in um as in the schematic, then the split into units of equal fingers.
# A resistor's units are its segments in series, a capacitor's W and L its sides.
set sizes {
    XMA1    nfet_01v8_lvt  4     1     2 1
    XMA2    nfet_01v8_lvt  4     1     2 1
    XMA3    nfet_01v8      2.8   4     1 1
    XMBN    nfet_01v8      1.4   4     1 1
    XMRN    nfet_01v8      1.7   20    1 1
    XMDN1   nfet_01v8      0.42  0.15  1 1
    XMF     nfet_01v8      6.8   8     1 1
    XMS3    nfet_01v8      51    4     1 6
    XML1    pfet_01v8_lvt  1     0.5   2 1
    XML2    pfet_01v8_lvt  1     0.5   2 1
    XMBP    pfet_01v8_lvt  2     2     1 1
    XMRP    pfet_01v8_lvt  2     2     1 1
    XMDP1   pfet_01v8      0.42  0.15  1 1
    XMDP2   pfet_01v8      0.42  0.15  1 1
    XMHOLD  pfet_01v8_lvt  0.42  0.35  1 1
    XMDS    pfet_01v8      80    0.25  8 1
    XMD3    pfet_01v8_lvt  60    0.5   1 6
    XR2     res_high_po_0p35  0.35  264.1  11 1
    XRM1    res_high_po_0p35  0.35  67.3   5 1
    XCM1    cap_mim_m3_1   49.3  49.3  1 1
    XCM2    cap_mim_m3_1   27.3  27.3  1 1
}
foreach {name model width length units fingers} $sizes {
    set size($name) [list $model $width $length $units $fingers]
}

source layout/drawing.tcl

# CELL
set ports {VDD VSS X1 OUT EN ENB READY READYB IBN2 IBP2}
set matched {}
file mkdir build/layout
cd build/layout
snap internal
cellname rename (UNNAMED) sucra_amp23
load sucra_amp23

# Units of a row placed outwards from x, each of a device's units in turn, with
# a gap of 1 um between devices and of the unit gap within one.
proc outwards {names x side edge dir nets gates} {
    global size placed unit_gap
    foreach name $names {
        set half [expr {[cell_width $name] / 2.0}]
        set units [lindex $size($name) 3]
        for {set k 0} {$k < $units} {incr k} {
            set x [expr {$x + $side * $half}]
            unit $name [incr placed($name)] $x $edge $dir {*}[dict get $nets $name] [dict get $gates $name]
            set x [expr {$x + $side * ($half + ($k < $units - 1 ? $unit_gap : 1.0))}]
        }
    }
    return [expr {$x - $side * 1.0}]
}

# Segments of the kit's resistor in series, joined head to head in turn. Along
# y, rotated is 0 and the heads stand above and below; otherwise the segments
# lie along x. Returns the two free heads, the first segment's first.
proc resistor {name x y rotated} {
    global size
    lassign $size($name) model width length segments
    set segment [expr {double($length) / $segments}]
    set pitch [expr {$width + 0.48}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model \
        w $width l $segment nx $segments guard 0]
    set orientation [expr {$rotated ? 90 : 0}]
    select cell [getcell $cell $orientation child 0 0 parent [um $x] [um $y]]
    identify $name
    select clear
    set head [expr {$segment / 2.0 + 1.0}]
    set first [expr {-($segments - 1) * $pitch / 2.0}]
    set heads {}
    for {set k 0} {$k < $segments} {incr k} {
        set along [expr {$first + $k * $pitch}]
        foreach end {-1 1} {
            if {$rotated} {
                lappend heads [expr {$x + $end * $head}] [expr {$y + $along}]
            } else {
                lappend heads [expr {$x + $along}] [expr {$y + $end * $head}]
            }
        }
    }
    for {set k 0} {$k < $segments - 1} {incr k} {
        set end [expr {$k % 2 ? 0 : 2}]
        lassign [lrange $heads [expr {4 * $k + $end}] [expr {4 * $k + $end + 1}]] x1 y1
        lassign [lrange $heads [expr {4 * $k + 4 + $end}] [expr {4 * $k + 5 + $end}]] x2 y2
        rect m1 [expr {$x1 - 0.125}] [expr {$y1 - 0.125}] [expr {$x2 + 0.125}] [expr {$y2 + 0.125}]
    }
    set last [expr {4 * ($segments - 1) + ($segments % 2 ? 2 : 0)}]
    return [list {*}[lrange $heads 0 1] {*}[lrange $heads $last [expr {$last + 1}]]]
}

# A capacitor of the kit's generator centred at x, y. The generator puts the
# bottom plate's metal4 strip on the east side; flipped puts it on the west.
proc capacitor {name x y flipped} {
    global size
    lassign $size($name) model width length
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model w $width l $length]
    set orientation [expr {$flipped ? "h" : 0}]
    select cell [getcell $cell $orientation child 0 0 parent [um $x] [um $y]]
    identify $name
    select clear
}

# A stack from metal1 to metal3 with a via3 on top for a metal4 line.
proc landing {x y} {
    stack $x $y
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via3 $x $y
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# NMOS ROW
# Taps at the bottom, drains and sources on tracks above the tap, gates up.
# A2's pair in the middle, ABBA with dummies, the tail and bias diodes to the
# west and the output stage's sink and gmf to the east, under OUT's trunk.
set power VSS
set tap_y 0.0
set sd NS
set y [expr {$tap_y + 0.6}]
foreach net {IBN2 REF2 TAIL2 LOAD2 X2 OUT} {
    track NS $net $y
    set y [expr {$y + $track_pitch}]
}
set n_edge [expr {$y - $track_pitch + 0.5}]
set tallest 0.0
foreach name {XMA1 XMA3 XMBN XMRN XMF XMS3} {
    set tallest [expr {max($tallest, [lindex [geometry $name] 1])}]
}

# Gate channel between the rows, the NMOS gates below the PMOS gates.
set gc G
set y [expr {$n_edge + $tallest + 0.275 + 0.625}]
foreach net {IBN2 X1 REF2 ENB EN READY IBP2 LOAD2 X2} {
    track G $net $y
    set y [expr {$y + $track_pitch}]
}
set gate_top [expr {$y - $track_pitch}]

set n_nets {XMA1 {TAIL2 LOAD2} XMA2 {TAIL2 X2} XMA3 {VSS TAIL2} XMBN {VSS IBN2} XMRN {VSS REF2}
            XMDN1 {VSS IBN2} XMF {VSS OUT} XMS3 {VSS OUT}}
set n_gates {XMA1 X1 XMA2 REF2 XMA3 IBN2 XMBN IBN2 XMRN REF2 XMDN1 ENB XMF X1 XMS3 IBN2}
set pair_half [matched_row {XMA1 XMA2 XMA2 XMA1} $n_edge 1 $n_nets $n_gates]
set n_west [outwards {XMA3 XMBN XMDN1 XMRN} [expr {-$pair_half - 1.0}] -1 $n_edge 1 $n_nets $n_gates]
set n_east [outwards {XMF XMS3} [expr {$pair_half + 1.0}] 1 $n_edge 1 $n_nets $n_gates]

# PMOS ROW
# Gates down into the same channel, drains and sources on tracks under the tap.
# The load pair in the middle, A3's driver and its switch to the east.
set power VDD
set tallest 0.0
foreach name {XML1 XMBP XMDP1 XMHOLD XMDS XMD3} {
    set tallest [expr {max($tallest, [lindex [geometry $name] 1])}]
}
set p_edge [expr {$gate_top + 0.625 + 0.32 + $tallest}]
set sd PS
set y [expr {$p_edge + 0.5}]
foreach net {OUT DRIVER X2 LOAD2 REF2 IBP2} {
    track PS $net $y
    set y [expr {$y + $track_pitch}]
}
set tap_y [expr {$y - $track_pitch + 0.6}]
set p_nets {XML1 {VDD LOAD2} XML2 {VDD X2} XMBP {VDD IBP2} XMRP {VDD REF2} XMDP1 {VDD IBP2}
            XMDP2 {VDD LOAD2} XMHOLD {VDD X2} XMDS {VDD DRIVER} XMD3 {DRIVER OUT}}
set p_gates {XML1 LOAD2 XML2 LOAD2 XMBP IBP2 XMRP IBP2 XMDP1 EN XMDP2 EN XMHOLD READY XMDS ENB XMD3 X2}

# Short channels need a wider gap between the load units and their dummies.
set unit_gap 0.5
set load_half [matched_row {XML1 XML2 XML2 XML1} $p_edge -1 $p_nets $p_gates]
set unit_gap 0.3
set p_west [outwards {XMDP2 XMRP XMBP XMDP1} [expr {-$load_half - 1.0}] -1 $p_edge -1 $p_nets $p_gates]
set p_east [outwards {XMHOLD XMDS XMD3} [expr {$load_half + 1.0}] 1 $p_edge -1 $p_nets $p_gates]
set vdd_y $tap_y

# X2 RESISTOR
# Below the NMOS tap, its segments along x, LOAD2 at the west head and X2 at
# the east one, where their trunks come down.
lassign $size(XR2) model width length segments
set r2_y [expr {-($segments * ($width + 0.48) / 2.0) - 1.6}]
lassign [resistor XR2 0.0 $r2_y 1] load_x load_y x2_x x2_y
if {$load_x > $x2_x} {
    lassign [list $x2_x $x2_y $load_x $load_y] load_x load_y x2_x x2_y
}
stack $load_x $load_y
stack $x2_x $x2_y
set r2_low [expr {$r2_y - $segments * ($width + 0.48) / 2.0}]

# COMPENSATION NETWORK
# Cm2 over the west half and Cm1 over the east half, Rm1 in the gap between
# them. X1 rises in the gap to Rm1's lower head and Cm2's top plate, NETWORK
# leaves Rm1's upper head for Cm1's top plate, and the bottom plates (OUT) meet
# over Rm1. Plates are 1 um clear of every other metal3.
lassign $size(XCM1) model cm1_side
lassign $size(XCM2) model cm2_side
lassign $size(XRM1) model width length segments
set rm1_segment [expr {double($length) / $segments}]
set rm1_half [expr {($segments - 1) * ($width + 0.48) / 2.0}]
set cm1_plate [expr {$cm1_side + 1.86}]
set cm2_plate [expr {$cm2_side + 1.86}]
set plate_low [expr {$vdd_y + 1.8}]
set gap_west [expr {-$pair_half - 5.5}]
set gap_east [expr {$gap_west + 2 * $rm1_half + 4.0}]
set cm2_x [expr {$gap_west - $cm2_plate / 2.0}]
set cm2_y [expr {$plate_low + ($cm2_side + 0.4) / 2.0}]
set cm1_x [expr {$gap_east + $cm1_plate / 2.0}]
set cm1_y [expr {$plate_low + ($cm1_side + 0.4) / 2.0}]
capacitor XCM2 $cm2_x $cm2_y 1
capacitor XCM1 $cm1_x $cm1_y 0

set rm1_x [expr {($gap_west + $gap_east) / 2.0}]
set rm1_y [expr {$plate_low + 2.0 + $rm1_segment / 2.0 + 1.0}]
lassign [resistor XRM1 $rm1_x $rm1_y 0] x1_x x1_y network_x network_y

# X1 to Cm2's top plate, NETWORK to Cm1's.
landing $x1_x $x1_y
rect m4 [expr {$gap_west - 2.0}] [expr {$x1_y - 0.2}] [expr {$x1_x + 0.2}] [expr {$x1_y + 0.2}]
landing $network_x $network_y
rect m4 [expr {$network_x - 0.2}] [expr {$network_y - 0.2}] [expr {$gap_east + 2.0}] [expr {$network_y + 0.2}]
box [um $network_x] [um $network_y] [um $network_x] [um $network_y]
label NETWORK c m3

# Bottom plates joined over Rm1.
set join_y [expr {$network_y + 2.0}]
rect m3 $gap_west $join_y $gap_east [expr {$join_y + 2.0}]

# TRUNKS
# Metal3 trunks between the channels; LOAD2 and X2 come down to R2's heads.
set x1_trunk $x1_x
set out_trunk [expr {$p_east + 1.8}]
trunk LOAD2 $load_x {NS G PS}
rect m3 [expr {$load_x - 0.2}] [expr {$load_y - 0.25}] [expr {$load_x + 0.2}] $ty(NS,LOAD2)
trunk X2 $x2_x {NS G PS}
rect m3 [expr {$x2_x - 0.2}] [expr {$x2_y - 0.25}] [expr {$x2_x + 0.2}] $ty(NS,X2)
set ibn2_x [expr {$load_x - 3.0}]
set ibp2_x [expr {$x1_trunk - 2.0}]
trunk REF2 [expr {$x1_trunk + 2.0}] {NS G PS}
trunk IBN2 $ibn2_x {NS G}
trunk IBP2 $ibp2_x {G PS}
via2 $x1_trunk $ty(G,X1)
hit G X1 $x1_trunk
rect m3 [expr {$x1_trunk - 0.2}] [expr {$ty(G,X1) - 0.2}] [expr {$x1_trunk + 0.2}] $x1_y

# OUT's trunk is wide, from the NMOS drains up into Cm1's bottom plate.
foreach channel {NS PS} {
    via2 [expr {$out_trunk - 0.25}] $ty($channel,OUT)
    via2 [expr {$out_trunk + 0.25}] $ty($channel,OUT)
    hit $channel OUT [expr {$out_trunk + 0.25}]
}
rect m3 [expr {$out_trunk - 0.5}] [expr {$ty(NS,OUT) - 0.2}] [expr {$out_trunk + 0.5}] [expr {$plate_low + 1.0}]

# CELL BOUNDARY
set west [expr {min($n_west, $cm2_x - $cm2_plate / 2.0) - $edge_margin}]
set east [expr {max($n_east, $cm1_x + $cm1_plate / 2.0) + $edge_margin}]
set south [expr {$r2_low - $edge_margin}]
set north [expr {$plate_low + $cm1_side + 0.4 + $edge_margin}]

# Gate lines to the south edge, and X1 on its gate track to the west edge.
set drops [list EN [expr {$x1_trunk + 5.0}] ENB [expr {$x2_x - 6.0}] READY [expr {$x2_x - 3.0}]]
foreach {net x} $drops { hit G $net $x }
hit G X1 [expr {$west + 0.3}]
draw_tracks

# LABELS
foreach {net channel} {TAIL2 NS LOAD2 NS X2 NS REF2 NS DRIVER PS} {
    set x [expr {[lindex [lsort -real $tx($channel,$net)] 0] - 0.25}]
    box [um $x] [um $ty($channel,$net)] [um $x] [um $ty($channel,$net)]
    label $net c m2
}

# TAPS AND WELL
tap 0.0 [expr {$n_west - 0.5}] [expr {$n_east + 0.5}] p [list [expr {$n_west - 0.5}] [expr {$n_east + 0.5}]]
set vdd_x [expr {$out_trunk + 1.5}]
tap $vdd_y [expr {$p_west - 0.5}] [expr {$vdd_x + 0.5}] n [list [expr {$p_west - 0.5}] [expr {$vdd_x + 0.5}]]
rect nwell [expr {$p_west - 1.0}] [expr {$gate_top + 0.45}] [expr {$vdd_x + 1.0}] [expr {$vdd_y + 0.5}]

# PORTS
# A gate line leaves its track on metal3, jumps to metal4 for 2.4 um and goes
# on to the south edge on metal3, so that the line beyond the jump does not
# count in the gates' antenna ratio.
foreach {net x} $drops {
    set y $ty(G,$net)
    via2 $x $y
    set hop [expr {$y - 0.6}]
    rect m3 [expr {$x - 0.25}] [expr {$hop - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via3 $x $hop
    set land [expr {$hop - 2.4}]
    rect m4 [expr {$x - 0.2}] [expr {$land - 0.2}] [expr {$x + 0.2}] [expr {$hop + 0.2}]
    via3 $x $land
    rect m3 [expr {$x - 0.2}] $south [expr {$x + 0.2}] [expr {$land + 0.2}]
    pin $net m3 [expr {$x - 0.2}] $south [expr {$x + 0.2}] [expr {$south + 0.6}]
}

# Bias trunks run on to the south edge.
foreach {net channel x} [list IBN2 NS $ibn2_x IBP2 G $ibp2_x] {
    rect m3 [expr {$x - 0.2}] $south [expr {$x + 0.2}] $ty($channel,$net)
    pin $net m3 [expr {$x - 0.2}] $south [expr {$x + 0.2}] [expr {$south + 0.6}]
}

# READYB has no device here; its pin stands alone.
set x [expr {$x2_x - 9.0}]
pin READYB m3 [expr {$x - 0.2}] $south [expr {$x + 0.2}] [expr {$south + 0.6}]

# X1 at the west edge.
set y $ty(G,X1)
via2 [expr {$west + 0.3}] $y
pin X1 m3 $west [expr {$y - 0.3}] [expr {$west + 0.6}] [expr {$y + 0.3}]

# OUT leaves Cm1's bottom plate at the north edge, 4 um wide.
set x [expr {$cm1_x - 2.0}]
pin OUT m3 $x [expr {$north - 0.6}] [expr {$x + 4.0}] $north
rect m3 $x [expr {$north - 1.0}] [expr {$x + 4.0}] $north

# Supplies from the taps' east ends to the east edge.
foreach {net y x} [list VSS 0.0 [expr {$n_east}] VDD $vdd_y $vdd_x] {
    stack $x $y
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] $east [expr {$y + 0.2}]
    pin $net m3 [expr {$east - 0.6}] [expr {$y - 0.2}] $east [expr {$y + 0.2}]
}

select top cell
save sucra_amp23
writeall force
quit -noprompt
