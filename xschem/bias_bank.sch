v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_bank: mirrors that feed the replicas and the follower from the 100 uA bench reference, the cascode line,
and the power-down clamps and fast-charge switches of every bias line. About 0.3 mA from a 1.08 to 1.32 V supply.} -700 -480 0 0 0.35 0.35 {}
N -700 -360 -480 -360 {lab=VDD}
N -480 -360 -340 -360 {lab=VDD}
N -340 -360 -200 -360 {lab=VDD}
N -200 -360 -60 -360 {lab=VDD}
N -340 -230 -340 -360 {lab=VDD}
N -200 -230 -200 -360 {lab=VDD}
N -60 -230 -60 -360 {lab=VDD}
N -700 400 -480 400 {lab=VSS}
N -480 400 -340 400 {lab=VSS}
N -480 90 -480 400 {lab=VSS}
N -340 90 -340 400 {lab=VSS}
N -700 -320 -480 -320 {lab=IBIAS}
N -480 -320 -480 -290 {lab=IBIAS}
N -480 -230 -480 -200 {lab=SWITCH_MID}
N -480 -140 -480 -100 {lab=NIB}
N -480 -100 -480 -70 {lab=NIB}
N -480 -10 -480 30 {lab=NB0}
N -480 -100 -580 -100 {lab=NIB}
N -580 -100 -580 60 {lab=NIB}
N -580 60 -520 60 {lab=NIB}
N -580 60 -580 120 {lab=NIB}
N -580 120 -400 120 {lab=NIB}
N -400 120 -400 60 {lab=NIB}
N -400 60 -380 60 {lab=NIB}
N -340 -170 -340 30 {lab=NP}
N -380 -200 -400 -200 {lab=NP}
N -400 -200 -400 -120 {lab=NP}
N -400 -120 -340 -120 {lab=NP}
N -340 -120 -260 -120 {lab=NP}
N -260 -120 -260 -200 {lab=NP}
N -260 -200 -240 -200 {lab=NP}
N -260 -120 -120 -120 {lab=NP}
N -120 -120 -120 -200 {lab=NP}
N -120 -200 -100 -200 {lab=NP}
N -60 -170 600 -170 {lab=VG3}
N -200 -170 -200 -60 {lab=VG1R}
N -200 -60 100 -60 {lab=VG1R}
N 100 -60 600 -60 {lab=VG1R}
N 100 0 100 60 {lab=VG1}
N 100 60 200 60 {lab=VG1}
N 200 60 600 60 {lab=VG1}
N 100 220 600 220 {lab=VG6}
N -480 550 -480 580 {lab=CTOP}
N -480 640 -480 670 {lab=VCAS}
N -480 670 -480 700 {lab=VCAS}
N -480 670 100 670 {lab=VCAS}
N 100 670 300 670 {lab=VCAS}
N 100 730 100 760 {lab=VG2}
N 100 760 700 760 {lab=VG2}
N 300 730 700 730 {lab=VG4}
C {devices/ipin.sym} -700 -320 0 0 {name=p1 lab=IBIAS}
C {devices/opin.sym} 600 60 0 0 {name=p2 lab=VG1}
C {devices/opin.sym} 600 -60 0 0 {name=p3 lab=VG1R}
C {devices/opin.sym} 700 760 0 0 {name=p4 lab=VG2}
C {devices/opin.sym} 600 -170 0 0 {name=p5 lab=VG3}
C {devices/opin.sym} 700 730 0 0 {name=p6 lab=VG4}
C {devices/opin.sym} 600 220 0 0 {name=p7 lab=VG6}
C {devices/ipin.sym} -680 -40 0 0 {name=p8 lab=PDS}
C {devices/ipin.sym} -680 -10 0 0 {name=p9 lab=PDS_B}
C {devices/ipin.sym} -680 20 0 0 {name=p10 lab=FAST}
C {devices/ipin.sym} -680 50 0 0 {name=p11 lab=FAST_B}
C {devices/iopin.sym} -700 -360 0 1 {name=p12 lab=VDD}
C {devices/iopin.sym} -700 400 0 1 {name=p13 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 -260 0 0 {name=MSW1 L=0.35 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -520 -260 0 0 {name=l1 lab=PDS}
C {devices/lab_pin.sym} -480 -260 0 1 {name=l2 lab=VDD}
T {IBIAS series switch, low-Vth because its source sits near 0.8 V} -460 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 -170 0 0 {name=MSW2 L=0.35 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -520 -170 0 0 {name=l3 lab=PDS}
C {devices/lab_pin.sym} -480 -170 0 1 {name=l4 lab=VDD}
C {devices/lab_pin.sym} -480 -215 0 1 {name=l5 lab=SWITCH_MID}
T {second switch in the stack,
cuts the off leakage at ff and 70 C} -700 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -500 -40 0 0 {name=MC0 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -520 -40 0 0 {name=l6 lab=VCAS}
C {devices/lab_pin.sym} -480 -40 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -480 10 0 1 {name=l8 lab=NB0}
C {devices/lab_pin.sym} -480 -120 0 1 {name=l9 lab=NIB}
T {cascode so MB0 sees the Vds of M6} -700 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -500 60 0 0 {name=MB0 L=0.3 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -480 60 0 1 {name=l10 lab=VSS}
T {reference, one M6 finger, M6 over 45} -700 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -360 60 0 0 {name=MB1 L=0.3 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -340 60 0 1 {name=l11 lab=VSS}
T {100 uA into the PMOS reference} -320 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -360 -200 0 0 {name=MP0 L=1 W=48 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -340 -200 0 1 {name=l12 lab=VDD}
C {devices/lab_pin.sym} -340 -60 0 1 {name=l13 lab=NP}
T {PMOS reference diode, low-Vth so
the mirror keeps headroom at 1.08 V} -320 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -220 -200 0 0 {name=MP1 L=1 W=48 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -200 -200 0 1 {name=l14 lab=VDD}
T {one to one with MP0, about 90 uA into the M1 replica at tt,
wide for headroom at 1.08 V} -180 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -80 -200 0 0 {name=MP3 L=1 W=72 nf=8 ad=10.44 as=13.05 pd=74.32 ps=92.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -60 -200 0 1 {name=l15 lab=VDD}
T {125 uA into the M3 replica, wide for 0.2 V of headroom at 1.08 V} -20 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 -30 0 0 {name=RF1 W=0.35 L=20.83 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 80 -30 0 0 {name=l16 lab=VSS}
T {20 kohm VG1 filter} 130 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 90 0 0 {name=CG1 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 200 120 0 0 {name=l17 lab=VSS}
T {VG1 bypass at the M1 gate} 230 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 190 0 0 {name=RF6 W=0.35 L=20.83 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 100 160 0 0 {name=l18 lab=NIB}
C {devices/lab_pin.sym} 80 190 0 0 {name=l19 lab=VSS}
T {20 kohm VG6 filter} 130 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 520 0 0 {name=MCTOP L=0.18 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 490 0 1 {name=l20 lab=VDD}
C {devices/lab_pin.sym} -520 520 0 0 {name=l21 lab=PDS}
C {devices/lab_pin.sym} -480 520 0 1 {name=l22 lab=VDD}
C {devices/lab_pin.sym} -480 565 0 1 {name=l23 lab=CTOP}
T {cascode divider top switch, small beside the 116 kohm divider at ss 1.08 V} -700 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -480 610 0 0 {name=RC1 W=0.35 L=0.85 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} -500 610 0 0 {name=l24 lab=VSS}
T {about 1 kohm, cascode line at 0.99 VDD
so M1 keeps its drain voltage at 1.08 V} -440 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -480 730 0 0 {name=RC2 W=0.35 L=125.7 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} -480 760 0 0 {name=l25 lab=VSS}
C {devices/lab_pin.sym} -500 730 0 0 {name=l26 lab=VSS}
T {115 kohm, 10 uA in the divider} -440 730 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -480 670 0 0 {name=l27 lab=VCAS}
C {sky130_fd_pr/res_high_po.sym} 100 700 0 0 {name=RF2 W=0.35 L=20.83 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 80 700 0 0 {name=l28 lab=VSS}
T {20 kohm VG2 filter} -40 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 700 0 0 {name=RF4 W=0.35 L=20.83 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 280 700 0 0 {name=l29 lab=VSS}
T {20 kohm VG4 filter} 330 680 0 0 0.2 0.2 {}
T {Power-down clamps and fast-charge switches} -700 860 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -680 960 0 0 {name=MCL0 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -660 930 0 1 {name=l30 lab=NIB}
C {devices/lab_pin.sym} -700 960 0 0 {name=l31 lab=PDS}
C {devices/lab_pin.sym} -660 990 0 1 {name=l32 lab=VSS}
C {devices/lab_pin.sym} -660 960 0 1 {name=l33 lab=VSS}
T {mirror line clamp} -700 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -540 960 0 0 {name=MCLP L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -520 990 0 1 {name=l34 lab=NP}
C {devices/lab_pin.sym} -560 960 0 0 {name=l35 lab=PDS_B}
C {devices/lab_pin.sym} -520 930 0 1 {name=l36 lab=VDD}
C {devices/lab_pin.sym} -520 960 0 1 {name=l37 lab=VDD}
T {PMOS line clamp to VDD} -560 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 960 0 0 {name=MCL1 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 930 0 1 {name=l38 lab=VG1}
C {devices/lab_pin.sym} -420 960 0 0 {name=l39 lab=PDS}
C {devices/lab_pin.sym} -380 990 0 1 {name=l40 lab=VSS}
C {devices/lab_pin.sym} -380 960 0 1 {name=l41 lab=VSS}
T {VG1 clamp} -420 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -260 960 0 0 {name=MCL1R L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -240 930 0 1 {name=l42 lab=VG1R}
C {devices/lab_pin.sym} -280 960 0 0 {name=l43 lab=PDS}
C {devices/lab_pin.sym} -240 990 0 1 {name=l44 lab=VSS}
C {devices/lab_pin.sym} -240 960 0 1 {name=l45 lab=VSS}
T {replica gate clamp} -280 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -120 960 0 0 {name=MCL3 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -100 930 0 1 {name=l46 lab=VG3}
C {devices/lab_pin.sym} -140 960 0 0 {name=l47 lab=PDS}
C {devices/lab_pin.sym} -100 990 0 1 {name=l48 lab=VSS}
C {devices/lab_pin.sym} -100 960 0 1 {name=l49 lab=VSS}
T {VG3 clamp} -140 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 20 960 0 0 {name=MCL6 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 40 930 0 1 {name=l50 lab=VG6}
C {devices/lab_pin.sym} 0 960 0 0 {name=l51 lab=PDS}
C {devices/lab_pin.sym} 40 990 0 1 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 40 960 0 1 {name=l53 lab=VSS}
T {VG6 clamp} 0 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 960 0 0 {name=MCLC L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 930 0 1 {name=l54 lab=VCAS}
C {devices/lab_pin.sym} 140 960 0 0 {name=l55 lab=PDS}
C {devices/lab_pin.sym} 180 990 0 1 {name=l56 lab=VSS}
C {devices/lab_pin.sym} 180 960 0 1 {name=l57 lab=VSS}
T {cascode line clamp} 140 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 960 0 0 {name=MCL2 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 930 0 1 {name=l58 lab=VG2}
C {devices/lab_pin.sym} 280 960 0 0 {name=l59 lab=PDS}
C {devices/lab_pin.sym} 320 990 0 1 {name=l60 lab=VSS}
C {devices/lab_pin.sym} 320 960 0 1 {name=l61 lab=VSS}
T {VG2 clamp} 280 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 960 0 0 {name=MCL4 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 930 0 1 {name=l62 lab=VG4}
C {devices/lab_pin.sym} 420 960 0 0 {name=l63 lab=PDS}
C {devices/lab_pin.sym} 460 990 0 1 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 460 960 0 1 {name=l65 lab=VSS}
T {VG4 clamp} 420 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -680 1120 0 0 {name=MF1 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -660 1090 0 1 {name=l66 lab=VG1}
C {devices/lab_pin.sym} -700 1120 0 0 {name=l67 lab=FAST}
C {devices/lab_pin.sym} -660 1150 0 1 {name=l68 lab=VG1R}
C {devices/lab_pin.sym} -660 1120 0 1 {name=l69 lab=VSS}
T {shorts the VG1 filter during fast charge} -700 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 1120 0 0 {name=MF6 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 1090 0 1 {name=l70 lab=VG6}
C {devices/lab_pin.sym} -420 1120 0 0 {name=l71 lab=FAST}
C {devices/lab_pin.sym} -380 1150 0 1 {name=l72 lab=NIB}
C {devices/lab_pin.sym} -380 1120 0 1 {name=l73 lab=VSS}
T {shorts the VG6 filter during fast charge} -420 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -120 1120 0 0 {name=MF2 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -100 1150 0 1 {name=l74 lab=VG2}
C {devices/lab_pin.sym} -140 1120 0 0 {name=l75 lab=FAST_B}
C {devices/lab_pin.sym} -100 1090 0 1 {name=l76 lab=VCAS}
C {devices/lab_pin.sym} -100 1120 0 1 {name=l77 lab=VDD}
T {PMOS bypass, the line sits near VDD} -140 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 1120 0 0 {name=MF4 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 1150 0 1 {name=l78 lab=VG4}
C {devices/lab_pin.sym} 140 1120 0 0 {name=l79 lab=FAST_B}
C {devices/lab_pin.sym} 180 1090 0 1 {name=l80 lab=VCAS}
C {devices/lab_pin.sym} 180 1120 0 1 {name=l81 lab=VDD}
T {PMOS bypass, the line sits near VDD} 140 1170 0 0 0.2 0.2 {}
