# SIZES
# W and L in um as in the schematic, then the split into units of equal fingers.
set sizes {
    XMN1     nfet_01v8  40    2     1  2
    XMN2     nfet_01v8  320   2     8  2
    XMNS2    nfet_01v8  40    2     1  2
    XMP3     pfet_01v8  50    4     50 1
    XMP4     pfet_01v8  50    4     50 1
    XMPD35   pfet_01v8  35    4     35 1
    XMPD2    pfet_01v8  2     4     2  1
    XMPD4    pfet_01v8  4     4     4  1
    XMPD8    pfet_01v8  8     4     8  1
    XMPD16   pfet_01v8  16    4     16 1
    XMNM     nfet_01v8  2     16    1  1
    XMNTEST  nfet_01v8  2     16    1  1
    XMNP1    nfet_01v8  8.4   16    1  1
    XMNP2    nfet_01v8  2     16    1  1
    XMNMP    nfet_01v8  2     16    1  1
    XMNB1    nfet_01v8  3.6   2     1  1
    XMNB2    nfet_01v8  3.6   2     1  1
    XMPM     pfet_01v8  2     8     1  1
    XMPN1    pfet_01v8  3     8     1  1
    XMPN2    pfet_01v8  2     8     1  1
    XMPB1    pfet_01v8  3.6   2     1  1
    XMPB2    pfet_01v8  3.6   2     1  1
    XMPR     pfet_01v8  0.5   16    1  1
    XMPRS    pfet_01v8  0.5   16    1  1
    XMPS1    pfet_01v8  0.42  20    1  1
    XMPS5    pfet_01v8  0.42  20    1  1
    XMNS3    nfet_01v8  1     1     1  1
    XMNS4    nfet_01v8  0.42  1     1  1
    XMNPD1   nfet_01v8  0.42  1     1  1
    XMPPD2   pfet_01v8  0.42  1     1  1
    XMNPD3   nfet_01v8  0.42  1     1  1
    XMPPD4   pfet_01v8  0.42  1     1  1
    XMNPD5   nfet_01v8  0.42  1     1  1
    XMPSW0   pfet_01v8  1     0.25  1  1
    XMPSW1   pfet_01v8  1     0.25  1  1
    XMPSW2   pfet_01v8  1     0.25  1  1
    XMPSW3   pfet_01v8  1     0.25  1  1
    XMPTRIM0 pfet_01v8  0.42  0.5   1  1
    XMPTRIM1 pfet_01v8  0.42  0.5   1  1
    XMPTRIM2 pfet_01v8  0.42  0.5   1  1
    XMPTRIM3 pfet_01v8  0.42  0.5   1  1
    XMNTRIM0 nfet_01v8  0.42  0.5   1  1
    XMNTRIM1 nfet_01v8  0.42  0.5   1  1
    XMNTRIM2 nfet_01v8  0.42  0.5   1  1
    XMNTRIM3 nfet_01v8  0.42  0.5   1  1
    XMNBG1   nfet_01v8  0.42  0.15  1  1
    XMNBG2   nfet_01v8  0.42  0.15  1  1
    XMNBG3   nfet_01v8  0.42  0.15  1  1
    XMPBG4   pfet_01v8  0.42  0.25  1  1
    XMPBG5   pfet_01v8  0.42  0.25  1  1
    XMPE1    pfet_01v8  0.84  0.25  1  1
    XMNE1    nfet_01v8  0.42  0.15  1  1
    XMPE2    pfet_01v8  1.68  0.25  1  1
    XMNE2    nfet_01v8  0.84  0.15  1  1
    XMPE3    pfet_01v8  4     0.25  1  1
    XMNE3    nfet_01v8  2     0.15  1  1
    XMPR1    pfet_01v8  0.42  0.5   1  1
    XMNR1    nfet_01v8  0.42  0.5   1  1
    XMPR4    pfet_01v8  0.84  0.25  1  1
    XMNR4    nfet_01v8  0.42  0.15  1  1
    XMPR5    pfet_01v8  1.68  0.25  1  1
    XMNR5    nfet_01v8  0.84  0.15  1  1
    XMPR2    pfet_01v8  2     0.25  1  1
    XMNR2    nfet_01v8  1     0.15  1  1
    XMPR3    pfet_01v8  2     0.25  1  1
    XMNR3    nfet_01v8  1     0.15  1  1
    XMPR6    pfet_01v8  0.84  0.25  1  1
    XMNR6    nfet_01v8  0.42  0.15  1  1
    XMPR7    pfet_01v8  0.84  0.25  1  1
    XMNR7    nfet_01v8  0.42  0.15  1  1
    XMNRS    nfet_01v8  1     0.15  1  1
    XMPRK    pfet_01v8  0.42  4     1  1
    XMPR8    pfet_01v8  0.42  0.5   1  1
    XMNR8    nfet_01v8  0.42  0.5   1  1
    XMPR9    pfet_01v8  0.84  0.25  1  1
    XMNR9    nfet_01v8  0.42  0.15  1  1
    XMPR10   pfet_01v8  1.68  0.25  1  1
    XMNR10   nfet_01v8  0.84  0.15  1  1
    XMPR11   pfet_01v8  2     0.25  1  1
    XMNR11   nfet_01v8  1     0.15  1  1
    XMPR12   pfet_01v8  2     0.25  1  1
    XMNR12   nfet_01v8  1     0.15  1  1
    XR1      res_high_po_0p69  0.69  150.5  10 1
    XCR      cap_mim_m3_1      28    28     1  1
    XCRS     cap_mim_m3_1      28    28     1  1
}
foreach {name model width length units fingers} $sizes {
    set size($name) [list $model $width $length $units $fingers]
}

