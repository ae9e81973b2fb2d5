* cg_stage: common-gate input device with its cascode
*.ports in: RFIN VG1 VG2
*.ports out: XD1
*.ports inout: XS VB VDD VSS
.subckt cg_stage RFIN XS XD1 VG1 VG2 VB VDD VSS
XM1A CASC VG1 XS VB sky130_fd_pr__nfet_01v8 W=60 L=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 ; half of M1, 21 uA/um keeps 2.5 mA in moderate inversion
XM1B CASC VG1 XS VB sky130_fd_pr__nfet_01v8 W=60 L=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 ; other half, the model bins stop at 100 um
XM2A XD1 VG2 CASC VSS sky130_fd_pr__nfet_01v8_lvt W=60 L=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 ; low-Vth cascode leaves M1 its Vds at 1.08 V
XM2B XD1 VG2 CASC VSS sky130_fd_pr__nfet_01v8_lvt W=60 L=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 ; other half of M2
XCIN XS RFIN sky130_fd_pr__cap_mim_m3_1 W=40 L=40 ; 3.2 pF, about 15 ohm at 3.2 GHz
XRD1 VDD XD1 VSS sky130_fd_pr__res_high_po W=4 L=11.36 ; 1 kohm, damps the Ld1 tank, high enough to keep its noise small
XCG2 VG2 VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 ; cascode gate AC ground
D1 VB VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=900 pj=120 ; isolated p-well of M1 and replica, 30 by 30 um
D2 VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=1600 pj=160 ; deep n-well to substrate, 40 by 40 um
Cwell_pw VB VDD 300f ; p-well junction of D1 at 0.9 V reverse, stands in for D1 in simulation
Cwell_dnw VDD VSS 200f ; deep n-well junction of D2, stands in for D2 in simulation
Cbottom_cin RFIN VSS 48f ; MIM bottom plate on the pad side
Cwire_xs XS VSS 15f ; source strap and coil pin
Cwire_casc CASC VSS 5f ; M1 to M2 strap
Cwire_xd1 XD1 VSS 20f ; drain strap to Ld1 pin and C1
.ends cg_stage
