Sielo model reference: the whole circuit's S-parameters and noise over the band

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

* 50 ohm ports
V1 RFIN 0 dc 0 ac 1 portnum 1 z0 50
V2 OUT 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
sp lin 31 3.2G 4.7G 1
set wr_singlescale
set wr_vecnames
wrdata whole.data S_1_1 S_2_1 S_1_2 S_2_2 Cy_1_1 Cy_1_2 Cy_2_1 Cy_2_2
.endc
.end
