* Input stage of the model, RFIN to XD1, with its bias

.include spice/sielo_core.spice
.include spice/sielo_top.spice
.include benches/model/awake.spice

Xcg RFIN XS XD1 VG1 VG1R VG2 VB VDD 0 cg_stage
Xbody XD1 XS VB PDS PDS_B FAST FAST_B VDD 0 body_net

* Ls1 and Ld1 with the top level's values
Ls1 XS LS1_R {l_s1}
Rs1 LS1_R 0 {2*3.14159265*f_coil*l_s1/q_coil}
Ld1 VDD LD1_R {l_d1}
Rd1 LD1_R XD1 {2*3.14159265*f_coil*l_d1/q_coil}

* well stand-ins and the straps of the nets that this block holds alone
Cwell_pw VB VDD 200f
Cwell_dnw VDD 0 110f
Cstrap_xs XS 0 7f
Cstrap_vb VB 0 9f

* XD1's strap counts here and not in the gain stage, so the cascade holds it once.
Cstrap_xd1 XD1 0 10f

* This bench's bank feeds only VG1, VG1R and VG2. In the whole circuit the same bank also feeds the
* other stages, VG2 shares the cascode divider with VG4, and the mirrors share NP and NIB. That
* coupling through the shared bias lines is what the cut leaves out.
