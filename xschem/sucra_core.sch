v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1400 -1000 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1400 -960 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1400 -920 0 0 {name=p3 lab=INP}
C {ipin.sym} -1400 -880 0 0 {name=p4 lab=INN}
C {ipin.sym} -1400 -840 0 0 {name=p5 lab=FB}
C {ipin.sym} -1400 -800 0 0 {name=p6 lab=VREF}
C {opin.sym} -1400 -760 0 0 {name=p7 lab=X1}
C {ipin.sym} -1400 -720 0 0 {name=p8 lab=EN}
C {ipin.sym} -1400 -680 0 0 {name=p9 lab=ENB}
C {ipin.sym} -1400 -640 0 0 {name=p10 lab=READY}
C {ipin.sym} -1400 -600 0 0 {name=p11 lab=READYB}
C {ipin.sym} -1400 -560 0 0 {name=p12 lab=IBN1}
C {ipin.sym} -1400 -520 0 0 {name=p13 lab=IBP1}
C {ipin.sym} -1400 -480 0 0 {name=p14 lab=CKA1}
C {ipin.sym} -1400 -440 0 0 {name=p15 lab=CKA1B}
C {ipin.sym} -1400 -400 0 0 {name=p16 lab=CKA2}
C {ipin.sym} -1400 -360 0 0 {name=p17 lab=CKA2B}
C {ipin.sym} -1400 -320 0 0 {name=p18 lab=CKO1}
C {ipin.sym} -1400 -280 0 0 {name=p19 lab=CKO1B}
C {ipin.sym} -1400 -240 0 0 {name=p20 lab=CKO2}
C {ipin.sym} -1400 -200 0 0 {name=p21 lab=CKO2B}
C {ipin.sym} -1400 -160 0 0 {name=p22 lab=CORRP}
C {ipin.sym} -1400 -120 0 0 {name=p23 lab=CORRN}
C {ipin.sym} -1400 -80 0 0 {name=p24 lab=RRL_EN}
T {INPUT CHOPPERS} -1200 -1100 0 0 0.3 0.3 {}
T {CHA, CHB: lvt transmission gates, break before make} -1200 -1060 0 0 0.2 0.2 {}
T {4/0.15 n and 4/0.35 p: under 1 kOhm at ss_cold, 14 fF (n) and 42 fF (p) per clock line} -1200 -1035 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1200 -900 0 0 {name=MSA1N L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1180 -930 0 0 {name=l1 lab=GATEAP}
C {lab_pin.sym} -1180 -870 0 0 {name=l2 lab=INP}
C {lab_pin.sym} -1220 -900 0 1 {name=l3 lab=CKA1}
C {lab_pin.sym} -1180 -900 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1200 -800 0 0 {name=MSA1P L=0.35 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1180 -770 0 0 {name=l5 lab=GATEAP}
C {lab_pin.sym} -1180 -830 0 0 {name=l6 lab=INP}
C {lab_pin.sym} -1220 -800 0 1 {name=l7 lab=CKA1B}
C {lab_pin.sym} -1180 -800 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1040 -900 0 0 {name=MSA2N L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1020 -930 0 0 {name=l9 lab=GATEAN}
C {lab_pin.sym} -1020 -870 0 0 {name=l10 lab=INN}
C {lab_pin.sym} -1060 -900 0 1 {name=l11 lab=CKA1}
C {lab_pin.sym} -1020 -900 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1040 -800 0 0 {name=MSA2P L=0.35 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1020 -770 0 0 {name=l13 lab=GATEAN}
C {lab_pin.sym} -1020 -830 0 0 {name=l14 lab=INN}
C {lab_pin.sym} -1060 -800 0 1 {name=l15 lab=CKA1B}
C {lab_pin.sym} -1020 -800 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -880 -900 0 0 {name=MSA3N L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -860 -930 0 0 {name=l17 lab=GATEAN}
C {lab_pin.sym} -860 -870 0 0 {name=l18 lab=INP}
C {lab_pin.sym} -900 -900 0 1 {name=l19 lab=CKA2}
C {lab_pin.sym} -860 -900 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -880 -800 0 0 {name=MSA3P L=0.35 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -860 -770 0 0 {name=l21 lab=GATEAN}
C {lab_pin.sym} -860 -830 0 0 {name=l22 lab=INP}
C {lab_pin.sym} -900 -800 0 1 {name=l23 lab=CKA2B}
C {lab_pin.sym} -860 -800 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -720 -900 0 0 {name=MSA4N L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -700 -930 0 0 {name=l25 lab=GATEAP}
C {lab_pin.sym} -700 -870 0 0 {name=l26 lab=INN}
C {lab_pin.sym} -740 -900 0 1 {name=l27 lab=CKA2}
C {lab_pin.sym} -700 -900 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -720 -800 0 0 {name=MSA4P L=0.35 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -700 -770 0 0 {name=l29 lab=GATEAP}
C {lab_pin.sym} -700 -830 0 0 {name=l30 lab=INN}
C {lab_pin.sym} -740 -800 0 1 {name=l31 lab=CKA2B}
C {lab_pin.sym} -700 -800 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1200 -650 0 0 {name=MSB1N L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1180 -680 0 0 {name=l33 lab=GATEBP}
C {lab_pin.sym} -1180 -620 0 0 {name=l34 lab=FB}
C {lab_pin.sym} -1220 -650 0 1 {name=l35 lab=CKA1}
C {lab_pin.sym} -1180 -650 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1200 -550 0 0 {name=MSB1P L=0.35 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1180 -520 0 0 {name=l37 lab=GATEBP}
C {lab_pin.sym} -1180 -580 0 0 {name=l38 lab=FB}
C {lab_pin.sym} -1220 -550 0 1 {name=l39 lab=CKA1B}
C {lab_pin.sym} -1180 -550 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1040 -650 0 0 {name=MSB2N L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1020 -680 0 0 {name=l41 lab=GATEBN}
C {lab_pin.sym} -1020 -620 0 0 {name=l42 lab=VREF}
C {lab_pin.sym} -1060 -650 0 1 {name=l43 lab=CKA1}
C {lab_pin.sym} -1020 -650 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1040 -550 0 0 {name=MSB2P L=0.35 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1020 -520 0 0 {name=l45 lab=GATEBN}
C {lab_pin.sym} -1020 -580 0 0 {name=l46 lab=VREF}
C {lab_pin.sym} -1060 -550 0 1 {name=l47 lab=CKA1B}
C {lab_pin.sym} -1020 -550 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -880 -650 0 0 {name=MSB3N L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -860 -680 0 0 {name=l49 lab=GATEBN}
C {lab_pin.sym} -860 -620 0 0 {name=l50 lab=FB}
C {lab_pin.sym} -900 -650 0 1 {name=l51 lab=CKA2}
C {lab_pin.sym} -860 -650 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -880 -550 0 0 {name=MSB3P L=0.35 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -860 -520 0 0 {name=l53 lab=GATEBN}
C {lab_pin.sym} -860 -580 0 0 {name=l54 lab=FB}
C {lab_pin.sym} -900 -550 0 1 {name=l55 lab=CKA2B}
C {lab_pin.sym} -860 -550 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -720 -650 0 0 {name=MSB4N L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -700 -680 0 0 {name=l57 lab=GATEBP}
C {lab_pin.sym} -700 -620 0 0 {name=l58 lab=VREF}
C {lab_pin.sym} -740 -650 0 1 {name=l59 lab=CKA2}
C {lab_pin.sym} -700 -650 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -720 -550 0 0 {name=MSB4P L=0.35 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -700 -520 0 0 {name=l61 lab=GATEBP}
C {lab_pin.sym} -700 -580 0 0 {name=l62 lab=VREF}
C {lab_pin.sym} -740 -550 0 1 {name=l63 lab=CKA2B}
C {lab_pin.sym} -700 -550 0 0 {name=l64 lab=VDD}
T {INPUT PAIRS} -500 -1100 0 0 0.3 0.3 {}
T {2400 um2 each for 0.16 mV sigma per pair, 1.4 uA for noise, weak inversion, gm 43 uS, L 2.5 um} -500 -1060 0 0 0.2 0.2 {}
T {junctions as drawn: four units of six fingers, each with a source strip at both ends} -500 -1035 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -500 -950 0 0 {name=M1 L=2.5 W=960 nf=24 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'(nf/2 + nf/6) * W/nf * 0.29'" ps="'2*(nf/2 + nf/6) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -480 -980 0 0 {name=l65 lab=FOLD1}
C {lab_pin.sym} -480 -920 0 0 {name=l66 lab=TAILA}
C {lab_pin.sym} -520 -950 0 1 {name=l67 lab=GATEAP}
C {lab_pin.sym} -480 -950 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -340 -950 0 0 {name=M2 L=2.5 W=960 nf=24 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'(nf/2 + nf/6) * W/nf * 0.29'" ps="'2*(nf/2 + nf/6) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -320 -980 0 0 {name=l69 lab=FOLD2}
C {lab_pin.sym} -320 -920 0 0 {name=l70 lab=TAILA}
C {lab_pin.sym} -360 -950 0 1 {name=l71 lab=GATEAN}
C {lab_pin.sym} -320 -950 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -180 -950 0 0 {name=M3 L=2.5 W=960 nf=24 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'(nf/2 + nf/6) * W/nf * 0.29'" ps="'2*(nf/2 + nf/6) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -160 -980 0 0 {name=l73 lab=FOLD2}
C {lab_pin.sym} -160 -920 0 0 {name=l74 lab=TAILB}
C {lab_pin.sym} -200 -950 0 1 {name=l75 lab=GATEBP}
C {lab_pin.sym} -160 -950 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -20 -950 0 0 {name=M4 L=2.5 W=960 nf=24 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'(nf/2 + nf/6) * W/nf * 0.29'" ps="'2*(nf/2 + nf/6) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 0 -980 0 0 {name=l77 lab=FOLD1}
C {lab_pin.sym} 0 -920 0 0 {name=l78 lab=TAILB}
C {lab_pin.sym} -40 -950 0 1 {name=l79 lab=GATEBN}
C {lab_pin.sym} 0 -950 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -500 -780 0 0 {name=MTA L=20 W=19.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -810 0 0 {name=l81 lab=TAILA}
C {lab_pin.sym} -480 -750 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} -520 -780 0 1 {name=l83 lab=IBN1}
C {lab_pin.sym} -480 -780 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -340 -780 0 0 {name=MTB L=20 W=19.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 -810 0 0 {name=l85 lab=TAILB}
C {lab_pin.sym} -320 -750 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} -360 -780 0 1 {name=l87 lab=IBN1}
C {lab_pin.sym} -320 -780 0 0 {name=l88 lab=VSS}
T {tails 2.8 uA, Vov 0.15 V, 392 um2 each for a 0.24% ratio sigma, since the gain is their ratio} -500 -700 0 0 0.2 0.2 {}
T {drain charge of the pairs makes a right half-plane zero near 2.7 MHz, the Type II lead covers it} -500 -675 0 0 0.2 0.2 {}
T {PMOS SOURCES} 200 -1100 0 0 0.3 0.3 {}
T {lvt, 3150 um2 each (3 x 84/12.5 in series), Vov 0.28 V, 4.8 uA: 2.8 uA for the pairs, 2 uA for the cascodes} 200 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -980 0 0 {name=MP1A L=12.5 W=84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -950 0 0 {name=l89 lab=PSTACK1A}
C {lab_pin.sym} 220 -1010 0 0 {name=l90 lab=VDD}
C {lab_pin.sym} 180 -980 0 1 {name=l91 lab=IBP1}
C {lab_pin.sym} 220 -980 0 0 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -880 0 0 {name=MP1B L=12.5 W=84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -850 0 0 {name=l93 lab=PSTACK1B}
C {lab_pin.sym} 220 -910 0 0 {name=l94 lab=PSTACK1A}
C {lab_pin.sym} 180 -880 0 1 {name=l95 lab=IBP1}
C {lab_pin.sym} 220 -880 0 0 {name=l96 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -780 0 0 {name=MP1C L=12.5 W=84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -750 0 0 {name=l97 lab=FOLD1}
C {lab_pin.sym} 220 -810 0 0 {name=l98 lab=PSTACK1B}
C {lab_pin.sym} 180 -780 0 1 {name=l99 lab=IBP1}
C {lab_pin.sym} 220 -780 0 0 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -980 0 0 {name=MP2A L=12.5 W=84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -950 0 0 {name=l101 lab=PSTACK2A}
C {lab_pin.sym} 420 -1010 0 0 {name=l102 lab=VDD}
C {lab_pin.sym} 380 -980 0 1 {name=l103 lab=IBP1}
C {lab_pin.sym} 420 -980 0 0 {name=l104 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -880 0 0 {name=MP2B L=12.5 W=84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -850 0 0 {name=l105 lab=PSTACK2B}
C {lab_pin.sym} 420 -910 0 0 {name=l106 lab=PSTACK2A}
C {lab_pin.sym} 380 -880 0 1 {name=l107 lab=IBP1}
C {lab_pin.sym} 420 -880 0 0 {name=l108 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -780 0 0 {name=MP2C L=12.5 W=84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -750 0 0 {name=l109 lab=FOLD2}
C {lab_pin.sym} 420 -810 0 0 {name=l110 lab=PSTACK2B}
C {lab_pin.sym} 380 -780 0 1 {name=l111 lab=IBP1}
C {lab_pin.sym} 420 -780 0 0 {name=l112 lab=VDD}
T {DEMODULATOR CHO} 700 -1100 0 0 0.3 0.3 {}
T {make before break, 23 fF per clock line} 700 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -950 0 0 {name=MO1 L=0.35 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -920 0 0 {name=l113 lab=CASC1}
C {lab_pin.sym} 720 -980 0 0 {name=l114 lab=FOLD1}
C {lab_pin.sym} 680 -950 0 1 {name=l115 lab=CKO1B}
C {lab_pin.sym} 720 -950 0 0 {name=l116 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 -950 0 0 {name=MO2 L=0.35 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 -920 0 0 {name=l117 lab=CASC2}
C {lab_pin.sym} 880 -980 0 0 {name=l118 lab=FOLD2}
C {lab_pin.sym} 840 -950 0 1 {name=l119 lab=CKO1B}
C {lab_pin.sym} 880 -950 0 0 {name=l120 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 -950 0 0 {name=MO3 L=0.35 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1040 -920 0 0 {name=l121 lab=CASC2}
C {lab_pin.sym} 1040 -980 0 0 {name=l122 lab=FOLD1}
C {lab_pin.sym} 1000 -950 0 1 {name=l123 lab=CKO2B}
C {lab_pin.sym} 1040 -950 0 0 {name=l124 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 -950 0 0 {name=MO4 L=0.35 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1200 -920 0 0 {name=l125 lab=CASC1}
C {lab_pin.sym} 1200 -980 0 0 {name=l126 lab=FOLD2}
C {lab_pin.sym} 1160 -950 0 1 {name=l127 lab=CKO2B}
C {lab_pin.sym} 1200 -950 0 0 {name=l128 lab=VDD}
T {CASCODES} 700 -800 0 0 0.3 0.3 {}
T {2 uA each, PMOS 40/4 because their unchopped Vt mismatch moves the folding nodes (17 uV per mV)} 700 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -680 0 0 {name=MC1 L=4 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -650 0 0 {name=l129 lab=X1}
C {lab_pin.sym} 720 -710 0 0 {name=l130 lab=CASC1}
C {lab_pin.sym} 680 -680 0 1 {name=l131 lab=VCP}
C {lab_pin.sym} 720 -680 0 0 {name=l132 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 -680 0 0 {name=MC2 L=4 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 -650 0 0 {name=l133 lab=MIRROR}
C {lab_pin.sym} 880 -710 0 0 {name=l134 lab=CASC2}
C {lab_pin.sym} 840 -680 0 1 {name=l135 lab=VCP}
C {lab_pin.sym} 880 -680 0 0 {name=l136 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 -520 0 0 {name=MC3 L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -550 0 0 {name=l137 lab=X1}
C {lab_pin.sym} 720 -490 0 0 {name=l138 lab=NCASC1}
C {lab_pin.sym} 680 -520 0 1 {name=l139 lab=VCN}
C {lab_pin.sym} 720 -520 0 0 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 860 -520 0 0 {name=MC4 L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -550 0 0 {name=l141 lab=MIRROR}
C {lab_pin.sym} 880 -490 0 0 {name=l142 lab=NCASC2}
C {lab_pin.sym} 840 -520 0 1 {name=l143 lab=VCN}
C {lab_pin.sym} 880 -520 0 0 {name=l144 lab=VSS}
T {MIRROR CHOPPER CHM} 700 -420 0 0 0.3 0.3 {}
T {make before break, 4 fF per clock line} 700 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -300 0 0 {name=MH1 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -330 0 0 {name=l145 lab=NCASC1}
C {lab_pin.sym} 720 -270 0 0 {name=l146 lab=MDRAIN1}
C {lab_pin.sym} 680 -300 0 1 {name=l147 lab=CKO1}
C {lab_pin.sym} 720 -300 0 0 {name=l148 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 860 -300 0 0 {name=MH2 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -330 0 0 {name=l149 lab=NCASC2}
C {lab_pin.sym} 880 -270 0 0 {name=l150 lab=MDRAIN2}
C {lab_pin.sym} 840 -300 0 1 {name=l151 lab=CKO1}
C {lab_pin.sym} 880 -300 0 0 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -300 0 0 {name=MH3 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 -330 0 0 {name=l153 lab=NCASC1}
C {lab_pin.sym} 1040 -270 0 0 {name=l154 lab=MDRAIN2}
C {lab_pin.sym} 1000 -300 0 1 {name=l155 lab=CKO2}
C {lab_pin.sym} 1040 -300 0 0 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -300 0 0 {name=MH4 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 -330 0 0 {name=l157 lab=NCASC2}
C {lab_pin.sym} 1200 -270 0 0 {name=l158 lab=MDRAIN1}
C {lab_pin.sym} 1160 -300 0 1 {name=l159 lab=CKO2}
C {lab_pin.sym} 1200 -300 0 0 {name=l160 lab=VSS}
T {NMOS MIRROR} 200 -700 0 0 0.3 0.3 {}
T {1000 um2 each (4 x 12.5/20 in series), Vov 0.3 V, 2 uA} 200 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -560 0 0 {name=MN1A L=20 W=12.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -590 0 0 {name=l161 lab=MDRAIN1}
C {lab_pin.sym} 220 -530 0 0 {name=l162 lab=NSTACK1A}
C {lab_pin.sym} 180 -560 0 1 {name=l163 lab=MIRROR}
C {lab_pin.sym} 220 -560 0 0 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -460 0 0 {name=MN1B L=20 W=12.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -490 0 0 {name=l165 lab=NSTACK1A}
C {lab_pin.sym} 220 -430 0 0 {name=l166 lab=NSTACK1B}
C {lab_pin.sym} 180 -460 0 1 {name=l167 lab=MIRROR}
C {lab_pin.sym} 220 -460 0 0 {name=l168 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -360 0 0 {name=MN1C L=20 W=12.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -390 0 0 {name=l169 lab=NSTACK1B}
C {lab_pin.sym} 220 -330 0 0 {name=l170 lab=NSTACK1C}
C {lab_pin.sym} 180 -360 0 1 {name=l171 lab=MIRROR}
C {lab_pin.sym} 220 -360 0 0 {name=l172 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -260 0 0 {name=MN1D L=20 W=12.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -290 0 0 {name=l173 lab=NSTACK1C}
C {lab_pin.sym} 220 -230 0 0 {name=l174 lab=VSS}
C {lab_pin.sym} 180 -260 0 1 {name=l175 lab=MIRROR}
C {lab_pin.sym} 220 -260 0 0 {name=l176 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -560 0 0 {name=MN2A L=20 W=12.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -590 0 0 {name=l177 lab=MDRAIN2}
C {lab_pin.sym} 420 -530 0 0 {name=l178 lab=NSTACK2A}
C {lab_pin.sym} 380 -560 0 1 {name=l179 lab=MIRROR}
C {lab_pin.sym} 420 -560 0 0 {name=l180 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -460 0 0 {name=MN2B L=20 W=12.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -490 0 0 {name=l181 lab=NSTACK2A}
C {lab_pin.sym} 420 -430 0 0 {name=l182 lab=NSTACK2B}
C {lab_pin.sym} 380 -460 0 1 {name=l183 lab=MIRROR}
C {lab_pin.sym} 420 -460 0 0 {name=l184 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -360 0 0 {name=MN2C L=20 W=12.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -390 0 0 {name=l185 lab=NSTACK2B}
C {lab_pin.sym} 420 -330 0 0 {name=l186 lab=NSTACK2C}
C {lab_pin.sym} 380 -360 0 1 {name=l187 lab=MIRROR}
C {lab_pin.sym} 420 -360 0 0 {name=l188 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -260 0 0 {name=MN2D L=20 W=12.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -290 0 0 {name=l189 lab=NSTACK2C}
C {lab_pin.sym} 420 -230 0 0 {name=l190 lab=VSS}
C {lab_pin.sym} 380 -260 0 1 {name=l191 lab=MIRROR}
C {lab_pin.sym} 420 -260 0 0 {name=l192 lab=VSS}
T {BIAS} -1200 -300 0 0 0.3 0.3 {}
T {diodes on IBN1 and IBP1, cascode gates from 1 uA branches} -1200 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1200 -150 0 0 {name=MBN L=20 W=9.8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1180 -180 0 0 {name=l193 lab=IBN1}
C {lab_pin.sym} -1180 -120 0 0 {name=l194 lab=VSS}
C {lab_pin.sym} -1220 -150 0 1 {name=l195 lab=IBN1}
C {lab_pin.sym} -1180 -150 0 0 {name=l196 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1000 -250 0 0 {name=MBPA L=12.5 W=84 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -980 -220 0 0 {name=l197 lab=PBIASA}
C {lab_pin.sym} -980 -280 0 0 {name=l198 lab=VDD}
C {lab_pin.sym} -1020 -250 0 1 {name=l199 lab=IBP1}
C {lab_pin.sym} -980 -250 0 0 {name=l200 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1000 -150 0 0 {name=MBPB L=12.5 W=84 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -980 -120 0 0 {name=l201 lab=PBIASB}
C {lab_pin.sym} -980 -180 0 0 {name=l202 lab=PBIASA}
C {lab_pin.sym} -1020 -150 0 1 {name=l203 lab=IBP1}
C {lab_pin.sym} -980 -150 0 0 {name=l204 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1000 -50 0 0 {name=MBPC L=12.5 W=84 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -980 -20 0 0 {name=l205 lab=IBP1}
C {lab_pin.sym} -980 -80 0 0 {name=l206 lab=PBIASB}
C {lab_pin.sym} -1020 -50 0 1 {name=l207 lab=IBP1}
C {lab_pin.sym} -980 -50 0 0 {name=l208 lab=VDD}
T {one source of 4 fingers, 4.8 uA, so the gate line settles within the settling delay after the boost} -1000 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -800 -250 0 0 {name=MPC L=20 W=2.9 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -780 -220 0 0 {name=l209 lab=VCP}
C {lab_pin.sym} -780 -280 0 0 {name=l210 lab=VDD}
C {lab_pin.sym} -820 -250 0 1 {name=l211 lab=VCP}
C {lab_pin.sym} -780 -250 0 0 {name=l212 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -800 -100 0 0 {name=MSC L=20 W=7 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 -130 0 0 {name=l213 lab=VCP}
C {lab_pin.sym} -780 -70 0 0 {name=l214 lab=VSS}
C {lab_pin.sym} -820 -100 0 1 {name=l215 lab=IBN1}
C {lab_pin.sym} -780 -100 0 0 {name=l216 lab=VSS}
T {sets the folding nodes 0.42 V below VDD, 0.1 V beyond the sources' saturation at ff and ss} -800 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -600 -250 0 0 {name=MPV L=20 W=10.7 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -580 -220 0 0 {name=l217 lab=VCN}
C {lab_pin.sym} -580 -280 0 0 {name=l218 lab=VDD}
C {lab_pin.sym} -620 -250 0 1 {name=l219 lab=IBP1}
C {lab_pin.sym} -580 -250 0 0 {name=l220 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -600 -100 0 0 {name=MNV L=20 W=0.72 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -130 0 0 {name=l221 lab=VCN}
C {lab_pin.sym} -580 -70 0 0 {name=l222 lab=VSS}
C {lab_pin.sym} -620 -100 0 1 {name=l223 lab=VCN}
C {lab_pin.sym} -580 -100 0 0 {name=l224 lab=VSS}
T {Vov 0.45 V leaves 0.35 V across the mirror} -600 -30 0 0 0.2 0.2 {}
T {POWER-DOWN AND X1 HOLD} -1200 150 0 0 0.3 0.3 {}
T {bias gates to their off rails, X1 held until READY} -1200 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1200 280 0 0 {name=MDN1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1180 250 0 0 {name=l225 lab=IBN1}
C {lab_pin.sym} -1180 310 0 0 {name=l226 lab=VSS}
C {lab_pin.sym} -1220 280 0 1 {name=l227 lab=ENB}
C {lab_pin.sym} -1180 280 0 0 {name=l228 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -1040 280 0 0 {name=MDN2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1020 250 0 0 {name=l229 lab=VCN}
C {lab_pin.sym} -1020 310 0 0 {name=l230 lab=VSS}
C {lab_pin.sym} -1060 280 0 1 {name=l231 lab=ENB}
C {lab_pin.sym} -1020 280 0 0 {name=l232 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -880 280 0 0 {name=MDN3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -860 250 0 0 {name=l233 lab=MIRROR}
C {lab_pin.sym} -860 310 0 0 {name=l234 lab=VSS}
C {lab_pin.sym} -900 280 0 1 {name=l235 lab=ENB}
C {lab_pin.sym} -860 280 0 0 {name=l236 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -720 280 0 0 {name=MDP1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -700 310 0 0 {name=l237 lab=IBP1}
C {lab_pin.sym} -700 250 0 0 {name=l238 lab=VDD}
C {lab_pin.sym} -740 280 0 1 {name=l239 lab=EN}
C {lab_pin.sym} -700 280 0 0 {name=l240 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -560 280 0 0 {name=MDP2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -540 310 0 0 {name=l241 lab=VCP}
C {lab_pin.sym} -540 250 0 0 {name=l242 lab=VDD}
C {lab_pin.sym} -580 280 0 1 {name=l243 lab=EN}
C {lab_pin.sym} -540 280 0 0 {name=l244 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -400 280 0 0 {name=MHOLD L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 250 0 0 {name=l245 lab=X1}
C {lab_pin.sym} -380 310 0 0 {name=l246 lab=HOLD}
C {lab_pin.sym} -420 280 0 1 {name=l247 lab=READYB}
C {lab_pin.sym} -380 280 0 0 {name=l248 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -240 280 0 0 {name=RHOLD L=190 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -240 250 0 0 {name=l900 lab=HOLD}
C {lab_pin.sym} -240 310 0 0 {name=l901 lab=VSS}
C {lab_pin.sym} -260 280 0 1 {name=l902 lab=VSS}
T {194 kOhm: the cascode current that the triode NMOS side leaves holds X1 a little above VSS,} -400 350 0 0 0.2 0.2 {}
T {where inputs of either sign start the wake-up alike} -400 375 0 0 0.2 0.2 {}
T {CORRECTION PORT C} 200 100 0 0 0.3 0.3 {}
T {lvt pair on the folding nodes, where the offset current is DC; the 200 nA tail keeps 4 sigma (42 nA)} 200 140 0 0 0.2 0.2 {}
T {within a fifth of its range, and 0.42/20 um channels give gm 0.8 uS, 2% of gm1} 200 165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 260 0 0 {name=MRC1 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l903 lab=FOLD1}
C {lab_pin.sym} 220 290 0 0 {name=l904 lab=CTAIL}
C {lab_pin.sym} 180 260 0 1 {name=l905 lab=CORRP}
C {lab_pin.sym} 220 260 0 0 {name=l906 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 260 0 0 {name=MRC2 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l907 lab=FOLD2}
C {lab_pin.sym} 420 290 0 0 {name=l908 lab=CTAIL}
C {lab_pin.sym} 380 260 0 1 {name=l909 lab=CORRN}
C {lab_pin.sym} 420 260 0 0 {name=l910 lab=VSS}
T {tail 1/7 of the IBN1 diode, running while RRL_EN is high and the bias is up} 200 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 420 0 0 {name=MRT L=20 W=1.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 390 0 0 {name=l911 lab=CTAIL}
C {lab_pin.sym} 220 450 0 0 {name=l912 lab=CSWITCH}
C {lab_pin.sym} 180 420 0 1 {name=l913 lab=IBN1}
C {lab_pin.sym} 220 420 0 0 {name=l914 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 420 0 0 {name=MRS L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 390 0 0 {name=l915 lab=CSWITCH}
C {lab_pin.sym} 420 450 0 0 {name=l916 lab=VSS}
C {lab_pin.sym} 380 420 0 1 {name=l917 lab=RRL_EN}
C {lab_pin.sym} 420 420 0 0 {name=l918 lab=VSS}