source layout/drawing.tcl

# CELL
set ports {VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 IBTEST ENB READY READYB IBN1 IBP1 IBN2 IBP2}
file mkdir build/layout
cd build/layout
snap internal
cellname rename (UNNAMED) sucra_bias
load sucra_bias
set matched {}
set taps {}

# Tracks of a channel upwards from y at the track pitch; the last one's y.
proc tracks {channel nets y} {
    global track_pitch
    foreach net $nets {
        track $channel $net $y
        set y [expr {$y + $track_pitch}]
    }
    return [expr {$y - $track_pitch}]
}

# LOGIC BANDS
# A band is a row of nfets and a row of pfets facing each other across one gate
# channel, each row with its drain and source channel and tap on its outer side.
# Slots hold an nfet and a pfet one above the other, as {name source drain gate}
# or - for none. The lower row is the nfets' or the pfets'.
proc band {name y0 lower slots} {
    global sd gc power tap_y ty taps band_edges

    # An nfet and a pfet on different gates stand side by side in their slot,
    # since their gate stubs would meet in the gate channel.
    set widths {}
    foreach slot $slots {
        lassign $slot n p
        set width($n) [expr {$n eq "-" ? 0.0 : [cell_width [lindex $n 0]]}]
        set width($p) [expr {$p eq "-" ? 0.0 : [cell_width [lindex $p 0]]}]
        if {$n ne "-" && $p ne "-" && [lindex $n 3] ne [lindex $p 3]} {
            lappend widths [expr {$width($n) + 1.0 + $width($p)}]
        } else {
            lappend widths [expr {max($width($n), $width($p))}]
        }
    }
    set centres [row_x $widths 1.0]
    set x1 [expr {[lindex $centres 0] - [lindex $widths 0] / 2.0 - 0.5}]
    set x2 [expr {[lindex $centres end] + [lindex $widths end] / 2.0 + 0.5}]

    # Nets of each channel, in the order of their first use
    set gates {}
    foreach type {n p} {
        set nets($type) {}
        set tallest($type) 0.0
    }
    foreach slot $slots {
        foreach type {n p} device $slot {
            if {$device eq "-"} continue
            lassign $device device_name source drain gate
            set rail [expr {$type eq "n" ? "VSS" : "VDD"}]
            foreach net [list $source $drain] {
                if {$net ne $rail && $net ni $nets($type)} { lappend nets($type) $net }
            }
            if {$gate ni $gates} { lappend gates $gate }
            set tallest($type) [expr {max($tallest($type), [lindex [geometry $device_name] 1])}]
        }
    }
    set upper [expr {$lower eq "n" ? "p" : "n"}]
    set reach(n) 0.275
    set reach(p) 0.32

    # Lower channel and row, gates up
    set channel($lower) $name[string toupper $lower]
    set edge($lower) [expr {[tracks $channel($lower) $nets($lower) [expr {$y0 + 0.6}]] + 0.5}]
    set tap($lower) $y0

    # Gate channel
    set gate_top [tracks ${name}G $gates [expr {$edge($lower) + $tallest($lower) + $reach($lower) + 0.625}]]

    # Upper row and channel, gates down
    set edge($upper) [expr {$gate_top + 0.625 + $reach($upper) + $tallest($upper)}]
    set channel($upper) $name[string toupper $upper]
    set tap($upper) [expr {[tracks $channel($upper) $nets($upper) [expr {$edge($upper) + 0.5}]] + 0.7}]
    set dir($lower) 1
    set dir($upper) -1

    # Units
    set gc ${name}G
    foreach slot $slots centre $centres slot_width $widths {
        foreach type {n p} device $slot side {-1 1} {
            if {$device eq "-"} continue
            set x [expr {$centre + $side * ($slot_width - $width($device)) / 2.0}]
            set power [expr {$type eq "n" ? "VSS" : "VDD"}]
            set tap_y $tap($type)
            set sd $channel($type)
            lassign $device device_name source drain gate
            unit $device_name 1 $x $edge($type) $dir($type) $source $drain $gate
        }
    }

    # Taps and the pfets' well
    foreach type {n p} {
        lappend taps [list $tap($type) $x1 $x2 [expr {$type eq "n" ? "p" : "n"}]]
    }
    if {$lower eq "p"} {
        set low [expr {$tap(p) - 0.5}]
        set high [expr {$edge(p) + $tallest(p) + 0.3}]
    } else {
        set low [expr {$edge(p) - $tallest(p) - 0.3}]
        set high [expr {$tap(p) + 0.5}]
    }
    rect nwell [expr {$x1 - 0.5}] $low [expr {$x2 + 0.5}] $high
    lappend band_edges $x1 $x2
    return $tap($upper)
}

