* Bench reference: 100 uA from a PMOS mirror on a supply of its own

.subckt bench_reference IBIAS
Vref VREF 0 {vdd}
Iset GREF 0 100u
XMR0A GREF GREF VREF VREF sky130_fd_pr__pfet_01v8_lvt W=100 L=2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMR0B GREF GREF VREF VREF sky130_fd_pr__pfet_01v8_lvt W=100 L=2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMR1A IBIAS GREF VREF VREF sky130_fd_pr__pfet_01v8_lvt W=100 L=2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMR1B IBIAS GREF VREF VREF sky130_fd_pr__pfet_01v8_lvt W=100 L=2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
.ends bench_reference
