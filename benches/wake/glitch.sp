Sielo glitch: a 1 ns PD pulse and a trip-width pulse while READY is high, with the sequencer under d_cosim

.include spice/sielo_core.spice
.include spice/sielo_top.spice
.include benches/include/reference.spice
.include benches/include/sielo_seq_cosim.spice

* The reset is released at 10 ns with PD low, and the sequence runs once to READY. The 1 ns pulse
* comes at 300 ns, and the runt, at the trip width that the probe bisects, at 560 ns, after the
* rerun. The tone is held on for the 60 ns after the runt, and the run goes on to 800 ns so that a
* rerun after it is seen too.
.param period=31.25n tone_amplitude=2m lead=9n hold=6n force=0 force_on=560n force_off=625n force_needs_ready=1
.param pd_start=0 t1=300n t2={300n + 1n} t3=560n t4={560n + trip_width}

Xseq CLK RST_N PDS FC READY_SEQ VDD 0 sielo_seq_dcosim

.include benches/wake/circuit.spice

.control
set num_threads=1
save v(OUT) v(EMF) v(READY) v(PD) v(PDS) v(FC) v(GATE)
tran 200p 800n 0 200p
set wr_singlescale
set wr_vecnames
wrdata glitch.data v(OUT) v(EMF) v(READY) v(PD) v(PDS) v(FC) v(GATE)
.endc
.end
