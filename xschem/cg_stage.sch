v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cg_stage: common-gate input device M1 with its cascode M2 and its replica, all in one isolated
p-well on VB, 3 mA from a 1.08 to 1.32 V supply. The body divider in body_net holds VB 0.22 to 0.28 V above XS.} -500 -440 0 0 0.35 0.35 {}
N -500 -320 300 -320 {lab=VDD}
N 300 -320 300 -290 {lab=VDD}
N -500 160 -300 160 {lab=RFIN}
N -300 100 -300 60 {lab=XS}
N -300 60 -150 60 {lab=XS}
N -150 60 -120 60 {lab=XS}
N -120 60 20 60 {lab=XS}
N 20 60 140 60 {lab=XS}
N 140 60 280 60 {lab=XS}
N -150 60 -150 200 {lab=XS}
N -120 30 -120 60 {lab=XS}
N 20 30 20 60 {lab=XS}
N 140 30 140 60 {lab=XS}
N 280 30 280 60 {lab=XS}
N 20 -30 20 -60 {lab=CASC}
N 140 -30 140 -60 {lab=CASC}
N 280 -30 280 -60 {lab=CASC}
N 20 -60 140 -60 {lab=CASC}
N 140 -60 280 -60 {lab=CASC}
N 20 -90 20 -60 {lab=CASC}
N 140 -90 140 -60 {lab=CASC}
N 20 -150 20 -200 {lab=XD1}
N 140 -150 140 -200 {lab=XD1}
N 20 -200 140 -200 {lab=XD1}
N 140 -200 300 -200 {lab=XD1}
N 300 -230 300 -200 {lab=XD1}
N 300 -200 500 -200 {lab=XD1}
N -120 -90 -120 -30 {lab=CR1}
N -120 -150 -120 -250 {lab=VG1R}
N -120 -250 -500 -250 {lab=VG1R}
C {devices/ipin.sym} -500 160 0 0 {name=p1 lab=RFIN}
C {devices/iopin.sym} -150 200 1 0 {name=p2 lab=XS}
C {devices/opin.sym} 500 -200 0 0 {name=p3 lab=XD1}
C {devices/ipin.sym} -500 -40 0 0 {name=p4 lab=VG1}
C {devices/iopin.sym} -500 -250 0 1 {name=p5 lab=VG1R}
C {devices/ipin.sym} -500 -120 0 0 {name=p6 lab=VG2}
C {devices/iopin.sym} -500 240 0 1 {name=p7 lab=VB}
C {devices/iopin.sym} -500 -320 0 1 {name=p8 lab=VDD}
C {devices/iopin.sym} -500 280 0 1 {name=p9 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 130 0 0 {name=CIN W=40 L=40 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {3.2 pF, about 15 ohm at 3.2 GHz} -440 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -140 0 0 0 {name=M1R L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -160 0 0 0 {name=l1 lab=VG1R}
C {devices/lab_pin.sym} -120 0 0 1 {name=l2 lab=VB}
T {one M1 finger, N = 36, source on XS so it sees
the VGS and VBS of M1 whatever the coil's resistance} -480 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -140 -120 0 0 {name=M2R L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -160 -120 0 0 {name=l3 lab=VG2}
C {devices/lab_pin.sym} -120 -120 0 1 {name=l4 lab=VB}
C {devices/lab_pin.sym} -120 -60 0 1 {name=l5 lab=CR1}
T {replica cascode in the same p-well,
so the replica sees the drain voltage of M1} -480 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1A L=0.15 W=60 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=VG1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l7 lab=VB}
C {sky130_fd_pr/nfet_01v8.sym} 120 0 0 0 {name=M1B L=0.15 W=60 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 100 0 0 0 {name=l8 lab=VG1}
C {devices/lab_pin.sym} 140 0 0 1 {name=l9 lab=VB}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=M1C L=0.15 W=60 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 0 0 0 {name=l10 lab=VG1}
C {devices/lab_pin.sym} 280 0 0 1 {name=l11 lab=VB}
T {M1 in thirds, 3 mA in 180 um keeps VGS low enough
for the replica mirror at 1.08 V, the model bins stop at 100 um} 320 0 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 -60 0 1 {name=l12 lab=CASC}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -120 0 0 {name=M2A L=0.15 W=40 nf=8 ad=5.8 as=7.25 pd=44.64 ps=55.24 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l13 lab=VG2}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l14 lab=VB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 120 -120 0 0 {name=M2B L=0.15 W=40 nf=8 ad=5.8 as=7.25 pd=44.64 ps=55.24 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 100 -120 0 0 {name=l15 lab=VG2}
C {devices/lab_pin.sym} 140 -120 0 1 {name=l16 lab=VB}
T {M2 in halves, in the M1 p-well so the forward body lowers its VGS and leaves M1 0.19 V at ss 1.08 V,
80 um in all because its gate capacitance sets the cascode noise at 4.7 GHz} 180 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -260 0 0 {name=RD1 W=4 L=45.4 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 280 -260 0 0 {name=l17 lab=VSS}
T {4 kohm, light damping of the Ld1 tank,
high so its noise stays small at ss and 70 C} 330 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 -90 0 0 {name=CG2 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -400 -120 0 0 {name=l18 lab=VG2}
C {devices/lab_pin.sym} -400 -60 0 0 {name=l19 lab=VSS}
T {cascode gate AC ground} -470 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 200 200 0 0 {name=D1 model=model__parasitic__diode_pw2dn area=612.9 perim=102.4 spiceprefix="" spice_ignore=true}
C {devices/lab_pin.sym} 200 230 0 0 {name=l20 lab=VB}
C {devices/lab_pin.sym} 200 170 0 0 {name=l21 lab=VDD}
T {isolated p-well of M1, M2 and their replicas, 32.1 by 19.1 um, left out of simulation,
sielo_top carries its capacitance} 230 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 200 320 0 0 {name=D2 model=model__parasitic__diode_ps2dn area=798.5 perim=116 spiceprefix="" spice_ignore=true}
C {devices/lab_pin.sym} 200 350 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 200 290 0 0 {name=l23 lab=VDD}
T {deep n-well to substrate, 35.5 by 22.5 um, left out of simulation likewise} 230 330 0 0 0.2 0.2 {}
