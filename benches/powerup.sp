Sielo power-up: supply ramped with PD high and RST_N low, then the release and the wake-up

.include spice/sielo_core.spice
.include spice/sielo_top.spice
.include benches/include/reference.spice
.include build/flow/sielo_seq_cells.spice

* RST_N is released mid-period after the ramp. PD follows so that PDS, 1 to 5 ns behind it on the
* schematic, falls 4 to 9 ns after the rising clock edge at 1062.75 ns. READY then sits near the late
* end of its one-cycle spread, and the synchroniser's first edge stays clear of the fall. The run
* stops 280 ns after the release.
.param period=31.25n ramp=1u reset_at=1020n release_at=1066n stop_at=1346n
.csparam stop_at={stop_at}

* Supply and reference, both ramped from 0 to vdd
Vdd VDD 0 pwl(0 0 {ramp} {vdd})
Vref_supply VREF 0 pwl(0 0 {ramp} {vdd})
Xref IBIAS VREF bench_reference_ramped

* 50 ohm source and load, no tone
Rsource RFIN 0 50
Rload OUT 0 50

* Clock and PD follow the supply
Vclk_unit CLK_UNIT 0 pulse(0 1 0 0.5n 0.5n 15.125n {period})
Bclk CLK_SOURCE 0 V = v(VDD) * v(CLK_UNIT)
Rclk CLK_SOURCE CLK 100
Vpd_unit PD_UNIT 0 pwl(0 1 {release_at} 1 {release_at + 30p} 0)
Bpd PD_SOURCE 0 V = v(VDD) * v(PD_UNIT)
Rpd PD_SOURCE PD 1k

* Reset held through the ramp
Vrst RST_SOURCE 0 pwl(0 0 {reset_at} 0 {reset_at + 0.1n} {vdd})
Rrst RST_SOURCE RST_N 1k

Xdut RFIN OUT IBIAS PD FC PDS READY_SEQ READY VDD 0 sielo_top
Xseq CLK RST_N PDS FC READY_SEQ VDD 0 sielo_seq_cells
Cready READY 0 20f

.control
set num_threads=1
save v(VDD) v(PD) v(FC) v(PDS) v(READY) i(Vdd) i(Vref_supply)
tran 0.1n $&stop_at 0 0.1n
set wr_singlescale
set wr_vecnames
wrdata powerup.data v(VDD) v(PD) v(FC) v(PDS) v(READY) i(Vdd) i(Vref_supply)
.endc
.end
