# SIZES
# W and L in um as in the schematic, then the split into units of equal fingers.
set sizes {
    XM1     nfet_01v8_lvt  960   2.5   4 6
    XM2     nfet_01v8_lvt  960   2.5   4 6
    XM3     nfet_01v8_lvt  960   2.5   4 6
    XM4     nfet_01v8_lvt  960   2.5   4 6
    XMTA    nfet_01v8      19.6  20    4 1
    XMTB    nfet_01v8      19.6  20    4 1
    XMBN    nfet_01v8      9.8   20    2 1
    XMP1A   pfet_01v8_lvt  84    12.5  4 1
    XMP1B   pfet_01v8_lvt  84    12.5  4 1
    XMP1C   pfet_01v8_lvt  84    12.5  4 1
    XMP2A   pfet_01v8_lvt  84    12.5  4 1
    XMP2B   pfet_01v8_lvt  84    12.5  4 1
    XMP2C   pfet_01v8_lvt  84    12.5  4 1
    XMBPA   pfet_01v8_lvt  84    12.5  1 4
    XMBPB   pfet_01v8_lvt  84    12.5  1 4
    XMBPC   pfet_01v8_lvt  84    12.5  1 4
    XMN1A   nfet_01v8      12.5  20    2 1
    XMN1B   nfet_01v8      12.5  20    2 1
    XMN1C   nfet_01v8      12.5  20    2 1
    XMN1D   nfet_01v8      12.5  20    2 1
    XMN2A   nfet_01v8      12.5  20    2 1
    XMN2B   nfet_01v8      12.5  20    2 1
    XMN2C   nfet_01v8      12.5  20    2 1
    XMN2D   nfet_01v8      12.5  20    2 1
    XMSA1N  nfet_01v8_lvt  4     0.15  1 1
    XMSA2N  nfet_01v8_lvt  4     0.15  1 1
    XMSA3N  nfet_01v8_lvt  4     0.15  1 1
    XMSA4N  nfet_01v8_lvt  4     0.15  1 1
    XMSA1P  pfet_01v8_lvt  4     0.35  1 1
    XMSA2P  pfet_01v8_lvt  4     0.35  1 1
    XMSA3P  pfet_01v8_lvt  4     0.35  1 1
    XMSA4P  pfet_01v8_lvt  4     0.35  1 1
    XMSB1N  nfet_01v8_lvt  4     0.15  1 1
    XMSB2N  nfet_01v8_lvt  4     0.15  1 1
    XMSB3N  nfet_01v8_lvt  4     0.15  1 1
    XMSB4N  nfet_01v8_lvt  4     0.15  1 1
    XMSB1P  pfet_01v8_lvt  4     0.35  1 1
    XMSB2P  pfet_01v8_lvt  4     0.35  1 1
    XMSB3P  pfet_01v8_lvt  4     0.35  1 1
    XMSB4P  pfet_01v8_lvt  4     0.35  1 1
    XMO1    pfet_01v8_lvt  4     0.35  1 1
    XMO2    pfet_01v8_lvt  4     0.35  1 1
    XMO3    pfet_01v8_lvt  4     0.35  1 1
    XMO4    pfet_01v8_lvt  4     0.35  1 1
    XMC1    pfet_01v8_lvt  40    4     1 5
    XMC2    pfet_01v8_lvt  40    4     1 5
    XMC3    nfet_01v8      8     2     1 2
    XMC4    nfet_01v8      8     2     1 2
    XMH1    nfet_01v8      2     0.15  1 1
    XMH2    nfet_01v8      2     0.15  1 1
    XMH3    nfet_01v8      2     0.15  1 1
    XMH4    nfet_01v8      2     0.15  1 1
    XMPC    pfet_01v8_lvt  2.9   20    1 1
    XMSC    nfet_01v8      7     20    1 2
    XMPV    pfet_01v8_lvt  10.7  20    1 2
    XMNV    nfet_01v8      0.72  20    1 1
    XMDN1   nfet_01v8      0.42  0.15  1 1
    XMDN2   nfet_01v8      0.42  0.15  1 1
    XMDN3   nfet_01v8      0.42  0.15  1 1
    XMDP1   pfet_01v8      0.42  0.15  1 1
    XMDP2   pfet_01v8      0.42  0.15  1 1
    XMHOLD  nfet_01v8      0.42  0.15  1 1
    XMRC1   nfet_01v8_lvt  0.42  20    1 1
    XMRC2   nfet_01v8_lvt  0.42  20    1 1
    XMRT    nfet_01v8      1.4   20    1 1
    XMRS    nfet_01v8      0.42  0.15  1 1
    RHOLD   res_high_po_0p35  0.35  190  10 1
}
foreach {name model width length units fingers} $sizes {
    set size($name) [list $model $width $length $units $fingers]
}

source layout/drawing.tcl

# CELL
set ports {VDD VSS INP INN FB VREF X1 EN ENB READY READYB IBN1 IBP1 CKA1 CKA1B CKA2 CKA2B
           CKO1 CKO1B CKO2 CKO2B CORRP CORRN RRL_EN}
file mkdir build/layout
cd build/layout
snap internal
cellname rename (UNNAMED) sucra_core
load sucra_core

