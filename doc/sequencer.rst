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

Icarus benches
--------------

Two benches check the RTL in Icarus with the kit's functional model of the gating cell, compiled as
for the d_cosim image. ``make seq`` runs both, and so does the command bench ``seq`` of the sign-off
configuration, which reads their counts as ``seq.failures`` and ``seq.unknown_outputs``. Both must
be zero.

The self-checking bench ``sielo_seq_tb`` keeps its own count of the rising CLK edges after each
release, which are the edges that the gating cell lets through while PDS is low. From that count it
expects FC high from edge 3 to edge 6 and READY high from edge 7. Half a picosecond after every event
on an input or an output, it compares FC and READY with the expectation and checks that READY is not
high together with FC. Each edge of FC and READY must also fall on its own clock edge, and with the
clock running READY must come between 187.5 ns and 218.75 ns after the release. The bench also
checks that the internal clock rises only with CLK and never while PDS is high. Every failed check
counts once.

A release in the same time step as a rising edge may be taken by that edge or by the next one, as a
synchroniser allows, so the bench accepts either and then expects the rest of the sequence to
follow from it. An output edge that is undone within its own time step, as when PDS rises on the
edge that sets FC, has no width, and only the settled levels are judged there.

.. list-table::
   :header-rows: 1

   * - Case
     - Stimulus
     - Expected
   * - Release phase
     - PDS falls 0 to 31.25 ns after a rising edge in steps of 0.25 ns, 1, 2 and 10 ps on either side
       of the rising edge, and on and 1 ps on either side of the falling edge
     - FC from edge 3 to edge 6 and READY from edge 7, 187.5 ns to 218.75 ns after the release
   * - PD pulse
     - PDS pulses of 5 ns, 30.75 ns and 93.75 ns, starting 0, 0.5, 15.625 and 30.75 ns after each of
       edges 1 to 9, so in the synchroniser, in FC and in READY
     - FC and READY low at once, and the sequence counted again from the first edge after the pulse
   * - Reset while awake
     - the same pulses on RST_N with PDS low
     - as for a PD pulse
   * - Release order
     - RST_N released after PDS has fallen, and PDS falling after RST_N is released
     - the later of the two starts the count
   * - Stopped clock
     - CLK held low or high for ten periods or more after edge 1, 4 or 8, with and without a PDS pulse
       and a release during the stop
     - the outputs hold, PDS clears them at once, and nothing advances until the clock runs again

The reset test ``sielo_seq_reset_tb`` runs six sequencers side by side, with CLK held low, held high
or running, and PDS low or high. It counts every read of FC or READY that is neither 0 nor 1 as an
unknown output, and a known level other than the expected one as a failure, which adds to the
failures of the bench.

.. list-table::
   :header-rows: 1

   * - Case
     - Stimulus
     - Expected
   * - Power-up
     - RST_N low from time zero, read at 1 ns, before any clock edge, and again eight periods later
     - FC and READY known and low
   * - Reset while awake
     - RST_N asserted at edge 4, in FC, and at edge 12, in READY, with the held clocks stopped at
       their level first
     - FC and READY known and low at once and eight periods later

Note that the reset test gives the inputs their levels from its first process at time zero. Levels
set in the declarations are in place before any process runs, so Icarus never shows the flops a
falling clear_n, and with the clock stopped FC and READY stay unknown. This comes from the
edge-triggered clear of the RTL model, since a flop's clear in silicon acts on its level.

The planted fault ``ready_during_fc`` decodes READY from the next step with the wrong comparison, so
READY rises at edge 5 while FC is still high. The bench counts 3724 failures on it and none on the
RTL as it stands.

Hardening
---------

The sequencer is to be built from sky130_fd_sc_hd cells through the kit's OpenROAD flow and timed at
ss_n40C_1v28 and ff_n40C_1v56 with a 5 % derate, since no Liberty of the kit reaches 1.08 V.

The hd cells use high-threshold PMOS devices that run near threshold at ss, 1.08 V and 0 C, so the
timing views do not cover the lowest supply. The routed netlist must therefore be simulated as kit
transistor cells at ss, 1.08 V, 0 C, from PD release to READY and with the shortest PDS pulse that
ctrl_buf makes, and READY must come within 250 ns of PD release. If it does not, the cell library
changes. This run is not built yet and stands on the pending list.
