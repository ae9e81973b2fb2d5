Lossy transconductance stage with input and output reactance at 290 K, S-parameters and noise
.temp 16.85
vport1 in 0 dc 0 ac 1 portnum 1 z0 50
vport2 out 0 dc 0 ac 0 portnum 2 z0 50
rseries in gate 20
cgate gate 0 0.6p
rbias gate 0 300
gamp drain 0 gate 0 0.03
rdrain drain 0 400
cfeedback gate drain 20f
lout drain out 2n
rout out 0 150
.control
set num_threads=1
sp lin 4 3.5g 4.5g 1
set wr_singlescale
set wr_vecnames
wrdata amp.data S_1_1 S_2_1 S_1_2 S_2_2 Cy_1_1 Cy_1_2 Cy_2_1 Cy_2_2
wrdata amp_nf.data NF
.endc
.end
