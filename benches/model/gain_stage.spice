* Gain stage of the model, XD1 to XD2, with its bias

.include spice/sielo_core.spice
.include spice/sielo_top.spice
.include benches/model/awake.spice

Xcs XD1 XD2 VG3 VG4 FAST VDD 0 cs_stage

* Ld2 with the top level's values
Ld2 VDD LD2_R {l_d2}
Rd2 LD2_R XD2 {2*3.14159265*f_coil*l_d2/q_coil}

* XD2's strap counts here and not in the follower, so the cascade holds it once.
Cstrap_xd2 XD2 0 1f

* This bench's bank feeds only VG3 and VG4. In the whole circuit VG4 shares the cascode divider with
* the input stage's VG2, and VG3's mirror shares NP with the input stage's replica. That coupling
* through the shared bias lines is what the cut leaves out.
