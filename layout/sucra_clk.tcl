# SIZES
# W and L in um as in the schematic, then the split into units of equal fingers.
# The CKA drivers are single fingers, since the kit's generator puts every other
# gate contact of a short two-finger device on the side of its strips.
set sizes {
    XMPE1   pfet_01v8  0.84  0.25  1 1
    XMNE1   nfet_01v8  0.42  0.15  1 1
    XMPE2   pfet_01v8  0.84  0.25  1 1
    XMNE2   nfet_01v8  0.42  0.15  1 1
    XMPG1   pfet_01v8  1.68  0.25  1 1
    XMPG2   pfet_01v8  1.68  0.25  1 1
    XMNG1   nfet_01v8  0.42  0.15  1 1
    XMNG2   nfet_01v8  0.42  0.15  1 1
    XMPG3   pfet_01v8  0.84  0.25  1 1
    XMPG4   pfet_01v8  0.84  0.25  1 1
    XMNG3   nfet_01v8  0.84  0.15  1 1
    XMNG4   nfet_01v8  0.84  0.15  1 1
    XMPS1a  pfet_01v8  2.5   0.25  1 1
    XMNS1a  nfet_01v8  1     0.15  1 1
    XMPS1b  pfet_01v8  2.5   0.25  1 1
    XMNS1b  nfet_01v8  1     0.15  1 1
    XMPS2a  pfet_01v8  2.5   0.25  1 1
    XMNS2a  nfet_01v8  1     0.15  1 1
    XMPS2b  pfet_01v8  2.5   0.25  1 1
    XMNS2b  nfet_01v8  1     0.15  1 1
    XMPA1   pfet_01v8  8     0.25  1 1
    XMNA1   nfet_01v8  3     0.15  1 1
    XMPA1B  pfet_01v8  8     0.25  1 1
    XMNA1B  nfet_01v8  3     0.15  1 1
    XMPA2   pfet_01v8  8     0.25  1 1
    XMNA2   nfet_01v8  3     0.15  1 1
    XMPA2B  pfet_01v8  8     0.25  1 1
    XMNA2B  nfet_01v8  3     0.15  1 1
    XMPL11  pfet_01v8  0.84  0.25  1 1
    XMPL12  pfet_01v8  0.84  0.25  1 1
    XMNL11  nfet_01v8  0.42  0.15  1 1
    XMNL12  nfet_01v8  0.42  0.15  1 1
    XMPL21  pfet_01v8  1.26  0.25  1 1
    XMPL22  pfet_01v8  1.26  0.25  1 1
    XMPL23  pfet_01v8  1.26  0.25  1 1
    XMNL21  nfet_01v8  0.42  0.15  1 1
    XMNL22  nfet_01v8  0.42  0.15  1 1
    XMNL23  nfet_01v8  0.42  0.15  1 1
    XMPD21  pfet_01v8  0.84  0.25  1 1
    XMPD22  pfet_01v8  0.84  0.25  1 1
    XMND21  nfet_01v8  0.42  0.15  1 1
    XMND22  nfet_01v8  0.42  0.15  1 1
    XMPD3   pfet_01v8  0.84  0.25  1 1
    XMND3   nfet_01v8  0.42  0.15  1 1
    XMPM11  pfet_01v8  0.84  0.25  1 1
    XMPM12  pfet_01v8  0.84  0.25  1 1
    XMNM11  nfet_01v8  0.84  0.15  1 1
    XMNM12  nfet_01v8  0.84  0.15  1 1
    XMPM21  pfet_01v8  0.84  0.25  1 1
    XMPM22  pfet_01v8  0.84  0.25  1 1
    XMNM21  nfet_01v8  0.84  0.15  1 1
    XMNM22  nfet_01v8  0.84  0.15  1 1
    XMPT1a  pfet_01v8  0.84  0.25  1 1
    XMNT1a  nfet_01v8  0.42  1.7   1 1
    XMPT1b  pfet_01v8  0.42  1.7   1 1
    XMNT1b  nfet_01v8  0.42  0.15  1 1
    XMPT2a  pfet_01v8  0.84  0.25  1 1
    XMNT2a  nfet_01v8  0.42  1.7   1 1
    XMPT2b  pfet_01v8  0.42  1.7   1 1
    XMNT2b  nfet_01v8  0.42  0.15  1 1
    XMPO1N  pfet_01v8  2.5   0.25  1 1
    XMNO1N  nfet_01v8  1     0.15  1 1
    XMPO1   pfet_01v8  4     0.25  1 1
    XMNO1   nfet_01v8  1.5   0.15  1 1
    XMPO1B  pfet_01v8  4     0.25  1 1
    XMNO1B  nfet_01v8  1.5   0.15  1 1
    XMPO2N  pfet_01v8  2.5   0.25  1 1
    XMNO2N  nfet_01v8  1     0.15  1 1
    XMPO2   pfet_01v8  4     0.25  1 1
    XMNO2   nfet_01v8  1.5   0.15  1 1
    XMPO2B  pfet_01v8  4     0.25  1 1
    XMNO2B  nfet_01v8  1.5   0.15  1 1
}
foreach {name model width length units fingers} $sizes {
    set size($name) [list $model $width $length $units $fingers]
}

