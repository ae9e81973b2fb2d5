Sielo model block: two tones through the follower, XD2 through Lp to OUT

.include benches/model/follower.spice

* XD2 held at the gain stage's operating point through a choke
Vhold1 HOLD1 0 {dc_xd2}
Lhold1 HOLD1 XD2 10u

* Two tones of emf_tone each from the output impedance of the first two blocks at 4 GHz, as a
* series R, L and C, through a DC block
Vtone_low TONE_LOW 0 dc 0 sin(0 {emf_tone} {f_low})
Vtone_high TONE TONE_LOW dc 0 sin(0 {emf_tone} {f_high})
Rsource TONE SOURCE_R {r_source}
Lsource SOURCE_R SOURCE_L {l_source}
Csource SOURCE_L XD2 {c_source}

* 50 ohm load at OUT as in the whole circuit
Rload OUT 0 50

* sielo/model.py sets the tones, the source, the DC level and the time step.
.tran {t_step} {t_stop} 0 {t_step}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata follower_tones.data v(out)
.endc
.end
