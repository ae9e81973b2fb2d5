* Sequencer for the transistor benches, the RTL run by Icarus through d_cosim

* The deck sets .param vdd. The levels are referred to ground, so VDD is a
* port only to keep the pin order of the sequencer's cell, and VSS returns
* the input pin loads. signoff resolves $ROOT to the project root and
* checks that the .vvp exists, while a plain ngspice run needs $ROOT
* replaced in a copy of this file (build the .vvp with make first).
.subckt sielo_seq_dcosim CLK RST_N PDS FC READY VDD VSS

* Input pin loads
cclk CLK VSS 2f
crst RST_N VSS 2f
cpds PDS VSS 4f

* Inputs
aadc [RST_N PDS CLK] [rst_n_d pds_d clk_d] seq_in
.model seq_in adc_bridge (in_low={0.3*vdd} in_high={0.7*vdd}
+ rise_delay=50p fall_delay=50p)

* Sequencer RTL
* Bit order {RST_N, PDS, CLK} in and {READY, FC} out, most significant first.
* The delay stands for the clock to output delay of the kit's flops at tt.
aseq [rst_n_d pds_d clk_d] [ready_d fc_d] seq_rtl
.model seq_rtl d_cosim (simulation="ivlng" delay=300p
+ sim_args=["$ROOT/build/rtl/sielo_seq_cosim.vvp"])

* Outputs through 1 kohm
adac [fc_d ready_d] [fc_drive ready_drive] seq_out
.model seq_out dac_bridge (out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=0.5n t_fall=0.5n input_load=1f)
rfc fc_drive FC 1k
rready ready_drive READY 1k

.ends sielo_seq_dcosim
