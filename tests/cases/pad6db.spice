* Matched 6 dB T pad for 50 ohm
.subckt pad6db a b
r1 a mid 16.6139
r2 mid 0 66.9310
r3 mid b 16.6139
.ends
