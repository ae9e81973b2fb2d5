Noise shares of a 50 ohm and 150 ohm divider, with a noiseless source

Vsource SOURCE 0 dc 0 ac 1
Rtop SOURCE OUT 50
Rbottom OUT 0 150

.control
set num_threads=1
noise v(OUT) Vsource lin 2 1G 2G 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata contributions.data all
.endc
.end
