v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=EN}
C {iopin.sym} -400 120 0 0 {name=p4 lab=OUT}
C {opin.sym} -400 160 0 0 {name=p5 lab=FB}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VREF}
T {POWER-DOWN SWITCH} -200 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 -60 0 0 {name=M1 L=0.25 W=100 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 -90 0 0 {name=l1 lab=TOP}
C {lab_pin.sym} -180 -30 0 0 {name=l2 lab=OUT}
C {lab_pin.sym} -220 -60 0 0 {name=l3 lab=EN}
C {lab_pin.sym} -180 -60 0 0 {name=l4 lab=VSS}
T {L 0.25 um holds the off leak to 7 nA at ff_hot} -170 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 80 0 0 {name=M2 L=0.35 W=200 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 110 0 0 {name=l5 lab=TOP}
C {lab_pin.sym} -180 50 0 0 {name=l6 lab=OUT}
C {lab_pin.sym} -220 80 0 0 {name=l7 lab=ENB}
C {lab_pin.sym} -180 80 0 0 {name=l8 lab=VDD}
T {112 Ohm worst with M1 at ss_cold, 0.06% of gain} -170 130 0 0 0.2 0.2 {}
T {LOCAL INVERTER} -200 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 260 0 0 {name=M3 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 290 0 0 {name=l9 lab=ENB}
C {lab_pin.sym} -180 230 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} -220 260 0 0 {name=l11 lab=EN}
C {lab_pin.sym} -180 260 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -200 360 0 0 {name=M4 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 330 0 0 {name=l13 lab=ENB}
C {lab_pin.sym} -180 390 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} -220 360 0 0 {name=l15 lab=EN}
C {lab_pin.sym} -180 360 0 0 {name=l16 lab=VSS}
T {long L for low leak, 9 ns delay at ss_cold} -170 410 0 0 0.2 0.2 {}
T {DIVIDER STRING} 0 -200 0 0 0.3 0.3 {}
T {100 units of 2.0 kOhm, 2.85 x 16.3 um, 0.3% sigma each} 0 -170 0 0 0.2 0.2 {}
T {99 units OUT to FB, 16 units FB to VREF as four strings of four} 0 -145 0 0 0.2 0.2 {}
T {1.98 kOhm at FB for 5.7 nV/rtHz, with a quarter of one unit's mismatch} 0 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 60 -60 0 0 {name=R1 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 60 -90 0 0 {name=l17 lab=TOP}
C {lab_pin.sym} 60 -30 0 0 {name=l18 lab=T1}
C {lab_pin.sym} 40 -60 0 0 {name=l19 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 60 40 0 0 {name=R2 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 60 10 0 0 {name=l20 lab=T1}
C {lab_pin.sym} 60 70 0 0 {name=l21 lab=T2}
C {lab_pin.sym} 40 40 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 60 140 0 0 {name=R3 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 60 110 0 0 {name=l23 lab=T2}
C {lab_pin.sym} 60 170 0 0 {name=l24 lab=T3}
C {lab_pin.sym} 40 140 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 60 240 0 0 {name=R4 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 60 210 0 0 {name=l26 lab=T3}
C {lab_pin.sym} 60 270 0 0 {name=l27 lab=T4}
C {lab_pin.sym} 40 240 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 60 340 0 0 {name=R5 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 60 310 0 0 {name=l29 lab=T4}
C {lab_pin.sym} 60 370 0 0 {name=l30 lab=T5}
C {lab_pin.sym} 40 340 0 0 {name=l31 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 60 440 0 0 {name=R6 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 60 410 0 0 {name=l32 lab=T5}
C {lab_pin.sym} 60 470 0 0 {name=l33 lab=T6}
C {lab_pin.sym} 40 440 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 60 540 0 0 {name=R7 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 60 510 0 0 {name=l35 lab=T6}
C {lab_pin.sym} 60 570 0 0 {name=l36 lab=T7}
C {lab_pin.sym} 40 540 0 0 {name=l37 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 60 640 0 0 {name=R8 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 60 610 0 0 {name=l38 lab=T7}
C {lab_pin.sym} 60 670 0 0 {name=l39 lab=T8}
C {lab_pin.sym} 40 640 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 60 740 0 0 {name=R9 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 60 710 0 0 {name=l41 lab=T8}
C {lab_pin.sym} 60 770 0 0 {name=l42 lab=T9}
C {lab_pin.sym} 40 740 0 0 {name=l43 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 60 840 0 0 {name=R10 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 60 810 0 0 {name=l44 lab=T9}
C {lab_pin.sym} 60 870 0 0 {name=l45 lab=T10}
C {lab_pin.sym} 40 840 0 0 {name=l46 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 180 -60 0 0 {name=R11 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 180 -90 0 0 {name=l47 lab=T10}
C {lab_pin.sym} 180 -30 0 0 {name=l48 lab=T11}
C {lab_pin.sym} 160 -60 0 0 {name=l49 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 180 40 0 0 {name=R12 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 180 10 0 0 {name=l50 lab=T11}
C {lab_pin.sym} 180 70 0 0 {name=l51 lab=T12}
C {lab_pin.sym} 160 40 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 180 140 0 0 {name=R13 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 180 110 0 0 {name=l53 lab=T12}
C {lab_pin.sym} 180 170 0 0 {name=l54 lab=T13}
C {lab_pin.sym} 160 140 0 0 {name=l55 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 180 240 0 0 {name=R14 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 180 210 0 0 {name=l56 lab=T13}
C {lab_pin.sym} 180 270 0 0 {name=l57 lab=T14}
C {lab_pin.sym} 160 240 0 0 {name=l58 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 180 340 0 0 {name=R15 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 180 310 0 0 {name=l59 lab=T14}
C {lab_pin.sym} 180 370 0 0 {name=l60 lab=T15}
C {lab_pin.sym} 160 340 0 0 {name=l61 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 180 440 0 0 {name=R16 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 180 410 0 0 {name=l62 lab=T15}
C {lab_pin.sym} 180 470 0 0 {name=l63 lab=T16}
C {lab_pin.sym} 160 440 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 180 540 0 0 {name=R17 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 180 510 0 0 {name=l65 lab=T16}
C {lab_pin.sym} 180 570 0 0 {name=l66 lab=T17}
C {lab_pin.sym} 160 540 0 0 {name=l67 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 180 640 0 0 {name=R18 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 180 610 0 0 {name=l68 lab=T17}
C {lab_pin.sym} 180 670 0 0 {name=l69 lab=T18}
C {lab_pin.sym} 160 640 0 0 {name=l70 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 180 740 0 0 {name=R19 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 180 710 0 0 {name=l71 lab=T18}
C {lab_pin.sym} 180 770 0 0 {name=l72 lab=T19}
C {lab_pin.sym} 160 740 0 0 {name=l73 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 180 840 0 0 {name=R20 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 180 810 0 0 {name=l74 lab=T19}
C {lab_pin.sym} 180 870 0 0 {name=l75 lab=T20}
C {lab_pin.sym} 160 840 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 300 -60 0 0 {name=R21 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 300 -90 0 0 {name=l77 lab=T20}
C {lab_pin.sym} 300 -30 0 0 {name=l78 lab=T21}
C {lab_pin.sym} 280 -60 0 0 {name=l79 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 300 40 0 0 {name=R22 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 300 10 0 0 {name=l80 lab=T21}
C {lab_pin.sym} 300 70 0 0 {name=l81 lab=T22}
C {lab_pin.sym} 280 40 0 0 {name=l82 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 300 140 0 0 {name=R23 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 300 110 0 0 {name=l83 lab=T22}
C {lab_pin.sym} 300 170 0 0 {name=l84 lab=T23}
C {lab_pin.sym} 280 140 0 0 {name=l85 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 300 240 0 0 {name=R24 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 300 210 0 0 {name=l86 lab=T23}
C {lab_pin.sym} 300 270 0 0 {name=l87 lab=T24}
C {lab_pin.sym} 280 240 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 300 340 0 0 {name=R25 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 300 310 0 0 {name=l89 lab=T24}
C {lab_pin.sym} 300 370 0 0 {name=l90 lab=T25}
C {lab_pin.sym} 280 340 0 0 {name=l91 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 300 440 0 0 {name=R26 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 300 410 0 0 {name=l92 lab=T25}
C {lab_pin.sym} 300 470 0 0 {name=l93 lab=T26}
C {lab_pin.sym} 280 440 0 0 {name=l94 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 300 540 0 0 {name=R27 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 300 510 0 0 {name=l95 lab=T26}
C {lab_pin.sym} 300 570 0 0 {name=l96 lab=T27}
C {lab_pin.sym} 280 540 0 0 {name=l97 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 300 640 0 0 {name=R28 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 300 610 0 0 {name=l98 lab=T27}
C {lab_pin.sym} 300 670 0 0 {name=l99 lab=T28}
C {lab_pin.sym} 280 640 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 300 740 0 0 {name=R29 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 300 710 0 0 {name=l101 lab=T28}
C {lab_pin.sym} 300 770 0 0 {name=l102 lab=T29}
C {lab_pin.sym} 280 740 0 0 {name=l103 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 300 840 0 0 {name=R30 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 300 810 0 0 {name=l104 lab=T29}
C {lab_pin.sym} 300 870 0 0 {name=l105 lab=T30}
C {lab_pin.sym} 280 840 0 0 {name=l106 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 420 -60 0 0 {name=R31 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 420 -90 0 0 {name=l107 lab=T30}
C {lab_pin.sym} 420 -30 0 0 {name=l108 lab=T31}
C {lab_pin.sym} 400 -60 0 0 {name=l109 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 420 40 0 0 {name=R32 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 420 10 0 0 {name=l110 lab=T31}
C {lab_pin.sym} 420 70 0 0 {name=l111 lab=T32}
C {lab_pin.sym} 400 40 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 420 140 0 0 {name=R33 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 420 110 0 0 {name=l113 lab=T32}
C {lab_pin.sym} 420 170 0 0 {name=l114 lab=T33}
C {lab_pin.sym} 400 140 0 0 {name=l115 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 420 240 0 0 {name=R34 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 420 210 0 0 {name=l116 lab=T33}
C {lab_pin.sym} 420 270 0 0 {name=l117 lab=T34}
C {lab_pin.sym} 400 240 0 0 {name=l118 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 420 340 0 0 {name=R35 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 420 310 0 0 {name=l119 lab=T34}
C {lab_pin.sym} 420 370 0 0 {name=l120 lab=T35}
C {lab_pin.sym} 400 340 0 0 {name=l121 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 420 440 0 0 {name=R36 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 420 410 0 0 {name=l122 lab=T35}
C {lab_pin.sym} 420 470 0 0 {name=l123 lab=T36}
C {lab_pin.sym} 400 440 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 420 540 0 0 {name=R37 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 420 510 0 0 {name=l125 lab=T36}
C {lab_pin.sym} 420 570 0 0 {name=l126 lab=T37}
C {lab_pin.sym} 400 540 0 0 {name=l127 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 420 640 0 0 {name=R38 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 420 610 0 0 {name=l128 lab=T37}
C {lab_pin.sym} 420 670 0 0 {name=l129 lab=T38}
C {lab_pin.sym} 400 640 0 0 {name=l130 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 420 740 0 0 {name=R39 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 420 710 0 0 {name=l131 lab=T38}
C {lab_pin.sym} 420 770 0 0 {name=l132 lab=T39}
C {lab_pin.sym} 400 740 0 0 {name=l133 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 420 840 0 0 {name=R40 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 420 810 0 0 {name=l134 lab=T39}
C {lab_pin.sym} 420 870 0 0 {name=l135 lab=T40}
C {lab_pin.sym} 400 840 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 540 -60 0 0 {name=R41 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 540 -90 0 0 {name=l137 lab=T40}
C {lab_pin.sym} 540 -30 0 0 {name=l138 lab=T41}
C {lab_pin.sym} 520 -60 0 0 {name=l139 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 540 40 0 0 {name=R42 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 540 10 0 0 {name=l140 lab=T41}
C {lab_pin.sym} 540 70 0 0 {name=l141 lab=T42}
C {lab_pin.sym} 520 40 0 0 {name=l142 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 540 140 0 0 {name=R43 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 540 110 0 0 {name=l143 lab=T42}
C {lab_pin.sym} 540 170 0 0 {name=l144 lab=T43}
C {lab_pin.sym} 520 140 0 0 {name=l145 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 540 240 0 0 {name=R44 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 540 210 0 0 {name=l146 lab=T43}
C {lab_pin.sym} 540 270 0 0 {name=l147 lab=T44}
C {lab_pin.sym} 520 240 0 0 {name=l148 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 540 340 0 0 {name=R45 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 540 310 0 0 {name=l149 lab=T44}
C {lab_pin.sym} 540 370 0 0 {name=l150 lab=T45}
C {lab_pin.sym} 520 340 0 0 {name=l151 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 540 440 0 0 {name=R46 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 540 410 0 0 {name=l152 lab=T45}
C {lab_pin.sym} 540 470 0 0 {name=l153 lab=T46}
C {lab_pin.sym} 520 440 0 0 {name=l154 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 540 540 0 0 {name=R47 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 540 510 0 0 {name=l155 lab=T46}
C {lab_pin.sym} 540 570 0 0 {name=l156 lab=T47}
C {lab_pin.sym} 520 540 0 0 {name=l157 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 540 640 0 0 {name=R48 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 540 610 0 0 {name=l158 lab=T47}
C {lab_pin.sym} 540 670 0 0 {name=l159 lab=T48}
C {lab_pin.sym} 520 640 0 0 {name=l160 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 540 740 0 0 {name=R49 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 540 710 0 0 {name=l161 lab=T48}
C {lab_pin.sym} 540 770 0 0 {name=l162 lab=T49}
C {lab_pin.sym} 520 740 0 0 {name=l163 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 540 840 0 0 {name=R50 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 540 810 0 0 {name=l164 lab=T49}
C {lab_pin.sym} 540 870 0 0 {name=l165 lab=T50}
C {lab_pin.sym} 520 840 0 0 {name=l166 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 660 -60 0 0 {name=R51 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 660 -90 0 0 {name=l167 lab=T50}
C {lab_pin.sym} 660 -30 0 0 {name=l168 lab=T51}
C {lab_pin.sym} 640 -60 0 0 {name=l169 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 660 40 0 0 {name=R52 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 660 10 0 0 {name=l170 lab=T51}
C {lab_pin.sym} 660 70 0 0 {name=l171 lab=T52}
C {lab_pin.sym} 640 40 0 0 {name=l172 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 660 140 0 0 {name=R53 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 660 110 0 0 {name=l173 lab=T52}
C {lab_pin.sym} 660 170 0 0 {name=l174 lab=T53}
C {lab_pin.sym} 640 140 0 0 {name=l175 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 660 240 0 0 {name=R54 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 660 210 0 0 {name=l176 lab=T53}
C {lab_pin.sym} 660 270 0 0 {name=l177 lab=T54}
C {lab_pin.sym} 640 240 0 0 {name=l178 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 660 340 0 0 {name=R55 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 660 310 0 0 {name=l179 lab=T54}
C {lab_pin.sym} 660 370 0 0 {name=l180 lab=T55}
C {lab_pin.sym} 640 340 0 0 {name=l181 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 660 440 0 0 {name=R56 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 660 410 0 0 {name=l182 lab=T55}
C {lab_pin.sym} 660 470 0 0 {name=l183 lab=T56}
C {lab_pin.sym} 640 440 0 0 {name=l184 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 660 540 0 0 {name=R57 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 660 510 0 0 {name=l185 lab=T56}
C {lab_pin.sym} 660 570 0 0 {name=l186 lab=T57}
C {lab_pin.sym} 640 540 0 0 {name=l187 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 660 640 0 0 {name=R58 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 660 610 0 0 {name=l188 lab=T57}
C {lab_pin.sym} 660 670 0 0 {name=l189 lab=T58}
C {lab_pin.sym} 640 640 0 0 {name=l190 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 660 740 0 0 {name=R59 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 660 710 0 0 {name=l191 lab=T58}
C {lab_pin.sym} 660 770 0 0 {name=l192 lab=T59}
C {lab_pin.sym} 640 740 0 0 {name=l193 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 660 840 0 0 {name=R60 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 660 810 0 0 {name=l194 lab=T59}
C {lab_pin.sym} 660 870 0 0 {name=l195 lab=T60}
C {lab_pin.sym} 640 840 0 0 {name=l196 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 780 -60 0 0 {name=R61 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 780 -90 0 0 {name=l197 lab=T60}
C {lab_pin.sym} 780 -30 0 0 {name=l198 lab=T61}
C {lab_pin.sym} 760 -60 0 0 {name=l199 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 780 40 0 0 {name=R62 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 780 10 0 0 {name=l200 lab=T61}
C {lab_pin.sym} 780 70 0 0 {name=l201 lab=T62}
C {lab_pin.sym} 760 40 0 0 {name=l202 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 780 140 0 0 {name=R63 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 780 110 0 0 {name=l203 lab=T62}
C {lab_pin.sym} 780 170 0 0 {name=l204 lab=T63}
C {lab_pin.sym} 760 140 0 0 {name=l205 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 780 240 0 0 {name=R64 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 780 210 0 0 {name=l206 lab=T63}
C {lab_pin.sym} 780 270 0 0 {name=l207 lab=T64}
C {lab_pin.sym} 760 240 0 0 {name=l208 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 780 340 0 0 {name=R65 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 780 310 0 0 {name=l209 lab=T64}
C {lab_pin.sym} 780 370 0 0 {name=l210 lab=T65}
C {lab_pin.sym} 760 340 0 0 {name=l211 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 780 440 0 0 {name=R66 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 780 410 0 0 {name=l212 lab=T65}
C {lab_pin.sym} 780 470 0 0 {name=l213 lab=T66}
C {lab_pin.sym} 760 440 0 0 {name=l214 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 780 540 0 0 {name=R67 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 780 510 0 0 {name=l215 lab=T66}
C {lab_pin.sym} 780 570 0 0 {name=l216 lab=T67}
C {lab_pin.sym} 760 540 0 0 {name=l217 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 780 640 0 0 {name=R68 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 780 610 0 0 {name=l218 lab=T67}
C {lab_pin.sym} 780 670 0 0 {name=l219 lab=T68}
C {lab_pin.sym} 760 640 0 0 {name=l220 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 780 740 0 0 {name=R69 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 780 710 0 0 {name=l221 lab=T68}
C {lab_pin.sym} 780 770 0 0 {name=l222 lab=T69}
C {lab_pin.sym} 760 740 0 0 {name=l223 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 780 840 0 0 {name=R70 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 780 810 0 0 {name=l224 lab=T69}
C {lab_pin.sym} 780 870 0 0 {name=l225 lab=T70}
C {lab_pin.sym} 760 840 0 0 {name=l226 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 900 -60 0 0 {name=R71 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 900 -90 0 0 {name=l227 lab=T70}
C {lab_pin.sym} 900 -30 0 0 {name=l228 lab=T71}
C {lab_pin.sym} 880 -60 0 0 {name=l229 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 900 40 0 0 {name=R72 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 900 10 0 0 {name=l230 lab=T71}
C {lab_pin.sym} 900 70 0 0 {name=l231 lab=T72}
C {lab_pin.sym} 880 40 0 0 {name=l232 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 900 140 0 0 {name=R73 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 900 110 0 0 {name=l233 lab=T72}
C {lab_pin.sym} 900 170 0 0 {name=l234 lab=T73}
C {lab_pin.sym} 880 140 0 0 {name=l235 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 900 240 0 0 {name=R74 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 900 210 0 0 {name=l236 lab=T73}
C {lab_pin.sym} 900 270 0 0 {name=l237 lab=T74}
C {lab_pin.sym} 880 240 0 0 {name=l238 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 900 340 0 0 {name=R75 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 900 310 0 0 {name=l239 lab=T74}
C {lab_pin.sym} 900 370 0 0 {name=l240 lab=T75}
C {lab_pin.sym} 880 340 0 0 {name=l241 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 900 440 0 0 {name=R76 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 900 410 0 0 {name=l242 lab=T75}
C {lab_pin.sym} 900 470 0 0 {name=l243 lab=T76}
C {lab_pin.sym} 880 440 0 0 {name=l244 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 900 540 0 0 {name=R77 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 900 510 0 0 {name=l245 lab=T76}
C {lab_pin.sym} 900 570 0 0 {name=l246 lab=T77}
C {lab_pin.sym} 880 540 0 0 {name=l247 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 900 640 0 0 {name=R78 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 900 610 0 0 {name=l248 lab=T77}
C {lab_pin.sym} 900 670 0 0 {name=l249 lab=T78}
C {lab_pin.sym} 880 640 0 0 {name=l250 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 900 740 0 0 {name=R79 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 900 710 0 0 {name=l251 lab=T78}
C {lab_pin.sym} 900 770 0 0 {name=l252 lab=T79}
C {lab_pin.sym} 880 740 0 0 {name=l253 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 900 840 0 0 {name=R80 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 900 810 0 0 {name=l254 lab=T79}
C {lab_pin.sym} 900 870 0 0 {name=l255 lab=T80}
C {lab_pin.sym} 880 840 0 0 {name=l256 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1020 -60 0 0 {name=R81 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1020 -90 0 0 {name=l257 lab=T80}
C {lab_pin.sym} 1020 -30 0 0 {name=l258 lab=T81}
C {lab_pin.sym} 1000 -60 0 0 {name=l259 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1020 40 0 0 {name=R82 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1020 10 0 0 {name=l260 lab=T81}
C {lab_pin.sym} 1020 70 0 0 {name=l261 lab=T82}
C {lab_pin.sym} 1000 40 0 0 {name=l262 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1020 140 0 0 {name=R83 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1020 110 0 0 {name=l263 lab=T82}
C {lab_pin.sym} 1020 170 0 0 {name=l264 lab=T83}
C {lab_pin.sym} 1000 140 0 0 {name=l265 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1020 240 0 0 {name=R84 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1020 210 0 0 {name=l266 lab=T83}
C {lab_pin.sym} 1020 270 0 0 {name=l267 lab=T84}
C {lab_pin.sym} 1000 240 0 0 {name=l268 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1020 340 0 0 {name=R85 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1020 310 0 0 {name=l269 lab=T84}
C {lab_pin.sym} 1020 370 0 0 {name=l270 lab=T85}
C {lab_pin.sym} 1000 340 0 0 {name=l271 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1020 440 0 0 {name=R86 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1020 410 0 0 {name=l272 lab=T85}
C {lab_pin.sym} 1020 470 0 0 {name=l273 lab=T86}
C {lab_pin.sym} 1000 440 0 0 {name=l274 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1020 540 0 0 {name=R87 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1020 510 0 0 {name=l275 lab=T86}
C {lab_pin.sym} 1020 570 0 0 {name=l276 lab=T87}
C {lab_pin.sym} 1000 540 0 0 {name=l277 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1020 640 0 0 {name=R88 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1020 610 0 0 {name=l278 lab=T87}
C {lab_pin.sym} 1020 670 0 0 {name=l279 lab=T88}
C {lab_pin.sym} 1000 640 0 0 {name=l280 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1020 740 0 0 {name=R89 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1020 710 0 0 {name=l281 lab=T88}
C {lab_pin.sym} 1020 770 0 0 {name=l282 lab=T89}
C {lab_pin.sym} 1000 740 0 0 {name=l283 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1020 840 0 0 {name=R90 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1020 810 0 0 {name=l284 lab=T89}
C {lab_pin.sym} 1020 870 0 0 {name=l285 lab=T90}
C {lab_pin.sym} 1000 840 0 0 {name=l286 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1140 -60 0 0 {name=R91 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1140 -90 0 0 {name=l287 lab=T90}
C {lab_pin.sym} 1140 -30 0 0 {name=l288 lab=T91}
C {lab_pin.sym} 1120 -60 0 0 {name=l289 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1140 40 0 0 {name=R92 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1140 10 0 0 {name=l290 lab=T91}
C {lab_pin.sym} 1140 70 0 0 {name=l291 lab=T92}
C {lab_pin.sym} 1120 40 0 0 {name=l292 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1140 140 0 0 {name=R93 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1140 110 0 0 {name=l293 lab=T92}
C {lab_pin.sym} 1140 170 0 0 {name=l294 lab=T93}
C {lab_pin.sym} 1120 140 0 0 {name=l295 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1140 240 0 0 {name=R94 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1140 210 0 0 {name=l296 lab=T93}
C {lab_pin.sym} 1140 270 0 0 {name=l297 lab=T94}
C {lab_pin.sym} 1120 240 0 0 {name=l298 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1140 340 0 0 {name=R95 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1140 310 0 0 {name=l299 lab=T94}
C {lab_pin.sym} 1140 370 0 0 {name=l300 lab=T95}
C {lab_pin.sym} 1120 340 0 0 {name=l301 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1140 440 0 0 {name=R96 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1140 410 0 0 {name=l302 lab=T95}
C {lab_pin.sym} 1140 470 0 0 {name=l303 lab=T96}
C {lab_pin.sym} 1120 440 0 0 {name=l304 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1140 540 0 0 {name=R97 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1140 510 0 0 {name=l305 lab=T96}
C {lab_pin.sym} 1140 570 0 0 {name=l306 lab=T97}
C {lab_pin.sym} 1120 540 0 0 {name=l307 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1140 640 0 0 {name=R98 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1140 610 0 0 {name=l308 lab=T97}
C {lab_pin.sym} 1140 670 0 0 {name=l309 lab=T98}
C {lab_pin.sym} 1120 640 0 0 {name=l310 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1140 740 0 0 {name=R99 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1140 710 0 0 {name=l311 lab=T98}
C {lab_pin.sym} 1140 770 0 0 {name=l312 lab=FB}
C {lab_pin.sym} 1120 740 0 0 {name=l313 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1140 840 0 0 {name=R100 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1140 810 0 0 {name=l400 lab=FB}
C {lab_pin.sym} 1140 870 0 0 {name=l401 lab=BOTTOM1A}
C {lab_pin.sym} 1120 840 0 1 {name=l402 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1140 940 0 0 {name=R101 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1140 910 0 0 {name=l403 lab=BOTTOM1A}
C {lab_pin.sym} 1140 970 0 0 {name=l404 lab=BOTTOM1B}
C {lab_pin.sym} 1120 940 0 1 {name=l405 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1140 1040 0 0 {name=R102 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1140 1010 0 0 {name=l406 lab=BOTTOM1B}
C {lab_pin.sym} 1140 1070 0 0 {name=l407 lab=BOTTOM1C}
C {lab_pin.sym} 1120 1040 0 1 {name=l408 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1140 1140 0 0 {name=R103 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1140 1110 0 0 {name=l409 lab=BOTTOM1C}
C {lab_pin.sym} 1140 1170 0 0 {name=l410 lab=VREF}
C {lab_pin.sym} 1120 1140 0 1 {name=l411 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1300 840 0 0 {name=R104 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 810 0 0 {name=l412 lab=FB}
C {lab_pin.sym} 1300 870 0 0 {name=l413 lab=BOTTOM2A}
C {lab_pin.sym} 1280 840 0 1 {name=l414 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1300 940 0 0 {name=R105 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 910 0 0 {name=l415 lab=BOTTOM2A}
C {lab_pin.sym} 1300 970 0 0 {name=l416 lab=BOTTOM2B}
C {lab_pin.sym} 1280 940 0 1 {name=l417 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1300 1040 0 0 {name=R106 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 1010 0 0 {name=l418 lab=BOTTOM2B}
C {lab_pin.sym} 1300 1070 0 0 {name=l419 lab=BOTTOM2C}
C {lab_pin.sym} 1280 1040 0 1 {name=l420 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1300 1140 0 0 {name=R107 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 1110 0 0 {name=l421 lab=BOTTOM2C}
C {lab_pin.sym} 1300 1170 0 0 {name=l422 lab=VREF}
C {lab_pin.sym} 1280 1140 0 1 {name=l423 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1460 840 0 0 {name=R108 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1460 810 0 0 {name=l424 lab=FB}
C {lab_pin.sym} 1460 870 0 0 {name=l425 lab=BOTTOM3A}
C {lab_pin.sym} 1440 840 0 1 {name=l426 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1460 940 0 0 {name=R109 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1460 910 0 0 {name=l427 lab=BOTTOM3A}
C {lab_pin.sym} 1460 970 0 0 {name=l428 lab=BOTTOM3B}
C {lab_pin.sym} 1440 940 0 1 {name=l429 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1460 1040 0 0 {name=R110 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1460 1010 0 0 {name=l430 lab=BOTTOM3B}
C {lab_pin.sym} 1460 1070 0 0 {name=l431 lab=BOTTOM3C}
C {lab_pin.sym} 1440 1040 0 1 {name=l432 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1460 1140 0 0 {name=R111 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1460 1110 0 0 {name=l433 lab=BOTTOM3C}
C {lab_pin.sym} 1460 1170 0 0 {name=l434 lab=VREF}
C {lab_pin.sym} 1440 1140 0 1 {name=l435 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1620 840 0 0 {name=R112 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1620 810 0 0 {name=l436 lab=FB}
C {lab_pin.sym} 1620 870 0 0 {name=l437 lab=BOTTOM4A}
C {lab_pin.sym} 1600 840 0 1 {name=l438 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1620 940 0 0 {name=R113 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1620 910 0 0 {name=l439 lab=BOTTOM4A}
C {lab_pin.sym} 1620 970 0 0 {name=l440 lab=BOTTOM4B}
C {lab_pin.sym} 1600 940 0 1 {name=l441 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1620 1040 0 0 {name=R114 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1620 1010 0 0 {name=l442 lab=BOTTOM4B}
C {lab_pin.sym} 1620 1070 0 0 {name=l443 lab=BOTTOM4C}
C {lab_pin.sym} 1600 1040 0 1 {name=l444 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1620 1140 0 0 {name=R115 L=16.3 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1620 1110 0 0 {name=l445 lab=BOTTOM4C}
C {lab_pin.sym} 1620 1170 0 0 {name=l446 lab=VREF}
C {lab_pin.sym} 1600 1140 0 1 {name=l447 lab=VSS}
