v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=EN}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=CK1}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=CK2}
C {opin.sym} -400 -200 0 0 {name=p6 lab=CKA1}
C {opin.sym} -400 -160 0 0 {name=p7 lab=CKA1B}
C {opin.sym} -400 -120 0 0 {name=p8 lab=CKA2}
C {opin.sym} -400 -80 0 0 {name=p9 lab=CKA2B}
C {opin.sym} -400 -40 0 0 {name=p10 lab=CKO1}
C {opin.sym} -400 0 0 0 {name=p11 lab=CKO1B}
C {opin.sym} -400 40 0 0 {name=p12 lab=CKO2}
C {opin.sym} -400 80 0 0 {name=p13 lab=CKO2B}
T {ENABLE} -140 90 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPE1 L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l1 lab=enable_n}
C {lab_pin.sym} 20 170 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l3 lab=EN}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MNE1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l5 lab=enable_n}
C {lab_pin.sym} 320 230 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 280 200 0 0 {name=l7 lab=EN}
C {lab_pin.sym} 320 200 0 1 {name=l8 lab=VSS}
T {small load on EN} 240 250 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MPE2 L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l9 lab=enable}
C {lab_pin.sym} 620 170 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 580 200 0 0 {name=l11 lab=enable_n}
C {lab_pin.sym} 620 200 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MNE2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l13 lab=enable}
C {lab_pin.sym} 920 230 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 880 200 0 0 {name=l15 lab=enable_n}
C {lab_pin.sym} 920 200 0 1 {name=l16 lab=VSS}
T {CKA GATES} -140 450 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 560 0 0 {name=MPG1 L=0.25 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 590 0 1 {name=l17 lab=nor_mid}
C {lab_pin.sym} 20 530 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} -20 560 0 0 {name=l19 lab=CK1}
C {lab_pin.sym} 20 560 0 1 {name=l20 lab=VDD}
T {NOR2, CKA1B polarity} -60 610 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 560 0 0 {name=MPG2 L=0.25 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 590 0 1 {name=l21 lab=phase1}
C {lab_pin.sym} 320 530 0 1 {name=l22 lab=nor_mid}
C {lab_pin.sym} 280 560 0 0 {name=l23 lab=enable_n}
C {lab_pin.sym} 320 560 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 560 0 0 {name=MNG1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 530 0 1 {name=l25 lab=phase1}
C {lab_pin.sym} 620 590 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 580 560 0 0 {name=l27 lab=CK1}
C {lab_pin.sym} 620 560 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 560 0 0 {name=MNG2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 530 0 1 {name=l29 lab=phase1}
C {lab_pin.sym} 920 590 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 880 560 0 0 {name=l31 lab=enable_n}
C {lab_pin.sym} 920 560 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 560 0 0 {name=MPG3 L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 590 0 1 {name=l33 lab=phase2}
C {lab_pin.sym} 1220 530 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 1180 560 0 0 {name=l35 lab=CK2}
C {lab_pin.sym} 1220 560 0 1 {name=l36 lab=VDD}
T {NAND2, CKA2B polarity} 1140 610 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 560 0 0 {name=MPG4 L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 590 0 1 {name=l37 lab=phase2}
C {lab_pin.sym} 1520 530 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 1480 560 0 0 {name=l39 lab=enable}
C {lab_pin.sym} 1520 560 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 560 0 0 {name=MNG3 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 530 0 1 {name=l41 lab=phase2}
C {lab_pin.sym} 1820 590 0 1 {name=l42 lab=nand_mid}
C {lab_pin.sym} 1780 560 0 0 {name=l43 lab=CK2}
C {lab_pin.sym} 1820 560 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 560 0 0 {name=MNG4 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 530 0 1 {name=l45 lab=nand_mid}
C {lab_pin.sym} 2120 590 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 2080 560 0 0 {name=l47 lab=enable}
C {lab_pin.sym} 2120 560 0 1 {name=l48 lab=VSS}
T {PHASE 1 SPLIT} -140 810 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 920 0 0 {name=MPS1a L=0.25 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 950 0 1 {name=l49 lab=phase1_n}
C {lab_pin.sym} 20 890 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} -20 920 0 0 {name=l51 lab=phase1}
C {lab_pin.sym} 20 920 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 920 0 0 {name=MNS1a L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 890 0 1 {name=l53 lab=phase1_n}
C {lab_pin.sym} 320 950 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 280 920 0 0 {name=l55 lab=phase1}
C {lab_pin.sym} 320 920 0 1 {name=l56 lab=VSS}
T {true and complement one stage apart} 240 970 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 920 0 0 {name=MPS1b L=0.25 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 950 0 1 {name=l57 lab=phase1_p}
C {lab_pin.sym} 620 890 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 580 920 0 0 {name=l59 lab=phase1_n}
C {lab_pin.sym} 620 920 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 920 0 0 {name=MNS1b L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 890 0 1 {name=l61 lab=phase1_p}
C {lab_pin.sym} 920 950 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 880 920 0 0 {name=l63 lab=phase1_n}
C {lab_pin.sym} 920 920 0 1 {name=l64 lab=VSS}
T {PHASE 2 SPLIT} -140 1170 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1280 0 0 {name=MPS2a L=0.25 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1310 0 1 {name=l69 lab=phase2_n}
C {lab_pin.sym} 20 1250 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} -20 1280 0 0 {name=l71 lab=phase2}
C {lab_pin.sym} 20 1280 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 1280 0 0 {name=MNS2a L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1250 0 1 {name=l73 lab=phase2_n}
C {lab_pin.sym} 320 1310 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 280 1280 0 0 {name=l75 lab=phase2}
C {lab_pin.sym} 320 1280 0 1 {name=l76 lab=VSS}
T {true and complement one stage apart} 240 1330 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1280 0 0 {name=MPS2b L=0.25 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1310 0 1 {name=l77 lab=phase2_p}
C {lab_pin.sym} 620 1250 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 580 1280 0 0 {name=l79 lab=phase2_n}
C {lab_pin.sym} 620 1280 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 1280 0 0 {name=MNS2b L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1250 0 1 {name=l81 lab=phase2_p}
C {lab_pin.sym} 920 1310 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 880 1280 0 0 {name=l83 lab=phase2_n}
C {lab_pin.sym} 920 1280 0 1 {name=l84 lab=VSS}
T {CKA DRIVERS} -140 1530 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1640 0 0 {name=MPA1 L=0.25 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1670 0 1 {name=l89 lab=CKA1}
C {lab_pin.sym} 20 1610 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} -20 1640 0 0 {name=l91 lab=phase1_p}
C {lab_pin.sym} 20 1640 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 1640 0 0 {name=MNA1 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1610 0 1 {name=l93 lab=CKA1}
C {lab_pin.sym} 320 1670 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 280 1640 0 0 {name=l95 lab=phase1_p}
C {lab_pin.sym} 320 1640 0 1 {name=l96 lab=VSS}
T {1 pF in under 5 ns at ss_cold} 240 1690 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1640 0 0 {name=MPA1B L=0.25 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1670 0 1 {name=l97 lab=CKA1B}
C {lab_pin.sym} 620 1610 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} 580 1640 0 0 {name=l99 lab=phase1_n}
C {lab_pin.sym} 620 1640 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 1640 0 0 {name=MNA1B L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1610 0 1 {name=l101 lab=CKA1B}
C {lab_pin.sym} 920 1670 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 880 1640 0 0 {name=l103 lab=phase1_n}
C {lab_pin.sym} 920 1640 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1640 0 0 {name=MPA2 L=0.25 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1670 0 1 {name=l105 lab=CKA2}
C {lab_pin.sym} 1220 1610 0 1 {name=l106 lab=VDD}
C {lab_pin.sym} 1180 1640 0 0 {name=l107 lab=phase2_p}
C {lab_pin.sym} 1220 1640 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1640 0 0 {name=MNA2 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1610 0 1 {name=l109 lab=CKA2}
C {lab_pin.sym} 1520 1670 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 1480 1640 0 0 {name=l111 lab=phase2_p}
C {lab_pin.sym} 1520 1640 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1640 0 0 {name=MPA2B L=0.25 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1670 0 1 {name=l113 lab=CKA2B}
C {lab_pin.sym} 1820 1610 0 1 {name=l114 lab=VDD}
C {lab_pin.sym} 1780 1640 0 0 {name=l115 lab=phase2_n}
C {lab_pin.sym} 1820 1640 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1640 0 0 {name=MNA2B L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1610 0 1 {name=l117 lab=CKA2B}
C {lab_pin.sym} 2120 1670 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 2080 1640 0 0 {name=l119 lab=phase2_n}
C {lab_pin.sym} 2120 1640 0 1 {name=l120 lab=VSS}
T {PHASE LATCH} -140 1890 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=MPL11 L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2030 0 1 {name=l121 lab=L1_mid1}
C {lab_pin.sym} 20 1970 0 1 {name=l122 lab=VDD}
C {lab_pin.sym} -20 2000 0 0 {name=l123 lab=CK2}
C {lab_pin.sym} 20 2000 0 1 {name=l124 lab=VDD}
T {high after CK1, low after CK2} -60 2050 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2000 0 0 {name=MPL12 L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2030 0 1 {name=l125 lab=latch}
C {lab_pin.sym} 320 1970 0 1 {name=l126 lab=L1_mid1}
C {lab_pin.sym} 280 2000 0 0 {name=l127 lab=latch_n}
C {lab_pin.sym} 320 2000 0 1 {name=l128 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 2000 0 0 {name=MNL11 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1970 0 1 {name=l129 lab=latch}
C {lab_pin.sym} 620 2030 0 1 {name=l130 lab=VSS}
C {lab_pin.sym} 580 2000 0 0 {name=l131 lab=CK2}
C {lab_pin.sym} 620 2000 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 2000 0 0 {name=MNL12 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1970 0 1 {name=l133 lab=latch}
C {lab_pin.sym} 920 2030 0 1 {name=l134 lab=VSS}
C {lab_pin.sym} 880 2000 0 0 {name=l135 lab=latch_n}
C {lab_pin.sym} 920 2000 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2000 0 0 {name=MPL21 L=0.25 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2030 0 1 {name=l137 lab=L2_mid1}
C {lab_pin.sym} 1220 1970 0 1 {name=l138 lab=VDD}
C {lab_pin.sym} 1180 2000 0 0 {name=l139 lab=CK1}
C {lab_pin.sym} 1220 2000 0 1 {name=l140 lab=VDD}
T {set in power-down} 1140 2050 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2000 0 0 {name=MPL22 L=0.25 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2030 0 1 {name=l141 lab=L2_mid2}
C {lab_pin.sym} 1520 1970 0 1 {name=l142 lab=L2_mid1}
C {lab_pin.sym} 1480 2000 0 0 {name=l143 lab=latch}
C {lab_pin.sym} 1520 2000 0 1 {name=l144 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2000 0 0 {name=MPL23 L=0.25 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2030 0 1 {name=l145 lab=latch_n}
C {lab_pin.sym} 1820 1970 0 1 {name=l146 lab=L2_mid2}
C {lab_pin.sym} 1780 2000 0 0 {name=l147 lab=enable_n}
C {lab_pin.sym} 1820 2000 0 1 {name=l148 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2000 0 0 {name=MNL21 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1970 0 1 {name=l149 lab=latch_n}
C {lab_pin.sym} 2120 2030 0 1 {name=l150 lab=VSS}
C {lab_pin.sym} 2080 2000 0 0 {name=l151 lab=CK1}
C {lab_pin.sym} 2120 2000 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2000 0 0 {name=MNL22 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1970 0 1 {name=l153 lab=latch_n}
C {lab_pin.sym} 2420 2030 0 1 {name=l154 lab=VSS}
C {lab_pin.sym} 2380 2000 0 0 {name=l155 lab=latch}
C {lab_pin.sym} 2420 2000 0 1 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2700 2000 0 0 {name=MNL23 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 1970 0 1 {name=l157 lab=latch_n}
C {lab_pin.sym} 2720 2030 0 1 {name=l158 lab=VSS}
C {lab_pin.sym} 2680 2000 0 0 {name=l159 lab=enable_n}
C {lab_pin.sym} 2720 2000 0 1 {name=l160 lab=VSS}
T {DEMODULATOR PHASE} -140 2250 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2360 0 0 {name=MPD21 L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2390 0 1 {name=l161 lab=D2_mid1}
C {lab_pin.sym} 20 2330 0 1 {name=l162 lab=VDD}
C {lab_pin.sym} -20 2360 0 0 {name=l163 lab=latch}
C {lab_pin.sym} 20 2360 0 1 {name=l164 lab=VDD}
T {changes at the rising edges of CK1 and CK2, low in power-down} -60 2410 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2360 0 0 {name=MPD22 L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2390 0 1 {name=l165 lab=demod_n}
C {lab_pin.sym} 320 2330 0 1 {name=l166 lab=D2_mid1}
C {lab_pin.sym} 280 2360 0 0 {name=l167 lab=enable_n}
C {lab_pin.sym} 320 2360 0 1 {name=l168 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 2360 0 0 {name=MND21 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2330 0 1 {name=l169 lab=demod_n}
C {lab_pin.sym} 620 2390 0 1 {name=l170 lab=VSS}
C {lab_pin.sym} 580 2360 0 0 {name=l171 lab=latch}
C {lab_pin.sym} 620 2360 0 1 {name=l172 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 2360 0 0 {name=MND22 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2330 0 1 {name=l173 lab=demod_n}
C {lab_pin.sym} 920 2390 0 1 {name=l174 lab=VSS}
C {lab_pin.sym} 880 2360 0 0 {name=l175 lab=enable_n}
C {lab_pin.sym} 920 2360 0 1 {name=l176 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2360 0 0 {name=MPD3 L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2390 0 1 {name=l177 lab=demod}
C {lab_pin.sym} 1220 2330 0 1 {name=l178 lab=VDD}
C {lab_pin.sym} 1180 2360 0 0 {name=l179 lab=demod_n}
C {lab_pin.sym} 1220 2360 0 1 {name=l180 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2360 0 0 {name=MND3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2330 0 1 {name=l181 lab=demod}
C {lab_pin.sym} 1520 2390 0 1 {name=l182 lab=VSS}
C {lab_pin.sym} 1480 2360 0 0 {name=l183 lab=demod_n}
C {lab_pin.sym} 1520 2360 0 1 {name=l184 lab=VSS}
T {MAKE BEFORE BREAK} -140 2610 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2720 0 0 {name=MPM11 L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2750 0 1 {name=l185 lab=straight}
C {lab_pin.sym} 20 2690 0 1 {name=l186 lab=VDD}
C {lab_pin.sym} -20 2720 0 0 {name=l187 lab=demod_n}
C {lab_pin.sym} 20 2720 0 1 {name=l188 lab=VDD}
T {straight opens only after CKO2 is on} -60 2770 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2720 0 0 {name=MPM12 L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2750 0 1 {name=l189 lab=straight}
C {lab_pin.sym} 320 2690 0 1 {name=l190 lab=VDD}
C {lab_pin.sym} 280 2720 0 0 {name=l191 lab=crossed_slow}
C {lab_pin.sym} 320 2720 0 1 {name=l192 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 2720 0 0 {name=MNM11 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2690 0 1 {name=l193 lab=straight}
C {lab_pin.sym} 620 2750 0 1 {name=l194 lab=M1_mid1}
C {lab_pin.sym} 580 2720 0 0 {name=l195 lab=demod_n}
C {lab_pin.sym} 620 2720 0 1 {name=l196 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 2720 0 0 {name=MNM12 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2690 0 1 {name=l197 lab=M1_mid1}
C {lab_pin.sym} 920 2750 0 1 {name=l198 lab=VSS}
C {lab_pin.sym} 880 2720 0 0 {name=l199 lab=crossed_slow}
C {lab_pin.sym} 920 2720 0 1 {name=l200 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2720 0 0 {name=MPM21 L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2750 0 1 {name=l201 lab=crossed}
C {lab_pin.sym} 1220 2690 0 1 {name=l202 lab=VDD}
C {lab_pin.sym} 1180 2720 0 0 {name=l203 lab=demod}
C {lab_pin.sym} 1220 2720 0 1 {name=l204 lab=VDD}
T {crossed opens only after CKO1 is on} 1140 2770 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2720 0 0 {name=MPM22 L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2750 0 1 {name=l205 lab=crossed}
C {lab_pin.sym} 1520 2690 0 1 {name=l206 lab=VDD}
C {lab_pin.sym} 1480 2720 0 0 {name=l207 lab=straight_slow}
C {lab_pin.sym} 1520 2720 0 1 {name=l208 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2720 0 0 {name=MNM21 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2690 0 1 {name=l209 lab=crossed}
C {lab_pin.sym} 1820 2750 0 1 {name=l210 lab=M2_mid1}
C {lab_pin.sym} 1780 2720 0 0 {name=l211 lab=demod}
C {lab_pin.sym} 1820 2720 0 1 {name=l212 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2720 0 0 {name=MNM22 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2690 0 1 {name=l213 lab=M2_mid1}
C {lab_pin.sym} 2120 2750 0 1 {name=l214 lab=VSS}
C {lab_pin.sym} 2080 2720 0 0 {name=l215 lab=straight_slow}
C {lab_pin.sym} 2120 2720 0 1 {name=l216 lab=VSS}
T {OVERLAP DELAY} -140 2970 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3080 0 0 {name=MPT1a L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3110 0 1 {name=l221 lab=straight_slow_n}
C {lab_pin.sym} 20 3050 0 1 {name=l222 lab=VDD}
C {lab_pin.sym} -20 3080 0 0 {name=l223 lab=CKO1}
C {lab_pin.sym} 20 3080 0 1 {name=l224 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 3080 0 0 {name=MNT1a L=1.7 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 3050 0 1 {name=l225 lab=straight_slow_n}
C {lab_pin.sym} 320 3110 0 1 {name=l226 lab=VSS}
C {lab_pin.sym} 280 3080 0 0 {name=l227 lab=CKO1}
C {lab_pin.sym} 320 3080 0 1 {name=l228 lab=VSS}
T {long NMOS into 23 fF, 7 to 17 ns overlap over corners} 240 3130 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 3080 0 0 {name=CT1a model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 3050 0 1 {name=l229 lab=straight_slow_n}
C {lab_pin.sym} 600 3110 0 1 {name=l230 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 3080 0 0 {name=MPT1b L=1.7 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 3110 0 1 {name=l231 lab=straight_slow}
C {lab_pin.sym} 920 3050 0 1 {name=l232 lab=VDD}
C {lab_pin.sym} 880 3080 0 0 {name=l233 lab=straight_slow_n}
C {lab_pin.sym} 920 3080 0 1 {name=l234 lab=VDD}
T {long PMOS, slow rise only} 840 3130 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3080 0 0 {name=MNT1b L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3050 0 1 {name=l235 lab=straight_slow}
C {lab_pin.sym} 1220 3110 0 1 {name=l236 lab=VSS}
C {lab_pin.sym} 1180 3080 0 0 {name=l237 lab=straight_slow_n}
C {lab_pin.sym} 1220 3080 0 1 {name=l238 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 3080 0 0 {name=CT1b model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 3050 0 1 {name=l239 lab=straight_slow}
C {lab_pin.sym} 1500 3110 0 1 {name=l240 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 3080 0 0 {name=MPT2a L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 3110 0 1 {name=l241 lab=crossed_slow_n}
C {lab_pin.sym} 1820 3050 0 1 {name=l242 lab=VDD}
C {lab_pin.sym} 1780 3080 0 0 {name=l243 lab=CKO2}
C {lab_pin.sym} 1820 3080 0 1 {name=l244 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 3080 0 0 {name=MNT2a L=1.7 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 3050 0 1 {name=l245 lab=crossed_slow_n}
C {lab_pin.sym} 2120 3110 0 1 {name=l246 lab=VSS}
C {lab_pin.sym} 2080 3080 0 0 {name=l247 lab=CKO2}
C {lab_pin.sym} 2120 3080 0 1 {name=l248 lab=VSS}
T {long NMOS into 23 fF, 7 to 17 ns overlap over corners} 2040 3130 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 3080 0 0 {name=CT2a model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 3050 0 1 {name=l249 lab=crossed_slow_n}
C {lab_pin.sym} 2400 3110 0 1 {name=l250 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2700 3080 0 0 {name=MPT2b L=1.7 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 3110 0 1 {name=l251 lab=crossed_slow}
C {lab_pin.sym} 2720 3050 0 1 {name=l252 lab=VDD}
C {lab_pin.sym} 2680 3080 0 0 {name=l253 lab=crossed_slow_n}
C {lab_pin.sym} 2720 3080 0 1 {name=l254 lab=VDD}
T {long PMOS, slow rise only} 2640 3130 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 3080 0 0 {name=MNT2b L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 3050 0 1 {name=l255 lab=crossed_slow}
C {lab_pin.sym} 3020 3110 0 1 {name=l256 lab=VSS}
C {lab_pin.sym} 2980 3080 0 0 {name=l257 lab=crossed_slow_n}
C {lab_pin.sym} 3020 3080 0 1 {name=l258 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 3080 0 0 {name=CT2b model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 3300 3050 0 1 {name=l259 lab=crossed_slow}
C {lab_pin.sym} 3300 3110 0 1 {name=l260 lab=VSS}
T {CKO DRIVERS} -140 3330 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3440 0 0 {name=MPO1N L=0.25 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3470 0 1 {name=l261 lab=straight_n}
C {lab_pin.sym} 20 3410 0 1 {name=l262 lab=VDD}
C {lab_pin.sym} -20 3440 0 0 {name=l263 lab=straight}
C {lab_pin.sym} 20 3440 0 1 {name=l264 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 3440 0 0 {name=MNO1N L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 3410 0 1 {name=l265 lab=straight_n}
C {lab_pin.sym} 320 3470 0 1 {name=l266 lab=VSS}
C {lab_pin.sym} 280 3440 0 0 {name=l267 lab=straight}
C {lab_pin.sym} 320 3440 0 1 {name=l268 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 3440 0 0 {name=MPO1 L=0.25 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3470 0 1 {name=l269 lab=CKO1}
C {lab_pin.sym} 620 3410 0 1 {name=l270 lab=VDD}
C {lab_pin.sym} 580 3440 0 0 {name=l271 lab=straight_n}
C {lab_pin.sym} 620 3440 0 1 {name=l272 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 3440 0 0 {name=MNO1 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 3410 0 1 {name=l273 lab=CKO1}
C {lab_pin.sym} 920 3470 0 1 {name=l274 lab=VSS}
C {lab_pin.sym} 880 3440 0 0 {name=l275 lab=straight_n}
C {lab_pin.sym} 920 3440 0 1 {name=l276 lab=VSS}
T {0.5 pF in under 5 ns at ss_cold} 840 3490 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3440 0 0 {name=MPO1B L=0.25 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3470 0 1 {name=l277 lab=CKO1B}
C {lab_pin.sym} 1220 3410 0 1 {name=l278 lab=VDD}
C {lab_pin.sym} 1180 3440 0 0 {name=l279 lab=straight}
C {lab_pin.sym} 1220 3440 0 1 {name=l280 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 3440 0 0 {name=MNO1B L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 3410 0 1 {name=l281 lab=CKO1B}
C {lab_pin.sym} 1520 3470 0 1 {name=l282 lab=VSS}
C {lab_pin.sym} 1480 3440 0 0 {name=l283 lab=straight}
C {lab_pin.sym} 1520 3440 0 1 {name=l284 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 3440 0 0 {name=MPO2N L=0.25 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 3470 0 1 {name=l285 lab=crossed_n}
C {lab_pin.sym} 1820 3410 0 1 {name=l286 lab=VDD}
C {lab_pin.sym} 1780 3440 0 0 {name=l287 lab=crossed}
C {lab_pin.sym} 1820 3440 0 1 {name=l288 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 3440 0 0 {name=MNO2N L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 3410 0 1 {name=l289 lab=crossed_n}
C {lab_pin.sym} 2120 3470 0 1 {name=l290 lab=VSS}
C {lab_pin.sym} 2080 3440 0 0 {name=l291 lab=crossed}
C {lab_pin.sym} 2120 3440 0 1 {name=l292 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 3440 0 0 {name=MPO2 L=0.25 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 3470 0 1 {name=l293 lab=CKO2}
C {lab_pin.sym} 2420 3410 0 1 {name=l294 lab=VDD}
C {lab_pin.sym} 2380 3440 0 0 {name=l295 lab=crossed_n}
C {lab_pin.sym} 2420 3440 0 1 {name=l296 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2700 3440 0 0 {name=MNO2 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 3410 0 1 {name=l297 lab=CKO2}
C {lab_pin.sym} 2720 3470 0 1 {name=l298 lab=VSS}
C {lab_pin.sym} 2680 3440 0 0 {name=l299 lab=crossed_n}
C {lab_pin.sym} 2720 3440 0 1 {name=l300 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3000 3440 0 0 {name=MPO2B L=0.25 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 3470 0 1 {name=l301 lab=CKO2B}
C {lab_pin.sym} 3020 3410 0 1 {name=l302 lab=VDD}
C {lab_pin.sym} 2980 3440 0 0 {name=l303 lab=crossed}
C {lab_pin.sym} 3020 3440 0 1 {name=l304 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3300 3440 0 0 {name=MNO2B L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 3410 0 1 {name=l305 lab=CKO2B}
C {lab_pin.sym} 3320 3470 0 1 {name=l306 lab=VSS}
C {lab_pin.sym} 3280 3440 0 0 {name=l307 lab=crossed}
C {lab_pin.sym} 3320 3440 0 1 {name=l308 lab=VSS}
