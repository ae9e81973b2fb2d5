60 ohm input, transconductance into 100 ohm, S-parameters
vport1 in 0 dc 0 ac 1 portnum 1 z0 50
vport2 out 0 dc 0 ac 1 portnum 2 z0 50
rinput in 0 60
gamp out 0 in 0 0.04
routput out 0 100
.control
set num_threads=1
sp dec 20 0.1g 20g
set wr_singlescale
set wr_vecnames
wrdata sparam.data S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