# The control band at the south edge, pfets below: the enable buffer, the
# power-down of the READY ramps, and the two ramp detectors with the boost's
# timing between them.
set control_top [band C 0.0 p {
    {{XMNE1 VSS enable_n EN} {XMPE1 VDD enable_n EN}}
    {{XMNE2 VSS enable enable_n} {XMPE2 VDD enable enable_n}}
    {{XMNE3 VSS ENB enable} {XMPE3 VDD ENB enable}}
    {{XMNPD5 VSS ready_ramp ENB} {XMPR VDD ready_ramp mirror_p}}
    {{XMNR1 VSS ready_n ready_ramp} {XMPR1 VDD ready_n ready_ramp}}
    {{XMNR4 VSS ready_x ready_n} {XMPR4 VDD ready_x ready_n}}
    {{XMNR5 VSS boost_on ready_x} {XMPR5 VDD boost_on ready_x}}
    {{XMNR2 VSS boost_done boost_on} {XMPR2 VDD boost_done boost_on}}
    {{XMNR3 VSS boost_done_n boost_done} {XMPR3 VDD boost_done_n boost_done}}
    {{XMNR6 VSS boost_off boost_done_n} {XMPR6 VDD boost_off boost_done_n}}
    {{XMNR7 VSS boost_off_n boost_off} {XMPR7 VDD boost_off_n boost_off}}
    {{XMNRS VSS settle_ramp boost_on} {XMPRS VDD settle_ramp mirror_p}}
    {- {XMPRK VDD settle_ramp READYB}}
    {{XMNR8 VSS settle_n settle_ramp} {XMPR8 VDD settle_n settle_ramp}}
    {{XMNR9 VSS settle_x settle_n} {XMPR9 VDD settle_x settle_n}}
    {{XMNR10 VSS settle_on settle_x} {XMPR10 VDD settle_on settle_x}}
    {{XMNR11 VSS READY settle_on} {XMPR11 VDD READY settle_on}}
    {{XMNR12 VSS READYB READY} {XMPR12 VDD READYB READY}}
}]

