50 ohm source at 290 K by dtemp into a noiseless load
.options sparse
vsrc src 0 dc 0 ac 1
rsource src out 50 dtemp=-10.15
rload out 0 50 noisy=0
.control
set num_threads=1
noise v(out) vsrc dec 50 3.2g 4.7g
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.data inoise_spectrum
.endc
.end