# PATTERNS
set pair_low {XM2 XM4 XM1 XM3 XM3 XM1 XM4 XM2}
set pair_high {XM1 XM3 XM2 XM4 XM4 XM2 XM3 XM1}
set tail_low {XMTB XMTA XMBN XMTA XMTB}
set tail_high {XMTA XMTB XMBN XMTB XMTA}
set p_rows {
    XMP1A XMP2A XMP1A XMP2A XMBPA XMP2A XMP1A XMP2A XMP1A
    XMP1B XMP2B XMP1B XMP2B XMBPB XMP2B XMP1B XMP2B XMP1B
    XMP1C XMP2C XMP1C XMP2C XMBPC XMP2C XMP1C XMP2C XMP1C
}

# Nets of a pair swapped by a chopper, or matched, drawn alike.
set matched {
    {FOLD1 FOLD2} {CASC1 CASC2} {NCASC1 NCASC2} {MDRAIN1 MDRAIN2} {X1 MIRROR}
    {GATEAP GATEAN} {GATEBP GATEBN} {TAILA TAILB} {PBIASA PBIASB}
    {NSTACK1A NSTACK2A} {NSTACK1B NSTACK2B} {NSTACK1C NSTACK2C}
    {PSTACK1A PSTACK2A} {PSTACK1B PSTACK2B}
    {CKO1 CKO2} {CKO1B CKO2B} {CKA1 CKA1B CKA2 CKA2B}
}

# Power rails on metal1 at both sides join the tap rows, with the input
# choppers between the pairs and the rails.
set pair_half [row_half $pair_low 1]
set vdd_trunk [expr {$pair_half + 11.2}]
set clock_x [expr {$vdd_trunk + 5.5}]
set rail_x [expr {max([row_half [lrange $p_rows 0 8] 1] + 0.6, [row_half $tail_low 0] + 0.6,
                      $clock_x + 1.6 + $rail_width / 2.0)}]

# MIRROR ROWS
# Four levels of the NMOS mirror stacks, ABBA in each row, the rows sharing taps
# and gate channels.
set power VSS
set mirror_unit [lindex [geometry XMN1A] 1]
set y 0.0
set tap_y $y
set edge [expr {$y + $tap_space}]
set md_centre [expr {$edge + $mirror_unit / 2.0}]
set sd MD
track MD NSTACK1C [expr {$md_centre - 0.7}]
track MD NSTACK2C [expr {$md_centre + 0.7}]
set y_gate [expr {$edge + $mirror_unit + 0.275}]
set gc MDC
track MDC MIRROR [expr {$y_gate + 0.7}]
set mirror_half [matched_row {XMN1D XMN2D XMN2D XMN1D} $edge 1 \
    {XMN1D {VSS NSTACK1C} XMN2D {VSS NSTACK2C}} {XMN1D MIRROR XMN2D MIRROR}]

set edge [expr {$ty(MDC,MIRROR) + 0.7 + 0.275 + $mirror_unit}]
set mc_centre [expr {$edge - $mirror_unit / 2.0}]
set tap_y [expr {$edge + $tap_space}]
set sd MC
track MC NSTACK1C [expr {$mc_centre - 2.1}]
track MC NSTACK2C [expr {$mc_centre + 2.1}]
track MC NSTACK1B [expr {$mc_centre - 0.7}]
track MC NSTACK2B [expr {$mc_centre + 0.7}]
matched_row {XMN1C XMN2C XMN2C XMN1C} $edge -1 \
    {XMN1C {NSTACK1C NSTACK1B} XMN2C {NSTACK2C NSTACK2B}} {XMN1C MIRROR XMN2C MIRROR}
set mc_tap $tap_y

set edge [expr {$tap_y + $tap_space}]
set mb_centre [expr {$edge + $mirror_unit / 2.0}]
set sd MB
track MB NSTACK1B [expr {$mb_centre - 2.1}]
track MB NSTACK2B [expr {$mb_centre + 2.1}]
track MB NSTACK1A [expr {$mb_centre - 0.7}]
track MB NSTACK2A [expr {$mb_centre + 0.7}]
set gc MBA
track MBA MIRROR [expr {$edge + $mirror_unit + 0.275 + 0.7}]
matched_row {XMN2B XMN1B XMN1B XMN2B} $edge 1 \
    {XMN1B {NSTACK1B NSTACK1A} XMN2B {NSTACK2B NSTACK2A}} {XMN1B MIRROR XMN2B MIRROR}

set edge [expr {$ty(MBA,MIRROR) + 0.7 + 0.275 + $mirror_unit}]
set ma_centre [expr {$edge - $mirror_unit / 2.0}]
set tap_y [expr {$edge + $tap_space}]
set sd MA
track MA NSTACK1A [expr {$ma_centre - 2.1}]
track MA NSTACK2A [expr {$ma_centre + 2.1}]
track MA MDRAIN1 [expr {$ma_centre - 0.7}]
track MA MDRAIN2 [expr {$ma_centre + 0.7}]
matched_row {XMN1A XMN2A XMN2A XMN1A} $edge -1 \
    {XMN1A {NSTACK1A MDRAIN1} XMN2A {NSTACK2A MDRAIN2}} {XMN1A MIRROR XMN2A MIRROR}
