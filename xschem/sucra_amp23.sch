v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -900 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -900 -520 0 0 {name=p3 lab=X1}
C {opin.sym} -900 -480 0 0 {name=p4 lab=OUT}
C {ipin.sym} -900 -440 0 0 {name=p5 lab=EN}
C {ipin.sym} -900 -400 0 0 {name=p6 lab=ENB}
C {ipin.sym} -900 -360 0 0 {name=p7 lab=READY}
C {ipin.sym} -900 -320 0 0 {name=p8 lab=READYB}
C {ipin.sym} -900 -280 0 0 {name=p9 lab=IBN2}
C {ipin.sym} -900 -240 0 0 {name=p10 lab=IBP2}
T {BIAS} -700 -700 0 0 0.3 0.3 {}
T {diodes on IBN2 and IBP2, REF2 for A2} -700 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -700 -550 0 0 {name=MBN L=4 W=1.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -680 -580 0 0 {name=l1 lab=IBN2}
C {lab_pin.sym} -680 -520 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -720 -550 0 1 {name=l3 lab=IBN2}
C {lab_pin.sym} -680 -550 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 -550 0 0 {name=MBP L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -480 -520 0 0 {name=l5 lab=IBP2}
C {lab_pin.sym} -480 -580 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} -520 -550 0 1 {name=l7 lab=IBP2}
C {lab_pin.sym} -480 -550 0 0 {name=l8 lab=VDD}
T {IBP2 diode, 1 uA} -500 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -350 -550 0 0 {name=MRP L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -330 -520 0 0 {name=l9 lab=REF2}
C {lab_pin.sym} -330 -580 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} -370 -550 0 1 {name=l11 lab=IBP2}
C {lab_pin.sym} -330 -550 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -350 -400 0 0 {name=MRN L=20 W=1.7 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -330 -430 0 0 {name=l13 lab=REF2}
C {lab_pin.sym} -330 -370 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} -370 -400 0 1 {name=l15 lab=REF2}
C {lab_pin.sym} -330 -400 0 0 {name=l16 lab=VSS}
T {REF2 at the core mirror density, 1 uA, so X1 settles at the mirror gate level} -350 -330 0 0 0.2 0.2 {}
T {SECOND STAGE A2} -200 -700 0 0 0.3 0.3 {}
T {X1 against REF2, 1 uA a side, gm 17 uS} -200 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 -450 0 0 {name=MA1 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 -480 0 0 {name=l17 lab=LOAD2}
C {lab_pin.sym} -180 -420 0 0 {name=l18 lab=TAIL2}
C {lab_pin.sym} -220 -450 0 1 {name=l19 lab=X1}
C {lab_pin.sym} -180 -450 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -40 -450 0 0 {name=MA2 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -480 0 0 {name=l21 lab=X2}
C {lab_pin.sym} -20 -420 0 0 {name=l22 lab=TAIL2}
C {lab_pin.sym} -60 -450 0 1 {name=l23 lab=REF2}
C {lab_pin.sym} -20 -450 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -120 -300 0 0 {name=MA3 L=4 W=2.8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -100 -330 0 0 {name=l25 lab=TAIL2}
C {lab_pin.sym} -100 -270 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} -140 -300 0 1 {name=l27 lab=IBN2}
C {lab_pin.sym} -100 -300 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -600 0 0 {name=ML1 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 -570 0 0 {name=l29 lab=LOAD2}
C {lab_pin.sym} -180 -630 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} -220 -600 0 1 {name=l31 lab=LOAD2}
C {lab_pin.sym} -180 -600 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -40 -600 0 0 {name=ML2 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -570 0 0 {name=l33 lab=X2}
C {lab_pin.sym} -20 -630 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} -60 -600 0 1 {name=l35 lab=LOAD2}
C {lab_pin.sym} -20 -600 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 120 -520 0 0 {name=R2 L=264.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 120 -550 0 0 {name=l37 lab=X2}
C {lab_pin.sym} 120 -490 0 0 {name=l38 lab=LOAD2}
C {lab_pin.sym} 100 -520 0 1 {name=l39 lab=VSS}
T {R2 sets the conductance at X2 (sizing), no DC current} 150 -560 0 0 0.2 0.2 {}
T {OUTPUT STAGE A3 AND FEED-FORWARD} 400 -700 0 0 0.3 0.3 {}
T {driver at 60 times the A2 load density, 55 to 60 uA} 400 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -600 0 0 {name=MD3 L=0.5 W=60 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -570 0 0 {name=l40 lab=OUT}
C {lab_pin.sym} 420 -630 0 0 {name=l41 lab=DRIVER}
C {lab_pin.sym} 380 -600 0 1 {name=l42 lab=X2}
C {lab_pin.sym} 420 -600 0 0 {name=l43 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -600 0 0 {name=MDS L=0.25 W=80 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -570 0 0 {name=l44 lab=DRIVER}
C {lab_pin.sym} 620 -630 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 580 -600 0 1 {name=l46 lab=ENB}
C {lab_pin.sym} 620 -600 0 0 {name=l47 lab=VDD}
T {driver off in power-down, the lvt driver alone leaks 1.4 uA at ff_hot} 630 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -420 0 0 {name=MS3 L=4 W=51 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -450 0 0 {name=l48 lab=OUT}
C {lab_pin.sym} 420 -390 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 380 -420 0 1 {name=l50 lab=IBN2}
C {lab_pin.sym} 420 -420 0 0 {name=l51 lab=VSS}
T {class-A sink 45 uA} 430 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -420 0 0 {name=MF L=8 W=6.8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -450 0 0 {name=l52 lab=OUT}
C {lab_pin.sym} 620 -390 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 580 -420 0 1 {name=l54 lab=X1}
C {lab_pin.sym} 620 -420 0 0 {name=l55 lab=VSS}
T {gmf, 10 uA at the REF2 level} 630 -360 0 0 0.2 0.2 {}
T {TYPE II NETWORK} 400 -250 0 0 0.3 0.3 {}
T {Rm1, Cm1, Cm2 from the sizing script} 400 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -120 0 0 {name=CM1 model=cap_mim_m3_1 W=49.3 L=49.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -150 0 0 {name=l56 lab=NETWORK}
C {lab_pin.sym} 400 -90 0 0 {name=l57 lab=OUT}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -120 0 0 {name=RM1 L=67.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -150 0 0 {name=l58 lab=X1}
C {lab_pin.sym} 600 -90 0 0 {name=l59 lab=NETWORK}
C {lab_pin.sym} 580 -120 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -120 0 0 {name=CM2 model=cap_mim_m3_1 W=27.3 L=27.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -150 0 0 {name=l61 lab=X1}
C {lab_pin.sym} 800 -90 0 0 {name=l62 lab=OUT}
T {POWER-DOWN AND X2 HOLD} -700 -200 0 0 0.3 0.3 {}
T {X2 held at VDD until READY, so the driver stays off and OUT released until the loop drives it} -700 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -700 -80 0 0 {name=MDN1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -680 -110 0 0 {name=l63 lab=IBN2}
C {lab_pin.sym} -680 -50 0 0 {name=l64 lab=VSS}
C {lab_pin.sym} -720 -80 0 1 {name=l65 lab=ENB}
C {lab_pin.sym} -680 -80 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -540 -80 0 0 {name=MDP1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -520 -50 0 0 {name=l67 lab=IBP2}
C {lab_pin.sym} -520 -110 0 0 {name=l68 lab=VDD}
C {lab_pin.sym} -560 -80 0 1 {name=l69 lab=EN}
C {lab_pin.sym} -520 -80 0 0 {name=l70 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -380 -80 0 0 {name=MDP2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -360 -50 0 0 {name=l71 lab=LOAD2}
C {lab_pin.sym} -360 -110 0 0 {name=l72 lab=VDD}
C {lab_pin.sym} -400 -80 0 1 {name=l73 lab=EN}
C {lab_pin.sym} -360 -80 0 0 {name=l74 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -220 -80 0 0 {name=MHOLD L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -200 -50 0 0 {name=l75 lab=X2}
C {lab_pin.sym} -200 -110 0 0 {name=l76 lab=VDD}
C {lab_pin.sym} -240 -80 0 1 {name=l77 lab=READY}
C {lab_pin.sym} -200 -80 0 0 {name=l78 lab=VDD}