# The trim band above it, sharing its tap row, nfets below: the trim inverters
# and switches, the start-up, and the power-down and boost gates of the core.
set trim_top [band T $control_top n {
    {{XMNTRIM0 VSS trim_n0 TRIM0} {XMPTRIM0 VDD trim_n0 TRIM0}}
    {- {XMPSW0 dac0 master trim_n0}}
    {{XMNTRIM1 VSS trim_n1 TRIM1} {XMPTRIM1 VDD trim_n1 TRIM1}}
    {- {XMPSW1 dac1 master trim_n1}}
    {{XMNTRIM2 VSS trim_n2 TRIM2} {XMPTRIM2 VDD trim_n2 TRIM2}}
    {- {XMPSW2 dac2 master trim_n2}}
    {{XMNTRIM3 VSS trim_n3 TRIM3} {XMPTRIM3 VDD trim_n3 TRIM3}}
    {- {XMPSW3 dac3 master trim_n3}}
    {{XMNPD3 VSS master ENB} {XMPPD2 VDD core_p enable}}
    {{XMNPD1 VSS core_n ENB} {XMPPD4 VDD mirror_p enable}}
    {{XMNS4 VSS start ENB} {XMPS1 VDD start_mid ENB}}
    {{XMNS3 core_n core_p start} {XMPS5 start_mid start ENB}}
    {{XMNBG1 master boost_gate_n boost_on} {XMPBG4 VDD boost_gate_p boost_off_n}}
    {{XMNBG2 VSS boost_gate_n boost_off} {XMPBG5 VDD boost_gate_p enable}}
    {{XMNBG3 mirror_p boost_gate_p boost_on} -}
}]

# DAC ARRAY
# The mirror's two sides and the DAC's branches as single fingers in rows of 15,
# each device's units in pairs placed point-symmetrically about the array's
# centre, so that every device shares the centre. The one odd unit, of the
# fixed branch, takes the centre. The binary branches lie nearest it, and the
# rest share the remaining places in proportion, going outwards.
set array_rows 11
set array_columns 15
set dac {XMPD2 1 XMPD4 2 XMPD8 4 XMPD16 8}
set shared {XMPD35 17 XMP4 25 XMP3 25}

# Places by distance from the centre, one of each symmetric pair
set centre_row [expr {$array_rows / 2}]
set centre_column [expr {$array_columns / 2}]
set places {}
for {set row 0} {$row < $array_rows} {incr row} {
    for {set column 0} {$column < $array_columns} {incr column} {
        set index [expr {$row * $array_columns + $column}]
        if {$index >= ($array_rows * $array_columns) / 2} continue
        set distance [expr {hypot(6.5 * ($row - $centre_row), 4.9 * ($column - $centre_column))}]
        lappend places [list $distance $row $column]
    }
}
set places [lsort -real -index 0 $places]

