* Sielo core: the leaf cells joined, coils outside

.subckt sielo_core RFIN OUT XS XD1 XD2 XG5 VB IBIAS PD FC PDS VDD VSS
Xcg RFIN XS XD1 VG1 VG1R VG2 VB VDD VSS cg_stage
Xbody XD1 XS VB PDS PDS_B FAST FAST_B VDD VSS body_net
Xcs XD1 XD2 VG3 VG4 FAST VDD VSS cs_stage
Xsf XG5 OUT VG6 VDD VSS sf_buffer
Xbias IBIAS VG1 VG1R VG2 VG3 VG4 VG6 PDS PDS_B FAST FAST_B VDD VSS bias_bank
Xctrl PD FC PDS PDS_B FAST FAST_B VDD VSS ctrl_buf
.ends sielo_core