foreach y_tap [list 0.0 $mc_tap $tap_y] { tap $y_tap -$mirror_half $mirror_half p }

# NMOS CASCODES, MIRROR CHOPPER AND BIAS
# Gates above, drains and sources down to a channel over the shared tap.
set sd NS
set nmos_sd {X1 MIRROR NCASC1 NCASC2 MDRAIN1 MDRAIN2 VCN VCP IBN1}
set y [expr {$tap_y + 0.6}]
foreach net $nmos_sd {
    track NS $net $y
    set y [expr {$y + $track_pitch}]
}
# HOLD runs right of the centre only, on the line of IBN1's track, which ends there.
track NS HOLD $ty(NS,IBN1)
set edge [expr {$y - $track_pitch + 0.5}]
set gc NG
set tallest 0.0
foreach name {XMC3 XMSC XMH1 XMDN1 XMNV} {
    set tallest [expr {max($tallest, [lindex [geometry $name] 1])}]
}
# The static ENB and READYB lie between the clocks and the cascode bias VCN.
set y [expr {$edge + $tallest + 0.275 + 0.625}]
foreach net {CKO1 CKO2 ENB VCN READYB IBN1} {
    track NG $net $y
    set y [expr {$y + $track_pitch}]
}
set nmos_gate_top [expr {$y - $track_pitch}]

# Cascodes symmetric about the centre with the mirror chopper between them.
set x [expr {-1.5 * $chopper_pitch}]
foreach name {XMH1 XMH3 XMH4 XMH2} nets {{NCASC1 MDRAIN1} {NCASC1 MDRAIN2} {NCASC2 MDRAIN1} {NCASC2 MDRAIN2}} \
        gate {CKO1 CKO2 CKO2 CKO1} {
    unit $name 1 $x $edge 1 {*}$nets $gate
    set x [expr {$x + $chopper_pitch}]
}
set offset [expr {1.5 * $chopper_pitch + 1.0 + [cell_width XMC3] / 2.0}]
unit XMC3 1 -$offset $edge 1 NCASC1 X1 VCN
unit XMC4 1 $offset $edge 1 NCASC2 MIRROR VCN
set x [expr {-$offset - [cell_width XMC3] / 2.0 - 1.0}]
foreach name {XMDN1 XMDN2} drain {IBN1 VCN} {
    set x [expr {$x - [cell_width $name] / 2.0}]
    unit $name 1 $x $edge 1 VSS $drain ENB
    set x [expr {$x - [cell_width $name] / 2.0 - 1.0}]
}
set x [expr {$x - [cell_width XMSC] / 2.0}]
unit XMSC 1 $x $edge 1 VSS VCP IBN1
set x [expr {$offset + [cell_width XMC4] / 2.0 + 1.0}]
foreach name {XMDN3 XMHOLD} nets {{VSS MIRROR} {X1 HOLD}} gate {ENB READYB} {
    set x [expr {$x + [cell_width $name] / 2.0}]
    unit $name 1 $x $edge 1 {*}$nets $gate
    set x [expr {$x + [cell_width $name] / 2.0 + 1.0}]
}
set x [expr {$x + [cell_width XMNV] / 2.0}]
unit XMNV 1 $x $edge 1 VSS VCN VCN

# HOLD RESISTOR
# Segments of the kit's generator in series, turned to lie along x right of the
# mirror rows, where no matched or clock track passes. LVS adds series segments
# into one resistor. The generator spaces the segments 0.48 um apart, and each
# end's contact head reaches 2.1 um beyond the body with its metal1 centred 1 um out.
lassign $size(RHOLD) model width length segments
set segment [expr {double($length) / $segments}]
set resistor_pitch [expr {$width + 0.48}]
set resistor [magic::gencell_makecell sky130::sky130_fd_pr__$model \
    w $width l $segment nx $segments guard 0]
set resistor_x [expr {$mirror_half + 2.0 + $segment / 2.0 + 2.1}]
set resistor_y [expr {$mc_tap / 2.0}]
select cell [getcell $resistor 90 child 0 0 parent [um $resistor_x] [um $resistor_y]]
identify RHOLD
select clear

# Heads joined in turn at the right and left ends, from the bottom segment up.
set head [expr {$segment / 2.0 + 1.0}]
set bottom [expr {$resistor_y - ($segments - 1) * $resistor_pitch / 2.0}]
for {set k 0} {$k < $segments - 1} {incr k} {
    set x [expr {$resistor_x + ($k % 2 ? -$head : $head)}]
    set y [expr {$bottom + $k * $resistor_pitch}]
    rect m1 [expr {$x - 0.125}] [expr {$y - 0.125}] [expr {$x + 0.125}] [expr {$y + $resistor_pitch + 0.125}]
}

# VSS end down to the tap, HOLD end up to its track.
set x [expr {$resistor_x - $head}]
rect m1 [expr {$x - 0.125}] 0.0 [expr {$x + 0.125}] $bottom
set free [expr {$resistor_x + ($segments % 2 ? $head : -$head)}]
set top [expr {$bottom + ($segments - 1) * $resistor_pitch}]
via1 $free $top
rect m2 [expr {$free - 0.19}] [expr {$top - 0.19}] [expr {$free + 0.19}] $ty(NS,HOLD)
hit NS HOLD $free