# Binary branches first, then the shared ones by largest credit
set order {}
foreach {name pairs} $dac {
    for {set k 0} {$k < $pairs} {incr k} { lappend order $name }
}
set total 0
foreach {name pairs} $shared {
    set credit($name) 0.0
    set total [expr {$total + $pairs}]
}
for {set k 0} {$k < $total} {incr k} {
    set best {}
    foreach {name pairs} $shared {
        set credit($name) [expr {$credit($name) + double($pairs) / $total}]
        if {$best eq {} || $credit($name) > $credit($best)} { set best $name }
    }
    set credit($best) [expr {$credit($best) - 1.0}]
    lappend order $best
}
set grid($centre_row,$centre_column) XMPD35
foreach place $places name $order {
    lassign $place distance row column
    set grid($row,$column) $name
    set grid([expr {$array_rows - 1 - $row}],[expr {$array_columns - 1 - $column}]) $name
}

set dac_nets {XMP3 {VDD core_n} XMP4 {VDD core_p} XMPD35 {VDD master} XMPD2 {VDD dac0}
              XMPD4 {VDD dac1} XMPD8 {VDD dac2} XMPD16 {VDD dac3}}
set dac_gates {XMP3 core_p XMP4 core_p XMPD35 core_p XMPD2 core_p XMPD4 core_p XMPD8 core_p XMPD16 core_p}
set drain_order {core_n core_p master dac0 dac1 dac2 dac3}

# Rows in pairs about a shared gate channel, each pair between two tap rows.
# The lowest tap row is the trim band's.
set power VDD
set dac_unit [lindex [geometry XMP3] 1]
set tap_y $trim_top
set array_low $trim_top
for {set row 0} {$row < $array_rows} {incr row} {
    set pattern {}
    set nets {}
    for {set column 0} {$column < $array_columns} {incr column} {
        set name $grid($row,$column)
        lappend pattern $name
        set drain [lindex [dict get $dac_nets $name] 1]
        if {$drain ni $nets} { lappend nets $drain }
    }
    set sd A$row
    set gc AG[expr {$row / 2}]
    set nets [lmap net $drain_order { if {$net ni $nets} continue; set net }]
    if {$row % 2 == 0} {
        set edge [expr {[tracks $sd $nets [expr {$tap_y + 0.6}]] + 0.5}]
        track $gc core_p [expr {$edge + $dac_unit + 0.32 + 0.625}]
        set array_half [matched_row $pattern $edge 1 $dac_nets $dac_gates]
        lappend taps [list $tap_y -$array_half $array_half n]
        set array_top [expr {$edge + $dac_unit + 0.3}]
    } else {
        set edge [expr {$ty($gc,core_p) + 0.625 + 0.32 + $dac_unit}]
        set tap_y [expr {[tracks $sd $nets [expr {$edge + 0.5}]] + 0.7}]
        matched_row $pattern $edge -1 $dac_nets $dac_gates
        set array_top [expr {$tap_y + 0.5}]
    }
}
if {$array_rows % 2 == 0} { lappend taps [list $tap_y -$array_half $array_half n] }
rect nwell [expr {-$array_half - 0.5}] [expr {$array_low - 0.5}] [expr {$array_half + 0.5}] $array_top
set array_gate_top $ty(AG[expr {($array_rows - 1) / 2}],core_p)

# BETA MULTIPLIER PAIR
# Eight units of MN2 about the one of MN1, between dummies, with tap columns
# between the units. The start-up's copy of MN1 stands beyond the east dummy.
set power VSS
set pair_unit [lindex [geometry XMN1] 1]
set tap_y [expr {$array_gate_top + 1.2}]
set pair_tap $tap_y
set edge [expr {$tap_y + $tap_space}]
set sd PR
track PR start [expr {$edge + $pair_unit / 2.0 - 0.7}]
track PR core_n [expr {$edge + $pair_unit / 2.0}]
track PR core_p [expr {$edge + $pair_unit / 2.0 + 0.7}]
track PR core_r [expr {$edge + $pair_unit - 0.6}]
set gc PRG
track PRG core_n [expr {$edge + $pair_unit + 0.275 + 0.625}]
set pair_half [matched_row {XMN2 XMN2 XMN2 XMN2 XMN1 XMN2 XMN2 XMN2 XMN2} $edge 1 \
    {XMN1 {VSS core_n} XMN2 {core_r core_p}} {XMN1 core_n XMN2 core_n} 1]
