* Sielo top: core with the four coils as lumped L and series R (Q of 8 at 4 GHz)

.param q_coil=8 f_coil=4e9
.param l_s1=4n l_d1=4.8n l_d2=4.4n l_p=1.5n

.subckt sielo_top RFIN OUT IBIAS PD FC PDS READY_SEQ READY VDD VSS
Xcore RFIN OUT XS XD1 XD2 XG5 VB IBIAS PD FC PDS READY_SEQ READY VDD VSS sielo_core

* Ls1, source coil
Ls1 XS LS1_R {l_s1}
Rs1 LS1_R VSS {2*3.14159265*f_coil*l_s1/q_coil}

* Ld1 and Ld2, drain tanks
Ld1 VDD LD1_R {l_d1}
Rd1 LD1_R XD1 {2*3.14159265*f_coil*l_d1/q_coil}
Ld2 VDD LD2_R {l_d2}
Rd2 LD2_R XD2 {2*3.14159265*f_coil*l_d2/q_coil}

* Lp, series peaking into the follower
Lp XD2 LP_R {l_p}
Rp LP_R XG5 {2*3.14159265*f_coil*l_p/q_coil}

* Well junctions of the M1 p-well and its deep n-well at their drawn areas. The kit's pw2dn and ps2dn
* diodes stop the operating point and Magic extracts no diode for either, so their capacitance stands
* in here, outside the core. The extraction adds some well capacitance of its own on the same nets.
Cwell_pw VB VDD 200f
Cwell_dnw VDD VSS 110f
.ends sielo_top
