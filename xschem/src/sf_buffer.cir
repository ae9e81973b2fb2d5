* sf_buffer: source follower into 50 ohm
*.ports in: XG5 VG6
*.ports out: OUT
*.ports inout: VDD VSS
.subckt sf_buffer XG5 OUT VG6 VDD VSS
XRG5 XG5 G5 VSS sky130_fd_pr__res_high_po W=20 L=0.51 ; 28 ohm gate stopper against the Lp source, L of 0.51 for the 0.35 um minimum drawn body
XM5A VDD G5 SRC VSS sky130_fd_pr__nfet_01v8_lvt W=50 L=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 ; half of M5, low-Vth lifts SRC for M6
XM5B VDD G5 SRC VSS sky130_fd_pr__nfet_01v8_lvt W=50 L=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 ; other half of M5
XM6A SRC VG6 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=75 L=0.3 nf=15 ad=11.6 as=11.6 pd=84.64 ps=84.64 ; a third of M6, 15 reference fingers
XM6B SRC VG6 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=75 L=0.3 nf=15 ad=11.6 as=11.6 pd=84.64 ps=84.64 ; second third of M6
XM6C SRC VG6 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=75 L=0.3 nf=15 ad=11.6 as=11.6 pd=84.64 ps=84.64 ; last third of M6, 4.5 mA in all
XCG6 VG6 VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 ; M6 gate bypass so its gate stays quiet
XCOUT OUT SRC sky130_fd_pr__cap_mim_m3_1 W=40 L=40 ; 3.2 pF, about 15 ohm at 3.2 GHz
.ends sf_buffer