# TAIL ROWS
# One row below and one above the pairs, ABBA with the bias diode in the middle,
# so that the tails share the pairs' centre.
set tail_unit [lindex [geometry XMTA] 1]
set edge [expr {$nmos_gate_top + 0.9}]
set tail_centre [expr {$edge + $tail_unit / 2.0}]
set tap_y [expr {$edge + $tail_unit + $tap_space}]
set sd TB
track TB TAILA [expr {$tail_centre + 1.05}]
track TB IBN1 $tail_centre
track TB TAILB [expr {$tail_centre - 1.05}]
set tail_half [matched_row $tail_low [expr {$edge + $tail_unit}] -1 \
    {XMTA {VSS TAILA} XMTB {VSS TAILB} XMBN {VSS IBN1}} {XMTA IBN1 XMTB IBN1 XMBN IBN1}]
tap $tap_y -$tail_half $tail_half p
set low_tap $tap_y

# INPUT PAIRS
# Two rows of units, ABBA along each row and mirrored between the rows, port A's
# pair interleaved with port B's. Gates go outwards, taps meet in the middle.
set pair_unit [lindex [geometry XM1] 1]
set pair_reach 0.275
set y [expr {$tap_y + 0.7}]
foreach net {GATEBP GATEBN GATEAP GATEAN} {
    track GB $net $y
    set y [expr {$y + $track_pitch}]
}
set edge [expr {$y - $track_pitch + 0.625 + $pair_reach}]
set low_centre [expr {$edge + $pair_unit / 2.0}]
set mid [expr {$edge + $pair_unit + 1.25}]
set tap_y $mid
set sd PL
track PL TAILA [expr {$low_centre + 2.1}]
track PL FOLD1 [expr {$low_centre + 0.7}]
track PL FOLD2 [expr {$low_centre - 0.7}]
track PL TAILB [expr {$low_centre - 2.1}]
set gc GB
set pair_nets {XM1 {TAILA FOLD1} XM2 {TAILA FOLD2} XM3 {TAILB FOLD2} XM4 {TAILB FOLD1}}
set pair_gates {XM1 GATEAP XM2 GATEAN XM3 GATEBP XM4 GATEBN}
set pair_half [matched_row $pair_low [expr {$edge + $pair_unit}] -1 $pair_nets $pair_gates 1 $low_tap]

set edge [expr {$mid + 1.25}]
set high_centre [expr {$edge + $pair_unit / 2.0}]
set sd PH
track PH TAILA [expr {$high_centre - 2.1}]
track PH FOLD1 [expr {$high_centre - 0.7}]
track PH FOLD2 [expr {$high_centre + 0.7}]
track PH TAILB [expr {$high_centre + 2.1}]
set y [expr {$edge + $pair_unit + $pair_reach + 0.625}]
foreach net {GATEAP GATEAN GATEBP GATEBN} {
    track GT $net $y
    set y [expr {$y + $track_pitch}]
}
set gc GT
set high_tap [expr {$y - $track_pitch + 0.7}]
matched_row $pair_high $edge 1 $pair_nets $pair_gates 1 $high_tap

# The middle tap reaches VSS through the columns and the tail rows' taps.
tap $mid -$pair_half $pair_half p [list -$pair_half $pair_half]

# Chop clocks of the input choppers cross between the rows.
foreach net {CKA1 CKA2 CKA1B CKA2B} step {1.5 0.5 -0.5 -1.5} {
    track MID $net [expr {$mid + $step * $track_pitch}]
}

set tap_y $high_tap
set edge [expr {$tap_y + $tap_space}]
set tail_centre [expr {$edge + $tail_unit / 2.0}]
set sd TT
track TT TAILA [expr {$tail_centre - 1.05}]
track TT IBN1 $tail_centre
track TT TAILB [expr {$tail_centre + 1.05}]
set gc TG
track TG IBN1 [expr {$edge + $tail_unit + 0.275 + 0.625}]
matched_row $tail_high $edge 1 \
    {XMTA {VSS TAILA} XMTB {VSS TAILB} XMBN {VSS IBN1}} {XMTA IBN1 XMTB IBN1 XMBN IBN1}
tap $tap_y -$tail_half $tail_half p

# PORT C
# The correction pair on the axis above the tails, mirrored so that FOLD1 and
# FOLD2 see the same wiring, with its tail and switch to the right. The gates
# face down into the tails' gate channel, where XMRT shares the IBN1 track.

# Gate tracks, wider apart so that their pins fit on the east edge.
set y [expr {$ty(TG,IBN1) - 0.2}]
foreach net {CORRP CORRN RRL_EN} {
    set y [expr {$y + 0.8}]
    track TG $net $y
}
set tallest 0.0
foreach name {XMRC1 XMRT XMRS} {
    set tallest [expr {max($tallest, [lindex [geometry $name] 1])}]
}
set edge [expr {$y + 0.625 + 0.275 + $tallest}]

# Drain and source tracks between the units and their tap.
set sd RC
set y [expr {$edge + 0.5}]
foreach net {FOLD1 FOLD2 CTAIL CSWITCH} {
    track RC $net $y
    set y [expr {$y + $track_pitch}]
}
set tap_y [expr {$y - $track_pitch + 0.7}]

