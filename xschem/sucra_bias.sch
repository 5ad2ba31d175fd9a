v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=EN}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=TRIM0}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=TRIM1}
C {ipin.sym} -600 -200 0 0 {name=p6 lab=TRIM2}
C {ipin.sym} -600 -160 0 0 {name=p7 lab=TRIM3}
C {opin.sym} -400 -120 0 0 {name=p8 lab=IBTEST}
C {opin.sym} -400 -80 0 0 {name=p9 lab=ENB}
C {opin.sym} -400 -40 0 0 {name=p10 lab=READY}
C {opin.sym} -400 0 0 0 {name=p11 lab=READYB}
C {opin.sym} -400 40 0 0 {name=p12 lab=IBN1}
C {opin.sym} -400 80 0 0 {name=p13 lab=IBP1}
C {opin.sym} -400 120 0 0 {name=p14 lab=IBN2}
C {opin.sym} -400 160 0 0 {name=p15 lab=IBP2}
T {ENABLE BUFFER} -140 90 0 0 0.4 0.4 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MPE2 L=0.25 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l9 lab=enable}
C {lab_pin.sym} 620 170 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 580 200 0 0 {name=l11 lab=enable_n}
C {lab_pin.sym} 620 200 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MNE2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l13 lab=enable}
C {lab_pin.sym} 920 230 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 880 200 0 0 {name=l15 lab=enable_n}
C {lab_pin.sym} 920 200 0 1 {name=l16 lab=VSS}
T {internal EN} 840 250 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MPE3 L=0.25 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l17 lab=ENB}
C {lab_pin.sym} 1220 170 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 1180 200 0 0 {name=l19 lab=enable}
C {lab_pin.sym} 1220 200 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MNE3 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l21 lab=ENB}
C {lab_pin.sym} 1520 230 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 1480 200 0 0 {name=l23 lab=enable}
C {lab_pin.sym} 1520 200 0 1 {name=l24 lab=VSS}
T {drives ENB in every leaf} 1440 250 0 0 0.18 0.18 {}
T {BETA MULTIPLIER CORE} -140 450 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 560 0 0 {name=MN1 L=2 W=40 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l25 lab=core_n}
C {lab_pin.sym} 20 590 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} -20 560 0 0 {name=l27 lab=core_n}
C {lab_pin.sym} 20 560 0 1 {name=l28 lab=VSS}
T {weak inversion, W/L 20} -60 610 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 560 0 0 {name=MN2 L=2 W=320 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 530 0 1 {name=l29 lab=core_p}
C {lab_pin.sym} 320 590 0 1 {name=l30 lab=core_r}
C {lab_pin.sym} 280 560 0 0 {name=l31 lab=core_n}
C {lab_pin.sym} 320 560 0 1 {name=l32 lab=VSS}
T {8 units of MN1, K = 8} 240 610 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 560 0 0 {name=R1 L=150.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 600 530 0 1 {name=l33 lab=core_r}
C {lab_pin.sym} 600 590 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 580 560 0 0 {name=l35 lab=VSS}
T {n Ut ln(K) / R, 0.98 uA at tt} 540 610 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 560 0 0 {name=MP3 L=4 W=50 nf=50 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 590 0 1 {name=l36 lab=core_n}
C {lab_pin.sym} 920 530 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 880 560 0 0 {name=l38 lab=core_p}
C {lab_pin.sym} 920 560 0 1 {name=l39 lab=VDD}
T {50 DAC units, 1:1 mirror} 840 610 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 560 0 0 {name=MP4 L=4 W=50 nf=50 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 590 0 1 {name=l40 lab=core_p}
C {lab_pin.sym} 1220 530 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1180 560 0 0 {name=l42 lab=core_p}
C {lab_pin.sym} 1220 560 0 1 {name=l43 lab=VDD}
T {50 DAC units, reference of the DAC} 1140 610 0 0 0.18 0.18 {}
T {START-UP} -140 810 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 920 0 0 {name=MPS1 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 950 0 1 {name=l46 lab=start_mid}
C {lab_pin.sym} 20 890 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} -20 920 0 0 {name=l48 lab=ENB}
C {lab_pin.sym} 20 920 0 1 {name=l49 lab=VDD}
T {weak pull-up, under 0.5 uA} -60 970 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 920 0 0 {name=MPS5 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 950 0 1 {name=l50 lab=start}
C {lab_pin.sym} 320 890 0 1 {name=l51 lab=start_mid}
C {lab_pin.sym} 280 920 0 0 {name=l52 lab=ENB}
C {lab_pin.sym} 320 920 0 1 {name=l53 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 920 0 0 {name=MNS2 L=2 W=40 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 890 0 1 {name=l54 lab=start}
C {lab_pin.sym} 620 950 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 580 920 0 0 {name=l56 lab=core_n}
C {lab_pin.sym} 620 920 0 1 {name=l57 lab=VSS}
T {core copy pulls start low} 540 970 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 920 0 0 {name=MNS3 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 890 0 1 {name=l58 lab=core_p}
C {lab_pin.sym} 920 950 0 1 {name=l59 lab=core_n}
C {lab_pin.sym} 880 920 0 0 {name=l60 lab=start}
C {lab_pin.sym} 920 920 0 1 {name=l61 lab=VSS}
T {injects until the core conducts} 840 970 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 920 0 0 {name=MNS4 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 890 0 1 {name=l62 lab=start}
C {lab_pin.sym} 1220 950 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1180 920 0 0 {name=l64 lab=ENB}
C {lab_pin.sym} 1220 920 0 1 {name=l65 lab=VSS}
T {power-down level} 1140 970 0 0 0.18 0.18 {}
T {POWER-DOWN} -140 1170 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1280 0 0 {name=MNPD1 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1250 0 1 {name=l66 lab=core_n}
C {lab_pin.sym} 20 1310 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} -20 1280 0 0 {name=l68 lab=ENB}
C {lab_pin.sym} 20 1280 0 1 {name=l69 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 1280 0 0 {name=MPPD2 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1310 0 1 {name=l70 lab=core_p}
C {lab_pin.sym} 320 1250 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 280 1280 0 0 {name=l72 lab=enable}
C {lab_pin.sym} 320 1280 0 1 {name=l73 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1280 0 0 {name=MNPD3 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1250 0 1 {name=l74 lab=master}
C {lab_pin.sym} 620 1310 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 580 1280 0 0 {name=l76 lab=ENB}
C {lab_pin.sym} 620 1280 0 1 {name=l77 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 1280 0 0 {name=MPPD4 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1310 0 1 {name=l78 lab=mirror_p}
C {lab_pin.sym} 920 1250 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 880 1280 0 0 {name=l80 lab=enable}
C {lab_pin.sym} 920 1280 0 1 {name=l81 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1280 0 0 {name=MNPD5 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1250 0 1 {name=l82 lab=ready_ramp}
C {lab_pin.sym} 1220 1310 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1180 1280 0 0 {name=l84 lab=ENB}
C {lab_pin.sym} 1220 1280 0 1 {name=l85 lab=VSS}
T {L = 1 um for low leakage} 1140 1330 0 0 0.18 0.18 {}
T {TRIM DAC} -140 1530 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1640 0 0 {name=MPD35 L=4 W=35 nf=35 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1670 0 1 {name=l86 lab=master}
C {lab_pin.sym} 20 1610 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} -20 1640 0 0 {name=l88 lab=core_p}
C {lab_pin.sym} 20 1640 0 1 {name=l89 lab=VDD}
T {fixed 35 units, 0.70} -60 1690 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1640 0 0 {name=MPD2 L=4 W=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1670 0 1 {name=l90 lab=dac0}
C {lab_pin.sym} 320 1610 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 280 1640 0 0 {name=l92 lab=core_p}
C {lab_pin.sym} 320 1640 0 1 {name=l93 lab=VDD}
T {2 units, 4 %} 240 1690 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1640 0 0 {name=MPSW0 L=0.25 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1670 0 1 {name=l94 lab=master}
C {lab_pin.sym} 620 1610 0 1 {name=l95 lab=dac0}
C {lab_pin.sym} 580 1640 0 0 {name=l96 lab=trim_n0}
C {lab_pin.sym} 620 1640 0 1 {name=l97 lab=VDD}
T {L = 0.25 um, an off PMOS at 0.15 um leaks 0.1 uA/um at ff_hot} 540 1690 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1640 0 0 {name=MPD4 L=4 W=4 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1670 0 1 {name=l98 lab=dac1}
C {lab_pin.sym} 920 1610 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 880 1640 0 0 {name=l100 lab=core_p}
C {lab_pin.sym} 920 1640 0 1 {name=l101 lab=VDD}
T {4 units, 8 %} 840 1690 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1640 0 0 {name=MPSW1 L=0.25 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1670 0 1 {name=l102 lab=master}
C {lab_pin.sym} 1220 1610 0 1 {name=l103 lab=dac1}
C {lab_pin.sym} 1180 1640 0 0 {name=l104 lab=trim_n1}
C {lab_pin.sym} 1220 1640 0 1 {name=l105 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1640 0 0 {name=MPD8 L=4 W=8 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1670 0 1 {name=l106 lab=dac2}
C {lab_pin.sym} 1520 1610 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 1480 1640 0 0 {name=l108 lab=core_p}
C {lab_pin.sym} 1520 1640 0 1 {name=l109 lab=VDD}
T {8 units, 16 %} 1440 1690 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1640 0 0 {name=MPSW2 L=0.25 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1670 0 1 {name=l110 lab=master}
C {lab_pin.sym} 1820 1610 0 1 {name=l111 lab=dac2}
C {lab_pin.sym} 1780 1640 0 0 {name=l112 lab=trim_n2}
C {lab_pin.sym} 1820 1640 0 1 {name=l113 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1640 0 0 {name=MPD16 L=4 W=16 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1670 0 1 {name=l114 lab=dac3}
C {lab_pin.sym} 2120 1610 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 2080 1640 0 0 {name=l116 lab=core_p}
C {lab_pin.sym} 2120 1640 0 1 {name=l117 lab=VDD}
T {16 units, 32 %} 2040 1690 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1640 0 0 {name=MPSW3 L=0.25 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1670 0 1 {name=l118 lab=master}
C {lab_pin.sym} 2420 1610 0 1 {name=l119 lab=dac3}
C {lab_pin.sym} 2380 1640 0 0 {name=l120 lab=trim_n3}
C {lab_pin.sym} 2420 1640 0 1 {name=l121 lab=VDD}
T {TRIM INPUTS} -140 1890 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=MPTRIM0 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2030 0 1 {name=l122 lab=trim_n0}
C {lab_pin.sym} 20 1970 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} -20 2000 0 0 {name=l124 lab=TRIM0}
C {lab_pin.sym} 20 2000 0 1 {name=l125 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 2000 0 0 {name=MNTRIM0 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1970 0 1 {name=l126 lab=trim_n0}
C {lab_pin.sym} 320 2030 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 280 2000 0 0 {name=l128 lab=TRIM0}
C {lab_pin.sym} 320 2000 0 1 {name=l129 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 2000 0 0 {name=MPTRIM1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2030 0 1 {name=l130 lab=trim_n1}
C {lab_pin.sym} 620 1970 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 580 2000 0 0 {name=l132 lab=TRIM1}
C {lab_pin.sym} 620 2000 0 1 {name=l133 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 2000 0 0 {name=MNTRIM1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1970 0 1 {name=l134 lab=trim_n1}
C {lab_pin.sym} 920 2030 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 880 2000 0 0 {name=l136 lab=TRIM1}
C {lab_pin.sym} 920 2000 0 1 {name=l137 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2000 0 0 {name=MPTRIM2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2030 0 1 {name=l138 lab=trim_n2}
C {lab_pin.sym} 1220 1970 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 1180 2000 0 0 {name=l140 lab=TRIM2}
C {lab_pin.sym} 1220 2000 0 1 {name=l141 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2000 0 0 {name=MNTRIM2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1970 0 1 {name=l142 lab=trim_n2}
C {lab_pin.sym} 1520 2030 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 1480 2000 0 0 {name=l144 lab=TRIM2}
C {lab_pin.sym} 1520 2000 0 1 {name=l145 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2000 0 0 {name=MPTRIM3 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2030 0 1 {name=l146 lab=trim_n3}
C {lab_pin.sym} 1820 1970 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 1780 2000 0 0 {name=l148 lab=TRIM3}
C {lab_pin.sym} 1820 2000 0 1 {name=l149 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2000 0 0 {name=MNTRIM3 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1970 0 1 {name=l150 lab=trim_n3}
C {lab_pin.sym} 2120 2030 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 2080 2000 0 0 {name=l152 lab=TRIM3}
C {lab_pin.sym} 2120 2000 0 1 {name=l153 lab=VSS}
T {MASTER AND NMOS OUTPUTS} -140 2250 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2360 0 0 {name=MNM L=16 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2330 0 1 {name=l154 lab=master}
C {lab_pin.sym} 20 2390 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} -20 2360 0 0 {name=l156 lab=master}
C {lab_pin.sym} 20 2360 0 1 {name=l157 lab=VSS}
T {IB diode, Vov 0.2 to 0.4 V} -60 2410 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2360 0 0 {name=MNTEST L=16 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2330 0 1 {name=l158 lab=IBTEST}
C {lab_pin.sym} 320 2390 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 280 2360 0 0 {name=l160 lab=master}
C {lab_pin.sym} 320 2360 0 1 {name=l161 lab=VSS}
T {1:1 test copy} 240 2410 0 0 0.18 0.18 {}
T {4.8 uA to the core's PMOS diode, a copy of one source} 540 2410 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2360 0 0 {name=MNP1 L=16 W=8.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2330 0 1 {name=l162 lab=IBP1}
C {lab_pin.sym} 620 2390 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 580 2360 0 0 {name=l164 lab=master}
C {lab_pin.sym} 620 2360 0 1 {name=l165 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 2360 0 0 {name=MNP2 L=16 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2330 0 1 {name=l166 lab=IBP2}
C {lab_pin.sym} 920 2390 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 880 2360 0 0 {name=l168 lab=master}
C {lab_pin.sym} 920 2360 0 1 {name=l169 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2360 0 0 {name=MNMP L=16 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2330 0 1 {name=l170 lab=mirror_p}
C {lab_pin.sym} 1220 2390 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 1180 2360 0 0 {name=l172 lab=master}
C {lab_pin.sym} 1220 2360 0 1 {name=l173 lab=VSS}
T {feeds the PMOS diode} 1140 2410 0 0 0.18 0.18 {}
T {PMOS OUTPUTS} -140 2610 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2720 0 0 {name=MPM L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2750 0 1 {name=l176 lab=mirror_p}
C {lab_pin.sym} 20 2690 0 1 {name=l177 lab=VDD}
C {lab_pin.sym} -20 2720 0 0 {name=l178 lab=mirror_p}
C {lab_pin.sym} 20 2720 0 1 {name=l179 lab=VDD}
T {PMOS diode, 1 uA} -60 2770 0 0 0.18 0.18 {}
T {1.4 uA to the core's tail diode} 240 2770 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2720 0 0 {name=MPN1 L=8 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2750 0 1 {name=l180 lab=IBN1}
C {lab_pin.sym} 320 2690 0 1 {name=l181 lab=VDD}
C {lab_pin.sym} 280 2720 0 0 {name=l182 lab=mirror_p}
C {lab_pin.sym} 320 2720 0 1 {name=l183 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 2720 0 0 {name=MPN2 L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2750 0 1 {name=l184 lab=IBN2}
C {lab_pin.sym} 620 2690 0 1 {name=l185 lab=VDD}
C {lab_pin.sym} 580 2720 0 0 {name=l186 lab=mirror_p}
C {lab_pin.sym} 620 2720 0 1 {name=l187 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 2720 0 0 {name=MPR L=16 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2750 0 1 {name=l188 lab=ready_ramp}
C {lab_pin.sym} 920 2690 0 1 {name=l189 lab=VDD}
C {lab_pin.sym} 880 2720 0 0 {name=l190 lab=mirror_p}
C {lab_pin.sym} 920 2720 0 1 {name=l191 lab=VDD}
T {charges the READY ramp} 840 2770 0 0 0.18 0.18 {}
T {BOOST} -140 2970 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3080 0 0 {name=MNB1 L=2 W=3.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3050 0 1 {name=l194 lab=IBP1}
C {lab_pin.sym} 20 3110 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} -20 3080 0 0 {name=l196 lab=boost_gate_n}
C {lab_pin.sym} 20 3080 0 1 {name=l197 lab=VSS}
T {about 13 IB until READY, 60 pF by 1.2 V in 6 us} -60 3130 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 3080 0 0 {name=MNB2 L=2 W=3.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 3050 0 1 {name=l198 lab=IBP2}
C {lab_pin.sym} 320 3110 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 280 3080 0 0 {name=l200 lab=boost_gate_n}
C {lab_pin.sym} 320 3080 0 1 {name=l201 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 3080 0 0 {name=MNBG1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3050 0 1 {name=l202 lab=boost_gate_n}
C {lab_pin.sym} 620 3110 0 1 {name=l203 lab=master}
C {lab_pin.sym} 580 3080 0 0 {name=l204 lab=boost_on}
C {lab_pin.sym} 620 3080 0 1 {name=l205 lab=VSS}
T {opens before the pull-down closes} 540 3130 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 3080 0 0 {name=MNBG2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 3050 0 1 {name=l206 lab=boost_gate_n}
C {lab_pin.sym} 920 3110 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 880 3080 0 0 {name=l208 lab=boost_off}
C {lab_pin.sym} 920 3080 0 1 {name=l209 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3080 0 0 {name=MPB1 L=2 W=3.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3110 0 1 {name=l210 lab=IBN1}
C {lab_pin.sym} 1220 3050 0 1 {name=l211 lab=VDD}
C {lab_pin.sym} 1180 3080 0 0 {name=l212 lab=boost_gate_p}
C {lab_pin.sym} 1220 3080 0 1 {name=l213 lab=VDD}
T {about 7 IB until READY, 60 pF by 0.75 V in 6 us} 1140 3130 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 3080 0 0 {name=MPB2 L=2 W=3.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 3110 0 1 {name=l214 lab=IBN2}
C {lab_pin.sym} 1520 3050 0 1 {name=l215 lab=VDD}
C {lab_pin.sym} 1480 3080 0 0 {name=l216 lab=boost_gate_p}
C {lab_pin.sym} 1520 3080 0 1 {name=l217 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 3080 0 0 {name=MNBG3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 3050 0 1 {name=l218 lab=boost_gate_p}
C {lab_pin.sym} 1820 3110 0 1 {name=l219 lab=mirror_p}
C {lab_pin.sym} 1780 3080 0 0 {name=l220 lab=boost_on}
C {lab_pin.sym} 1820 3080 0 1 {name=l221 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 3080 0 0 {name=MPBG4 L=0.25 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 3110 0 1 {name=l222 lab=boost_gate_p}
C {lab_pin.sym} 2120 3050 0 1 {name=l223 lab=VDD}
C {lab_pin.sym} 2080 3080 0 0 {name=l224 lab=boost_off_n}
C {lab_pin.sym} 2120 3080 0 1 {name=l225 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 3080 0 0 {name=MPBG5 L=0.25 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 3110 0 1 {name=l226 lab=boost_gate_p}
C {lab_pin.sym} 2420 3050 0 1 {name=l227 lab=VDD}
C {lab_pin.sym} 2380 3080 0 0 {name=l228 lab=enable}
C {lab_pin.sym} 2420 3080 0 1 {name=l229 lab=VDD}
T {power-down level} 2340 3130 0 0 0.18 0.18 {}
T {READY} -140 3330 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3440 0 0 {name=CR model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 3410 0 1 {name=l230 lab=ready_ramp}
C {lab_pin.sym} 0 3470 0 1 {name=l231 lab=VSS}
T {ramp from about IB / 5, READY 8 us after EN at tt} -60 3490 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 3440 0 0 {name=MPR1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 3470 0 1 {name=l232 lab=ready_n}
C {lab_pin.sym} 320 3410 0 1 {name=l233 lab=VDD}
C {lab_pin.sym} 280 3440 0 0 {name=l234 lab=ready_ramp}
C {lab_pin.sym} 320 3440 0 1 {name=l235 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 3440 0 0 {name=MNR1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3410 0 1 {name=l236 lab=ready_n}
C {lab_pin.sym} 620 3470 0 1 {name=l237 lab=VSS}
C {lab_pin.sym} 580 3440 0 0 {name=l238 lab=ready_ramp}
C {lab_pin.sym} 620 3440 0 1 {name=l239 lab=VSS}
T {slow edge, sharpened below} 540 3490 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 3440 0 0 {name=MPR4 L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 3470 0 1 {name=l240 lab=ready_x}
C {lab_pin.sym} 920 3410 0 1 {name=l241 lab=VDD}
C {lab_pin.sym} 880 3440 0 0 {name=l242 lab=ready_n}
C {lab_pin.sym} 920 3440 0 1 {name=l243 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3440 0 0 {name=MNR4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3410 0 1 {name=l244 lab=ready_x}
C {lab_pin.sym} 1220 3470 0 1 {name=l245 lab=VSS}
C {lab_pin.sym} 1180 3440 0 0 {name=l246 lab=ready_n}
C {lab_pin.sym} 1220 3440 0 1 {name=l247 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 3440 0 0 {name=MPR5 L=0.25 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 3470 0 1 {name=l248 lab=boost_on}
C {lab_pin.sym} 1520 3410 0 1 {name=l249 lab=VDD}
C {lab_pin.sym} 1480 3440 0 0 {name=l250 lab=ready_x}
C {lab_pin.sym} 1520 3440 0 1 {name=l251 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 3440 0 0 {name=MNR5 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 3410 0 1 {name=l252 lab=boost_on}
C {lab_pin.sym} 1820 3470 0 1 {name=l253 lab=VSS}
C {lab_pin.sym} 1780 3440 0 0 {name=l254 lab=ready_x}
C {lab_pin.sym} 1820 3440 0 1 {name=l255 lab=VSS}
T {opens the boost gate switches first} 1740 3490 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 3440 0 0 {name=MPR2 L=0.25 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 3470 0 1 {name=l256 lab=boost_done}
C {lab_pin.sym} 2120 3410 0 1 {name=l257 lab=VDD}
C {lab_pin.sym} 2080 3440 0 0 {name=l258 lab=boost_on}
C {lab_pin.sym} 2120 3440 0 1 {name=l259 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 3440 0 0 {name=MNR2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 3410 0 1 {name=l260 lab=boost_done}
C {lab_pin.sym} 2420 3470 0 1 {name=l261 lab=VSS}
C {lab_pin.sym} 2380 3440 0 0 {name=l262 lab=boost_on}
C {lab_pin.sym} 2420 3440 0 1 {name=l263 lab=VSS}
T {boost done} 2340 3490 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 3440 0 0 {name=MPR3 L=0.25 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 3470 0 1 {name=l264 lab=boost_done_n}
C {lab_pin.sym} 2720 3410 0 1 {name=l265 lab=VDD}
C {lab_pin.sym} 2680 3440 0 0 {name=l266 lab=boost_done}
C {lab_pin.sym} 2720 3440 0 1 {name=l267 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3000 3440 0 0 {name=MNR3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 3410 0 1 {name=l268 lab=boost_done_n}
C {lab_pin.sym} 3020 3470 0 1 {name=l269 lab=VSS}
C {lab_pin.sym} 2980 3440 0 0 {name=l270 lab=boost_done}
C {lab_pin.sym} 3020 3440 0 1 {name=l271 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3300 3440 0 0 {name=MPR6 L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 3470 0 1 {name=l272 lab=boost_off}
C {lab_pin.sym} 3320 3410 0 1 {name=l273 lab=VDD}
C {lab_pin.sym} 3280 3440 0 0 {name=l274 lab=boost_done_n}
C {lab_pin.sym} 3320 3440 0 1 {name=l275 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3600 3440 0 0 {name=MNR6 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 3410 0 1 {name=l276 lab=boost_off}
C {lab_pin.sym} 3620 3470 0 1 {name=l277 lab=VSS}
C {lab_pin.sym} 3580 3440 0 0 {name=l278 lab=boost_done_n}
C {lab_pin.sym} 3620 3440 0 1 {name=l279 lab=VSS}
T {boost gates pulled off two stages later} 3540 3490 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 3440 0 0 {name=MPR7 L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 3470 0 1 {name=l280 lab=boost_off_n}
C {lab_pin.sym} 3920 3410 0 1 {name=l281 lab=VDD}
C {lab_pin.sym} 3880 3440 0 0 {name=l282 lab=boost_off}
C {lab_pin.sym} 3920 3440 0 1 {name=l283 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4200 3440 0 0 {name=MNR7 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 3410 0 1 {name=l284 lab=boost_off_n}
C {lab_pin.sym} 4220 3470 0 1 {name=l285 lab=VSS}
C {lab_pin.sym} 4180 3440 0 0 {name=l286 lab=boost_off}
C {lab_pin.sym} 4220 3440 0 1 {name=l287 lab=VSS}
T {SETTLING DELAY} -140 3630 0 0 0.4 0.4 {}
T {READY waits one more ramp after the boost ends, so the gate lines and the mirror settle before the holds release} -140 3670 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3740 0 0 {name=MPRS L=16 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3710 0 1 {name=l1001 lab=VDD}
C {lab_pin.sym} 20 3770 0 1 {name=l1002 lab=settle_ramp}
C {lab_pin.sym} -20 3740 0 0 {name=l1003 lab=mirror_p}
C {lab_pin.sym} 20 3740 0 1 {name=l1004 lab=VDD}
T {same ramp current as READY's first ramp} -60 3790 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 3740 0 0 {name=CRS model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 3710 0 1 {name=l1005 lab=settle_ramp}
C {lab_pin.sym} 300 3770 0 1 {name=l1006 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 3740 0 0 {name=MNRS L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3710 0 1 {name=l1007 lab=settle_ramp}
C {lab_pin.sym} 620 3770 0 1 {name=l1008 lab=VSS}
C {lab_pin.sym} 580 3740 0 0 {name=l1009 lab=boost_on}
C {lab_pin.sym} 620 3740 0 1 {name=l1010 lab=VSS}
T {held empty while the boost runs and in power-down} 540 3790 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 3740 0 0 {name=MPR8 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 3710 0 1 {name=l1011 lab=VDD}
C {lab_pin.sym} 920 3770 0 1 {name=l1012 lab=settle_n}
C {lab_pin.sym} 880 3740 0 0 {name=l1013 lab=settle_ramp}
C {lab_pin.sym} 920 3740 0 1 {name=l1014 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3740 0 0 {name=MNR8 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3710 0 1 {name=l1015 lab=settle_n}
C {lab_pin.sym} 1220 3770 0 1 {name=l1016 lab=VSS}
C {lab_pin.sym} 1180 3740 0 0 {name=l1017 lab=settle_ramp}
C {lab_pin.sym} 1220 3740 0 1 {name=l1018 lab=VSS}
T {slow edge, sharpened below} 840 3790 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 3740 0 0 {name=MPR9 L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 3710 0 1 {name=l1019 lab=VDD}
C {lab_pin.sym} 1520 3770 0 1 {name=l1020 lab=settle_x}
C {lab_pin.sym} 1480 3740 0 0 {name=l1021 lab=settle_n}
C {lab_pin.sym} 1520 3740 0 1 {name=l1022 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 3740 0 0 {name=MNR9 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 3710 0 1 {name=l1023 lab=settle_x}
C {lab_pin.sym} 1820 3770 0 1 {name=l1024 lab=VSS}
C {lab_pin.sym} 1780 3740 0 0 {name=l1025 lab=settle_n}
C {lab_pin.sym} 1820 3740 0 1 {name=l1026 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 3740 0 0 {name=MPR10 L=0.25 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 3710 0 1 {name=l1027 lab=VDD}
C {lab_pin.sym} 2120 3770 0 1 {name=l1028 lab=settle_on}
C {lab_pin.sym} 2080 3740 0 0 {name=l1029 lab=settle_x}
C {lab_pin.sym} 2120 3740 0 1 {name=l1030 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 3740 0 0 {name=MNR10 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 3710 0 1 {name=l1031 lab=settle_on}
C {lab_pin.sym} 2420 3770 0 1 {name=l1032 lab=VSS}
C {lab_pin.sym} 2380 3740 0 0 {name=l1033 lab=settle_x}
C {lab_pin.sym} 2420 3740 0 1 {name=l1034 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2700 3740 0 0 {name=MPR11 L=0.25 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 3710 0 1 {name=l1035 lab=VDD}
C {lab_pin.sym} 2720 3770 0 1 {name=l1036 lab=READY}
C {lab_pin.sym} 2680 3740 0 0 {name=l1037 lab=settle_on}
C {lab_pin.sym} 2720 3740 0 1 {name=l1038 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3000 3740 0 0 {name=MNR11 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 3710 0 1 {name=l1039 lab=READY}
C {lab_pin.sym} 3020 3770 0 1 {name=l1040 lab=VSS}
C {lab_pin.sym} 2980 3740 0 0 {name=l1041 lab=settle_on}
C {lab_pin.sym} 3020 3740 0 1 {name=l1042 lab=VSS}
T {drives the holds} 2640 3790 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 3740 0 0 {name=MPR12 L=0.25 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 3710 0 1 {name=l1043 lab=VDD}
C {lab_pin.sym} 3320 3770 0 1 {name=l1044 lab=READYB}
C {lab_pin.sym} 3280 3740 0 0 {name=l1045 lab=READY}
C {lab_pin.sym} 3320 3740 0 1 {name=l1046 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3600 3740 0 0 {name=MNR12 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 3710 0 1 {name=l1047 lab=READYB}
C {lab_pin.sym} 3620 3770 0 1 {name=l1048 lab=VSS}
C {lab_pin.sym} 3580 3740 0 0 {name=l1049 lab=READY}
C {lab_pin.sym} 3620 3740 0 1 {name=l1050 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 4040 0 0 {name=MPRK L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4010 0 1 {name=l1100 lab=VDD}
C {lab_pin.sym} 20 4070 0 1 {name=l1101 lab=settle_ramp}
C {lab_pin.sym} -20 4040 0 0 {name=l1102 lab=READYB}
C {lab_pin.sym} 20 4040 0 1 {name=l1103 lab=VDD}
T {weak keeper: holds the ramp full once READY is up, which gives the operating point one state, and loses to MNRS} -60 4090 0 0 0.18 0.18 {}
