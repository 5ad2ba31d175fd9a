# SIZES
# W and L in um as in the schematic, then the split into units of equal fingers.
set sizes {
    XMIPR      pfet_01v8_lvt  20    10    2 1
    XMIPX      pfet_01v8_lvt  20    10    2 1
    XMINR      pfet_01v8_lvt  20    10    2 1
    XMINX      pfet_01v8_lvt  20    10    2 1
    XMTPA      pfet_01v8_lvt  3.5   12.5  1 1
    XMTPB      pfet_01v8_lvt  3.5   12.5  1 1
    XMTPC      pfet_01v8_lvt  3.5   12.5  1 1
    XMTNA      pfet_01v8_lvt  3.5   12.5  1 1
    XMTNB      pfet_01v8_lvt  3.5   12.5  1 1
    XMTNC      pfet_01v8_lvt  3.5   12.5  1 1
    XMEP       pfet_01v8      1     0.15  1 1
    XMEN       pfet_01v8      1     0.15  1 1
    XMLPD      nfet_01v8      2     10    1 1
    XMLPO      nfet_01v8      2     10    1 1
    XMLND      nfet_01v8      2     10    1 1
    XMLNO      nfet_01v8      2     10    1 1
    XMNTIEOUT  nfet_01v8      0.42  0.15  1 1
    XMNTIEREF  nfet_01v8      0.42  0.15  1 1
    XMNR1OUT   nfet_01v8      0.42  0.15  1 1
    XMNR1REF   nfet_01v8      0.42  0.15  1 1
    XMNR2OUT   nfet_01v8      0.42  0.15  1 1
    XMNR2REF   nfet_01v8      0.42  0.15  1 1
    XMNCLRXP   nfet_01v8      0.42  0.15  1 1
    XMNCLRXN   nfet_01v8      0.42  0.15  1 1
    XMNCLRCP   nfet_01v8      0.42  0.15  1 1
    XMNCLRCN   nfet_01v8      0.42  0.15  1 1
    XMNISOP    nfet_01v8      0.42  0.15  1 1
    XMNISON    nfet_01v8      0.42  0.15  1 1
    XMPTIEOUT  pfet_01v8      0.42  0.15  1 1
    XMPTIEREF  pfet_01v8      0.42  0.15  1 1
    XMPR1OUT   pfet_01v8      0.42  0.15  1 1
    XMPR1REF   pfet_01v8      0.42  0.15  1 1
    XMPR2OUT   pfet_01v8      0.42  0.15  1 1
    XMPR2REF   pfet_01v8      0.42  0.15  1 1
    XMPCLRXP   pfet_01v8      0.42  0.15  1 1
    XMPCLRXN   pfet_01v8      0.42  0.15  1 1
    XMPCLRCP   pfet_01v8      0.42  0.15  1 1
    XMPCLRCN   pfet_01v8      0.42  0.15  1 1
    XMPISOP    pfet_01v8      0.42  0.15  1 1
    XMPISON    pfet_01v8      0.42  0.15  1 1
    XMNCLR     nfet_01v8      0.42  0.5   1 1
    XMNCLRB    nfet_01v8      0.42  0.5   1 1
    XMNTIE     nfet_01v8      0.42  0.5   1 1
    XMNRUN1    nfet_01v8      0.42  0.5   1 1
    XMNRUN2    nfet_01v8      0.42  0.5   1 1
    XMNRUN1A   nfet_01v8      0.84  0.5   1 1
    XMNRUN1B   nfet_01v8      0.84  0.5   1 1
    XMNRUN2A   nfet_01v8      0.84  0.5   1 1
    XMNRUN2B   nfet_01v8      0.84  0.5   1 1
    XMPCLR     pfet_01v8      0.84  0.5   1 1
    XMPCLRB    pfet_01v8      0.84  0.5   1 1
    XMPTIE     pfet_01v8      0.84  0.5   1 1
    XMPRUN1    pfet_01v8      0.84  0.5   1 1
    XMPRUN2    pfet_01v8      0.84  0.5   1 1
    XMPRUN1A   pfet_01v8      0.84  0.5   1 1
    XMPRUN1B   pfet_01v8      0.84  0.5   1 1
    XMPRUN2A   pfet_01v8      0.84  0.5   1 1
    XMPRUN2B   pfet_01v8      0.84  0.5   1 1
}
foreach {name model width length units fingers} $sizes {
    set size($name) [list $model $width $length $units $fingers]
}

