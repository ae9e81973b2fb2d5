Sielo leaf benches: each drawn leaf alone at 4 GHz

* coil values from the top netlist
.include spice/sielo_top.spice

Vdd VDD 0 {vdd}

* cascode line of the bias bank, 115 kohm under about 1 kohm
Vcas VCAS 0 {0.99 * vdd}

* sf_buffer driven at XG5 with the DC that XD2 gives through Lp, VG6 from the cascoded one-finger M6 reference
Vxg5 XG5 0 DC {vdd - 0.05} AC 1
Iref6 VDD VG6 100u
XMC0 VG6 VCAS NB0 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMB0 NB0 VG6 0 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xsf XG5 OUT VG6 VDD 0 sf_buffer
Rload OUT 0 50

* cs_stage driven at XD1, VG3 from 125 uA into its own replica, Ld2 to VDD, Lp into a follower and 50 ohm.
* The follower gets a mirror of its own, because a shared VG6 would carry one stage's signal into the other.
Vxd1 XD1 0 DC {vdd} AC 1
Iref3 VDD VG3 125u
Vfast FAST 0 0
Xcs XD1 XD2 VG3 VCAS FAST VDD 0 cs_stage
Ld2 VDD LD2_R {l_d2}
Rcoil2 LD2_R XD2 {2 * 3.14159265 * f_coil * l_d2 / q_coil}
Lp XD2 LP_R {l_p}
Rcoilp LP_R XG5_NEXT {2 * 3.14159265 * f_coil * l_p / q_coil}
Iref6_next VDD VG6_NEXT 100u
XMC0_NEXT VG6_NEXT VCAS NB0_NEXT 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMB0_NEXT NB0_NEXT VG6_NEXT 0 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xsf_next XG5_NEXT OUT_NEXT VG6_NEXT VDD 0 sf_buffer
Rload_next OUT_NEXT 0 50

* bias_bank alone: 100 uA into IBIAS, released and out of fast charge. VG1R and VG3 each feed a
* one-finger replica of M1 and of M3 under a replica cascode, as in cg_stage and cs_stage.
Iibias VDD IBIAS 100u
Vpds PDS 0 0
Vpdsb PDS_B 0 {vdd}
Vfast_bank FAST_BANK 0 0
Vfastb_bank FAST_B_BANK 0 {vdd}
Xbank IBIAS VG1 VG1R VG2 VG3 VG4 VG6_BANK PDS PDS_B FAST_BANK FAST_B_BANK VDD 0 bias_bank
XM2R REP1_OUT VG2 CR1 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1R CR1 VG1R 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vgate1 REP1_OUT VG1R 0
Vrep3 VG3_OUT VG3 0
XM4R VG3_OUT VG4 CR3 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM3R CR3 VG3 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
set num_threads=1
op
let bank_vg3_ua = -1e6 * i(Vrep3)
let bank_vg1r_ua = -1e6 * i(Vgate1)
print bank_vg3_ua bank_vg1r_ua
ac lin 1 4e9 4e9
let sf_gain_db = vdb(OUT)
let cs_gain_db = vdb(XD2)
print sf_gain_db cs_gain_db
.endc
.end
