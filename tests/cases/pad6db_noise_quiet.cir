6 dB pad noise with a noiseless source and the pad at 290 K
.include pad6db.spice
.temp 16.85
.options sparse
vsrc src 0 dc 0 ac 1
rsource src in 50 noisy=0
xpad in out pad6db
rload out 0 50 noisy=0
.control
set num_threads=1
noise v(out) vsrc dec 50 3.2g 4.7g
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.data inoise_spectrum onoise_spectrum
.endc
.end