# Capacitor units of the kit's MIM generators: side, half height of the whole
# unit, and the offsets of the top and bottom plates' stubs. The bottom plate
# reaches the unit's full height, the top plate stops short of it.
set capacitors {
    sense  cap_mim_m3_1  8.5  4.45   -1.0  2.5   m3 m4  0.8
    metal3 cap_mim_m3_1  25   12.7   -4.0  6.0   m3 m4  1.6
    metal4 cap_mim_m3_2  25   12.905 -4.0  6.0   m4 m5  1.6
}
foreach {kind model side half top_dx bottom_dx bottom top top_width} $capacitors {
    set capacitor($kind) [list $model $side $half $top_dx $bottom_dx $bottom $top $top_width]
}

source layout/drawing.tcl

# CELL
set ports {VDD VSS OUT VREF IBP1 READY READYB RRL_EN RRL_RUN CKO1 CKO2 CORRP CORRN}
file mkdir build/layout
cd build/layout
snap internal
cellname rename (UNNAMED) sucra_rrl
load sucra_rrl
set switch_pitch 1.4

# The two sides' nets share lines of tracks, so no group is drawn to one length.
set matched {}

# PLACEMENT
# The P side lies left of the axis and the N side is its mirror image, each
# unit's strips swapped with it. The logic stands on the axis.
proc side_unit {name side x edge dir a b gate} {
    if {$side > 0} { lassign [list $b $a] a b }
    unit $name 1 [expr {$side * $x}] $edge $dir $a $b $gate
}

# Cells from x outwards, each after the last with a gap; returns the centres.
proc outwards {names x gap} {
    set centres {}
    foreach name $names {
        set width [cell_width $name]
        lappend centres [expr {$x + $width / 2.0}]
        set x [expr {$x + $width + $gap}]
    }
    return $centres
}

# NMOS ROW
# Loads, switches and the logic's nfets, gates up, over the VSS tap.
set power VSS
set tap_y 0.0
set sd NS
set y [expr {$tap_y + 0.6}]
foreach level {
    {DIODEP DIODEN} {VOP VON} {CORRP CORRN} {XP XN} VREF SOUT SREF
    {RUN1_STACK RUN2_STACK} {RUN1 RUN2} {RUN1B RUN2B} CLEAR CLEARB TIE
} {
    foreach net $level { track NS $net $y }
    set y [expr {$y + $track_pitch}]
}
set n_edge [expr {$y - $track_pitch + 0.5}]
set y [expr {$n_edge + 2.0 + 0.275 + 0.625}]
foreach level {
    {DIODEP DIODEN} READY CLEAR TIE RUN1 RUN2 RRL_EN {CKO1 CKO2} RRL_RUN RUN1B RUN2B CLEARB READYB
} {
    foreach net $level { track G $net $y }
    set y [expr {$y + $track_pitch}]
}
set gate_top [expr {$y - $track_pitch}]
set gc G

# The switches stand in columns, each nfet under its pfet. An nfet's gate track
# lies below its pfet's, so that their stubs do not meet.
set switches {
    XMNTIEOUT XMPTIEOUT XMNTIEREF XMPTIEREF SOUT  SREF  VREF TIE   RRL_RUN
    XMNR1OUT  XMPR1OUT  XMNR1REF  XMPR1REF  SOUT  SREF  XP   RUN1  RUN1B
    XMNR2REF  XMPR2REF  XMNR2OUT  XMPR2OUT  SREF  SOUT  XP   RUN2  RUN2B
    XMNCLRXP  XMPCLRXP  XMNCLRXN  XMPCLRXN  XP    XN    VREF CLEAR CLEARB
    XMNCLRCP  XMPCLRCP  XMNCLRCN  XMPCLRCN  CORRP CORRN VREF CLEAR CLEARB
    XMNISOP   XMPISOP   XMNISON   XMPISON   VOP   VON   CORRP READY READYB
}
set switch_x {}
set x 7.0
foreach {np pp nn pn a_p a_n b n_gate p_gate} $switches {
    lappend switch_x $x
    set x [expr {$x + $switch_pitch}]
}
set n_side {XP XN CORRP CORRN}
foreach {np pp nn pn a_p a_n b n_gate p_gate} $switches x $switch_x {
    set b_n [expr {[dict exists $n_side $b] ? [dict get $n_side $b] : $b}]
    side_unit $np -1 $x $n_edge 1 $a_p $b $n_gate
    side_unit $nn 1 $x $n_edge 1 $a_n $b_n $n_gate
}