# Units, drains inwards
set x [expr {(1.0 + [cell_width XMRC1]) / 2.0}]
unit XMRC1 1 -$x $edge -1 CTAIL FOLD1 CORRP
unit XMRC2 1 $x $edge -1 FOLD2 CTAIL CORRN
set x [expr {$x + ([cell_width XMRC2] + [cell_width XMRT]) / 2.0 + 1.0}]
unit XMRT 1 $x $edge -1 CTAIL CSWITCH IBN1
set x [expr {$x + ([cell_width XMRT] + [cell_width XMRS]) / 2.0 + 1.0}]
unit XMRS 1 $x $edge -1 CSWITCH VSS RRL_EN
set switch_x $x
tap $tap_y [expr {-$x - 1.0}] [expr {$x + 1.0}] p
set vss_top $tap_y

# PMOS CASCODES, OUTPUT CHOPPER AND BIAS
set power VDD
set well_low [expr {$vss_top + 0.7}]
set tap_y [expr {$well_low + 0.5}]
set vdd_low $tap_y
lappend vdd_taps $tap_y
set sd PS
set y [expr {$tap_y + 0.6}]
foreach net {X1 MIRROR CASC1 CASC2 FOLD1 FOLD2 VCP VCN IBP1} {
    track PS $net $y
    set y [expr {$y + $track_pitch}]
}
set edge [expr {$y - $track_pitch + 0.5}]
set tallest 0.0
foreach name {XMC1 XMPV XMPC XMO1 XMDP1} {
    set tallest [expr {max($tallest, [lindex [geometry $name] 1])}]
}
set gc PG
# The static EN lies between the clocks and the cascode bias VCP.
set y [expr {$edge + $tallest + 0.32 + 0.625}]
foreach net {CKO1B CKO2B EN VCP IBP1} {
    track PG $net $y
    set y [expr {$y + $track_pitch}]
}
set pmos_gate_top [expr {$y - $track_pitch}]

set x [expr {-1.5 * $chopper_pitch}]
foreach name {XMO1 XMO4 XMO3 XMO2} nets {{CASC1 FOLD1} {CASC1 FOLD2} {CASC2 FOLD1} {CASC2 FOLD2}} \
        gate {CKO1B CKO2B CKO2B CKO1B} {
    unit $name 1 $x $edge 1 {*}$nets $gate
    set x [expr {$x + $chopper_pitch}]
}
set offset [expr {1.5 * $chopper_pitch + 1.0 + [cell_width XMC1] / 2.0}]
unit XMC1 1 -$offset $edge 1 CASC1 X1 VCP
unit XMC2 1 $offset $edge 1 CASC2 MIRROR VCP
set x [expr {-$offset - [cell_width XMC1] / 2.0 - 1.5 - [cell_width XMDP1] / 2.0}]
unit XMDP1 1 $x $edge 1 VDD IBP1 EN
set x [expr {$x - [cell_width XMDP1] / 2.0 - 1.5 - [cell_width XMPV] / 2.0}]
unit XMPV 1 $x $edge 1 VDD VCN IBP1
set x [expr {$offset + [cell_width XMC2] / 2.0 + 1.5 + [cell_width XMDP2] / 2.0}]
unit XMDP2 1 $x $edge 1 VDD VCP EN
set x [expr {$x + [cell_width XMDP2] / 2.0 + 1.5 + [cell_width XMPC] / 2.0}]
unit XMPC 1 $x $edge 1 VDD VCP VCP

# PMOS SOURCE STACKS
# Three levels, the two sides alternating unit by unit around the bias diode.
set p_unit [lindex [geometry XMP1A] 1]
set p_reach 0.32
set edge [expr {$pmos_gate_top + 0.6 + $p_reach + $p_unit}]
set pc_centre [expr {$edge - $p_unit / 2.0}]
set tap_y [expr {$edge + $tap_space}]
set sd PCR
foreach net {PSTACK1B PSTACK2B PBIASB FOLD1 FOLD2 IBP1} offset {-3.5 3.5 -2.1 -0.7 0.7 2.1} {
    track PCR $net [expr {$pc_centre + $offset}]
}
set p_nets {XMP1A {VDD PSTACK1A} XMP2A {VDD PSTACK2A} XMBPA {VDD PBIASA}
            XMP1B {PSTACK1A PSTACK1B} XMP2B {PSTACK2A PSTACK2B} XMBPB {PBIASA PBIASB}
            XMP1C {PSTACK1B FOLD1} XMP2C {PSTACK2B FOLD2} XMBPC {PBIASB IBP1}}
set p_gates {XMP1A IBP1 XMP2A IBP1 XMBPA IBP1 XMP1B IBP1 XMP2B IBP1 XMBPB IBP1
             XMP1C IBP1 XMP2C IBP1 XMBPC IBP1}
set p_half [matched_row [lrange $p_rows 18 26] $edge -1 $p_nets $p_gates 1]
lappend vdd_taps $tap_y

