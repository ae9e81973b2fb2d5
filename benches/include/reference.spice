* Bench reference: 100 uA from a PMOS mirror on a supply of its own

.subckt bench_reference IBIAS
Vref VREF 0 {vdd}
Iset GREF 0 100u
XMR0 GREF GREF VREF VREF sky130_fd_pr__pfet_01v8_lvt W=80 L=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XMR1 IBIAS GREF VREF VREF sky130_fd_pr__pfet_01v8_lvt W=80 L=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
.ends bench_reference