# Logic on the axis: RUN1's gates on the left, RUN2's on the right, the clear
# and tie inverters between them.
set logic {
    XMNRUN1  XMPRUN1  {RUN1 VSS}        {RUN1 VDD}   RUN1B
    XMNRUN1B XMPRUN1B {VSS RUN1_STACK}  {VDD RUN1B}  RRL_RUN
    XMNRUN1A XMPRUN1A {RUN1_STACK RUN1B} {VDD RUN1B} CKO1
    XMNCLR   XMPCLR   {VSS CLEAR}       {VDD CLEAR}  RRL_EN
    XMNCLRB  XMPCLRB  {CLEARB VSS}      {CLEARB VDD} CLEAR
    XMNTIE   XMPTIE   {TIE VSS}         {TIE VDD}    RRL_RUN
    XMNRUN2A XMPRUN2A {RUN2B RUN2_STACK} {RUN2B VDD} CKO2
    XMNRUN2B XMPRUN2B {RUN2_STACK VSS}  {RUN2B VDD}  RRL_RUN
    XMNRUN2  XMPRUN2  {VSS RUN2}        {VDD RUN2}   RUN2B
}
set k -4
foreach {n p n_nets p_nets gate} $logic {
    unit $n 1 [expr {$k * $switch_pitch}] $n_edge 1 {*}$n_nets $gate
    incr k
}

# Loads outside the switches, the diode and its mirror side by side.
set load_start [expr {[lindex $switch_x end] + 2.5}]
set load_width [cell_width XMLPD]
set load_x [outwards {XMLPD XMLPD XMLPO XMLPD} $load_start $unit_gap]
foreach side {-1 1} d {XMLPD XMLND} o {XMLPO XMLNO} diode {DIODEP DIODEN} out {VOP VON} {
    dummy XMLPD [expr {$side * [lindex $load_x 0]}] $n_edge 1
    side_unit $d $side [lindex $load_x 1] $n_edge 1 $diode VSS $diode
    side_unit $o $side [lindex $load_x 2] $n_edge 1 VSS $out $diode
    dummy XMLPD [expr {$side * [lindex $load_x 3]}] $n_edge 1
}
set n_half [expr {[lindex $load_x 3] + $load_width / 2.0}]
tap $tap_y -$n_half $n_half p [list -$n_half 117.7]

# SMALL PMOS ROW
# The switches' and the logic's pfets, gates down, under the VDD tap.
set power VDD
set p_edge [expr {$gate_top + 0.625 + 0.32 + 0.84}]
set sd PS
set y [expr {$p_edge + 0.5}]
foreach level {
    {VOP VON} {CORRP CORRN} {XP XN} VREF SOUT SREF {RUN1 RUN2} {RUN1B RUN2B} CLEAR CLEARB TIE
} {
    foreach net $level { track PS $net $y }
    set y [expr {$y + $track_pitch}]
}
set tap_y [expr {$y - $track_pitch + 0.6}]
set vdd_y $tap_y
foreach {np pp nn pn a_p a_n b n_gate p_gate} $switches x $switch_x {
    set b_n [expr {[dict exists $n_side $b] ? [dict get $n_side $b] : $b}]
    side_unit $pp -1 $x $p_edge -1 $a_p $b $p_gate
    side_unit $pn 1 $x $p_edge -1 $a_n $b_n $p_gate
}
set k -4
foreach {n p n_nets p_nets gate} $logic {
    unit $p 1 [expr {$k * $switch_pitch}] $p_edge -1 {*}$p_nets $gate
    incr k
}

