Sielo model block: S-parameters and noise of the gain stage, XD1 to XD2

.include benches/model/gain_stage.spice

* XD1 is held at the input stage's operating point, dc_xd1 from its bench, through a choke, so that
* C1 and the wiring on XD1 see the voltage of the whole circuit.
Vhold1 HOLD1 0 {dc_xd1}
Lhold1 HOLD1 XD1 1

* 50 ohm ports through DC blocks
V1 PORT1 0 dc 0 ac 1 portnum 1 z0 50
Cblock1 PORT1 XD1 1
V2 PORT2 0 dc 0 ac 0 portnum 2 z0 50
Cblock2 PORT2 XD2 1

.control
set num_threads=1
op
print v(xd2)
sp lin 31 3.2G 4.7G 1
set wr_singlescale
set wr_vecnames
wrdata gain_stage.data S_1_1 S_2_1 S_1_2 S_2_2 Cy_1_1 Cy_1_2 Cy_2_1 Cy_2_2
.endc
.end
