* ctrl_buf: PD stretcher and switch drivers
*.ports in: PD FC
*.ports out: PDS PDS_B FAST FAST_B
*.ports inout: VDD VSS
.subckt ctrl_buf PD FC PDS PDS_B FAST FAST_B VDD VSS
XM1 delay PD VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; empties C1 within a 300 ps pulse at ss
XM2 charge PD VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.18 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; small beside R1, L=0.18 for low leakage at power-down
XR1 charge delay VSS sky130_fd_pr__res_high_po W=0.35 L=68 ; 67 kohm, stretch near 9 ns at tt
XC1 delay VSS sky130_fd_pr__cap_mim_m3_1 W=7 L=7 ; 103 fF, bottom plate on VSS so no extra load
XM3 sense delay VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; ratio to XM4 keeps the trip near mid-supply
XM4 sense delay VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; fast rise at PD, on at power-down
XM5 stretch_b sense VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; drives XM7 to XM10 at PD rise
XM6 stretch_b sense VDD VDD sky130_fd_pr__pfet_01v8 W=18 L=0.18 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 ; off at power-down, L=0.18 for leakage
XM7 PDS stretch_b VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 150 fF fall edge
XM8 PDS stretch_b VDD VDD sky130_fd_pr__pfet_01v8 W=52 L=0.15 nf=1 ad=15.08 as=15.08 pd=104.6 ps=104.6 ; 150 fF rise near 0.5 ns at ss
XM9 stretch stretch_b VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; taper to XM11
XM10 stretch stretch_b VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; taper to XM11, on at power-down
XM11 PDS_B stretch VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 150 fF fall edge
XM12 PDS_B stretch VDD VDD sky130_fd_pr__pfet_01v8 W=90 L=0.18 nf=2 ad=13.05 as=26.1 pd=90.58 ps=181.2 ; 150 fF rise, off at power-down so L=0.18
XM13 fc_b FC VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; light FC pin load
XM14 fc_b FC VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; drives XM15 to XM18
XM15 FAST fc_b VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 100 fF fall edge
XM16 FAST fc_b VDD VDD sky130_fd_pr__pfet_01v8 W=60 L=0.18 nf=2 ad=8.7 as=17.4 pd=60.58 ps=121.2 ; 100 fF rise, off at power-down so L=0.18
XM17 fc_buffered fc_b VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; taper to XM19
XM18 fc_buffered fc_b VDD VDD sky130_fd_pr__pfet_01v8 W=9 L=0.18 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; taper to XM20, off at power-down
XM19 FAST_B fc_buffered VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 100 fF fall edge
XM20 FAST_B fc_buffered VDD VDD sky130_fd_pr__pfet_01v8 W=36 L=0.15 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58 ; 100 fF rise, on at power-down
Cwire_delay delay VSS 1f ; estimated wire load
Cwire_pds PDS VSS 2f ; estimated wire load
Cwire_pds_b PDS_B VSS 2f ; estimated wire load
Cwire_fast FAST VSS 2f ; estimated wire load
Cwire_fast_b FAST_B VSS 2f ; estimated wire load
.ends ctrl_buf
