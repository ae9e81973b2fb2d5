* Bias of the block benches, awake, as the whole circuit's benches hold it

.include benches/include/reference.spice

* supplies and reference
Vdd VDD 0 {vdd}
Xref IBIAS bench_reference

* PD and FC held low through their source resistance, PDS loaded by the sequencer clear
Vpd PD_SOURCE 0 0
Rpd PD_SOURCE PD 1k
Vfc FC_SOURCE 0 0
Rfc FC_SOURCE FC 1k
Cpds PDS 0 5f

Xbias IBIAS VG1 VG1R VG2 VG3 VG4 VG6 PDS PDS_B FAST FAST_B VDD 0 bias_bank
Xctrl PD FC PDS PDS_B FAST FAST_B 0 READY VDD 0 ctrl_buf

* Straps of the bias and control lines, as spice/sielo_core.spice estimates them. Every block bench
* holds all of these lines, because every block takes its bias from its own copy of the bank.
Cstrap_vg1 VG1 0 14f
Cstrap_vg1r VG1R 0 14f
Cstrap_vg2 VG2 0 8f
Cstrap_vg3 VG3 0 6f
Cstrap_vg4 VG4 0 8f
Cstrap_vg6 VG6 0 8f
Cstrap_pds PDS 0 21f
Cstrap_pds_b PDS_B 0 15f
Cstrap_fast FAST 0 32f
Cstrap_fast_b FAST_B 0 16f
