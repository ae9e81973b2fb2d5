Sequencer
=========

``sielo_seq`` brings the core from power-down to a settled gain. When PDS falls, a two-flop
synchroniser takes the release into the clock domain. FC then goes high for exactly three cycles and
closes the fast-charge switches, and READY rises one cycle after FC falls. PDS or RST_N clears every
flop at once, so a new PD pulse at any point restarts the sequence from its first edge. While PDS is
high the kit's clock-gating cell, sky130_fd_sc_hd__dlclkp_1, stops the internal clock. That cell is
the only load on CLK.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - 32 MHz clock, 31.25 ns period
   * - RST_N
     - input
     - reset, active low, asynchronous
   * - PDS
     - input
     - stretched PD from ctrl_buf, the asynchronous clear
   * - FC
     - output
     - fast-charge pulse, a registered output, three cycles long
   * - READY
     - output
     - high once the gain has settled

Timing
------

Counted from a release just after a rising edge, the synchroniser sets at edges 1 and 2, FC rises at
edge 3 and falls at edge 6, and READY rises at edge 7. A release just before an edge gains almost one
cycle, so READY comes between 187.5 ns and 218.75 ns after the PDS fall, plus the stretch of
ctrl_buf and the flops' own delay. The wake bench runs both cases at every corner.

In the transistor benches the RTL runs in Icarus through d_cosim. The wrapper
``sielo_seq_cosim`` takes the inputs as one vector {RST_N, PDS, CLK} and drives {READY, FC}. It holds
each input at its last known level while the bridge reports an unknown one, because a slow edge
would otherwise be seen twice.

Hardening
---------

The sequencer is to be built from sky130_fd_sc_hd cells through the kit's OpenROAD flow and timed at
ss_n40C_1v28 and ff_n40C_1v56 with a 5 % derate, since no Liberty of the kit reaches 1.08 V.

The hd cells use high-threshold PMOS devices that run near threshold at ss, 1.08 V and 0 C, so the
timing views do not cover the lowest supply. The routed netlist must therefore be simulated as kit
transistor cells at ss, 1.08 V, 0 C, from PD release to READY and with the shortest PDS pulse that
ctrl_buf makes, and READY must come within 250 ns of PD release. If it does not, the cell library
changes. This run is not built yet and stands on the pending list.
