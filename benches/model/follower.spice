* Follower of the model, XD2 through Lp to OUT, with its bias

.include spice/sielo_core.spice
.include spice/sielo_top.spice
.include benches/model/awake.spice

Xsf XG5 OUT VG6 VDD 0 sf_buffer

* Lp with the top level's values
Lp XD2 LP_R {l_p}
Rp LP_R XG5 {2*3.14159265*f_coil*l_p/q_coil}

* This bench's bank feeds only VG6, which comes from NIB through RF6. In the whole circuit NIB also
* sets the mirrors of the other stages. That coupling through the shared bias line is what the cut
* leaves out.
