Sielo two tones about 4 GHz through the whole circuit, against the model's intercept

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

* Two tones of tone_dbm each available from 50 ohm, at the model's tone frequencies, first at
* -45 dBm and then 5 dB higher, so that the products show their slope of 3
.param tone_dbm=-45
.param emf_tone={sqrt(8*50*1e-3*pow(10, tone_dbm/10))}
Vtone_low TONE_LOW 0 dc 0 sin(0 {emf_tone} 3.95G)
Vtone_high TONE TONE_LOW dc 0 sin(0 {emf_tone} 4.05G)
Rsource TONE RFIN 50
Rload OUT 0 50

.tran 4p 40n 0 4p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata iip3_low.data v(out)
alterparam tone_dbm=-40
reset
run
wrdata iip3_high.data v(out)
.endc
.end
