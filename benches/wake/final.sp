Sielo final level: the core active at its operating point with the tone on

.include spice/sielo_core.spice
.include spice/sielo_top.spice
.include benches/include/reference.spice

.param period=31.25n tone_amplitude=2m hold=6n lead=9n force=1 force_on=1 force_off=2 force_needs_ready=0
.param pd_start=0 t1=1 t2=2 t3=3 t4=4

* FC and READY_SEQ held low through their source resistance, as the sequencer holds them in reset
Vfc FC_SOURCE 0 0
Rfc FC_SOURCE FC 1k
Vready_seq READY_SEQ_SOURCE 0 0
Rready_seq READY_SEQ_SOURCE READY_SEQ 1k
Cpds PDS 0 5f

.include benches/wake/circuit.spice

.control
set num_threads=1
save v(OUT) v(EMF) v(GATE)
tran 200p 16n 0 200p
set wr_singlescale
set wr_vecnames
wrdata final.data v(OUT) v(EMF) v(GATE)
.endc
.end