source layout/drawing.tcl

# CELL
set ports {VDD VSS EN CK1 CK2 CKA1 CKA1B CKA2 CKA2B CKO1 CKO1B CKO2 CKO2B}
file mkdir build/layout
cd build/layout
snap internal
cellname rename (UNNAMED) sucra_clk
load sucra_clk
set matched {}
set slot_gap 0.6
set gate_gap 1.2
set rail_width 0.6
set x_start 1.6

# COLUMNS
# Each column holds an NMOS and a PMOS on one gate net, as {name a b gate},
# with strips a and b from the left. A bar is a wider gap between gates.
set logic_row {
    {{XMNE1 VSS enable_n EN} {XMPE1 VDD enable_n EN}}
    {{XMNE2 VSS enable enable_n} {XMPE2 VDD enable enable_n}}
    |
    {{XMNG1 VSS phase1 CK1} {XMPG1 VDD nor_mid CK1}}
    {{XMNG2 phase1 VSS enable_n} {XMPG2 nor_mid phase1 enable_n}}
    |
    {{XMNG3 phase2 nand_mid CK2} {XMPG3 VDD phase2 CK2}}
    {{XMNG4 nand_mid VSS enable} {XMPG4 phase2 VDD enable}}
    |
    {{XMND21 VSS demod_n latch} {XMPD21 VDD D2_mid1 latch}}
    {{XMND22 demod_n VSS enable_n} {XMPD22 D2_mid1 demod_n enable_n}}
    {{XMND3 VSS demod demod_n} {XMPD3 VDD demod demod_n}}
    |
    {{XMNL11 VSS latch CK2} {XMPL11 VDD L1_mid1 CK2}}
    {{XMNL12 latch VSS latch_n} {XMPL12 L1_mid1 latch latch_n}}
    |
    {{XMNL21 VSS latch_n CK1} {XMPL21 VDD L2_mid1 CK1}}
    {{XMNL22 latch_n VSS latch} {XMPL22 L2_mid1 L2_mid2 latch}}
    {{XMNL23 VSS latch_n enable_n} {XMPL23 L2_mid2 latch_n enable_n}}
}

# The phase splitters stand under the CKA drivers, the two halves of the
# make-before-break pair side by side, and the starved inverters of both
# overlap delays at the east end, next to their capacitors.
set phase_row {
    {{XMNS1b phase1_p VSS phase1_n} {XMPS1b phase1_p VDD phase1_n}}
    {{XMNS1a phase1_n VSS phase1} {XMPS1a phase1_n VDD phase1}}
    |
    {{XMNS2b phase2_p VSS phase2_n} {XMPS2b phase2_p VDD phase2_n}}
    {{XMNS2a VSS phase2_n phase2} {XMPS2a VDD phase2_n phase2}}
    |
    {{XMNM12 VSS M1_mid1 crossed_slow} {XMPM12 VDD straight crossed_slow}}
    {{XMNM11 M1_mid1 straight demod_n} {XMPM11 straight VDD demod_n}}
    |
    {{XMNM22 VSS M2_mid1 straight_slow} {XMPM22 VDD crossed straight_slow}}
    {{XMNM21 M2_mid1 crossed demod} {XMPM21 crossed VDD demod}}
    |
    {{XMNT1a VSS straight_slow_n CKO1} {XMPT1a VDD straight_slow_n CKO1}}
    {{XMNT1b VSS straight_slow straight_slow_n} {XMPT1b VDD straight_slow straight_slow_n}}
    {{XMNT2a VSS crossed_slow_n CKO2} {XMPT2a VDD crossed_slow_n CKO2}}
    {{XMNT2b VSS crossed_slow crossed_slow_n} {XMPT2b VDD crossed_slow crossed_slow_n}}
}

