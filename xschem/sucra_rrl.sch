v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1400 -1000 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1400 -960 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1400 -920 0 0 {name=p3 lab=OUT}
C {ipin.sym} -1400 -880 0 0 {name=p4 lab=VREF}
C {ipin.sym} -1400 -840 0 0 {name=p5 lab=IBP1}
C {ipin.sym} -1400 -800 0 0 {name=p6 lab=READY}
C {ipin.sym} -1400 -760 0 0 {name=p7 lab=READYB}
C {ipin.sym} -1400 -720 0 0 {name=p8 lab=RRL_EN}
C {ipin.sym} -1400 -680 0 0 {name=p9 lab=RRL_RUN}
C {ipin.sym} -1400 -640 0 0 {name=p10 lab=CKO1}
C {ipin.sym} -1400 -600 0 0 {name=p11 lab=CKO2}
C {opin.sym} -1400 -560 0 0 {name=p12 lab=CORRP}
C {opin.sym} -1400 -520 0 0 {name=p13 lab=CORRN}
T {SENSE CAPACITORS} -1100 -1100 0 0 0.3 0.3 {}
T {Cs 0.58 pF from OUT and VREF, so a = Gc Cs / (Ci Cm fchop) is about 0.25 at tt; four 8.5 um units each, in common centroid} -1100 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1100 -950 0 0 {name=CSOUT model=cap_mim_m3_1 W=8.5 L=8.5 MF=4 spiceprefix=X}
C {lab_pin.sym} -1100 -980 0 0 {name=l1 lab=OUT}
C {lab_pin.sym} -1100 -920 0 0 {name=l2 lab=SOUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} -950 -950 0 0 {name=CSREF model=cap_mim_m3_1 W=8.5 L=8.5 MF=4 spiceprefix=X}
C {lab_pin.sym} -950 -980 0 0 {name=l3 lab=VREF}
C {lab_pin.sym} -950 -920 0 0 {name=l4 lab=SREF}
T {PLATE TIE} -1100 -850 0 0 0.3 0.3 {}
T {while RRL_RUN is low the plates follow OUT - VREF at the integrator level, and release at the chop edge} -1100 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1100 -720 0 0 {name=MNTIEOUT L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1080 -750 0 0 {name=l5 lab=SOUT}
C {lab_pin.sym} -1080 -690 0 0 {name=l6 lab=VREF}
C {lab_pin.sym} -1120 -720 0 1 {name=l7 lab=TIE}
C {lab_pin.sym} -1080 -720 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -980 -720 0 0 {name=MPTIEOUT L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -960 -750 0 0 {name=l9 lab=VREF}
C {lab_pin.sym} -960 -690 0 0 {name=l10 lab=SOUT}
C {lab_pin.sym} -1000 -720 0 1 {name=l11 lab=RRL_RUN}
C {lab_pin.sym} -960 -720 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -850 -720 0 0 {name=MNTIEREF L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -830 -750 0 0 {name=l13 lab=SREF}
C {lab_pin.sym} -830 -690 0 0 {name=l14 lab=VREF}
C {lab_pin.sym} -870 -720 0 1 {name=l15 lab=TIE}
C {lab_pin.sym} -830 -720 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -730 -720 0 0 {name=MPTIEREF L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -710 -750 0 0 {name=l17 lab=VREF}
C {lab_pin.sym} -710 -690 0 0 {name=l18 lab=SREF}
C {lab_pin.sym} -750 -720 0 1 {name=l19 lab=RRL_RUN}
C {lab_pin.sym} -710 -720 0 0 {name=l20 lab=VDD}
T {CHOPPER CHR} -500 -1100 0 0 0.3 0.3 {}
T {on the CHO phases, gated by RRL_RUN, minimum switches for the least charge} -500 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 -950 0 0 {name=MNR1OUT L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -980 0 0 {name=l21 lab=SOUT}
C {lab_pin.sym} -480 -920 0 0 {name=l22 lab=XP}
C {lab_pin.sym} -520 -950 0 1 {name=l23 lab=RUN1}
C {lab_pin.sym} -480 -950 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -380 -950 0 0 {name=MPR1OUT L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -360 -980 0 0 {name=l25 lab=XP}
C {lab_pin.sym} -360 -920 0 0 {name=l26 lab=SOUT}
C {lab_pin.sym} -400 -950 0 1 {name=l27 lab=RUN1B}
C {lab_pin.sym} -360 -950 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -250 -950 0 0 {name=MNR1REF L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -230 -980 0 0 {name=l29 lab=SREF}
C {lab_pin.sym} -230 -920 0 0 {name=l30 lab=XN}
C {lab_pin.sym} -270 -950 0 1 {name=l31 lab=RUN1}
C {lab_pin.sym} -230 -950 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -130 -950 0 0 {name=MPR1REF L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -110 -980 0 0 {name=l33 lab=XN}
C {lab_pin.sym} -110 -920 0 0 {name=l34 lab=SREF}
C {lab_pin.sym} -150 -950 0 1 {name=l35 lab=RUN1B}
C {lab_pin.sym} -110 -950 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -500 -800 0 0 {name=MNR2OUT L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -830 0 0 {name=l37 lab=SOUT}
C {lab_pin.sym} -480 -770 0 0 {name=l38 lab=XN}
C {lab_pin.sym} -520 -800 0 1 {name=l39 lab=RUN2}
C {lab_pin.sym} -480 -800 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -380 -800 0 0 {name=MPR2OUT L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -360 -830 0 0 {name=l41 lab=XN}
C {lab_pin.sym} -360 -770 0 0 {name=l42 lab=SOUT}
C {lab_pin.sym} -400 -800 0 1 {name=l43 lab=RUN2B}
C {lab_pin.sym} -360 -800 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -250 -800 0 0 {name=MNR2REF L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -230 -830 0 0 {name=l45 lab=SREF}
C {lab_pin.sym} -230 -770 0 0 {name=l46 lab=XP}
C {lab_pin.sym} -270 -800 0 1 {name=l47 lab=RUN2}
C {lab_pin.sym} -230 -800 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -130 -800 0 0 {name=MPR2REF L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -110 -830 0 0 {name=l49 lab=XP}
C {lab_pin.sym} -110 -770 0 0 {name=l50 lab=SREF}
C {lab_pin.sym} -150 -800 0 1 {name=l51 lab=RUN2B}
C {lab_pin.sym} -110 -800 0 0 {name=l52 lab=VDD}
T {INTEGRATORS} 0 -1100 0 0 0.3 0.3 {}
T {one per side, input level VREF, 200 nA tails from IBP1 (1/24 of its diode), 20/10 lvt pairs, since twice their offset difference is left as ripple} 0 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -950 0 0 {name=MEP L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -980 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 20 -920 0 0 {name=l54 lab=ENABLEP}
C {lab_pin.sym} -20 -950 0 1 {name=l55 lab=CLEAR}
C {lab_pin.sym} 20 -950 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -850 0 0 {name=MTPA L=12.5 W=3.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -880 0 0 {name=l57 lab=ENABLEP}
C {lab_pin.sym} 20 -820 0 0 {name=l58 lab=STACKPA}
C {lab_pin.sym} -20 -850 0 1 {name=l59 lab=IBP1}
C {lab_pin.sym} 20 -850 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -750 0 0 {name=MTPB L=12.5 W=3.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -780 0 0 {name=l61 lab=STACKPA}
C {lab_pin.sym} 20 -720 0 0 {name=l62 lab=STACKPB}
C {lab_pin.sym} -20 -750 0 1 {name=l63 lab=IBP1}
C {lab_pin.sym} 20 -750 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -650 0 0 {name=MTPC L=12.5 W=3.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -680 0 0 {name=l65 lab=STACKPB}
C {lab_pin.sym} 20 -620 0 0 {name=l66 lab=TAILP}
C {lab_pin.sym} -20 -650 0 1 {name=l67 lab=IBP1}
C {lab_pin.sym} 20 -650 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -500 0 0 {name=MIPR L=10 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -530 0 0 {name=l69 lab=TAILP}
C {lab_pin.sym} 20 -470 0 0 {name=l70 lab=DIODEP}
C {lab_pin.sym} -20 -500 0 1 {name=l71 lab=VREF}
C {lab_pin.sym} 20 -500 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 -500 0 0 {name=MIPX L=10 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 270 -530 0 0 {name=l73 lab=TAILP}
C {lab_pin.sym} 270 -470 0 0 {name=l74 lab=VOP}
C {lab_pin.sym} 230 -500 0 1 {name=l75 lab=XP}
C {lab_pin.sym} 270 -500 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -350 0 0 {name=MLPD L=10 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -380 0 0 {name=l77 lab=DIODEP}
C {lab_pin.sym} 20 -320 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} -20 -350 0 1 {name=l79 lab=DIODEP}
C {lab_pin.sym} 20 -350 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 250 -350 0 0 {name=MLPO L=10 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -380 0 0 {name=l81 lab=VOP}
C {lab_pin.sym} 270 -320 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 230 -350 0 1 {name=l83 lab=DIODEP}
C {lab_pin.sym} 270 -350 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 -500 0 0 {name=CIP model=cap_mim_m3_1 W=25 L=25 MF=4 spiceprefix=X}
C {lab_pin.sym} 450 -530 0 0 {name=l85 lab=CORRP}
C {lab_pin.sym} 450 -470 0 0 {name=l86 lab=XP}
C {sky130_fd_pr/pfet_01v8.sym} 700 -950 0 0 {name=MEN L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -980 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 720 -920 0 0 {name=l88 lab=ENABLEN}
C {lab_pin.sym} 680 -950 0 1 {name=l89 lab=CLEAR}
C {lab_pin.sym} 720 -950 0 0 {name=l90 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -850 0 0 {name=MTNA L=12.5 W=3.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -880 0 0 {name=l91 lab=ENABLEN}
C {lab_pin.sym} 720 -820 0 0 {name=l92 lab=STACKNA}
C {lab_pin.sym} 680 -850 0 1 {name=l93 lab=IBP1}
C {lab_pin.sym} 720 -850 0 0 {name=l94 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -750 0 0 {name=MTNB L=12.5 W=3.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -780 0 0 {name=l95 lab=STACKNA}
C {lab_pin.sym} 720 -720 0 0 {name=l96 lab=STACKNB}
C {lab_pin.sym} 680 -750 0 1 {name=l97 lab=IBP1}
C {lab_pin.sym} 720 -750 0 0 {name=l98 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -650 0 0 {name=MTNC L=12.5 W=3.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -680 0 0 {name=l99 lab=STACKNB}
C {lab_pin.sym} 720 -620 0 0 {name=l100 lab=TAILN}
C {lab_pin.sym} 680 -650 0 1 {name=l101 lab=IBP1}
C {lab_pin.sym} 720 -650 0 0 {name=l102 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -500 0 0 {name=MINR L=10 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -530 0 0 {name=l103 lab=TAILN}
C {lab_pin.sym} 720 -470 0 0 {name=l104 lab=DIODEN}
C {lab_pin.sym} 680 -500 0 1 {name=l105 lab=VREF}
C {lab_pin.sym} 720 -500 0 0 {name=l106 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 950 -500 0 0 {name=MINX L=10 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 970 -530 0 0 {name=l107 lab=TAILN}
C {lab_pin.sym} 970 -470 0 0 {name=l108 lab=VON}
C {lab_pin.sym} 930 -500 0 1 {name=l109 lab=XN}
C {lab_pin.sym} 970 -500 0 0 {name=l110 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 -350 0 0 {name=MLND L=10 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -380 0 0 {name=l111 lab=DIODEN}
C {lab_pin.sym} 720 -320 0 0 {name=l112 lab=VSS}
C {lab_pin.sym} 680 -350 0 1 {name=l113 lab=DIODEN}
C {lab_pin.sym} 720 -350 0 0 {name=l114 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 950 -350 0 0 {name=MLNO L=10 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 970 -380 0 0 {name=l115 lab=VON}
C {lab_pin.sym} 970 -320 0 0 {name=l116 lab=VSS}
C {lab_pin.sym} 930 -350 0 1 {name=l117 lab=DIODEN}
C {lab_pin.sym} 970 -350 0 0 {name=l118 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 -500 0 0 {name=CIN model=cap_mim_m3_1 W=25 L=25 MF=4 spiceprefix=X}
C {lab_pin.sym} 1150 -530 0 0 {name=l119 lab=CORRN}
C {lab_pin.sym} 1150 -470 0 0 {name=l120 lab=XN}
T {Ci 10 pF against the switches' leakage in a power-down, a metal3 and a metal4 MIM of four 25 um units each, side by side, since the kit's MIM contacts can't stack (cap2m.8)} 0 -250 0 0 0.2 0.2 {}
T {ISOLATION AND RESET} 0 -150 0 0 0.3 0.3 {}
T {one matched switch a Ci node, closed from READY, so Ci keeps its charge through a power-down} 0 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNISOP L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l121 lab=VOP}
C {lab_pin.sym} 20 30 0 0 {name=l122 lab=CORRP}
C {lab_pin.sym} -20 0 0 1 {name=l123 lab=READY}
C {lab_pin.sym} 20 0 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 120 0 0 0 {name=MPISOP L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 -30 0 0 {name=l125 lab=CORRP}
C {lab_pin.sym} 140 30 0 0 {name=l126 lab=VOP}
C {lab_pin.sym} 100 0 0 1 {name=l127 lab=READYB}
C {lab_pin.sym} 140 0 0 0 {name=l128 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MNISON L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l129 lab=VON}
C {lab_pin.sym} 320 30 0 0 {name=l130 lab=CORRN}
C {lab_pin.sym} 280 0 0 1 {name=l131 lab=READY}
C {lab_pin.sym} 320 0 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MPISON L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l133 lab=CORRN}
C {lab_pin.sym} 440 30 0 0 {name=l134 lab=VON}
C {lab_pin.sym} 400 0 0 1 {name=l135 lab=READYB}
C {lab_pin.sym} 440 0 0 0 {name=l136 lab=VDD}
T {while RRL_EN is low both plates of each Ci sit at VREF} 0 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNCLRCP L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l137 lab=CORRP}
C {lab_pin.sym} 20 230 0 0 {name=l138 lab=VREF}
C {lab_pin.sym} -20 200 0 1 {name=l139 lab=CLEAR}
C {lab_pin.sym} 20 200 0 0 {name=l140 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 120 200 0 0 {name=MPCLRCP L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 170 0 0 {name=l141 lab=VREF}
C {lab_pin.sym} 140 230 0 0 {name=l142 lab=CORRP}
C {lab_pin.sym} 100 200 0 1 {name=l143 lab=CLEARB}
C {lab_pin.sym} 140 200 0 0 {name=l144 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MNCLRXP L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l145 lab=XP}
C {lab_pin.sym} 320 230 0 0 {name=l146 lab=VREF}
C {lab_pin.sym} 280 200 0 1 {name=l147 lab=CLEAR}
C {lab_pin.sym} 320 200 0 0 {name=l148 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 420 200 0 0 {name=MPCLRXP L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 170 0 0 {name=l149 lab=VREF}
C {lab_pin.sym} 440 230 0 0 {name=l150 lab=XP}
C {lab_pin.sym} 400 200 0 1 {name=l151 lab=CLEARB}
C {lab_pin.sym} 440 200 0 0 {name=l152 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MNCLRCN L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l153 lab=CORRN}
C {lab_pin.sym} 620 230 0 0 {name=l154 lab=VREF}
C {lab_pin.sym} 580 200 0 1 {name=l155 lab=CLEAR}
C {lab_pin.sym} 620 200 0 0 {name=l156 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 200 0 0 {name=MPCLRCN L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 170 0 0 {name=l157 lab=VREF}
C {lab_pin.sym} 740 230 0 0 {name=l158 lab=CORRN}
C {lab_pin.sym} 700 200 0 1 {name=l159 lab=CLEARB}
C {lab_pin.sym} 740 200 0 0 {name=l160 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MNCLRXN L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l161 lab=XN}
C {lab_pin.sym} 920 230 0 0 {name=l162 lab=VREF}
C {lab_pin.sym} 880 200 0 1 {name=l163 lab=CLEAR}
C {lab_pin.sym} 920 200 0 0 {name=l164 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1020 200 0 0 {name=MPCLRXN L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 170 0 0 {name=l165 lab=VREF}
C {lab_pin.sym} 1040 230 0 0 {name=l166 lab=XN}
C {lab_pin.sym} 1000 200 0 1 {name=l167 lab=CLEARB}
C {lab_pin.sym} 1040 200 0 0 {name=l168 lab=VDD}
T {CONTROL} -1100 -550 0 0 0.3 0.3 {}
T {CLEAR from RRL_EN, RUN phases from the CHO clocks and RRL_RUN; 0.5 um gates, since a 0.15 um PMOS leaks 90 nA/um off at ff and 105 C} -1100 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1100 -400 0 0 {name=MPCLR L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1080 -430 0 0 {name=l169 lab=VDD}
C {lab_pin.sym} -1080 -370 0 0 {name=l170 lab=CLEAR}
C {lab_pin.sym} -1120 -400 0 1 {name=l171 lab=RRL_EN}
C {lab_pin.sym} -1080 -400 0 0 {name=l172 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1100 -300 0 0 {name=MNCLR L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1080 -330 0 0 {name=l173 lab=CLEAR}
C {lab_pin.sym} -1080 -270 0 0 {name=l174 lab=VSS}
C {lab_pin.sym} -1120 -300 0 1 {name=l175 lab=RRL_EN}
C {lab_pin.sym} -1080 -300 0 0 {name=l176 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -900 -400 0 0 {name=MPCLRB L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -880 -430 0 0 {name=l177 lab=VDD}
C {lab_pin.sym} -880 -370 0 0 {name=l178 lab=CLEARB}
C {lab_pin.sym} -920 -400 0 1 {name=l179 lab=CLEAR}
C {lab_pin.sym} -880 -400 0 0 {name=l180 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -900 -300 0 0 {name=MNCLRB L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -880 -330 0 0 {name=l181 lab=CLEARB}
C {lab_pin.sym} -880 -270 0 0 {name=l182 lab=VSS}
C {lab_pin.sym} -920 -300 0 1 {name=l183 lab=CLEAR}
C {lab_pin.sym} -880 -300 0 0 {name=l184 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -700 -400 0 0 {name=MPTIE L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -680 -430 0 0 {name=l185 lab=VDD}
C {lab_pin.sym} -680 -370 0 0 {name=l186 lab=TIE}
C {lab_pin.sym} -720 -400 0 1 {name=l187 lab=RRL_RUN}
C {lab_pin.sym} -680 -400 0 0 {name=l188 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -700 -300 0 0 {name=MNTIE L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -680 -330 0 0 {name=l189 lab=TIE}
C {lab_pin.sym} -680 -270 0 0 {name=l190 lab=VSS}
C {lab_pin.sym} -720 -300 0 1 {name=l191 lab=RRL_RUN}
C {lab_pin.sym} -680 -300 0 0 {name=l192 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -1100 -150 0 0 {name=MPRUN1A L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1080 -180 0 0 {name=l193 lab=VDD}
C {lab_pin.sym} -1080 -120 0 0 {name=l194 lab=RUN1B}
C {lab_pin.sym} -1120 -150 0 1 {name=l195 lab=CKO1}
C {lab_pin.sym} -1080 -150 0 0 {name=l196 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -980 -150 0 0 {name=MPRUN1B L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -960 -180 0 0 {name=l197 lab=VDD}
C {lab_pin.sym} -960 -120 0 0 {name=l198 lab=RUN1B}
C {lab_pin.sym} -1000 -150 0 1 {name=l199 lab=RRL_RUN}
C {lab_pin.sym} -960 -150 0 0 {name=l200 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1100 -50 0 0 {name=MNRUN1A L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1080 -80 0 0 {name=l201 lab=RUN1B}
C {lab_pin.sym} -1080 -20 0 0 {name=l202 lab=RUN1_STACK}
C {lab_pin.sym} -1120 -50 0 1 {name=l203 lab=CKO1}
C {lab_pin.sym} -1080 -50 0 0 {name=l204 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -1100 50 0 0 {name=MNRUN1B L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1080 20 0 0 {name=l205 lab=RUN1_STACK}
C {lab_pin.sym} -1080 80 0 0 {name=l206 lab=VSS}
C {lab_pin.sym} -1120 50 0 1 {name=l207 lab=RRL_RUN}
C {lab_pin.sym} -1080 50 0 0 {name=l208 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -800 -150 0 0 {name=MPRUN1 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 -180 0 0 {name=l209 lab=VDD}
C {lab_pin.sym} -780 -120 0 0 {name=l210 lab=RUN1}
C {lab_pin.sym} -820 -150 0 1 {name=l211 lab=RUN1B}
C {lab_pin.sym} -780 -150 0 0 {name=l212 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -800 -50 0 0 {name=MNRUN1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 -80 0 0 {name=l213 lab=RUN1}
C {lab_pin.sym} -780 -20 0 0 {name=l214 lab=VSS}
C {lab_pin.sym} -820 -50 0 1 {name=l215 lab=RUN1B}
C {lab_pin.sym} -780 -50 0 0 {name=l216 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -1100 200 0 0 {name=MPRUN2A L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1080 170 0 0 {name=l217 lab=VDD}
C {lab_pin.sym} -1080 230 0 0 {name=l218 lab=RUN2B}
C {lab_pin.sym} -1120 200 0 1 {name=l219 lab=CKO2}
C {lab_pin.sym} -1080 200 0 0 {name=l220 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -980 200 0 0 {name=MPRUN2B L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -960 170 0 0 {name=l221 lab=VDD}
C {lab_pin.sym} -960 230 0 0 {name=l222 lab=RUN2B}
C {lab_pin.sym} -1000 200 0 1 {name=l223 lab=RRL_RUN}
C {lab_pin.sym} -960 200 0 0 {name=l224 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1100 300 0 0 {name=MNRUN2A L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1080 270 0 0 {name=l225 lab=RUN2B}
C {lab_pin.sym} -1080 330 0 0 {name=l226 lab=RUN2_STACK}
C {lab_pin.sym} -1120 300 0 1 {name=l227 lab=CKO2}
C {lab_pin.sym} -1080 300 0 0 {name=l228 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -1100 400 0 0 {name=MNRUN2B L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1080 370 0 0 {name=l229 lab=RUN2_STACK}
C {lab_pin.sym} -1080 430 0 0 {name=l230 lab=VSS}
C {lab_pin.sym} -1120 400 0 1 {name=l231 lab=RRL_RUN}
C {lab_pin.sym} -1080 400 0 0 {name=l232 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -800 200 0 0 {name=MPRUN2 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 170 0 0 {name=l233 lab=VDD}
C {lab_pin.sym} -780 230 0 0 {name=l234 lab=RUN2}
C {lab_pin.sym} -820 200 0 1 {name=l235 lab=RUN2B}
C {lab_pin.sym} -780 200 0 0 {name=l236 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -800 300 0 0 {name=MNRUN2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 270 0 0 {name=l237 lab=RUN2}
C {lab_pin.sym} -780 330 0 0 {name=l238 lab=VSS}
C {lab_pin.sym} -820 300 0 1 {name=l239 lab=RUN2B}
C {lab_pin.sym} -780 300 0 0 {name=l240 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_2.sym} 550 -500 0 0 {name=CIP2 model=cap_mim_m3_2 W=25 L=25 MF=4 spiceprefix=X}
C {lab_pin.sym} 550 -530 0 0 {name=l241 lab=CORRP}
C {lab_pin.sym} 550 -470 0 0 {name=l242 lab=XP}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1250 -500 0 0 {name=CIN2 model=cap_mim_m3_2 W=25 L=25 MF=4 spiceprefix=X}
C {lab_pin.sym} 1250 -530 0 0 {name=l243 lab=CORRN}
C {lab_pin.sym} 1250 -470 0 0 {name=l244 lab=XN}