set x [expr {$pair_half + $column_gap + [cell_width XMNS2] / 2.0}]
unit XMNS2 1 $x $edge 1 VSS start core_n
column [expr {$pair_half + $column_gap / 2.0}] $tap_y [expr {$edge + $pair_unit}] p
set pair_east [expr {$x + [cell_width XMNS2] / 2.0}]
lappend taps [list $pair_tap -$pair_half $pair_east p]

# BETA MULTIPLIER RESISTOR
# Ten segments of the kit's generator in series with a dummy segment below and
# above, turned to lie along x east of the pair. LVS adds series segments into
# one resistor and drops the dummies, whose heads are all on VSS. The generator
# spaces the segments 0.48 um apart, and each end's contact head has its metal1
# centred 1 um beyond the body.
lassign $size(XR1) model width length segments
set segment [expr {double($length) / $segments}]
set resistor_pitch [expr {$width + 0.48}]
set head [expr {$segment / 2.0 + 1.0}]
set resistor [magic::gencell_makecell sky130::sky130_fd_pr__$model \
    w $width l $segment nx [expr {$segments + 2}] guard 0]
set resistor_x [expr {$pair_east + 2.5 + $segment / 2.0 + 2.1}]
set bottom [expr {$ty(PR,core_r) - $segments * $resistor_pitch}]
set resistor_y [expr {$bottom + ($segments + 1) * $resistor_pitch / 2.0}]
select cell [getcell $resistor 90 child 0 0 parent [um $resistor_x] [um $resistor_y]]
identify XR1
select clear
set resistor_east [expr {$resistor_x + $segment / 2.0 + 2.1}]

# Heads joined in turn at the east and west ends, from the lowest segment of
# the chain up, which leaves both free ends on the west.
for {set k 1} {$k < $segments} {incr k} {
    set x [expr {$resistor_x + ($k % 2 ? $head : -$head)}]
    set y [expr {$bottom + $k * $resistor_pitch}]
    rect m1 [expr {$x - 0.125}] [expr {$y - 0.125}] [expr {$x + 0.125}] [expr {$y + $resistor_pitch + 0.125}]
}

# The chain's VSS end and the lower dummy down to the pair's tap row, the chain's
# core_r end to its track.
set west_head [expr {$resistor_x - $head}]
set east_head [expr {$resistor_x + $head}]
rect m1 [expr {$west_head - 0.125}] $pair_tap [expr {$west_head + 0.125}] [expr {$bottom + $resistor_pitch}]
rect m1 [expr {$east_head - 0.125}] $pair_tap [expr {$east_head + 0.125}] $bottom
via1 $west_head $ty(PR,core_r)
hit PR core_r $west_head

# BIAS BAND
# The master mirror's nfets and the PMOS mirror with the boost devices, outputs
# to the north edge.
set bias_low [expr {$ty(PRG,core_n) + 1.5}]
set bias_top [band B $bias_low n {
    {{XMNB1 VSS IBP1 boost_gate_n} {XMPB1 VDD IBN1 boost_gate_p}}
    {{XMNP1 VSS IBP1 master} {XMPN1 VDD IBN1 mirror_p}}
    {{XMNTEST VSS IBTEST master} -}
    {{XMNM VSS master master} {XMPM VDD mirror_p mirror_p}}
    {{XMNMP VSS mirror_p master} -}
    {{XMNP2 VSS IBP2 master} {XMPN2 VDD IBN2 mirror_p}}
    {{XMNB2 VSS IBP2 boost_gate_n} {XMPB2 VDD IBN2 boost_gate_p}}
}]

