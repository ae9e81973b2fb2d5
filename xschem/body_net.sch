v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {body_net: feedback body bias of M1. The slow divider holds VB at 0.23 of XD1 above XS, the fast one
of equal ratio parallels it while FAST is high, and PDS opens both at the top and grounds the body.} -400 -460 0 0 0.35 0.35 {}
N -400 -300 20 -300 {lab=XD1}
N 20 -300 220 -300 {lab=XD1}
N 20 -300 20 -270 {lab=XD1}
N 220 -300 220 -270 {lab=XD1}
N 20 -210 20 -150 {lab=TOP}
N 20 -90 20 -60 {lab=VB}
N 20 -60 220 -60 {lab=VB}
N 20 -60 20 -30 {lab=VB}
N 220 -210 220 -150 {lab=FTOP}
N 220 -90 220 -60 {lab=VB}
N 220 -60 220 -30 {lab=VB}
N 220 -60 400 -60 {lab=VB}
N 400 -60 480 -60 {lab=VB}
N 480 -60 560 -60 {lab=VB}
N 480 -60 480 -30 {lab=VB}
N 220 30 220 50 {lab=FBOT}
N -400 140 20 140 {lab=XS}
N 20 140 220 140 {lab=XS}
N 20 30 20 140 {lab=XS}
N 220 110 220 140 {lab=XS}
N -400 200 400 200 {lab=VSS}
N 400 200 480 200 {lab=VSS}
N 400 0 400 200 {lab=VSS}
N 480 30 480 200 {lab=VSS}
C {devices/iopin.sym} -400 -300 0 1 {name=p1 lab=XD1}
C {devices/iopin.sym} -400 140 0 1 {name=p2 lab=XS}
C {devices/opin.sym} 560 -60 0 0 {name=p3 lab=VB}
C {devices/ipin.sym} -380 -200 0 0 {name=p4 lab=PDS}
C {devices/ipin.sym} -380 -170 0 0 {name=p5 lab=PDS_B}
C {devices/ipin.sym} -380 -140 0 0 {name=p6 lab=FAST}
C {devices/ipin.sym} -380 -110 0 0 {name=p7 lab=FAST_B}
C {devices/iopin.sym} -400 -360 0 1 {name=p8 lab=VDD}
C {devices/iopin.sym} -400 200 0 1 {name=p9 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -240 0 0 {name=MTOP L=0.18 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l1 lab=PDS}
C {devices/lab_pin.sym} 20 -240 0 1 {name=l2 lab=VDD}
T {top switch, well under 1 % of the divider at ss 1.08 V,
0.18 um for low leakage at PD} -260 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 20 -120 0 0 {name=RA W=0.35 L=64 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 -120 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l4 lab=TOP}
T {upper leg, 10 units of 6.4 um in series, L is
their sum, 77 kohm in the extraction} -300 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 20 0 0 0 {name=RB W=0.35 L=19.2 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 0 0 0 {name=l5 lab=VSS}
T {lower leg to XS, 3 units of the same array,
23 kohm, k = 3/13 whatever the sheet and heads} -300 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -240 0 0 {name=MFTOP L=0.18 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -240 0 0 {name=l6 lab=FAST_B}
C {devices/lab_pin.sym} 220 -240 0 1 {name=l7 lab=VDD}
T {fast divider top switch, small beside
7.7 kohm so the ratio holds at ss} 260 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 220 -120 0 0 {name=RFA W=1 L=12.4 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 200 -120 0 0 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 220 -180 0 1 {name=l9 lab=FTOP}
T {10 units of 1.24 um, 7.7 kohm in the extraction,
ten times below the upper leg} 260 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 220 0 0 0 {name=RFB W=1 L=3.72 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 200 0 0 0 {name=l10 lab=VSS}
T {3 units of the fast array, 2.3 kohm,
the same 3/13 as the slow divider} 260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 80 0 0 {name=MFBOT L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 80 0 0 {name=l11 lab=FAST}
C {devices/lab_pin.sym} 220 80 0 1 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 220 40 0 1 {name=l13 lab=FBOT}
T {fast divider bottom switch, floats the tap when off} 260 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -30 0 0 {name=CB W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {1.9 pF body bypass so gmb acts at RF} 340 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 0 0 0 {name=MCLAMP L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 0 0 0 {name=l14 lab=PDS}
C {devices/lab_pin.sym} 480 0 0 1 {name=l15 lab=VSS}
T {grounds the body at PD} 520 10 0 0 0.2 0.2 {}
