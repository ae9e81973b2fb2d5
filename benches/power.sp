Sielo active power and body bias from a transient

.include spice/sielo_core.spice
.include spice/sielo_top.spice
.include benches/include/reference.spice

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

* 50 ohm source and load
Rsource RFIN 0 50
Rload OUT 0 50

.control
set num_threads=1
save i(Vdd) VDD xdut.xs xdut.vb l.xdut.ls1#branch
tran 1n 300n
meas tran idd_avg avg i(Vdd) from=200n to=300n
meas tran vdd_avg avg v(VDD) from=200n to=300n
meas tran vs_avg avg v(xdut.xs) from=200n to=300n
let vbs = v(xdut.vb) - v(xdut.xs)
meas tran vbs_avg avg vbs from=200n to=300n
meas tran ixs_avg avg l.xdut.ls1#branch from=200n to=300n
let power_mw = -idd_avg * vdd_avg * 1000
let vbs_v = vbs_avg
let vs_mv = vs_avg * 1000
let ixs_ma = ixs_avg * 1000
let vdd_v = vdd_avg
print power_mw vbs_v vs_mv ixs_ma vdd_v
.endc
.end