set edge [expr {$tap_y + $tap_space}]
set pb_centre [expr {$edge + $p_unit / 2.0}]
set sd PBR
foreach net {PSTACK1A PSTACK2A PBIASA PSTACK1B PSTACK2B PBIASB} offset {-3.5 -2.1 -0.7 0.7 2.1 3.5} {
    track PBR $net [expr {$pb_centre + $offset}]
}
set gc PAB
track PAB IBP1 [expr {$edge + $p_unit + $p_reach + 0.625}]
matched_row [lrange $p_rows 9 17] $edge 1 $p_nets $p_gates 1

set edge [expr {$ty(PAB,IBP1) + 0.625 + $p_reach + $p_unit}]
set pa_centre [expr {$edge - $p_unit / 2.0}]
set tap_y [expr {$edge + $tap_space}]
set sd PAR
foreach net {PSTACK1A PSTACK2A PBIASA} offset {-1.4 0 1.4} {
    track PAR $net [expr {$pa_centre + $offset}]
}
matched_row [lrange $p_rows 0 8] $edge -1 $p_nets $p_gates 1
lappend vdd_taps $tap_y
foreach y_tap $vdd_taps { tap $y_tap -$p_half $p_half n }
set vdd_high $tap_y
rect nwell [expr {-$p_half - 0.5}] $well_low [expr {$p_half + 0.5}] [expr {$vdd_high + 0.5}]

