v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sf_buffer: source follower that drives the 50 ohm load through Cout,
4.5 mA from a 1.08 to 1.32 V supply, M6 mirrored from the NIB reference through VG6} -300 -320 0 0 0.35 0.35 {}
N -300 -200 20 -200 {lab=VDD}
N 20 -200 160 -200 {lab=VDD}
N 20 -200 20 -130 {lab=VDD}
N 160 -200 160 -130 {lab=VDD}
N -300 300 -160 300 {lab=VSS}
N -160 300 20 300 {lab=VSS}
N 20 300 160 300 {lab=VSS}
N 160 300 300 300 {lab=VSS}
N 20 230 20 300 {lab=VSS}
N 160 230 160 300 {lab=VSS}
N 300 230 300 300 {lab=VSS}
N -160 230 -160 300 {lab=VSS}
N -300 -130 -160 -130 {lab=XG5}
N -160 -70 -160 -50 {lab=G5}
N -160 -50 -60 -50 {lab=G5}
N -60 -50 -60 -100 {lab=G5}
N -60 -100 -20 -100 {lab=G5}
N -60 -50 100 -50 {lab=G5}
N 100 -50 100 -100 {lab=G5}
N 100 -100 120 -100 {lab=G5}
N 20 -70 20 60 {lab=SRC}
N 160 -70 160 60 {lab=SRC}
N 20 60 160 60 {lab=SRC}
N 160 60 300 60 {lab=SRC}
N 300 60 440 60 {lab=SRC}
N 20 60 20 170 {lab=SRC}
N 160 60 160 170 {lab=SRC}
N 300 60 300 170 {lab=SRC}
N 440 0 440 -40 {lab=OUT}
N 440 -40 560 -40 {lab=OUT}
N -300 140 -160 140 {lab=VG6}
N -160 140 -60 140 {lab=VG6}
N -160 140 -160 170 {lab=VG6}
N -60 140 -60 200 {lab=VG6}
N -60 200 -20 200 {lab=VG6}
C {devices/ipin.sym} -300 -130 0 0 {name=p1 lab=XG5}
C {devices/opin.sym} 560 -40 0 0 {name=p2 lab=OUT}
C {devices/ipin.sym} -300 140 0 0 {name=p3 lab=VG6}
C {devices/iopin.sym} -300 -200 0 1 {name=p4 lab=VDD}
C {devices/iopin.sym} -300 300 0 1 {name=p5 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -160 -100 0 0 {name=RG5 W=20 L=0.51 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} -180 -100 0 0 {name=l1 lab=VSS}
T {28 ohm gate stopper against the Lp source,
L of 0.51 for the 0.35 um minimum drawn body} -300 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -100 0 0 {name=M5A L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l2 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 140 -100 0 0 {name=M5B L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 160 -100 0 1 {name=l3 lab=VSS}
T {M5 in two halves, low-Vth lifts SRC for M6} 200 -140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 100 -100 0 0 {name=l4 lab=G5}
C {devices/lab_pin.sym} 440 60 0 1 {name=l5 lab=SRC}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 30 0 0 {name=COUT W=40 L=40 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {3.2 pF, about 15 ohm at 3.2 GHz} 470 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M6A L=0.3 W=75 nf=15 ad=11.6 as=11.6 pd=84.64 ps=84.64 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 200 0 1 {name=l6 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 140 200 0 0 {name=M6B L=0.3 W=75 nf=15 ad=11.6 as=11.6 pd=84.64 ps=84.64 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 160 200 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 120 200 0 0 {name=l8 lab=VG6}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 200 0 0 {name=M6C L=0.3 W=75 nf=15 ad=11.6 as=11.6 pd=84.64 ps=84.64 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 300 200 0 1 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 260 200 0 0 {name=l10 lab=VG6}
T {M6 in thirds of 15 reference fingers each, 4.5 mA in all} 340 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -160 200 0 0 {name=CG6 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {M6 gate bypass so its gate stays quiet} -300 240 0 0 0.2 0.2 {}
