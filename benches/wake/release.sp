Sielo wake-up: one PD release with the sequencer under d_cosim and the tone at READY

.include spice/sielo_core.spice
.include spice/sielo_top.spice
.include benches/include/reference.spice
.include benches/include/sielo_seq_cosim.spice

.param period=31.25n tone_amplitude=2m lead=9n force=0 force_on=1 force_off=2 force_needs_ready=0
.csparam stop={stop}

Xseq CLK RST_N PDS FC READY_SEQ VDD 0 sielo_seq_dcosim

.include benches/wake/circuit.spice

.control
set num_threads=1
save v(OUT) v(EMF) v(READY) v(PD) v(PDS) v(FC) v(CLK) v(GATE)
tran 200p $&stop 0 200p
set wr_singlescale
set wr_vecnames
wrdata release.data v(OUT) v(EMF) v(READY) v(PD) v(PDS) v(FC) v(CLK) v(GATE)
.endc
.end
