Sielo input stage: cg_stage and body_net between their coils, biased by bias_bank

.include benches/include/reference.spice

* coil values from the top netlist
.include spice/sielo_top.spice

* supplies and reference
Vdd VDD 0 {vdd}
Xref IBIAS bench_reference

* control lines as ctrl_buf holds them in normal operation
Vpds PDS_SOURCE 0 0
Rpds PDS_SOURCE PDS 1k
Vpds_b PDS_B_SOURCE 0 {vdd}
Rpds_b PDS_B_SOURCE PDS_B 1k
Vfast FAST_SOURCE 0 0
Rfast FAST_SOURCE FAST 1k
Vfast_b FAST_B_SOURCE 0 {vdd}
Rfast_b FAST_B_SOURCE FAST_B 1k

Xbias IBIAS VG1 VG1R VG2 VG3 VG4 VG6 PDS PDS_B FAST FAST_B VDD 0 bias_bank
Xcg RFIN XS XD1 VG1 VG1R VG2 VB VDD 0 cg_stage
Xbody XD1 XS VB PDS PDS_B FAST FAST_B VDD 0 body_net

* Ls1 and Ld1 with the series resistance of a Q of 8 at 4 GHz, Ls1's current sensed at ground
Ls1 XS LS1_R {l_s1}
Rs1 LS1_R LS1_SENSE {2*3.14159265*f_coil*l_s1/q_coil}
Vls1 LS1_SENSE 0 0
Ld1 VDD LD1_R {l_d1}
Rd1 LD1_R XD1 {2*3.14159265*f_coil*l_d1/q_coil}

* well junctions, as spice/sielo_top.spice stands them in
Cwell_pw VB VDD 200f
Cwell_dnw VDD 0 110f

* 50 ohm source, 1 V open circuit
Vsource SOURCE 0 dc 0 ac 1
Rsource SOURCE RFIN 50

.control
set num_threads=1
op
let vbs_v = v(vb) - v(xs)
let stage_ma = i(vls1) * 1000
print vbs_v stage_ma
ac lin 1 4G 4G
let gain_db = db(v(xd1) / 0.5)
print gain_db
.endc
.end
