v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ctrl_buf: PD stretcher, switch drivers and READY's gate. A latch set through the PD filter decides and raises PDS at once. A short
pulse at the trip empties C1, and C1 recharging through R1 holds PDS for at least 5 ns from the trip, while a long PD is released
after gate delays. READY follows READY_SEQ only while PDS is low. Static current under 1 uA from 1.08 to 1.32 V.} -500 -300 0 0 0.35 0.35 {}
N -500 -120 1500 -120 {lab=VDD}
N -500 120 1500 120 {lab=VSS}
N -500 280 1500 280 {lab=VDD}
N -500 520 1500 520 {lab=VSS}
N -500 680 1500 680 {lab=VDD}
N -500 920 1500 920 {lab=VSS}
N -500 -30 -300 -30 {lab=PD}
N -300 30 -300 60 {lab=pd_filtered}
N -300 60 -180 60 {lab=pd_filtered}
N -140 90 -140 120 {lab=VSS}
N -140 30 -140 0 {lab=arm}
N -140 0 -20 0 {lab=arm}
N 20 -120 20 -90 {lab=VDD}
N 20 -30 20 0 {lab=latched}
N 20 0 20 30 {lab=latched}
N -20 -60 -20 0 {lab=arm}
N -20 0 -20 60 {lab=arm}
N 20 90 20 120 {lab=VSS}
N 20 0 180 0 {lab=latched}
N 220 -120 220 -90 {lab=VDD}
N 220 -30 220 0 {lab=fire_b}
N 220 0 220 30 {lab=fire_b}
N 180 -60 180 0 {lab=latched}
N 180 0 180 60 {lab=latched}
N 220 90 220 120 {lab=VSS}
N 220 0 380 0 {lab=fire_b}
N 420 -120 420 -90 {lab=VDD}
N 420 -30 420 0 {lab=fire}
N 420 0 420 30 {lab=fire}
N 380 -60 380 0 {lab=fire_b}
N 380 0 380 60 {lab=fire_b}
N 420 90 420 120 {lab=VSS}
N 420 0 500 0 {lab=fire}
N 620 -120 620 -90 {lab=VDD}
N 580 -60 580 0 {lab=discharge}
N 580 0 580 60 {lab=discharge}
N 620 90 620 120 {lab=VSS}
N 620 -30 700 -30 {lab=charge}
N 620 30 700 30 {lab=delay}
N 700 30 780 30 {lab=delay}
N 780 90 780 120 {lab=VSS}
N 780 30 840 30 {lab=delay}
N 840 30 840 0 {lab=delay}
N 840 0 880 0 {lab=delay}
N 920 -120 920 -90 {lab=VDD}
N 920 -30 920 0 {lab=sense}
N 920 0 920 30 {lab=sense}
N 880 -60 880 0 {lab=delay}
N 880 0 880 60 {lab=delay}
N 920 90 920 120 {lab=VSS}
N 920 0 1080 0 {lab=sense}
N 1120 -30 1120 0 {lab=stretch_b}
N 1120 0 1120 30 {lab=stretch_b}
N 1080 -60 1080 0 {lab=sense}
N 1080 0 1080 60 {lab=sense}
N 1120 90 1120 120 {lab=VSS}
N 1120 0 1280 0 {lab=stretch_b}
N 1320 -120 1320 -90 {lab=VDD}
N 1320 -30 1320 0 {lab=PDS}
N 1320 0 1320 30 {lab=PDS}
N 1280 -60 1280 0 {lab=stretch_b}
N 1280 0 1280 60 {lab=stretch_b}
N 1320 90 1320 120 {lab=VSS}
N 1320 0 1500 0 {lab=PDS}
N -500 400 -20 400 {lab=FC}
N 20 280 20 310 {lab=VDD}
N 20 370 20 400 {lab=fc_b}
N 20 400 20 430 {lab=fc_b}
N -20 340 -20 400 {lab=FC}
N -20 400 -20 460 {lab=FC}
N 20 490 20 520 {lab=VSS}
N 20 400 180 400 {lab=fc_b}
N 220 280 220 310 {lab=VDD}
N 220 370 220 400 {lab=FAST}
N 220 400 220 430 {lab=FAST}
N 180 340 180 400 {lab=fc_b}
N 180 400 180 460 {lab=fc_b}
N 220 490 220 520 {lab=VSS}
N 220 400 300 400 {lab=FAST}
N 420 280 420 310 {lab=VDD}
N 420 370 420 400 {lab=fc_buffered}
N 420 400 420 430 {lab=fc_buffered}
N 380 340 380 400 {lab=fc_b}
N 380 400 380 460 {lab=fc_b}
N 420 490 420 520 {lab=VSS}
N 420 400 580 400 {lab=fc_buffered}
N 620 280 620 310 {lab=VDD}
N 620 370 620 400 {lab=FAST_B}
N 620 400 620 430 {lab=FAST_B}
N 580 340 580 400 {lab=fc_buffered}
N 580 400 580 460 {lab=fc_buffered}
N 620 490 620 520 {lab=VSS}
N 620 400 720 400 {lab=FAST_B}
N 1120 280 1120 310 {lab=VDD}
N 1120 370 1120 400 {lab=stretch}
N 1120 400 1120 430 {lab=stretch}
N 1080 340 1080 400 {lab=stretch_b}
N 1080 400 1080 460 {lab=stretch_b}
N 1120 490 1120 520 {lab=VSS}
N 1120 400 1280 400 {lab=stretch}
N 1320 280 1320 310 {lab=VDD}
N 1320 370 1320 400 {lab=PDS_B}
N 1320 400 1320 430 {lab=PDS_B}
N 1280 340 1280 400 {lab=stretch}
N 1280 400 1280 460 {lab=stretch}
N 1320 490 1320 520 {lab=VSS}
N 1320 400 1500 400 {lab=PDS_B}
N 20 680 20 710 {lab=VDD}
N 20 770 20 800 {lab=window1}
N 20 800 20 830 {lab=window1}
N -20 740 -20 800 {lab=fire}
N -20 800 -20 860 {lab=fire}
N 20 890 20 920 {lab=VSS}
N 20 800 180 800 {lab=window1}
N 220 680 220 710 {lab=VDD}
N 220 770 220 800 {lab=window2}
N 220 800 220 830 {lab=window2}
N 180 740 180 800 {lab=window1}
N 180 800 180 860 {lab=window1}
N 220 890 220 920 {lab=VSS}
N 220 800 380 800 {lab=window2}
N 420 680 420 710 {lab=VDD}
N 420 770 420 800 {lab=done_b}
N 420 800 420 830 {lab=done_b}
N 380 740 380 800 {lab=window2}
N 380 800 380 860 {lab=window2}
N 420 890 420 920 {lab=VSS}
N 420 800 500 800 {lab=done_b}
N -500 1120 1500 1120 {lab=VDD}
N -500 1520 1500 1520 {lab=VSS}
N 20 1120 20 1150 {lab=VDD}
N 20 1210 20 1340 {lab=ready_seq_b}
N 20 1340 20 1430 {lab=ready_seq_b}
N 20 1490 20 1520 {lab=VSS}
N -500 1320 -20 1320 {lab=READY_SEQ}
N -20 1180 -20 1320 {lab=READY_SEQ}
N -20 1320 -20 1460 {lab=READY_SEQ}
N 20 1340 360 1340 {lab=ready_seq_b}
N 360 1340 380 1340 {lab=ready_seq_b}
N 360 1340 360 1460 {lab=ready_seq_b}
N 360 1460 380 1460 {lab=ready_seq_b}
N 420 1120 420 1150 {lab=VDD}
N 420 1210 420 1230 {lab=ready_stack1}
N 420 1290 420 1310 {lab=ready_stack2}
N 420 1370 420 1400 {lab=READY}
N 420 1400 420 1430 {lab=READY}
N 420 1400 580 1400 {lab=READY}
N 580 1400 740 1400 {lab=READY}
N 580 1400 580 1430 {lab=READY}
N 740 1400 740 1430 {lab=READY}
N 740 1400 900 1400 {lab=READY}
N 420 1490 420 1520 {lab=VSS}
N 580 1490 580 1520 {lab=VSS}
N 740 1490 740 1520 {lab=VSS}
N 1020 1120 1020 1150 {lab=VDD}
N 1020 1210 1020 1230 {lab=discharge_stack}
N 1020 1290 1020 1400 {lab=discharge}
N 1020 1400 1020 1430 {lab=discharge}
N 1020 1400 1180 1400 {lab=discharge}
N 1180 1400 1180 1430 {lab=discharge}
N 1180 1400 1300 1400 {lab=discharge}
N 1020 1490 1020 1520 {lab=VSS}
N 1180 1490 1180 1520 {lab=VSS}
N 1420 1120 1420 1150 {lab=VDD}
N 1420 1490 1420 1520 {lab=VSS}
C {devices/ipin.sym} -500 -30 0 0 {name=p1 lab=PD}
C {devices/ipin.sym} -500 400 0 0 {name=p2 lab=FC}
C {devices/opin.sym} 1500 0 0 0 {name=p3 lab=PDS}
C {devices/opin.sym} 1500 400 0 0 {name=p4 lab=PDS_B}
C {devices/opin.sym} 300 400 0 0 {name=p5 lab=FAST}
C {devices/opin.sym} 720 400 0 0 {name=p6 lab=FAST_B}
C {devices/ipin.sym} -500 1320 0 0 {name=p11 lab=READY_SEQ}
C {devices/opin.sym} 900 1400 0 0 {name=p12 lab=READY}
C {devices/iopin.sym} -500 -120 0 1 {name=p7 lab=VDD}
C {devices/iopin.sym} -500 120 0 1 {name=p8 lab=VSS}
C {devices/lab_pin.sym} -500 280 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -500 520 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -500 680 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} -500 920 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -300 0 0 0 {name=R2 W=0.35 L=8 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} -320 0 0 0 {name=l5 lab=VSS}
C {devices/lab_pin.sym} -240 60 0 1 {name=l6 lab=pd_filtered}
T {about 8 kohm, with the gates on pd_filtered
sets the trip width near 150 ps at tt} -480 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -160 60 0 0 {name=M1 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -140 60 0 1 {name=l7 lab=VSS}
T {sets the latch, unopposed while pd_filtered is high} -260 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -60 0 0 {name=M6 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 60 0 0 {name=M5 L=0.25 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 60 0 1 {name=l9 lab=VSS}
T {latch, low threshold for gain at mid-supply at ss,
PMOS L=0.5 for leakage while PD is low} -40 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=M13 L=0.18 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -60 0 1 {name=l10 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=M12 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 60 0 1 {name=l11 lab=VSS}
T {light load on the latch,
PMOS off at power-down so L=0.18} 160 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -60 0 0 {name=M15 L=0.18 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -60 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=M14 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 60 0 1 {name=l13 lab=VSS}
T {buffers the latch, drives the window,
the stretch_b NOR and READY's gate} 340 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -60 0 0 {name=M23 L=0.18 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -60 0 1 {name=l14 lab=VDD}
T {small beside R1, L=0.18 for low leakage at power-down} 560 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=M22 L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 60 0 1 {name=l15 lab=VSS}
T {empties C1 well within the discharge pulse at ss} 560 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 0 0 0 {name=R1 W=0.35 L=58 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 680 0 0 0 {name=l16 lab=VSS}
T {about 57 kohm, sets the stretch with C1} 720 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 60 0 0 {name=C1 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {103 fF, bottom plate on VSS so no extra load} 720 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -60 0 0 {name=M25 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -60 0 1 {name=l17 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 60 0 0 {name=M24 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 60 0 1 {name=l18 lab=VSS}
T {sense inverter, the ratio keeps
the release near mid-supply} 860 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -60 0 0 {name=M28 L=0.18 W=30 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -60 0 1 {name=l19 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 60 0 0 {name=M27 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 60 0 1 {name=l20 lab=VSS}
T {NOR of fire and sense under M43,
drives both output stages,
PMOS off at power-down so L=0.18} 1060 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -60 0 0 {name=M30 L=0.15 W=52 nf=1 ad=15.08 as=15.08 pd=104.6 ps=104.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -60 0 1 {name=l21 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 60 0 0 {name=M29 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 60 0 1 {name=l22 lab=VSS}
T {PDS driver, 150 fF edges near 0.5 ns at ss} 1260 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 340 0 0 {name=M36 L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 340 0 1 {name=l23 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 460 0 0 {name=M35 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 460 0 1 {name=l24 lab=VSS}
T {light FC pin load} -60 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 340 0 0 {name=M38 L=0.18 W=60 nf=2 ad=8.7 as=17.4 pd=60.58 ps=121.2 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 340 0 1 {name=l25 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 460 0 0 {name=M37 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 460 0 1 {name=l26 lab=VSS}
T {FAST driver, 100 fF edges,
PMOS off at power-down so L=0.18} 140 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 340 0 0 {name=M40 L=0.18 W=9 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 340 0 1 {name=l27 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 460 0 0 {name=M39 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 460 0 1 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 380 400 0 0 {name=l29 lab=fc_b}
T {taper to the FAST_B driver} 360 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 340 0 0 {name=M42 L=0.15 W=36 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 340 0 1 {name=l30 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 460 0 0 {name=M41 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 460 0 1 {name=l31 lab=VSS}
T {FAST_B driver, 100 fF edges, on at power-down} 560 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 340 0 0 {name=M32 L=0.15 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 340 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 460 0 0 {name=M31 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 460 0 1 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l34 lab=stretch_b}
T {taper to the PDS_B driver, on at power-down} 1040 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 340 0 0 {name=M34 L=0.18 W=90 nf=2 ad=13.05 as=26.1 pd=90.58 ps=181.2 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 340 0 1 {name=l35 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 460 0 0 {name=M33 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 460 0 1 {name=l36 lab=VSS}
T {PDS_B driver, 150 fF edges,
PMOS off at power-down so L=0.18} 1260 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 740 0 0 {name=M17 L=0.25 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 740 0 1 {name=l37 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 860 0 0 {name=M16 L=0.25 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 860 0 1 {name=l38 lab=VSS}
C {devices/lab_pin.sym} -20 800 0 0 {name=l39 lab=fire}
C {sky130_fd_pr/pfet_01v8.sym} 200 740 0 0 {name=M19 L=0.25 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 740 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 860 0 0 {name=M18 L=0.25 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 860 0 1 {name=l41 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 740 0 0 {name=M21 L=0.25 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 740 0 1 {name=l42 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 860 0 0 {name=M20 L=0.25 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 860 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 500 800 0 1 {name=l44 lab=done_b}
T {window delay of about 1 ns, long and narrow
devices, PMOS off at power-down} -40 960 0 0 0.2 0.2 {}
T {Latch feedback, reset and release, joined by name} 640 640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 740 0 0 {name=M3 L=0.18 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 710 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 640 740 0 0 {name=l46 lab=pd_filtered}
C {devices/lab_pin.sym} 680 740 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 680 770 0 1 {name=l48 lab=arm_supply}
T {cuts the leakage of M4 at power-down} 620 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 860 0 0 {name=M4 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 680 830 0 1 {name=l49 lab=arm_supply}
C {devices/lab_pin.sym} 640 860 0 0 {name=l50 lab=latched}
C {devices/lab_pin.sym} 680 860 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 680 890 0 1 {name=l52 lab=arm}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 860 0 0 {name=M2 L=0.25 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 830 0 1 {name=l53 lab=arm}
C {devices/lab_pin.sym} 800 860 0 0 {name=l54 lab=latched}
C {devices/lab_pin.sym} 840 860 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 840 890 0 1 {name=l56 lab=VSS}
T {latch, feeds arm back from latched} 780 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 860 0 0 {name=M7 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 830 0 1 {name=l57 lab=latched}
C {devices/lab_pin.sym} 960 860 0 0 {name=l58 lab=reset}
C {devices/lab_pin.sym} 1000 860 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1000 890 0 1 {name=l60 lab=VSS}
T {clears the latch at the end of the window} 940 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 740 0 0 {name=M10 L=0.18 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 710 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 1120 740 0 0 {name=l62 lab=pd_filtered}
C {devices/lab_pin.sym} 1160 740 0 1 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 1160 770 0 1 {name=l64 lab=reset_supply}
C {sky130_fd_pr/pfet_01v8.sym} 1140 860 0 0 {name=M11 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 830 0 1 {name=l65 lab=reset_supply}
C {devices/lab_pin.sym} 1120 860 0 0 {name=l66 lab=done_b}
C {devices/lab_pin.sym} 1160 860 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 1160 890 0 1 {name=l68 lab=reset}
T {reset once the window has passed and PD is low,
M10 off at power-down so L=0.18} 1100 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 860 0 0 {name=M8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 830 0 1 {name=l69 lab=reset}
C {devices/lab_pin.sym} 1280 860 0 0 {name=l70 lab=pd_filtered}
C {devices/lab_pin.sym} 1320 860 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1320 890 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 860 0 0 {name=M9 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 830 0 1 {name=l73 lab=reset}
C {devices/lab_pin.sym} 1420 860 0 0 {name=l74 lab=done_b}
C {devices/lab_pin.sym} 1460 860 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1460 890 0 1 {name=l76 lab=VSS}
T {no reset while PD is high or before the window ends} 1260 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 -260 0 0 {name=M26 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -290 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 800 -260 0 0 {name=l78 lab=sense}
C {devices/lab_pin.sym} 840 -260 0 1 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 840 -230 0 1 {name=l80 lab=delay}
T {snaps the release once sense starts to fall, off at power-down} 860 -290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -80 0 0 1 {name=n_arm lab=arm}
C {devices/lab_pin.sym} 100 0 0 1 {name=n_latched lab=latched}
C {devices/lab_pin.sym} 300 0 0 1 {name=n_fire_b lab=fire_b}
C {devices/lab_pin.sym} 500 0 0 1 {name=n_fire lab=fire}
C {devices/lab_pin.sym} 660 -30 0 1 {name=n_charge lab=charge}
C {devices/lab_pin.sym} 740 30 0 1 {name=n_delay lab=delay}
C {devices/lab_pin.sym} 1000 0 0 1 {name=n_sense lab=sense}
C {devices/lab_pin.sym} 1200 0 0 1 {name=n_stretch_b lab=stretch_b}
C {devices/lab_pin.sym} 100 400 0 1 {name=n_fc_b lab=fc_b}
C {devices/lab_pin.sym} 500 400 0 1 {name=n_fc_buffered lab=fc_buffered}
C {devices/lab_pin.sym} 1200 400 0 1 {name=n_stretch lab=stretch}
C {devices/lab_pin.sym} 100 800 0 1 {name=n_window1 lab=window1}
C {devices/lab_pin.sym} 300 800 0 1 {name=n_window2 lab=window2}
C {sky130_fd_pr/pfet_01v8.sym} 0 1180 0 0 {name=M49 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1180 0 1 {name=l81 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1460 0 0 {name=M50 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1460 0 1 {name=l82 lab=VSS}
T {light READY_SEQ pin load} -60 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1180 0 0 {name=M53 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1180 0 0 {name=l83 lab=sense}
C {devices/lab_pin.sym} 420 1180 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 1260 0 0 {name=M52 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1260 0 0 {name=l85 lab=fire}
C {devices/lab_pin.sym} 420 1260 0 1 {name=l86 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 1340 0 0 {name=M51 L=0.18 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1340 0 1 {name=l87 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 1460 0 0 {name=M54 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1460 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 1460 0 0 {name=M55 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1460 0 0 {name=l89 lab=fire}
C {devices/lab_pin.sym} 580 1460 0 1 {name=l90 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 1460 0 0 {name=M56 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 1460 0 0 {name=l91 lab=sense}
C {devices/lab_pin.sym} 740 1460 0 1 {name=l92 lab=VSS}
T {READY's gate, a NOR of ready_seq_b, fire and sense. It takes fire,
one stage ahead of PDS, so READY falls before PDS moves. M51 is off
at power-down so L=0.18, and READY rises slowly through the stack} 240 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1180 0 0 {name=M45 L=0.18 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1180 0 0 {name=l93 lab=window2}
C {devices/lab_pin.sym} 1020 1180 0 1 {name=l94 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1260 0 0 {name=M46 L=0.18 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1260 0 0 {name=l95 lab=fire_b}
C {devices/lab_pin.sym} 1020 1260 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1460 0 0 {name=M47 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1460 0 0 {name=l97 lab=fire_b}
C {devices/lab_pin.sym} 1020 1460 0 1 {name=l98 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1160 1460 0 0 {name=M48 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 1460 0 0 {name=l99 lab=window2}
C {devices/lab_pin.sym} 1180 1460 0 1 {name=l100 lab=VSS}
C {devices/lab_pin.sym} 1300 1400 0 1 {name=l101 lab=discharge}
T {discharge pulse, fire high and window2 not yet,
so C1 starts its recharge at the trip} 900 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1180 0 0 {name=M43 L=0.18 W=30 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1180 0 0 {name=l102 lab=fire}
C {devices/lab_pin.sym} 1420 1180 0 1 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 1420 1210 0 1 {name=l104 lab=stretch_supply}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1460 0 0 {name=M44 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1460 0 0 {name=l105 lab=fire}
C {devices/lab_pin.sym} 1420 1460 0 1 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 1420 1430 0 1 {name=l107 lab=stretch_b}
T {stretch_b NOR with M28 and M27, so a long PD
releases PDS as soon as fire falls, off at power-down} 1300 1560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1120 -90 0 1 {name=l108 lab=stretch_supply}
C {devices/lab_pin.sym} -500 1120 0 0 {name=l109 lab=VDD}
C {devices/lab_pin.sym} -500 1520 0 0 {name=l110 lab=VSS}
T {READY gate, C1 discharge pulse and the stretch_b NOR, joined by name} 640 1040 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 580 0 0 0 {name=l111 lab=discharge}
C {devices/lab_pin.sym} 360 1340 0 1 {name=n_ready_seq_b lab=ready_seq_b}
C {devices/lab_pin.sym} 420 1210 0 1 {name=n_ready_stack1 lab=ready_stack1}
C {devices/lab_pin.sym} 420 1290 0 1 {name=n_ready_stack2 lab=ready_stack2}
C {devices/lab_pin.sym} 1020 1210 0 1 {name=n_discharge_stack lab=discharge_stack}
