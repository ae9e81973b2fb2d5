* cs_stage: cascoded common-source gain stage
*.ports in: XD1 VG3 VG4 FAST
*.ports out: XD2
*.ports inout: VDD VSS
.subckt cs_stage XD1 XD2 VG3 VG4 FAST VDD VSS
XC1 G3 XD1 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 ; 1 pF coupling, five times the M3 gate load
XRG3 VG3 G3 VSS sky130_fd_pr__res_high_po W=0.35 L=9.78 ; 10 kohm gate feed, 10 ns with C1
XMFG3 G3 FAST VG3 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; shorts Rg3 during fast charge
XM3A CASC G3 VSS VSS sky130_fd_pr__nfet_01v8 W=80 L=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 ; half of M3, 4 mA at 25 uA/um
XM3B CASC G3 VSS VSS sky130_fd_pr__nfet_01v8 W=80 L=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 ; other half of M3
XM4A XD2 VG4 CASC VSS sky130_fd_pr__nfet_01v8_lvt W=80 L=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 ; low-Vth cascode, same width as M3
XM4B XD2 VG4 CASC VSS sky130_fd_pr__nfet_01v8_lvt W=80 L=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 ; other half of M4
XM3R CR3 VG3 VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; one-finger M3 replica beside M3, so the mirror sees the same surroundings
XM4R VG3 VG4 CR3 VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; replica cascode beside M4
XRD2 VDD XD2 VSS sky130_fd_pr__res_high_po W=6 L=1.02 ; 120 ohm, damps the Ld2 tank and sets the stage gain
XCG4 VG4 VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 ; cascode gate AC ground
.ends cs_stage
