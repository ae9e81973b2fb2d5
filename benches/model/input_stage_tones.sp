Sielo model block: two tones through the input stage, RFIN to XD1

.include benches/model/input_stage.spice

* Two tones of emf_tone each from the 50 ohm source of the whole circuit
Vtone_low TONE_LOW 0 dc 0 sin(0 {emf_tone} {f_low})
Vtone_high TONE TONE_LOW dc 0 sin(0 {emf_tone} {f_high})
Rsource TONE RFIN 50

* The input admittance of the gain stage and the follower at 4 GHz, from the cascade, as a shunt R,
* C and L on XD1. The S-parameter decks' 1 F and 1 H stop the transient with a time step too small,
* so the tone decks block and feed DC with 10 nF and 10 uH.
Cblock_load XD1 LOAD 10n
Rload LOAD 0 {r_load}
Cload XD1 0 {c_load}
Lload LOAD 0 {l_load}

* sielo/model.py sets the tones, the load and the time step.
.tran {t_step} {t_stop} 0 {t_step}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata input_stage_tones.data v(xd1)
.endc
.end
