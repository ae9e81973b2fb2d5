Well diodes of M1 with the kit's sky130.lib.spice models
.lib /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.temp 27

* body divider as in body_net, fed from its operating point at tt
Vxd1 XD1 0 1.12
Vxs XS 0 0.08
Vdd VDD 0 1.2
XRA XD1 VB 0 sky130_fd_pr__res_high_po w=0.35 l=83.76
XRB VB XS 0 sky130_fd_pr__res_high_po w=0.35 l=24.14
D1 VB VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=612.9 pj=102.4

* junction capacitances at the same bias, read by a 1 MHz probe
Vpw PW 0 dc 0.3 ac 1
D2 PW VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=612.9 pj=102.4
Vsub SUB 0 dc 0 ac 1
D3 SUB VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=798.5 pj=116

.control
set num_threads=1
op
print v(VB) @d1[id] > well_diode_op.txt
ac lin 1 1meg 1meg
let c_pw = abs(i(Vpw)) / (2 * 3.14159265 * 1e6)
let c_dnw = abs(i(Vsub)) / (2 * 3.14159265 * 1e6)
print c_pw c_dnw > well_diode_ac.txt
.endc
.end
