* cg_stage: common-gate input device with its cascode
*.ports in: RFIN VG1 VG2
*.ports out: XD1
*.ports inout: XS VB VG1R VDD VSS
.subckt cg_stage RFIN XS XD1 VG1 VG1R VG2 VB VDD VSS
XM1A CASC VG1 XS VB sky130_fd_pr__nfet_01v8 W=60 L=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 ; a third of M1, 3 mA in 180 um keeps VGS low enough for the replica mirror at 1.08 V
XM1B CASC VG1 XS VB sky130_fd_pr__nfet_01v8 W=60 L=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 ; second third, the model bins stop at 100 um
XM1C CASC VG1 XS VB sky130_fd_pr__nfet_01v8 W=60 L=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 ; last third of M1
XM2A XD1 VG2 CASC VB sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=44.64 ps=55.24 ; half of M2, in the M1 p-well so the forward body lowers its VGS and leaves M1 0.19 V at ss 1.08 V
XM2B XD1 VG2 CASC VB sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=44.64 ps=55.24 ; other half of M2, 80 um in all because its gate capacitance sets the cascode noise at 4.7 GHz
XM2R VG1R VG2 CR1 VB sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; replica cascode in the same p-well, so the replica sees the drain voltage of M1
XM1R CR1 VG1R XS VB sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; one M1 finger, N = 36, source on XS so it sees the VGS and VBS of M1 whatever the coil's resistance
XCIN XS RFIN sky130_fd_pr__cap_mim_m3_1 W=40 L=40 ; 3.2 pF, about 15 ohm at 3.2 GHz
XRD1 VDD XD1 VSS sky130_fd_pr__res_high_po W=4 L=45.4 ; 4 kohm, light damping of the Ld1 tank, high so its noise stays small at ss and 70 C
XCG2 VG2 VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 ; cascode gate AC ground
D1 VB VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=612.9 pj=102.4 ; isolated p-well of M1, M2 and their replicas, 32.1 by 19.1 um inside the n-well ring
D2 VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=798.5 pj=116 ; deep n-well to substrate, 35.5 by 22.5 um
.ends cg_stage
