v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cs_stage: cascoded common-source gain stage between the two drain tanks,
4 mA from a 1.08 to 1.32 V supply, M3 mirrored from its one-finger replica through Rg3} -400 -380 0 0 0.35 0.35 {}
N -400 -260 300 -260 {lab=VDD}
N 300 -260 300 -230 {lab=VDD}
N -400 300 -260 300 {lab=VSS}
N -260 300 20 300 {lab=VSS}
N 20 300 160 300 {lab=VSS}
N 160 300 320 300 {lab=VSS}
N -260 270 -260 300 {lab=VSS}
N 20 150 20 300 {lab=VSS}
N 160 150 160 300 {lab=VSS}
N 320 190 320 300 {lab=VSS}
N -400 60 -260 60 {lab=XD1}
N -260 60 -260 30 {lab=XD1}
N -260 -30 -140 -30 {lab=G3}
N -140 -100 -140 -30 {lab=G3}
N -140 -30 -140 120 {lab=G3}
N -140 120 -20 120 {lab=G3}
N 20 -30 20 30 {lab=CASC}
N 20 30 20 90 {lab=CASC}
N 160 -30 160 30 {lab=CASC}
N 160 30 160 90 {lab=CASC}
N 20 30 160 30 {lab=CASC}
N 20 -90 20 -150 {lab=XD2}
N 160 -90 160 -150 {lab=XD2}
N 20 -150 160 -150 {lab=XD2}
N 160 -150 300 -150 {lab=XD2}
N 300 -170 300 -150 {lab=XD2}
N 300 -150 440 -150 {lab=XD2}
N -400 -200 -140 -200 {lab=VG3}
N -140 -200 -140 -160 {lab=VG3}
N -400 210 -260 210 {lab=VG4}
N 320 70 320 130 {lab=CR3}
N -400 -230 -360 -230 {lab=FAST}
C {devices/ipin.sym} -400 60 0 0 {name=p3 lab=XD1}
C {devices/opin.sym} 440 -150 0 0 {name=p4 lab=XD2}
C {devices/ipin.sym} -400 -200 0 0 {name=p5 lab=VG3}
C {devices/ipin.sym} -400 210 0 0 {name=p6 lab=VG4}
C {devices/ipin.sym} -400 -230 0 0 {name=p7 lab=FAST}
C {devices/iopin.sym} -400 -260 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 300 0 1 {name=p2 lab=VSS}
C {devices/lab_pin.sym} -360 -230 0 1 {name=l1 lab=FAST}
C {sky130_fd_pr/cap_mim_m3_1.sym} -260 0 0 0 {name=C1 W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {1 pF coupling, five times the M3 gate load} -390 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -140 -130 0 0 {name=RG3 W=0.35 L=9.78 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} -160 -130 0 0 {name=l2 lab=VSS}
T {10 kohm gate feed, 10 ns with C1} -110 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -280 -130 0 0 {name=MFG3 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -260 -160 0 1 {name=l3 lab=G3}
C {devices/lab_pin.sym} -300 -130 0 0 {name=l4 lab=FAST}
C {devices/lab_pin.sym} -260 -100 0 1 {name=l5 lab=VG3}
C {devices/lab_pin.sym} -260 -130 0 1 {name=l6 lab=VSS}
T {shorts Rg3 during fast charge} -390 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -60 0 0 {name=M4A L=0.15 W=80 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l7 lab=VG4}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 140 -60 0 0 {name=M4B L=0.15 W=80 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -60 0 0 {name=l9 lab=VG4}
C {devices/lab_pin.sym} 160 -60 0 1 {name=l10 lab=VSS}
T {M4 in two halves, low-Vth cascode as wide as M3} 180 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=M3A L=0.15 W=80 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 1 {name=l11 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 140 120 0 0 {name=M3B L=0.15 W=80 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 120 0 0 {name=l12 lab=G3}
C {devices/lab_pin.sym} 160 120 0 1 {name=l13 lab=VSS}
T {M3 in two halves, 4 mA at 25 uA/um} 180 150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 160 30 0 1 {name=l14 lab=CASC}
C {devices/lab_pin.sym} -140 -30 0 1 {name=l22 lab=G3}
C {sky130_fd_pr/res_high_po.sym} 300 -200 0 0 {name=RD2 W=6 L=1.02 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l15 lab=VSS}
T {120 ohm, damps the Ld2 tank and sets the stage gain} 330 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 40 0 0 {name=M4R L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 10 0 1 {name=l16 lab=VG3}
C {devices/lab_pin.sym} 280 40 0 0 {name=l17 lab=VG4}
C {devices/lab_pin.sym} 320 40 0 1 {name=l18 lab=VSS}
T {replica cascode beside M4} 360 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 160 0 0 {name=M3R L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 160 0 0 {name=l19 lab=VG3}
C {devices/lab_pin.sym} 320 160 0 1 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 320 100 0 1 {name=l21 lab=CR3}
T {one-finger M3 replica beside M3,
so the mirror sees the same surroundings} 360 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -260 240 0 0 {name=CG4 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {cascode gate AC ground} -390 250 0 0 0.2 0.2 {}
