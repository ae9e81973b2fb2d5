Sielo model block: S-parameters and noise of the input stage, RFIN to XD1

.include benches/model/input_stage.spice

* 50 ohm ports, the second through a DC block because XD1 sits near VDD
V1 RFIN 0 dc 0 ac 1 portnum 1 z0 50
V2 PORT2 0 dc 0 ac 0 portnum 2 z0 50
Cblock2 PORT2 XD1 1

.control
set num_threads=1
op
print v(xd1)
sp lin 31 3.2G 4.7G 1
set wr_singlescale
set wr_vecnames
wrdata input_stage.data S_1_1 S_2_1 S_1_2 S_2_2 Cy_1_1 Cy_1_2 Cy_2_1 Cy_2_2
.endc
.end
