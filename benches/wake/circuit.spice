* The core with its reference, clock, reset, PD and a gated 4 GHz tone, for the wake decks

* supplies and reference
Vdd VDD 0 {vdd}
Xref IBIAS bench_reference

* 50 ohm source and load
Rsource EMF RFIN 50
Rload OUT 0 50

* Clock, 0.5 ns edges through 100 ohm, rising through half supply at k periods plus 0.25 ns
Vclk CLK_SOURCE 0 pulse(0 {vdd} 0 0.5n 0.5n 15.125n {period})
Rclk CLK_SOURCE CLK 100

* Reset released at 10 ns
Vrst RST_SOURCE 0 pwl(0 0 10n 0 10.1n {vdd})
Rrst RST_SOURCE RST_N 1k

* PD from pd_start, toggled at t1 to t4 with 30 ps edges
Vpd PD_SOURCE 0 pwl(0 {pd_start} {t1} {pd_start} {t1 + 30p} {vdd - pd_start} {t2} {vdd - pd_start}
+ {t2 + 30p} {pd_start} {t3} {pd_start} {t3 + 30p} {vdd - pd_start} {t4} {vdd - pd_start} {t4 + 30p} {pd_start})
Rpd PD_SOURCE PD 1k

Xdut RFIN OUT IBIAS PD FC PDS READY_SEQ READY VDD 0 sielo_top
Cready READY 0 20f

* Tone gate. The tone is needed only where a level is read: in the final-level run, and from lead
* ns after the FC fall before READY until hold ns after READY rises. ARMED is set while FC is high,
* SINCE counts the time from the FC fall, HELD the time from READY's rise, and GATE follows with a
* 1 ns time constant, so the tone starts and stops smoothly. PDS clears all three, so each rerun
* gates its own READY. FORCE holds the tone on from force_on to force_off, or throughout, and
* with force_needs_ready only while READY is high.
Vforce FORCE 0 pwl(0 {force} {force_on} {force} {force_on + 1n} 1 {force_off} 1 {force_off + 1n} {force})
Barmed 0 ARMED i = 1m * (v(FC) > {vdd/2} ? 1 - v(ARMED) : 0) - 1m * (v(PDS) > {vdd/2} ? v(ARMED) : 0)
Carmed ARMED 0 1p
Rarmed ARMED 0 1T
Bsince 0 SINCE i = {1p / lead} * (v(ARMED) > 0.5 ? 1 : 0) * (v(FC) < {vdd/2} ? 1 : 0) * (v(SINCE) < 1 ? 1 : 0)
+ - 1m * (v(PDS) > {vdd/2} ? v(SINCE) : 0)
Csince SINCE 0 1p
Rsince SINCE 0 1T
Bheld 0 HELD i = {1p / hold} * (v(READY) > {vdd/2} ? 1 : 0) * (v(HELD) < 1 ? 1 : 0)
+ - 1m * (v(PDS) > {vdd/2} ? v(HELD) : 0)
Cheld HELD 0 1p
Rheld HELD 0 1T
Bgate 0 GATE i = 1m * (max(v(FORCE) * max({1 - force_needs_ready}, (v(READY) > {vdd/2} ? 1 : 0)), (v(SINCE) > 0.999 ? 1 : 0) * (v(HELD) < 1 ? 1 : 0)) - v(GATE))
Cgate GATE 0 1p
Rgate GATE 0 1T
Btone EMF 0 v = {tone_amplitude} * v(GATE) * sin(2 * pi * 4G * time)

* Quiet stretches take steps of up to 200 ps. The tight relative tolerance makes the truncation
* error control take steps of 3 to 15 ps while the tone is on, which reads the tone level within
* 0.04 dB of a run at a 5 ps maximum step, and alike at READY and in the final-level run.
.option reltol=1e-5
