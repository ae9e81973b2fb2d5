Sielo glitch: a 1 ns PD pulse and a runt while READY is high, with the sequencer in the loop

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

* Clock, 0.5 ns edges through 100 ohm
Vclk CLK_SOURCE 0 pulse(0 {vdd} 0 0.5n 0.5n 15.125n {period})
Rclk CLK_SOURCE CLK 100

* Reset released at 20 ns with PD low: the sequence runs once to READY with the core active
Vrst RST_SOURCE 0 pwl(0 0 20n 0 20.1n {vdd})
Rrst RST_SOURCE RST_N 1k

* The final level is read from 30 to 90 ns, before the first FC pulse. The 1 ns PD pulse comes at 300 ns.
* The runt pulse at 560 ns, after the rerun, is 272 ps wide at half height with 30 ps edges, the trip
* width that benches/blocks/ctrl_buf_tb.sp bisects at tt from the same source. The run goes on to 800 ns
* so that a rerun after it is seen too.
Vpd PD_SOURCE 0 pwl(0 0 300n 0 300.1n {vdd} 301.1n {vdd} 301.2n 0
+ 560n 0 560.03n {vdd} 560.272n {vdd} 560.302n 0)
Rpd PD_SOURCE PD 1k

Xdut RFIN OUT IBIAS PD FC PDS READY_SEQ READY VDD 0 sielo_top
Xseq CLK RST_N PDS FC READY_SEQ VDD 0 sielo_seq_dcosim
Cready READY 0 20f

.control
set num_threads=1
save v(OUT) v(EMF) v(READY) v(PD) v(PDS) v(FC)
tran 5p 800n 0 5p
set wr_singlescale
set wr_vecnames
wrdata glitch.data v(OUT) v(EMF) v(READY) v(PD) v(PDS) v(FC)
.endc
.end
