Sielo wake-up with the sequencer in the loop and a 4 GHz tone

.include spice/sielo_core.spice
.include spice/sielo_top.spice
.include benches/include/reference.spice
.include benches/include/sielo_seq_cosim.spice

.param period=31.25n tone_amplitude=2m

* supplies and reference
Vdd VDD 0 {vdd}
Xref IBIAS bench_reference

* 4 GHz tone through 50 ohm into the input, 50 ohm load at the output
Vtone EMF 0 sin(0 {tone_amplitude} 4G)
Rsource EMF RFIN 50
Rload OUT 0 50

* Clock, 0.5 ns edges through 100 ohm, rising through half supply at k periods plus 0.25 ns
Vclk CLK_SOURCE 0 pulse(0 {vdd} 0 0.5n 0.5n 15.125n {period})
Rclk CLK_SOURCE CLK 100

* Reset held low, so FC stays low, while the final level is read from 60 to 145 ns at the active
* operating point. It is released while PD is high.
Vrst RST_SOURCE 0 pwl(0 0 160n 0 160.1n {vdd})
Rrst RST_SOURCE RST_N 1k

* Stretcher probe: a copy of ctrl_buf with loads like those in the core, pulsed at 1 ns. Its PD fall to PDS fall
* delay charges STRETCH at 0.1 V per ns, so each release below can be placed by its PDS fall.
Vprobe PROBE_SOURCE 0 pwl(0 0 1n 0 1.1n {vdd} 6n {vdd} 6.1n 0)
Rprobe PROBE_SOURCE PROBE_PD 1k
Xprobe PROBE_PD 0 PROBE_PDS PROBE_PDS_B PROBE_FAST PROBE_FAST_B 0 PROBE_READY VDD 0 ctrl_buf
Cprobe1 PROBE_PDS 0 30f
Cprobe2 PROBE_PDS_B 0 30f
Bcapture 0 STRETCH i = 1m * (v(PROBE_PD) < {vdd/2} ? 1 : 0) * (v(PROBE_PDS) > {vdd/2} ? 1 : 0)
Cstretch STRETCH 0 10p
Rstretch STRETCH 0 1T

* PD: active until 150 ns, then two releases, high again from 560 ns between them. Release 1 puts
* the PDS fall 2 ns before the edge at 312.75 ns, release 2 puts it 2 ns after the edge at 687.75 ns.
.func ramp_up(t0) { max(0, min(1, (time - t0) / 100p)) }
.param edge1={10*period + 0.25n} edge2={22*period + 0.25n}
Bpd PD_SOURCE 0 v = {vdd} * (ramp_up(150n) - ramp_up({edge1} - 2n - v(STRETCH) * 10n)
+ + ramp_up(560n) - ramp_up({edge2} + 2n - v(STRETCH) * 10n))
Rpd PD_SOURCE PD 1k

Xdut RFIN OUT IBIAS PD FC PDS READY_SEQ READY VDD 0 sielo_top
Xseq CLK RST_N PDS FC READY_SEQ VDD 0 sielo_seq_dcosim
Cready READY 0 20f

.control
set num_threads=1
save v(OUT) v(EMF) v(READY) v(PD) v(PDS) v(FC) v(CLK) v(STRETCH)
tran 5p 920n 0 5p
set wr_singlescale
set wr_vecnames
wrdata wake.data v(OUT) v(EMF) v(READY) v(PD) v(PDS) v(FC) v(CLK)
let stretch_ns = v(STRETCH)[length(time) - 1] * 10
print stretch_ns
.endc
.end
