* ctrl_buf: PD stretcher and switch drivers
*.ports in: PD FC
*.ports out: PDS PDS_B FAST FAST_B
*.ports inout: VDD VSS
.subckt ctrl_buf PD FC PDS PDS_B FAST FAST_B VDD VSS
XR2 PD pd_filtered VSS sky130_fd_pr__res_high_po W=0.35 L=8 ; about 8 kohm, with the gates on pd_filtered sets the trip width near 150 ps at tt
XM1 arm pd_filtered VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; sets the latch, unopposed while pd_filtered is high
XM2 arm latched VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; latch, low threshold for gain at mid-supply at ss
XM3 arm_supply pd_filtered VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cuts the leakage of XM4 at power-down
XM4 arm latched arm_supply VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; latch, low threshold for gain at mid-supply at ss, L=0.5 for leakage
XM5 latched arm VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; latch, low threshold for gain at mid-supply at ss
XM6 latched arm VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; latch, low threshold for gain at mid-supply at ss, L=0.5 for leakage while PD is low
XM7 latched reset VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; clears the latch at the end of the window
XM8 reset pd_filtered VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; no reset while PD is high
XM9 reset done_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; no reset until the window has passed
XM10 reset_supply pd_filtered VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; no reset while PD is high, off at power-down so L=0.18
XM11 reset done_b reset_supply VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; reset at the end of the window
XM12 fire_b latched VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; light load on the latch
XM13 fire_b latched VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; light load on the latch, off at power-down so L=0.18
XM14 fire fire_b VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; buffers the latch
XM15 fire fire_b VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=0.18 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; drives XM22, XM23 and the window
XM16 window1 fire VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; window delay
XM17 window1 fire VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; window delay, off at power-down
XM18 window2 window1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; window delay
XM19 window2 window1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; window delay
XM20 done_b window2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; window delay
XM21 done_b window2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; window delay, off at power-down
XM22 delay fire VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; empties C1 well within the window at ss
XM23 charge fire VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.18 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; small beside R1, L=0.18 for low leakage at power-down
XR1 charge delay VSS sky130_fd_pr__res_high_po W=0.35 L=58 ; about 57 kohm, sets the stretch with C1
XC1 delay VSS sky130_fd_pr__cap_mim_m3_1 W=7 L=7 ; 103 fF, bottom plate on VSS so no extra load
XM24 sense delay VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; ratio to XM25 keeps the release near mid-supply
XM25 sense delay VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; fast sense rise
XM26 delay sense VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; snaps the release once sense starts to fall, off at power-down
XM27 stretch_b sense VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; drives XM29 to XM32 at PD rise
XM28 stretch_b sense VDD VDD sky130_fd_pr__pfet_01v8 W=18 L=0.18 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 ; off at power-down, L=0.18 for leakage
XM29 PDS stretch_b VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 150 fF fall edge
XM30 PDS stretch_b VDD VDD sky130_fd_pr__pfet_01v8 W=52 L=0.15 nf=1 ad=15.08 as=15.08 pd=104.6 ps=104.6 ; 150 fF rise near 0.5 ns at ss
XM31 stretch stretch_b VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; taper to XM33
XM32 stretch stretch_b VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; taper to XM33, on at power-down
XM33 PDS_B stretch VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 150 fF fall edge
XM34 PDS_B stretch VDD VDD sky130_fd_pr__pfet_01v8 W=90 L=0.18 nf=2 ad=13.05 as=26.1 pd=90.58 ps=181.2 ; 150 fF rise, off at power-down so L=0.18
XM35 fc_b FC VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; light FC pin load
XM36 fc_b FC VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; drives XM37 to XM40
XM37 FAST fc_b VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 100 fF fall edge
XM38 FAST fc_b VDD VDD sky130_fd_pr__pfet_01v8 W=60 L=0.18 nf=2 ad=8.7 as=17.4 pd=60.58 ps=121.2 ; 100 fF rise, off at power-down so L=0.18
XM39 fc_buffered fc_b VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; taper to XM41
XM40 fc_buffered fc_b VDD VDD sky130_fd_pr__pfet_01v8 W=9 L=0.18 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; taper to XM42, off at power-down
XM41 FAST_B fc_buffered VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 100 fF fall edge
XM42 FAST_B fc_buffered VDD VDD sky130_fd_pr__pfet_01v8 W=36 L=0.15 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58 ; 100 fF rise, on at power-down
Cwire_arm arm VSS 1f ; estimated wire load
Cwire_delay delay VSS 1f ; estimated wire load
Cwire_sense sense VSS 1f ; estimated wire load
Cwire_pds PDS VSS 2f ; estimated wire load
Cwire_pds_b PDS_B VSS 2f ; estimated wire load
Cwire_fast FAST VSS 2f ; estimated wire load
Cwire_fast_b FAST_B VSS 2f ; estimated wire load
.ends ctrl_buf
