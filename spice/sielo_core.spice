* Sielo core: the leaf cells joined, coils outside

.subckt sielo_core RFIN OUT XS XD1 XD2 XG5 VB IBIAS PD FC PDS READY_SEQ READY VDD VSS
Xcg RFIN XS XD1 VG1 VG1R VG2 VB VDD VSS cg_stage
Xbody XD1 XS VB PDS PDS_B FAST FAST_B VDD VSS body_net
Xcs XD1 XD2 VG3 VG4 FAST VDD VSS cs_stage
Xsf XG5 OUT VG6 VDD VSS sf_buffer
Xbias IBIAS VG1 VG1R VG2 VG3 VG4 VG6 PDS PDS_B FAST FAST_B VDD VSS bias_bank
Xctrl PD FC PDS PDS_B FAST FAST_B READY_SEQ READY VDD VSS ctrl_buf

* Straps between leaves, as the assembled core's extraction gives them less the leaves' own wiring,
* rounded up to the next femtofarad.
* The drawn leaves carry their own wiring in their extractions, and the build drops these lines from
* the netlist that LVS of the assembled core reads.
Cstrap_xd1 XD1 VSS 10f
Cstrap_xs XS VSS 7f
Cstrap_vb VB VSS 9f
Cstrap_xd2 XD2 VSS 1f
Cstrap_vg1 VG1 VSS 14f
Cstrap_vg1r VG1R VSS 14f
Cstrap_vg2 VG2 VSS 8f
Cstrap_vg3 VG3 VSS 6f
Cstrap_vg4 VG4 VSS 8f
Cstrap_vg6 VG6 VSS 8f
Cstrap_pds PDS VSS 23f
Cstrap_pds_b PDS_B VSS 13f
Cstrap_fast FAST VSS 32f
Cstrap_fast_b FAST_B VSS 16f
.ends sielo_core