# The upper dummy's heads up to the bias band's tap row.
set top [expr {$bottom + ($segments + 1) * $resistor_pitch}]
foreach x [list $west_head $east_head] {
    rect m1 [expr {$x - 0.125}] $top [expr {$x + 0.125}] $bias_low
}

# CELL BOUNDARY
set south [expr {-0.5 - $edge_margin}]
set north [expr {$bias_top + 0.5 + $edge_margin}]

# LINES
# One metal3 line a net joins its tracks in every channel, at the first free
# place near the middle of its connections, and runs on to the net's pin on
# the south or north edge. Lines that overlap in y stand 0.8 um apart.
set lines {}
proc free_x {x low high} {
    global lines
    set x [expr {round($x * 20) / 20.0}]
    for {set step 0} {1} {incr step} {
        foreach sign {1 -1} {
            set candidate [expr {$x + $sign * $step * 0.8}]
            set clear 1
            foreach {other other_low other_high} $lines {
                if {abs($candidate - $other) < 0.79 && $low < $other_high + 0.6 && $high > $other_low - 0.6} {
                    set clear 0
                    break
                }
            }
            if {$clear} {
                lappend lines $candidate $low $high
                return $candidate
            }
        }
    }
}

proc channels_of {net} {
    global ty
    set channels {}
    foreach key [array names ty] {
        lassign [split $key ,] channel name
        if {$name eq $net} { lappend channels $channel }
    }
    return $channels
}

