Sielo two close tones about 4 GHz through the whole circuit

.include spice/sielo_core.spice
.include spice/sielo_top.spice
.include benches/include/reference.spice

* supplies and reference
Vdd VDD 0 {vdd}
Xref IBIAS bench_reference

* PD, FC and READY_SEQ held low through their source resistance, PDS loaded by the sequencer clear
Vpd PD_SOURCE 0 0
Rpd PD_SOURCE PD 1k
Vfc FC_SOURCE 0 0
Rfc FC_SOURCE FC 1k
Vready_seq READY_SEQ_SOURCE 0 0
Rready_seq READY_SEQ_SOURCE READY_SEQ 1k
Cready READY 0 20f
Cpds PDS 0 5f

Xdut RFIN OUT IBIAS PD FC PDS READY_SEQ READY VDD 0 sielo_top

* Two tones spacing apart about 4 GHz, at -45 dBm each and then 5 dB higher. Every tone, product and
* empty bin sits on a 5 MHz grid for spacings of 10, 30 and 100 MHz, so the 200 ns fit window holds
* whole periods of all of them.
.param spacing=10e6
.param tone_dbm=-45
.param emf_tone={sqrt(8*50*1e-3*pow(10, tone_dbm/10))}
Vtone_low TONE_LOW 0 dc 0 sin(0 {emf_tone} {4e9 - spacing/2})
Vtone_high TONE TONE_LOW dc 0 sin(0 {emf_tone} {4e9 + spacing/2})
Rsource TONE RFIN 50
Rload OUT 0 50

* Extra bypass to VSS on the body and on the gate-bias lines, none in the bench. Stepped up with
* --at bypass=, it slows these nodes far below the beat, but it also grounds the gate lines better at
* 4 GHz than their own 0.8 pF and so changes the gain.
.param bypass=0
Cbypass_vb xdut.vb 0 {bypass}
Cbypass_vg1 xdut.xcore.vg1 0 {bypass}
Cbypass_vg2 xdut.xcore.vg2 0 {bypass}
Cbypass_vg4 xdut.xcore.vg4 0 {bypass}
Cbypass_vg6 xdut.xcore.vg6 0 {bypass}

* The fit runs from 50 ns, once the bias drift has settled, to 250 ns. The maximum step is 8 ps
* against the iip3 bench's 4 ps, which halves the run and leaves 30 points a period at the highest
* fitted frequency. At 100 MHz spacing the tone gain and the intercept stay within 0.06 dB of the
* iip3 bench's.
.tran 8p 250n 0 8p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out)
run
wrdata iip3_low.data v(out)
alterparam tone_dbm=-40
reset
run
wrdata iip3_high.data v(out)
.endc
.end
