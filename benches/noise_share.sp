Sielo noise contributions of each device at 3.2, 3.95 and 4.7 GHz

.include spice/sielo_core.spice
.include spice/sielo_top.spice
.include benches/include/reference.spice

* KLU gives wrong .noise results
.options sparse

* supplies and reference
Vdd VDD 0 {vdd}
Xref IBIAS bench_reference

* PD, FC and READY_SEQ held low, PDS loaded by the sequencer clear
Vpd PD_SOURCE 0 0
Rpd PD_SOURCE PD 1k
Vfc FC_SOURCE 0 0
Rfc FC_SOURCE FC 1k
Vready_seq READY_SEQ_SOURCE 0 0
Rready_seq READY_SEQ_SOURCE READY_SEQ 1k
Cready READY 0 20f
Cpds PDS 0 5f

Xdut RFIN OUT IBIAS PD FC PDS READY_SEQ READY VDD 0 sielo_top

* The source and load resistors are noiseless, and the product code adds the source's 4kT0R,
* so the amplifier sits at the corner's temperature while the source counts at 290 K.
Vsource SOURCE 0 dc 0 ac 1
Rsource SOURCE RFIN 50 noisy=0
Rload OUT 0 50 noisy=0

.control
set num_threads=1
noise v(OUT) Vsource lin 3 3.2G 4.7G 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata contributions.data all
.endc
.end
