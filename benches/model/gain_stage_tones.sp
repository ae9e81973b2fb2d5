Sielo model block: two tones through the gain stage, XD1 to XD2

.include benches/model/gain_stage.spice

* XD1 held at the input stage's operating point through a choke
Vhold1 HOLD1 0 {dc_xd1}
Lhold1 HOLD1 XD1 10u

* Two tones of emf_tone each from the input stage's output impedance at 4 GHz, as a series R, L
* and C, through a DC block
Vtone_low TONE_LOW 0 dc 0 sin(0 {emf_tone} {f_low})
Vtone_high TONE TONE_LOW dc 0 sin(0 {emf_tone} {f_high})
Rsource TONE SOURCE_R {r_source}
Lsource SOURCE_R SOURCE_L {l_source}
Csource SOURCE_L XD1 {c_source}

* The follower's input admittance at 4 GHz, from the cascade, as a shunt R, C and L on XD2
Cblock_load XD2 LOAD 10n
Rload LOAD 0 {r_load}
Cload XD2 0 {c_load}
Lload LOAD 0 {l_load}

* sielo/model.py sets the tones, the terminations, the DC level and the time step.
.tran {t_step} {t_stop} 0 {t_step}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata gain_stage_tones.data v(xd2)
.endc
.end
