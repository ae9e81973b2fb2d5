50 ohm source with instance temp=16.85 into a noiseless load
.options sparse
vsrc src 0 dc 0 ac 1
rsource src out 50 temp=16.85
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
