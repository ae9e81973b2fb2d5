* body_net: feedback body bias of M1 with power-down clamp and fast charge
*.ports in: PDS PDS_B FAST FAST_B
*.ports out: VB
*.ports inout: XD1 XS VDD VSS
.subckt body_net XD1 XS VB PDS PDS_B FAST FAST_B VDD VSS
XMTOP TOP PDS XD1 VDD sky130_fd_pr__pfet_01v8 W=8 L=0.18 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; top switch, well under 1 % of the divider at ss 1.08 V, 0.18 um for low leakage at PD
XRA TOP VB VSS sky130_fd_pr__res_high_po W=0.35 L=83.76 ; 77 kohm upper leg
XRB VB XS VSS sky130_fd_pr__res_high_po W=0.35 L=24.14 ; 23 kohm lower leg to XS, k = 0.23
XMCLAMP VB PDS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; grounds the body at PD
XMFTOP FTOP FAST_B XD1 VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 ; fast divider top switch, small beside 7.7 kohm so the ratio holds at ss
XRFA FTOP VB VSS sky130_fd_pr__res_high_po W=1 L=23.03 ; 7.7 kohm, ten times below the upper leg
XRFB VB FBOT VSS sky130_fd_pr__res_high_po W=1 L=6 ; 2.3 kohm, same ratio as the slow divider
XMFBOT FBOT FAST XS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; fast divider bottom switch, floats the tap when off
XCB VB VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 ; 1.9 pF body bypass so gmb acts at RF
.ends body_net