proc line {net {edge {}}} {
    global ty tx south north trunk_width
    set channels [channels_of $net]
    set xs {}
    set ys {}
    foreach channel $channels {
        lappend xs {*}$tx($channel,$net)
        lappend ys $ty($channel,$net)
    }
    set ys [lsort -real $ys]
    set low [lindex $ys 0]
    set high [lindex $ys end]
    if {$edge eq "south"} { set low $south }
    if {$edge eq "north"} { set high $north }
    set mean [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
    set x [free_x $mean $low $high]
    trunk $net $x $channels
    set half [expr {$trunk_width / 2.0}]
    if {$edge eq "south"} {
        rect m3 [expr {$x - $half}] $south [expr {$x + $half}] [lindex $ys 0]
        pin $net m3 [expr {$x - $half}] $south [expr {$x + $half}] [expr {$south + 0.6}]
    }
    if {$edge eq "north"} {
        rect m3 [expr {$x - $half}] [lindex $ys end] [expr {$x + $half}] $north
        pin $net m3 [expr {$x - $half}] [expr {$north - 0.6}] [expr {$x + $half}] $north
    }
}

# A gate input reaches its gate track through a metal4 jumper beside it, so
# that its line to the edge, and whatever the macro joins to it below metal4,
# does not count in the gates' antenna ratio.
proc input {net channel} {
    global ty tx south
    set y $ty($channel,$net)
    set xs $tx($channel,$net)
    set mean [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
    set x [free_x $mean $south $y]
    hit $channel $net $x
    via2 $x $y
    set hop [expr {$y - 0.6}]
    rect m3 [expr {$x - 0.25}] [expr {$hop - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via3 $x $hop
    set landing [expr {$hop - 2.4}]
    rect m4 [expr {$x - 0.2}] [expr {$landing - 0.2}] [expr {$x + 0.2}] [expr {$hop + 0.2}]
    via3 $x $landing
    rect m3 [expr {$x - 0.2}] $south [expr {$x + 0.2}] [expr {$landing + 0.25}]
    pin $net m3 [expr {$x - 0.2}] $south [expr {$x + 0.2}] [expr {$south + 0.6}]
}

# Pins first, near their devices, then the lines that cross most of the cell.
input EN CG
foreach bit {0 1 2 3} { input TRIM$bit TG }
foreach net {ENB READY READYB IBTEST} { line $net south }
foreach net {IBN1 IBP1 IBN2 IBP2} { line $net north }
set nets {}
foreach key [lsort [array names ty]] {
    set net [lindex [split $key ,] 1]
    if {$net ni $nets && $net ni $ports && [llength [channels_of $net]] > 1} { lappend nets $net }
}
set spans {}
foreach net $nets {
    set ys [lsort -real [lmap channel [channels_of $net] { set ty($channel,$net) }]]
    lappend spans [list $net [expr {[lindex $ys end] - [lindex $ys 0]}]]
}
foreach span [lsort -real -decreasing -index 1 $spans] { line [lindex $span 0] }

# POWER
# VDD taps reach a metal1 rail on the west, VSS taps one on the east.
set widest [expr {max($array_half, $resistor_east)}]
foreach x [concat $band_edges [lmap {x low high} $lines { set x }]] {
    set widest [expr {max($widest, abs($x))}]
}
set rail_x [expr {$widest + 1.5}]
set half [expr {$rail_width / 2.0}]
foreach type {n p} { set tap_ys($type) {} }
foreach entry $taps {
    lassign $entry y x1 x2 type
    if {$type eq "n"} {
        tap $y $x1 $x2 n [list -$rail_x $x2]
    } else {
        tap $y $x1 $x2 p [list $x1 $rail_x]
    }
    lappend tap_ys($type) $y
}
foreach type {n p} side {-1 1} {
    set ys [lsort -real $tap_ys($type)]
    set x [expr {$side * $rail_x}]
    rect m1 [expr {$x - $half}] [expr {[lindex $ys 0] - 0.145}] [expr {$x + $half}] [expr {[lindex $ys end] + 0.145}]
}
set vdd_high [lindex [lsort -real $tap_ys(n)] end]
set vss_low [lindex [lsort -real $tap_ys(p)] 0]
stack -$rail_x $vdd_high
rect m3 [expr {-$rail_x - 0.2}] [expr {$vdd_high - 0.2}] [expr {-$rail_x + 0.2}] $north
pin VDD m3 [expr {-$rail_x - 0.2}] [expr {$north - 0.6}] [expr {-$rail_x + 0.2}] $north
stack $rail_x $vss_low
rect m3 [expr {$rail_x - 0.2}] $south [expr {$rail_x + 0.2}] [expr {$vss_low + 0.2}]
pin VSS m3 [expr {$rail_x - 0.2}] $south [expr {$rail_x + 0.2}] [expr {$south + 0.6}]

# READY RAMP CAPACITORS
# East of the VSS rail, one above the other, bottom plates on VSS through
# metal3 from the rail. Each ramp's track runs on over the rail to a metal4
# line that lands on its top plate.
set cap_half_width 14.93
set cap_x [expr {$rail_x + 4.0 + $cap_half_width}]
set cap_low 0.0
foreach name {XCR XCRS} net {ready_ramp settle_ramp} step {2.5 1.5} {
    lassign $size($name) model width length
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model w $width l $length guard 0]
    set cap_y [expr {$cap_low + $length / 2.0 + 0.3}]
    select cell [getcell $cell child 0 0 parent [um $cap_x] [um $cap_y]]
    identify $name
    select clear

    set x [expr {$rail_x + $step}]
    set y $ty(CP,$net)
    hit CP $net $x
    via2 $x $y
    via3 $x $y
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.2}] [expr {min($y, $cap_y) - 0.2}] [expr {$x + 0.2}] [expr {max($y, $cap_y) + 0.2}]
    rect m4 [expr {$x - 0.2}] [expr {$cap_y - 0.2}] [expr {$cap_x - 10.0}] [expr {$cap_y + 0.2}]

    set tie [expr {$cap_y + 8.0}]
    stack $rail_x $tie
    rect m3 [expr {$rail_x - 0.2}] [expr {$tie - 0.3}] [expr {$cap_x - 12.0}] [expr {$tie + 0.3}]
    set cap_low [expr {$cap_low + $length + 2.0}]
}

# TRACKS AND LABELS
draw_tracks
label_tracks

select top cell
save sucra_bias
writeall force
quit -noprompt
