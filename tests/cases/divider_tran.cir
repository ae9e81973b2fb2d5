4 GHz tone from a 50 ohm source into a 50 ohm load
vemf emf 0 dc 0 sin(0 0.1 4g)
rsource emf out 50
rload out 0 50
.control
set num_threads=1
tran 1p 3n 0 2p
set wr_singlescale
set wr_vecnames
wrdata wake.data v(out) v(emf)
.endc
.end