# Taps across the bias diodes' gate sides
# The middle of a diode's four long fingers stands too far from the row's taps
# and columns for latch-up. An n-tap on local interconnect crosses each gate
# channel under the stubs, and the columns beside the diodes run the full height.
set x [expr {([cell_width XMBPA] + $column_gap) / 2.0}]
foreach side {-1 1} { column [expr {$side * $x}] $ty(PG,IBP1) $vdd_high n }
foreach y [list $ty(PG,IBP1) $ty(PAB,IBP1)] {
    rect nsd [expr {-$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    rect nsc [expr {-$x + 0.3}] [expr {$y - 0.085}] [expr {$x - 0.3}] [expr {$y + 0.085}]
    rect li [expr {-$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# INPUT CHOPPERS
# CHA beside the pairs on the left, CHB its mirror image on the right, each
# unit's strips swapped with it. Each is a row of transmission gates' nfets
# above the clock channel and pfets below it.
proc chopper {side names nets gates inputs outputs} {
    global mid chopper_pitch rail_x vdd_trunk sd gc power tap_y ty tap_space pair_half track_pitch

    # The output trunks stand either side of the units, at equal distances from their centre.
    set x0 [expr {$side * ($pair_half + 2.5)}]
    set trunks [list [lindex $outputs 0] [expr {$x0 - $side * 1.5}] \
        [lindex $outputs 1] [expr {$x0 + $side * (3 * $chopper_pitch + 1.5)}] \
        [lindex $inputs 0] [expr {$side * ($vdd_trunk - 2.0)}] \
        [lindex $inputs 1] [expr {$side * ($vdd_trunk - 1.0)}]]
    set n_unit [lindex [geometry [lindex $names 0]] 1]
    set p_unit [lindex [geometry [lindex $names 4]] 1]

    # Nfets above the clock channel, gates down.
    set power VSS
    set gc MID
    set edge [expr {$mid + 1.5 * $track_pitch + 0.625 + 0.275 + $n_unit}]
    set centre [expr {$edge - $n_unit / 2.0}]
    set tap_y [expr {$edge + $tap_space}]
    set sd CH${side}N
    foreach net [list [lindex $inputs 0] {*}$outputs [lindex $inputs 1]] offset {-1.05 -0.35 0.35 1.05} {
        track $sd $net [expr {$centre + $offset}]
    }
    set x $x0
    foreach name [lrange $names 0 3] pair [lrange $nets 0 3] gate [lrange $gates 0 3] {
        if {$side > 0} { set pair [lreverse $pair] }
        unit $name 1 $x $edge -1 {*}$pair $gate
        set x [expr {$x + $side * $chopper_pitch}]
    }
    set inner [expr {$x0 - $side * 1.0}]
    set outer [expr {$x - $side * ($chopper_pitch - 1.0)}]
    set left [expr {min($inner, $outer)}]
    set right [expr {max($inner, $outer)}]
    tap $tap_y $left $right p [lsort -real [list $inner [expr {$side * $rail_x}]]]

    # Pfets below it in a well of their own, gates up.
    set power VDD
    set edge [expr {$mid - 1.5 * $track_pitch - 0.625 - 0.32 - $p_unit}]
    set centre [expr {$edge + $p_unit / 2.0}]
    set tap_y [expr {$edge - $tap_space}]
    set sd CH${side}P
    foreach net [list [lindex $inputs 0] {*}$outputs [lindex $inputs 1]] offset {1.05 0.35 -0.35 -1.05} {
        track $sd $net [expr {$centre + $offset}]
    }
    set x $x0
    foreach name [lrange $names 4 7] pair [lrange $nets 4 7] gate [lrange $gates 4 7] {
        if {$side > 0} { set pair [lreverse $pair] }
        unit $name 1 $x $edge 1 {*}$pair $gate
        set x [expr {$x + $side * $chopper_pitch}]
    }
    tap $tap_y $left $right n [lsort -real [list $inner [expr {$side * ($vdd_trunk + 0.2)}]]]
    stack [expr {$side * $vdd_trunk}] $tap_y
    rect nwell [expr {$left - 0.5}] [expr {$tap_y - 0.5}] [expr {$right + 0.5}] [expr {$mid - 1.0}]
    foreach {net x} $trunks {
        if {$net in $outputs} {
            trunk $net $x [list CH${side}N CH${side}P GB GT]
        } else {
            trunk $net $x [list CH${side}N CH${side}P]
        }
    }
    return $tap_y
}

# From the pairs outwards, strips left to right for CHA. Each row is its own
# mirror image with P and N swapped, so that either phase's gates see one strip
# of each gate node beside them.
set cha_tap [chopper -1 {XMSA3N XMSA2N XMSA1N XMSA4N XMSA3P XMSA2P XMSA1P XMSA4P} \
    {{INP GATEAN} {INN GATEAN} {GATEAP INP} {GATEAP INN} {INP GATEAN} {INN GATEAN} {GATEAP INP} {GATEAP INN}} \
    {CKA2 CKA1 CKA1 CKA2 CKA2B CKA1B CKA1B CKA2B} {INP INN} {GATEAP GATEAN}]
chopper 1 {XMSB3N XMSB2N XMSB1N XMSB4N XMSB3P XMSB2P XMSB1P XMSB4P} \
    {{FB GATEBN} {VREF GATEBN} {GATEBP FB} {GATEBP VREF} {FB GATEBN} {VREF GATEBN} {GATEBP FB} {GATEBP VREF}} \
    {CKA2 CKA1 CKA1 CKA2 CKA2B CKA1B CKA1B CKA2B} {FB VREF} {GATEBP GATEBN}

# TRUNKS
trunk IBN1 0 {NS NG TB TT TG}
trunk IBP1 0 {PS PG PCR PAB}
foreach {net x channels} {
    TAILA -2 {TB PL PH TT}    FOLD1 -4 {PL PH RC PCR PS}   X1 -6 {NS PS}
    VCP -8 {NS PS PG}         MDRAIN1 -10 {MA NS}          NSTACK1A -12 {MA MB}
    NSTACK1B -14 {MB MC}      NSTACK1C -16 {MC MD}         PSTACK1A -10 {PAR PBR}
    PSTACK1B -12 {PBR PCR}    PBIASA -14 {PAR PBR}
    TAILB 2 {TB PL PH TT}     FOLD2 4 {PL PH RC PCR PS}    MIRROR 6 {MDC MBA NS PS}
    VCN 8 {NS NG PS}          MDRAIN2 10 {MA NS}           NSTACK2A 12 {MA MB}
    NSTACK2B 14 {MB MC}       NSTACK2C 16 {MC MD}          PSTACK2A 10 {PAR PBR}
    PSTACK2B 12 {PBR PCR}     PBIASB 14 {PBR PCR}
} {
    trunk $net $x $channels
}

# DROPS TO THE EDGES
# The CKO clocks, EN, ENB and READYB reach only gates inside the cell. Each takes
# a jumper to metal4 beside its track, so that the line beyond it, and whatever
# the macro joins to it below metal4, does not count in the gates' antenna ratio.
# Metal3 drops at odd x pass between the trunks.
set drops {
    ENB    NG   -3    south m3 1    CKO1   NG   -1    south m3 1
    CKO2   NG    1    south m3 1    READYB NG    3    south m3 1
    EN     PG   -7    north m3 1    CKO1B  PG   -1    north m3 1
    CKO2B  PG    1    north m3 1
}

# The CKA clocks leave their channel beyond the choppers' supply trunks and run
# on metal4 to the south edge, out of reach of the gate trunks. A line across
# the pairs would lie over one device's gates.
foreach {net side step} {CKA1 -1 0 CKA1B -1 0.8 CKA2 1 0.8 CKA2B 1 0} {
    lappend drops $net MID [expr {$side * ($clock_x + $step)}] south m4 0
}
foreach {net channel x edge layer jumper} $drops {
    hit $channel $net $x
}

# CELL BOUNDARY
set west [expr {-$rail_x - $rail_width / 2.0 - $edge_margin}]
set east [expr {-$west}]
set south [expr {-0.145 - $edge_margin}]
set north [expr {$vdd_high + 0.5 + $edge_margin}]

# Port C's gate lines run on to the east edge. RRL_EN reaches one small gate, so
# its line beyond a metal3 jumper does not count in that gate's antenna ratio.
foreach net {CORRP CORRN} { hit TG $net [expr {$east - $margin}] }
set jumper_x [expr {$switch_x + 1.5}]
hit TG RRL_EN $jumper_x
draw_tracks

# LABELS
label_tracks

# POWER
# Metal1 rails join the tap rows of each well; a metal3 trunk on each side takes
# VDD down to the choppers' wells.
set half [expr {$rail_width / 2.0}]
foreach side {-1 1} {
    set x [expr {$side * $rail_x}]
    rect m1 [expr {$x - $half}] -0.145 [expr {$x + $half}] [expr {$vss_top + 0.145}]
    rect m1 [expr {$x - $half}] [expr {$vdd_low - 0.145}] [expr {$x + $half}] [expr {$vdd_high + 0.145}]
    set x [expr {$side * $vdd_trunk}]
    stack $x $vdd_low
    rect m3 [expr {$x - 0.2}] [expr {$cha_tap - 0.2}] [expr {$x + 0.2}] [expr {$vdd_low + 0.2}]
}

# PORTS
# Pins lie on the boundary. The south edge takes the CKA and CKO clocks, ENB,
# READYB and IBN1, the north edge EN, CKO1B, CKO2B and IBP1, and the west and
# east edges the inputs, X1 and port C's gates, away from the clocks.

# A line from a channel track to the north or south edge.
proc drop {net channel x edge layer jumper} {
    global ty north south
    set y $ty($channel,$net)
    set dir [expr {$edge eq "north" ? 1 : -1}]
    set end [expr {$edge eq "north" ? $north : $south}]
    via2 $x $y
    set start $y
    if {$jumper || $layer eq "m4"} {
        set start [expr {$y + $dir * 0.6}]
        rect m3 [expr {$x - 0.25}] [expr {$y - $dir * 0.25}] [expr {$x + 0.25}] [expr {$start + $dir * 0.25}]
        via3 $x $start
    }
    if {$jumper} {
        set hop $start
        set start [expr {$hop + $dir * 2.4}]
        rect m4 [expr {$x - 0.2}] [expr {$hop - $dir * 0.2}] [expr {$x + 0.2}] [expr {$start + $dir * 0.2}]
        via3 $x $start
    }
    rect $layer [expr {$x - 0.2}] [expr {$start - $dir * 0.2}] [expr {$x + 0.2}] $end
    pin $net $layer [expr {$x - 0.2}] [expr {$end - $dir * 0.6}] [expr {$x + 0.2}] $end
}

# A metal4 line from a metal3 trunk to the west or east edge.
proc side {net x y} {
    global west east
    set dir [expr {$x < 0 ? -1 : 1}]
    set end [expr {$dir < 0 ? $west : $east}]
    via3 $x $y
    rect m4 [expr {$x - $dir * 0.2}] [expr {$y - 0.2}] $end [expr {$y + 0.2}]
    set inner [expr {$end - $dir * 0.6}]
    pin $net m4 $inner [expr {$y - 0.2}] $end [expr {$y + 0.2}]
}

foreach {net channel x edge layer jumper} $drops {
    drop $net $channel $x $edge $layer $jumper
}

# Bias trunks run on to the edges.
rect m3 -0.2 $south 0.2 $ty(NS,IBN1)
pin IBN1 m3 -0.2 $south 0.2 [expr {$south + 0.6}]
rect m3 -0.2 $ty(PAB,IBP1) 0.2 $north
pin IBP1 m3 -0.2 [expr {$north - 0.6}] 0.2 $north

# Supplies from the west rail's ends.
stack -$rail_x 0
rect m3 [expr {-$rail_x - 0.2}] $south [expr {-$rail_x + 0.2}] 0.2
pin VSS m3 [expr {-$rail_x - 0.2}] $south [expr {-$rail_x + 0.2}] [expr {$south + 0.6}]
stack -$rail_x $vdd_high
rect m3 [expr {-$rail_x - 0.2}] [expr {$vdd_high - 0.2}] [expr {-$rail_x + 0.2}] $north
pin VDD m3 [expr {-$rail_x - 0.2}] [expr {$north - 0.6}] [expr {-$rail_x + 0.2}] $north

# Inputs from the choppers' input trunks, above the clock channel.
side INP [expr {-($vdd_trunk - 2.0)}] [expr {$mid + 1.5}]
side INN [expr {-($vdd_trunk - 1.0)}] [expr {$mid + 2.3}]
side FB [expr {$vdd_trunk - 2.0}] [expr {$mid + 1.5}]
side VREF [expr {$vdd_trunk - 1.0}] [expr {$mid + 2.3}]

# X1 on its lowest track to the west edge.
set y $ty(PS,X1)
rect m2 $west [expr {$y - 0.19}] [lindex [lsort -real $tx(PS,X1)] 0] [expr {$y + 0.19}]
via2 [expr {$west + 0.3}] $y
pin X1 m3 $west [expr {$y - 0.3}] [expr {$west + 0.6}] [expr {$y + 0.3}]

# Port C's gate lines end on metal3 at the east edge.
foreach net {CORRP CORRN} {
    set y $ty(TG,$net)
    via2 [expr {$east - 0.3}] $y
    pin $net m3 [expr {$east - 0.6}] [expr {$y - 0.2}] $east [expr {$y + 0.2}]
}
set y $ty(TG,RRL_EN)
set landing [expr {$jumper_x + 2.4}]
via2 $jumper_x $y
rect m3 [expr {$jumper_x - 0.2}] [expr {$y - 0.2}] [expr {$landing + 0.2}] [expr {$y + 0.2}]
via2 $landing $y
rect m2 [expr {$landing - 0.3}] [expr {$y - 0.19}] $east [expr {$y + 0.19}]
via2 [expr {$east - 0.3}] $y
pin RRL_EN m3 [expr {$east - 0.6}] [expr {$y - 0.2}] $east [expr {$y + 0.2}]

# READY has no device in the core; its pin stands alone.
pin READY m3 4.75 $south 5.25 [expr {$south + 0.6}]

select top cell
save sucra_core
writeall force
quit -noprompt