# The drivers of the eight clocks in the order of their pins.
set driver_row {
    {{XMNA1 VSS CKA1 phase1_p} {XMPA1 VDD CKA1 phase1_p}}
    |
    {{XMNA1B VSS CKA1B phase1_n} {XMPA1B VDD CKA1B phase1_n}}
    |
    {{XMNA2 VSS CKA2 phase2_p} {XMPA2 VDD CKA2 phase2_p}}
    |
    {{XMNA2B VSS CKA2B phase2_n} {XMPA2B VDD CKA2B phase2_n}}
    |
    {{XMNO1N VSS straight_n straight} {XMPO1N VDD straight_n straight}}
    {{XMNO1 VSS CKO1 straight_n} {XMPO1 VDD CKO1 straight_n}}
    {{XMNO1B VSS CKO1B straight} {XMPO1B VDD CKO1B straight}}
    |
    {{XMNO2N VSS crossed_n crossed} {XMPO2N VDD crossed_n crossed}}
    {{XMNO2 VSS CKO2 crossed_n} {XMPO2 VDD CKO2 crossed_n}}
    {{XMNO2B VSS CKO2B crossed} {XMPO2B VDD CKO2B crossed}}
}

# Centres of a row's columns from x, each as wide as its wider device.
proc columns {row x} {
    global column_x slot_gap gate_gap
    set gap 0.0
    foreach column $row {
        if {$column eq "|"} {
            set gap $gate_gap
            continue
        }
        set width 0.0
        foreach spec $column { set width [expr {max($width, [cell_width [lindex $spec 0]])}] }
        set x [expr {$x + $gap + $width / 2.0}]
        foreach spec $column { set column_x([lindex $spec 0]) $x }
        set x [expr {$x + $width / 2.0}]
        set gap $slot_gap
    }
    return $x
}

proc tallest {row type} {
    set high 0.0
    foreach column $row {
        if {$column eq "|"} continue
        set name [lindex $column [expr {$type eq "n" ? 0 : 1}] 0]
        set high [expr {max($high, [lindex [geometry $name] 1])}]
    }
    return $high
}

# The NMOS or the PMOS of a row, each at its column.
proc devices {row type edge dir} {
    global column_x
    foreach column $row {
        if {$column eq "|"} continue
        lassign [lindex $column [expr {$type eq "n" ? 0 : 1}]] name a b gate
        unit $name 1 $column_x($name) $edge $dir $a $b $gate
    }
}

# The place of a device's left or right strip.
proc strip {name side} {
    global column_x
    lassign [geometry $name] model w l nf pitch
    return [expr {$column_x($name) + $side * $nf * $pitch / 2.0}]
}

proc between {first second} {
    global column_x
    return [expr {($column_x($first) + $column_x($second)) / 2.0}]
}

# Tracks of a channel on lanes from y upwards. Nets that share a lane lie
# apart along it, which check_lanes holds.
proc lanes {channel y lists} {
    global track_pitch
    foreach lane $lists {
        foreach net $lane { track $channel $net $y }
        set y [expr {$y + $track_pitch}]
    }
    return [expr {$y - $track_pitch}]
}

proc check_lanes {} {
    global ty tx margin
    foreach key [array names ty] {
        lassign [split $key ,] channel net
        set xs [lsort -real $tx($key)]
        lappend on([list $channel $ty($key)]) [list $net [lindex $xs 0] [lindex $xs end]]
    }
    foreach lane [array names on] {
        foreach first $on($lane) {
            foreach second $on($lane) {
                lassign $first net1 low1 high1
                lassign $second net2 low2 high2
                if {$net1 eq $net2 || $low1 > $low2} continue
                if {$low2 - $high1 < 2 * $margin + 0.14} {
                    error "tracks $net1 and $net2 meet on lane $lane"
                }
            }
        }
    }
}