# INPUT ROW
# The integrators' pairs and tails over the VDD tap, gates up. Each pair is
# ABBA with dummies and a tap column between every two units, since the units
# stand 10 um tall.
set sd PS2
set y [expr {$tap_y + 0.6}]
foreach level {{ENABLEP ENABLEN} {STACKPA STACKNA} {STACKPB STACKNB} {TAILP TAILN} {DIODEP DIODEN} {VOP VON}} {
    foreach net $level { track PS2 $net $y }
    set y [expr {$y + $track_pitch}]
}
set i_edge [expr {$y - $track_pitch + 0.5}]
set pair_unit [lindex [geometry XMIPR] 1]
set y [expr {$i_edge + $pair_unit + 0.32 + 0.625}]
foreach level {IBP1 CLEAR VREF {XP XN}} {
    foreach net $level { track G2 $net $y }
    set y [expr {$y + $track_pitch}]
}
set g2_top [expr {$y - $track_pitch}]
set gc G2

set tail_x [outwards {XMEP XMTPA XMTPB XMTPC} 0.5 $column_gap]
set pair_start [expr {[lindex $tail_x end] + [cell_width XMTPC] / 2.0 + $column_gap}]
set pair_x [outwards {XMIPR XMIPR XMIPX XMIPX XMIPR XMIPR} $pair_start $column_gap]
set pair_width [cell_width XMIPR]
set i_half [expr {[lindex $pair_x end] + $pair_width / 2.0}]
foreach side {-1 1} tails {{XMEP XMTPA XMTPB XMTPC} {XMEN XMTNA XMTNB XMTNC}} \
        pair {{XMIPR XMIPX} {XMINR XMINX}} \
        nets {{ENABLEP STACKPA STACKPB TAILP DIODEP VOP XP} {ENABLEN STACKNA STACKNB TAILN DIODEN VON XN}} {
    lassign $nets enable stack_a stack_b tail diode out input
    lassign $tails ep ta tb tc
    side_unit $ep $side [lindex $tail_x 0] $i_edge 1 $enable VDD CLEAR
    side_unit $ta $side [lindex $tail_x 1] $i_edge 1 $stack_a $enable IBP1
    side_unit $tb $side [lindex $tail_x 2] $i_edge 1 $stack_b $stack_a IBP1
    side_unit $tc $side [lindex $tail_x 3] $i_edge 1 $tail $stack_b IBP1
    lassign $pair r x
    dummy XMIPR [expr {$side * [lindex $pair_x 0]}] $i_edge 1
    set index 0
    foreach name [list $r $x $x $r] centre [lrange $pair_x 1 4] {
        set nets [expr {$name eq $r ? [list $diode $tail] : [list $out $tail]}]
        unit $name [incr index] [expr {$side * $centre}] $i_edge 1 {*}[expr {$side > 0 ? [lreverse $nets] : $nets}] \
            [expr {$name eq $r ? "VREF" : $input}]
    }
    dummy XMIPR [expr {$side * [lindex $pair_x end]}] $i_edge 1
    set far [expr {$i_edge + $pair_unit}]
    foreach centre [lrange $pair_x 0 end-1] {
        column [expr {$side * ($centre + ($pair_width + $column_gap) / 2.0)}] $tap_y $far n
    }
}
set p_half [expr {max($i_half, [lindex $switch_x end] + 1.0)}]
tap $tap_y -$p_half $p_half n [list -$p_half 115.7]
rect nwell [expr {-$p_half - 0.5}] [expr {$gate_top + 0.4}] [expr {$p_half + 0.5}] [expr {$g2_top + 0.5}]

# CAPACITOR ARRAYS
# Two rows of four units, A and B interleaved as ABBA over BAAB. The B units of
# both rows face the middle channel and its B lines, the A units face the outer
# channels, whose A lines meet in straps at one end. Each channel holds a bottom
# plate line and a top plate line on the two metals of the units.
proc mim {model side x y} {
    global made
    set key [list $model $side]
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sky130::sky130_fd_pr__$model w $side l $side]
    }
    getcell $made($key) child 0 0 parent [um $x] [um $y]
}

# Lines of a channel, their y and their hits, kept like tracks.
proc line {channel net y} {
    global ly lx
    set ly($channel,$net) $y
    set lx($channel,$net) {}
}

proc line_hit {channel net x} {
    global lx
    lappend lx($channel,$net) $x
}

