* bias_bank: mirrors, replicas and cascode line with power-down clamps
*.ports in: IBIAS PDS PDS_B FAST FAST_B
*.ports out: VG1 VG1R VG2 VG3 VG4 VG6
*.ports inout: VDD VSS
.subckt bias_bank IBIAS VG1 VG1R VG2 VG3 VG4 VG6 PDS PDS_B FAST FAST_B VDD VSS
XMSW1 SWITCH_MID PDS IBIAS VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 ; IBIAS series switch, low-Vth because its source sits near 0.8 V
XMSW2 NIB PDS SWITCH_MID VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 ; second switch in the stack, cuts the off leakage at ff and 70 C
XMC0 NIB VCAS NB0 VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; cascode so MB0 sees the Vds of M6
XMB0 NB0 NIB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; reference, one M6 finger, M6 over 45
XMCL0 NIB PDS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirror line clamp

XMB1 NP NIB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 100 uA into the PMOS reference
XMP0 NP NP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=48 L=1 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 ; PMOS reference diode, low-Vth so the mirror keeps headroom at 1.08 V
XMCLP NP PDS_B VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; PMOS line clamp to VDD
XMP1 VG1R NP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=48 L=1 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 ; 104 uA into the VG1 replica, wide for 0.2 V of headroom at 1.08 V
XMP3 VG3 NP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=72 L=1 nf=8 ad=10.44 as=13.05 pd=74.32 ps=92.9 ; 125 uA into the M3 replica, wide for 0.2 V of headroom at 1.08 V

XRF1 VG1R VG1 VSS sky130_fd_pr__res_high_po W=0.35 L=20.83 ; 20 kohm VG1 filter
XMF1 VG1 FAST VG1R VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; shorts the VG1 filter during fast charge
XCG1 VG1 VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 ; VG1 bypass at the M1 gate
XMCL1 VG1 PDS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; VG1 clamp
XMCL1R VG1R PDS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; replica gate clamp

XMCL3 VG3 PDS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; VG3 clamp

XRF6 NIB VG6 VSS sky130_fd_pr__res_high_po W=0.35 L=20.83 ; 20 kohm VG6 filter
XMF6 VG6 FAST NIB VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; shorts the VG6 filter during fast charge
XMCL6 VG6 PDS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; VG6 clamp

XMCTOP CTOP PDS VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=0.18 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; cascode divider top switch, small beside 5 kohm at ss 1.08 V
XRC1 CTOP VCAS VSS sky130_fd_pr__res_high_po W=0.35 L=0.85 ; 5 kohm, cascode line at 0.94 VDD
XRC2 VCAS VSS VSS sky130_fd_pr__res_high_po W=0.35 L=125.7 ; 115 kohm, 10 uA in the divider
XMCLC VCAS PDS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; cascode line clamp
XRF2 VCAS VG2 VSS sky130_fd_pr__res_high_po W=0.35 L=20.83 ; 20 kohm VG2 filter
XMF2 VG2 FAST_B VCAS VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; PMOS bypass, the line sits near VDD
XMCL2 VG2 PDS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; VG2 clamp
XRF4 VCAS VG4 VSS sky130_fd_pr__res_high_po W=0.35 L=20.83 ; 20 kohm VG4 filter
XMF4 VG4 FAST_B VCAS VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; PMOS bypass, the line sits near VDD
XMCL4 VG4 PDS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; VG4 clamp

.ends bias_bank