# Metal3 risers join a net's tracks in several channels. Those of other nets
# keep apart wherever they pass each other.
proc riser {net x channels} {
    global ty risers
    trunk $net $x $channels
    set ys {}
    foreach channel $channels { lappend ys $ty($channel,$net) }
    set ys [lsort -real $ys]
    lappend risers [list $net $x [lindex $ys 0] [lindex $ys end]]
}

proc check_risers {} {
    global risers
    foreach first $risers {
        foreach second $risers {
            lassign $first net1 x1 low1 high1
            lassign $second net2 x2 low2 high2
            if {$net1 eq $net2 || $x1 > $x2} continue
            if {$x2 - $x1 < 0.75 && $low2 < $high1 + 0.75 && $low1 < $high2 + 0.75} {
                error "risers $net1 and $net2 meet at x $x1"
            }
        }
    }
}

set logic_end [columns $logic_row $x_start]
set phase_end [columns $phase_row $x_start]
set driver_end [columns $driver_row $x_start]
set rows_end [expr {max($logic_end, $phase_end, $driver_end)}]

# LOGIC ROW
# NMOS gates up over their strips' channel, PMOS gates down under theirs.
set power VSS
set tap_y 0.0
set sd N1
set y [lanes N1 [expr {$tap_y + 0.6}] {
    {enable_n enable phase1 phase2 demod_n demod latch latch_n}
    {nand_mid}
}]
set edge [expr {$y + 0.5}]
set gc G1
set y [lanes G1 [expr {$edge + [tallest $logic_row n] + 0.275 + 0.625}] {
    {enable_n}
    {CK1}
    {CK2 latch_n}
    {EN enable demod_n}
    {latch}
}]
devices $logic_row n $edge 1

set power VDD
set edge [expr {$y + 0.625 + 0.32 + [tallest $logic_row p]}]
set logic_well [expr {$edge - [tallest $logic_row p] - 0.32 - 0.3}]
set sd P1
set y [lanes P1 [expr {$edge + 0.5}] {
    {enable_n enable nor_mid phase2 D2_mid1 demod L1_mid1 L2_mid1 latch_n}
    {phase1 demod_n latch L2_mid2}
}]
set tap_y [expr {$y + 0.6}]
set shared_vdd $tap_y
devices $logic_row p $edge -1

# PHASE ROW
# Mirrored about the shared taps, with PMOS gates up and NMOS gates down.
set sd P2
set y [lanes P2 [expr {$tap_y + 0.6}] {
    {phase1_p phase1_n phase2_p phase2_n straight crossed
     straight_slow_n straight_slow crossed_slow_n crossed_slow}
}]
set edge [expr {$y + 0.5}]
set phase_well [expr {$edge + [tallest $phase_row p] + 0.32 + 0.3}]
set gc G2
set y [lanes G2 [expr {$edge + [tallest $phase_row p] + 0.32 + 0.625}] {
    {phase1_n phase2_n crossed_slow}
    {phase1 demod_n CKO2}
    {phase2 CKO1}
    {straight_slow crossed_slow_n}
    {demod straight_slow_n}
}]
devices $phase_row p $edge 1

set power VSS
set edge [expr {$y + 0.625 + 0.275 + [tallest $phase_row n]}]
set sd N2
set y [lanes N2 [expr {$edge + 0.5}] {
    {phase1_p phase1_n phase2_p phase2_n straight crossed
     straight_slow_n straight_slow crossed_slow_n crossed_slow}
    {M1_mid1 M2_mid1}
}]
set tap_y [expr {$y + 0.6}]
set shared_vss $tap_y
devices $phase_row n $edge -1