# An array of one kind of unit: x of its four units, y of its two rows, the
# channels below, between and above, and the A and B nets as {top bottom}.
proc capacitor_array {kind xs rows channels a b} {
    global capacitor ly
    lassign $capacitor($kind) model side half top_dx bottom_dx bottom top top_width
    lassign $rows upper lower
    lassign $channels south middle north
    foreach row {upper lower} pattern {{A B B A} {B A A B}} {
        set y [set $row]
        foreach x $xs class $pattern {
            mim $model $side $x $y
            set nets [expr {$class eq "A" ? $a : $b}]
            if {$row eq "upper"} {
                set channel [expr {$class eq "A" ? $north : $middle}]
            } else {
                set channel [expr {$class eq "A" ? $south : $middle}]
            }
            lassign $nets top_net bottom_net
            set dir [expr {$ly($channel,$top_net) > $y ? 1 : -1}]
            set xt [expr {$x + $top_dx}]
            set xb [expr {$x + $bottom_dx}]
            rect $top [expr {$xt - $top_width / 2.0}] [expr {$y + $dir * ($half - 0.6)}] \
                [expr {$xt + $top_width / 2.0}] $ly($channel,$top_net)
            rect $bottom [expr {$xb - 0.4}] [expr {$y + $dir * ($half - 0.2)}] \
                [expr {$xb + 0.4}] $ly($channel,$bottom_net)
            line_hit $channel $top_net $xt
            line_hit $channel $bottom_net $xb
        }
    }
}

# Lines are drawn once every hit is in, on the metals of the units they pass,
# changing metal at the join between two kinds.
proc draw_lines {zones} {
    global ly lx
    foreach key [array names ly] {
        lassign [split $key ,] channel net
        set xs [lsort -real $lx($key)]
        set left [lindex $xs 0]
        set right [lindex $xs end]
        foreach {low high layer width} [dict get $zones $channel,$net] {
            set a [expr {max($left, $low)}]
            set b [expr {min($right, $high)}]
            if {$a > $b} continue
            set y $ly($key)
            rect $layer [expr {$a - $width / 2.0}] [expr {$y - $width / 2.0}] \
                [expr {$b + $width / 2.0}] [expr {$y + $width / 2.0}]
        }
    }
}

# Centres of the lower row, the middle channel, the upper row and the north
# channel above a south channel, from the half heights of a channel and a unit.
proc stack_rows {south channel unit} {
    set lower [expr {$south + $channel + $unit}]
    set middle [expr {$lower + $unit + $channel}]
    set upper [expr {$middle + $channel + $unit}]
    return [list $lower $middle $upper [expr {$upper + $unit + $channel}]]
}

