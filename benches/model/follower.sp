Sielo model block: S-parameters and noise of the follower, XD2 through Lp to OUT

.include benches/model/follower.spice

* XD2 is held at the gain stage's operating point, dc_xd2 from its bench, through a choke, since M5's
* gate takes its bias from XD2 through Lp.
Vhold1 HOLD1 0 {dc_xd2}
Lhold1 HOLD1 XD2 1

* 50 ohm ports, the first through a DC block, the second straight at OUT as in the whole circuit
V1 PORT1 0 dc 0 ac 1 portnum 1 z0 50
Cblock1 PORT1 XD2 1
V2 OUT 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
op
print v(xd2)
sp lin 31 3.2G 4.7G 1
set wr_singlescale
set wr_vecnames
wrdata follower.data S_1_1 S_2_1 S_1_2 S_2_2 Cy_1_1 Cy_1_2 Cy_2_1 Cy_2_2
.endc
.end
