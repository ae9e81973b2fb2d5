Sielo leaf benches: each drawn leaf alone at 4 GHz

Vdd VDD 0 {vdd}

* cascode line of the bias bank, 115 kohm under 5 kohm
Vcas VCAS 0 {0.958 * vdd}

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
Ld2 VDD LD2_R 4n
Rcoil2 LD2_R XD2 {2 * 3.14159265 * 4e9 * 4n / 8}
Lp XD2 LP_R 1.5n
Rcoilp LP_R XG5_NEXT {2 * 3.14159265 * 4e9 * 1.5n / 8}
Iref6_next VDD VG6_NEXT 100u
XMC0_NEXT VG6_NEXT VCAS NB0_NEXT 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMB0_NEXT NB0_NEXT VG6_NEXT 0 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xsf_next XG5_NEXT OUT_NEXT VG6_NEXT VDD 0 sf_buffer
Rload_next OUT_NEXT 0 50

.control
set num_threads=1
op
ac lin 1 4e9 4e9
let sf_gain_db = vdb(OUT)
let cs_gain_db = vdb(XD2)
print sf_gain_db cs_gain_db
.endc
.end
