6 dB pad at 290 K, S-parameters and noise correlation
.include pad6db.spice
.temp 16.85
vport1 in 0 dc 0 ac 1 portnum 1 z0 50
vport2 out 0 dc 0 ac 0 portnum 2 z0 50
xpad in out pad6db
.control
set num_threads=1
sp lin 4 3.5g 4.5g 1
set wr_singlescale
set wr_vecnames
wrdata pad.data S_1_1 S_2_1 S_1_2 S_2_2 Cy_1_1 Cy_1_2 Cy_2_1 Cy_2_2
.endc
.end
