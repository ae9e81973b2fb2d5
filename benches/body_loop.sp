Sielo body-bias loop gain, M1 through XD1 and the divider back to the body

.include benches/include/reference.spice

* coil values from the top netlist
.include spice/sielo_top.spice

* supplies and reference
Vdd VDD 0 {vdd}
Xref IBIAS bench_reference

* control lines as ctrl_buf drives them while active
Xctrl PD FC PDS PDS_B FAST FAST_B 0 READY VDD 0 ctrl_buf
Vpd PD_SOURCE 0 0
Rpd PD_SOURCE PD 1k
Vfc FC_SOURCE 0 0
Rfc FC_SOURCE FC 1k

* The core as sielo_core joins it, with the body net cut between body_net (VB_DRIVE) and cg_stage (VB_LOAD)
Xcg RFIN XS XD1 VG1 VG1R VG2 VB_LOAD VDD 0 cg_stage
Xbody XD1 XS VB_DRIVE PDS PDS_B FAST FAST_B VDD 0 body_net
Xcs XD1 XD2 VG3 VG4 FAST VDD 0 cs_stage
Xsf XG5 OUT VG6 VDD 0 sf_buffer
Xbias IBIAS VG1 VG1R VG2 VG3 VG4 VG6 PDS PDS_B FAST FAST_B VDD 0 bias_bank

* coils and well junctions as sielo_top adds them
Ls1 XS LS1_R {l_s1}
Rs1 LS1_R 0 {2*3.14159265*f_coil*l_s1/q_coil}
Ld1 VDD LD1_R {l_d1}
Rd1 LD1_R XD1 {2*3.14159265*f_coil*l_d1/q_coil}
Ld2 VDD LD2_R {l_d2}
Rd2 LD2_R XD2 {2*3.14159265*f_coil*l_d2/q_coil}
Lp XD2 LP_R {l_p}
Rp LP_R XG5 {2*3.14159265*f_coil*l_p/q_coil}
Cwell_pw VB_LOAD VDD 200f
Cwell_dnw VDD 0 110f

* 50 ohm source and load
Rsource RFIN 0 50
Rload OUT 0 50

* Middlebrook's double injection: a series voltage and a shunt current at the cut, with sense sources
* on both sides. The divider's bypass makes the driving side low at RF, so one injection alone would misread.
Vsense_drive VB_DRIVE INJECT_A dc 0
Vinject INJECT_B INJECT_A dc 0 ac 1
Iinject 0 INJECT_B dc 0 ac 0
Vsense_load INJECT_B VB_LOAD dc 0

.control
set num_threads=1
save INJECT_A INJECT_B i(Vsense_drive) i(Vsense_load)
ac dec 20 10k 20G
let voltage_ratio = -v(INJECT_A) / v(INJECT_B)

alter @Vinject[acmag] = 0
alter @Iinject[acmag] = 1
ac dec 20 10k 20G
let current_ratio = -i(Vsense_drive) / i(Vsense_load)

let tv = ac1.voltage_ratio
let loop = (tv * current_ratio - 1) / (tv + current_ratio + 2)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)

* The loop never reaches unity gain, so its margin is the distance of the peak below 0 dB.
let failed = -1e30
let loop_max_db = failed
let peak_frequency = failed
let peak_phase = failed
meas ac loop_max_db max loop_db
meas ac peak_frequency max_at loop_db
meas ac peak_phase find loop_phase at=peak_frequency
if loop_max_db = failed | peak_frequency = failed | peak_phase = failed
  echo "body_loop: no loop gain measured"
  quit 1
end
let gain_margin_db = -loop_max_db
let peak_mhz = peak_frequency / 1e6
print gain_margin_db peak_mhz peak_phase
.endc
.end
