* Bench reference: 100 uA from a PMOS mirror on a supply of its own

.subckt bench_reference IBIAS
Vref VREF 0 {vdd}
Iset GREF 0 100u
XMR0A GREF GREF VREF VREF sky130_fd_pr__pfet_01v8_lvt W=100 L=2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMR0B GREF GREF VREF VREF sky130_fd_pr__pfet_01v8_lvt W=100 L=2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMR1A IBIAS GREF VREF VREF sky130_fd_pr__pfet_01v8_lvt W=100 L=2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMR1B IBIAS GREF VREF VREF sky130_fd_pr__pfet_01v8_lvt W=100 L=2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
.ends bench_reference

* The same reference on a supply port, for a bench that ramps the supply. An ideal 100 uA sink
* would pull GREF below ground while the supply is low, and the output mirror would then be driven
* hard at any supply. This sink has about 50 mV of compliance, like a cascoded NMOS, and gives the
* same 100 uA once the supply is up.
.subckt bench_reference_ramped IBIAS VREF
Bset GREF 0 I = 100u * tanh(v(GREF) / 20m)
XMR0A GREF GREF VREF VREF sky130_fd_pr__pfet_01v8_lvt W=100 L=2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMR0B GREF GREF VREF VREF sky130_fd_pr__pfet_01v8_lvt W=100 L=2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMR1A IBIAS GREF VREF VREF sky130_fd_pr__pfet_01v8_lvt W=100 L=2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMR1B IBIAS GREF VREF VREF sky130_fd_pr__pfet_01v8_lvt W=100 L=2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
.ends bench_reference_ramped