# DRIVER ROW
# Every output has one strip in each channel, so the clocks leave alike.
set sd N3
set y [lanes N3 [expr {$tap_y + 0.6}] {
    {CKA1 CKA1B CKA2 CKA2B straight_n CKO1 CKO1B crossed_n CKO2 CKO2B}
}]
set edge [expr {$y + 0.5}]
set gc G3
set y [lanes G3 [expr {$edge + [tallest $driver_row n] + 0.275 + 0.625}] {
    {phase1_p phase1_n phase2_p phase2_n straight crossed}
    {straight_n crossed_n}
}]
devices $driver_row n $edge 1

set power VDD
set edge [expr {$y + 0.625 + 0.32 + [tallest $driver_row p]}]
set driver_well [expr {$edge - [tallest $driver_row p] - 0.32 - 0.3}]
set sd P3
set y [lanes P3 [expr {$edge + 0.5}] {
    {CKA1 CKA1B CKA2 CKA2B straight_n CKO1 CKO1B crossed_n CKO2 CKO2B}
}]
set tap_y [expr {$y + 0.6}]
set top_vdd $tap_y
devices $driver_row p $edge -1

# CELL BOUNDARY
set crossed_slow_x [expr {([strip XMNT2b 1] + [strip XMPT2b 1]) / 2.0}]
set capacitor_x [expr {$crossed_slow_x + 4.0}]
set vss_x [expr {$capacitor_x + 2.43 + $rail_width / 2.0}]
set west 0.0
set east [expr {$vss_x + $rail_width / 2.0}]
set south [expr {-0.145 - $edge_margin}]
set north [expr {$top_vdd + 0.5 + $edge_margin}]

# RISERS
set risers {}
foreach {net x channels} [list \
    enable_n [strip XMPE1 1] {N1 G1 P1} \
    enable [strip XMPE2 1] {N1 G1 P1} \
    latch [strip XMPL12 1] {N1 G1 P1} \
    latch_n [strip XMPL23 1] {N1 G1 P1} \
    phase1 [between XMNG1 XMNG2] {N1 P1 G2} \
    phase2 [expr {[strip XMNG3 -1] - 0.2}] {N1 P1 G2} \
    demod_n [between XMND21 XMND22] {N1 G1 P1 G2} \
    demod [expr {$column_x(XMND3) + 0.65}] {N1 P1 G2} \
] {
    riser $net $x $channels
}

# The phase splitters' outputs rise beside the CKA drivers, the pair's
# outputs between the CKO drivers.
foreach {net x channels} [list \
    phase1_p [expr {$column_x(XMNA1) - 0.75}] {P2 N2 G3} \
    phase1_n [expr {$column_x(XMNA1B) - 0.75}] {P2 G2 N2 G3} \
    phase2_p [expr {$column_x(XMNA2) - 0.75}] {P2 N2 G3} \
    phase2_n [expr {$column_x(XMNA2B) - 0.75}] {P2 G2 N2 G3} \
    straight [expr {$column_x(XMNO1N) - 0.6}] {P2 N2 G3} \
    crossed [expr {([strip XMPO1B 1] + [strip XMPO2N 1]) / 2.0}] {P2 N2 G3} \
    straight_n [strip XMPO1N 1] {N3 G3 P3} \
    crossed_n [strip XMPO2N 1] {N3 G3 P3} \
] {
    riser $net $x $channels
}

# OVERLAP CAPACITORS
# Four MIM capacitors in a column east of the starved inverters, their bottom
# plates on the VSS rail. Each node rises on metal3 to the height of its
# capacitor and reaches the top plate on metal4. The plates keep 1.2 um from
# each other and from other metal3, the capacitors 1.34 um.
proc capacitor {name x y} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 3 l 3 nx 1 ny 1]
    select cell [getcell $cell child 0 0 parent [um $x] [um $y]]
    identify $name
    select clear
}

