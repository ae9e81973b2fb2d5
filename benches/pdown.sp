Sielo powered-down current with PD high and the clock running

.include spice/sielo_core.spice
.include spice/sielo_top.spice
.include benches/include/reference.spice
.include build/flow/sielo_seq_cells.spice

.param period=31.25n

* supplies and reference, with an ammeter at the IBIAS pin
Vdd VDD 0 {vdd}
Xref IBIAS_REFERENCE bench_reference
Vibias IBIAS_REFERENCE IBIAS 0

* 50 ohm source and load
Rsource RFIN 0 50
Rload OUT 0 50

* Clock through 100 ohm, reset released, PD high from the start
Vclk CLK_SOURCE 0 pulse(0 {vdd} 0 0.5n 0.5n 15.125n {period})
Rclk CLK_SOURCE CLK 100
Vrst RST_SOURCE 0 {vdd}
Rrst RST_SOURCE RST_N 1k
Vpd PD_SOURCE 0 {vdd}
Rpd PD_SOURCE PD 1k

Xdut RFIN OUT IBIAS PD FC PDS READY_SEQ READY VDD 0 sielo_top
Xseq CLK RST_N PDS FC READY_SEQ VDD 0 sielo_seq_cells
Cready READY 0 20f

.control
set num_threads=1
save i(Vdd) i(Vibias) VDD
tran 0.1n 200n 0 0.1n
meas tran idd_avg avg i(Vdd) from=100n to=200n
meas tran ibias_avg avg i(Vibias) from=100n to=200n
let ipd_ua = (-idd_avg + ibias_avg) * 1e6
let ibias_ua = ibias_avg * 1e6
let idd_ua = -idd_avg * 1e6
print ipd_ua idd_ua ibias_ua
.endc
.end