# A via3 with the metal3 pad on which a line down to the tracks starts.
proc landing3 {x y} {
    via3 $x $y
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

proc via4 {x y} {
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
}

# Ci: the metal3 units left of the axis, the metal4 units right of it. A unit's
# MIM stands 1.34 um from its neighbour's bottom plate (capm.11), and the metal5
# of the upper kind 1.6 um from its neighbour's.
set metal3_x {-100 -71.5 -43 -14.5}
set metal4_x {17.5 48 78.5 109}
set join_x 1.5
set channel_half 4.0
set c_south [expr {$g2_top + 5.0}]
lassign [stack_rows $c_south $channel_half 12.905] c_lower c_middle c_upper c_north
foreach channel {CS CM CN} y [list $c_south $c_middle $c_north] nets {{CORRP XP} {CORRN XN} {CORRP XP}} {
    lassign $nets top_net bottom_net
    line $channel $top_net [expr {$y + 1.2}]
    line $channel $bottom_net [expr {$y - 1.4}]
}
capacitor_array metal3 $metal3_x [list $c_upper $c_lower] {CS CM CN} {CORRP XP} {CORRN XN}
capacitor_array metal4 $metal4_x [list $c_upper $c_lower] {CS CM CN} {CORRP XP} {CORRN XN}

# Straps of the A lines left of the array, exits of the B lines right of it.
set xp_x -115.5
set corrp_x -117.5
set xn_x 125.5
set corrn_x 127.5
foreach channel {CS CN} {
    line_hit $channel XP $xp_x
    line_hit $channel CORRP $corrp_x
}
line_hit CM XN $xn_x
line_hit CM CORRN $corrn_x
rect m3 [expr {$xp_x - 0.4}] $ly(CS,XP) [expr {$xp_x + 0.4}] $ly(CN,XP)
rect m4 [expr {$corrp_x - 0.8}] $ly(CS,CORRP) [expr {$corrp_x + 0.8}] $ly(CN,CORRP)
landing3 $corrp_x $ly(CS,CORRP)
landing3 $xn_x $ly(CM,XN)
via4 $corrn_x $ly(CM,CORRN)
rect m4 [expr {$corrn_x - 0.8}] [expr {$ly(CM,CORRN) - 0.8}] [expr {$corrn_x + 0.8}] [expr {$ly(CM,CORRN) + 0.8}]
landing3 $corrn_x $ly(CM,CORRN)

# Joins between the two kinds: bottom plate lines from metal3 to metal4, top
# plate lines from metal4 to metal5.
foreach channel {CS CM CN} nets {{CORRP XP} {CORRN XN} {CORRP XP}} {
    lassign $nets top_net bottom_net
    via3 $join_x $ly($channel,$bottom_net)
    via4 $join_x $ly($channel,$top_net)
    foreach net $nets {
        dict set zones $channel,$net [list -1e9 $join_x [expr {$net eq $top_net ? "m4" : "m3"}] \
            [expr {$net eq $top_net ? 1.6 : 0.8}] \
            $join_x 1e9 [expr {$net eq $top_net ? "m5" : "m4"}] [expr {$net eq $top_net ? 1.6 : 0.8}]]
        line_hit $channel $net $join_x
    }
}

# Cs: one array of small units above the Ci arrays on the left, its A straps
# on the right and its B lines leaving on the left.
set sense_x {-110 -98 -86 -74}
set sense_half 2.5
set s_south [expr {$c_north + 6.0}]
lassign [stack_rows $s_south $sense_half 4.45] s_lower s_middle s_upper s_north
foreach channel {SS SM SN} y [list $s_south $s_middle $s_north] nets {{OUT SOUT} {VREF SREF} {OUT SOUT}} {
    lassign $nets top_net bottom_net
    line $channel $top_net [expr {$y + 0.8}]
    line $channel $bottom_net [expr {$y - 0.8}]
    dict set zones $channel,$top_net [list -1e9 1e9 m4 0.8]
    dict set zones $channel,$bottom_net [list -1e9 1e9 m3 0.8]
}
capacitor_array sense $sense_x [list $s_upper $s_lower] {SS SM SN} {OUT SOUT} {VREF SREF}

set sout_x -119.5
set sref_x -121.0
set vref_x -122.5
set strap_sout -66.5
set strap_out -65.0
foreach channel {SS SN} {
    line_hit $channel SOUT $strap_sout
    line_hit $channel OUT $strap_out
}
rect m3 [expr {$strap_sout - 0.4}] $ly(SS,SOUT) [expr {$strap_sout + 0.4}] $ly(SN,SOUT)
rect m4 [expr {$strap_out - 0.4}] $ly(SS,OUT) [expr {$strap_out + 0.4}] $ly(SN,OUT)
line_hit SS SOUT $sout_x
line_hit SM SREF $sref_x
line_hit SM VREF $vref_x
landing3 $vref_x $ly(SM,VREF)
draw_lines $zones

# TRUNKS
# Metal3 joins a net's tracks between the rows; the capacitors' nets come down
# at both sides of the arrays.
foreach {net x channels} {
    RUN1   -6.3 {NS G PS}   RUN1B  -4.9 {NS G PS}   CLEAR  -7.7 {NS G PS G2}   TIE -9.1 {NS G PS}
    RUN2    6.3 {NS G PS}   RUN2B   4.9 {NS G PS}   CLEARB  7.7 {NS G PS}
    VOP   -15.5 {NS PS PS2} VON    15.5 {NS PS PS2}
} {
    trunk $net $x $channels
}
set diode_x [expr {[lindex $load_x 1] + 2.0}]
trunk DIODEP -$diode_x {NS G PS2}
trunk DIODEN $diode_x {NS G PS2}

# A line from the capacitors down to a net's tracks.
proc descent {net x top channels} {
    global ty trunk_width
    set low $top
    foreach channel $channels {
        via2 $x $ty($channel,$net)
        hit $channel $net $x
        set low [expr {min($low, $ty($channel,$net))}]
    }
    set half [expr {$trunk_width / 2.0}]
    rect m3 [expr {$x - $half}] [expr {$low - $half}] [expr {$x + $half}] $top
    return $low
}
descent XP $xp_x $ly(CS,XP) {NS PS G2}
descent XN $xn_x $ly(CM,XN) {NS PS G2}
descent CORRP $corrp_x $ly(CS,CORRP) {NS PS}
descent CORRN $corrn_x $ly(CM,CORRN) {NS PS}
descent SOUT $sout_x $ly(SS,SOUT) {NS PS}
descent SREF $sref_x $ly(SM,SREF) {NS PS}
descent VREF $vref_x $ly(SM,VREF) {NS PS G2}

# CELL BOUNDARY
set west [expr {$vref_x - 0.2 - $edge_margin - 0.5}]
set east [expr {$corrn_x + 0.2 + $edge_margin + 0.5}]
set south [expr {-0.145 - $edge_margin}]
set north [expr {$ly(SN,OUT) + 0.4 + 2.0}]

# Inputs that reach only gates leave their channel on a jumper.
set drops {
    CKO1 G -3.5 m3 1   READY G -2.1 m3 1   RRL_EN G -0.7 m3 1
    RRL_RUN G 0.7 m3 1 READYB G 2.1 m3 1   CKO2 G 3.5 m3 1
    IBP1 G2 9.1 m3 0
}
foreach {net channel x layer jumper} $drops {
    hit $channel $net $x
}
draw_tracks

# LABELS
label_tracks

# PORTS
# Inputs and the correction outputs on the south edge, OUT and VREF on the north.
proc drop {net channel x layer jumper} {
    global ty south
    set y $ty($channel,$net)
    via2 $x $y
    set start $y
    if {$jumper} {
        set start [expr {$y - 0.6}]
        rect m3 [expr {$x - 0.25}] [expr {$y + 0.25}] [expr {$x + 0.25}] [expr {$start - 0.25}]
        via3 $x $start
        set hop $start
        set start [expr {$hop - 2.4}]
        rect m4 [expr {$x - 0.2}] [expr {$hop + 0.2}] [expr {$x + 0.2}] [expr {$start - 0.2}]
        via3 $x $start
    }
    rect $layer [expr {$x - 0.2}] [expr {$start + 0.2}] [expr {$x + 0.2}] $south
    pin $net $layer [expr {$x - 0.2}] $south [expr {$x + 0.2}] [expr {$south + 0.6}]
}
foreach {net channel x layer jumper} $drops {
    drop $net $channel $x $layer $jumper
}

foreach net {CORRP CORRN} x [list $corrp_x $corrn_x] {
    rect m3 [expr {$x - 0.2}] $south [expr {$x + 0.2}] $ty(NS,$net)
    pin $net m3 [expr {$x - 0.2}] $south [expr {$x + 0.2}] [expr {$south + 0.6}]
}

set out_x [expr {[lindex $sense_x 0] - 1.0}]
rect m4 [expr {$out_x - 0.4}] $ly(SN,OUT) [expr {$out_x + 0.4}] $north
pin OUT m4 [expr {$out_x - 0.4}] [expr {$north - 0.6}] [expr {$out_x + 0.4}] $north
rect m4 [expr {$vref_x - 0.4}] [expr {$ly(SM,VREF) - 0.4}] [expr {$vref_x + 0.4}] $north
pin VREF m4 [expr {$vref_x - 0.4}] [expr {$north - 0.6}] [expr {$vref_x + 0.4}] $north

# Supplies from the tap rows' right ends.
stack 117.5 0.0
rect m3 117.3 $south 117.7 0.2
pin VSS m3 117.3 $south 117.7 [expr {$south + 0.6}]
stack 115.5 $vdd_y
rect m3 115.3 $south 115.7 [expr {$vdd_y + 0.2}]
pin VDD m3 115.3 $south 115.7 [expr {$south + 0.6}]

select top cell
save sucra_rrl
writeall force
quit -noprompt