set capacitor_y [expr {$shared_vdd + 2.0}]
foreach {name net x} [list \
    XCT1a straight_slow_n [expr {[strip XMNT1a 1] + 0.425}] \
    XCT1b straight_slow [strip XMPT1b 1] \
    XCT2a crossed_slow_n [expr {([strip XMPT2a 1] + [strip XMNT2a 1]) / 2.0}] \
    XCT2b crossed_slow $crossed_slow_x \
] {
    riser $net $x {P2 G2 N2}
    capacitor $name $capacitor_x $capacitor_y
    set low [expr {min($ty(P2,$net), $capacitor_y)}]
    set high [expr {max($ty(N2,$net), $capacitor_y)}]
    rect m3 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
    lappend risers [list $net $x $low $high]
    rect m3 [expr {$x - 0.25}] [expr {$capacitor_y - 0.25}] [expr {$x + 0.25}] [expr {$capacitor_y + 0.25}]
    via3 $x $capacitor_y
    rect m4 [expr {$x - 0.25}] [expr {$capacitor_y - 0.25}] [expr {$capacitor_x - 1.5}] [expr {$capacitor_y + 0.25}]
    set capacitor_y [expr {$capacitor_y + 4.8}]
}

# INPUTS AND OUTPUTS
# CK1, CK2 and EN reach only gates. Each takes a jumper to metal4 beside its
# track, so that the line to the south edge, and the macro's wiring below
# metal4, does not count in the gates' antenna ratio.
proc input {net x} {
    global ty south risers
    set y $ty(G1,$net)
    hit G1 $net $x
    via2 $x $y
    set hop [expr {$y - 0.6}]
    rect m3 [expr {$x - 0.25}] [expr {$hop - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via3 $x $hop
    set land [expr {$hop - 2.4}]
    rect m4 [expr {$x - 0.2}] [expr {$land - 0.2}] [expr {$x + 0.2}] [expr {$hop + 0.2}]
    via3 $x $land
    rect m3 [expr {$x - 0.2}] $south [expr {$x + 0.2}] [expr {$land + 0.2}]
    pin $net m3 [expr {$x - 0.2}] $south [expr {$x + 0.2}] [expr {$south + 0.6}]
    lappend risers [list $net $x $south $y]
}

# The clocks rise from their drivers' strips straight to the north edge. CKO1
# and CKO2 also reach down to the starved inverters.
proc output {net x channels} {
    global ty north risers
    riser $net $x $channels
    set y $ty(P3,$net)
    rect m3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $north
    pin $net m3 [expr {$x - 0.2}] [expr {$north - 0.6}] [expr {$x + 0.2}] $north
    lappend risers [list $net $x $y $north]
}

input EN [expr {$column_x(XMNE1) - 0.8}]
input CK1 [expr {$column_x(XMNG1) - 0.9}]
input CK2 [between XMNG4 XMND21]
foreach {net name channels} {
    CKA1 XMPA1 {N3 P3}    CKA1B XMPA1B {N3 P3}    CKA2 XMPA2 {N3 P3}    CKA2B XMPA2B {N3 P3}
    CKO1 XMPO1 {G2 N3 P3} CKO1B XMPO1B {N3 P3}    CKO2 XMPO2 {G2 N3 P3} CKO2B XMPO2B {N3 P3}
} {
    output $net [strip $name 1] $channels
}

check_risers
check_lanes
draw_tracks

# LABELS
label_tracks

# POWER
# Taps across the rows, VDD on a metal3 rail at the west edge and VSS at the
# east edge, both from the south edge to the north.
set vdd_x [expr {$west + $rail_width / 2.0}]
set tap_west [expr {$x_start - 0.3}]
set tap_east [expr {$rows_end + 0.3}]
foreach y [list 0.0 $shared_vss] {
    tap $y $tap_west $tap_east p [list $tap_west [expr {$vss_x + 0.3}]]
    stack $vss_x $y
}
foreach y [list $shared_vdd $top_vdd] {
    tap $y $tap_west $tap_east n [list $west $tap_east]
    stack $vdd_x $y
}
rect nwell [expr {$tap_west - 0.2}] $logic_well [expr {$tap_east + 0.2}] $phase_well
rect nwell [expr {$tap_west - 0.2}] $driver_well [expr {$tap_east + 0.2}] [expr {$top_vdd + 0.5}]
rect m3 $west $south [expr {$west + $rail_width}] $north
pin VDD m3 $west $south [expr {$west + $rail_width}] [expr {$south + 0.6}]
rect m3 [expr {$east - $rail_width}] $south $east $north
pin VSS m3 [expr {$east - $rail_width}] $south $east [expr {$south + 0.6}]

select top cell
save sucra_clk
writeall force
quit -noprompt
