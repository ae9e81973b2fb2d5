Sequencer
=========

``sielo_seq`` brings the core from power-down to a settled gain. When PDS falls, a two-flop
synchroniser takes the release into the clock domain. FC then goes high for exactly two cycles and
closes the fast-charge switches, and READY rises on the falling clock edge half a cycle after FC
falls. PDS or RST_N clears every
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
     - fast-charge pulse, a registered output, two cycles long
   * - READY
     - output
     - high once the gain has settled

Timing
------

Counted from a release just after a rising edge, the synchroniser sets at edges 1 and 2, FC rises at
edge 3 and falls at edge 5, and READY rises on the falling edge after edge 5. A release just before
an edge gains almost one cycle, so READY comes between 140.625 ns and 171.875 ns after the PDS fall,
plus the stretch of ctrl_buf and the cells' own delay. The wake bench runs both cases at every
corner.

READY takes the falling edge, not the next rising one as first planned, because the cells are slow
at ss, 1.08 V and 0 C, where they take about 12 ns from a clock edge to READY. The core settles
within a few nanoseconds of the FC release, so half a cycle still leaves room for the charge
injection of the FC switches to settle before READY.

FC is two cycles long, not three as first built. With three cycles and the stretcher that now
releases a long PD after gate delays, the kit-cell bench at ss_cold gave READY 203.6 ns after a long
PD released 4.4 ns before a rising edge, which that edge took (``signoff sim signoff/sielo.toml
seq_low_supply --corner ss_cold`` outside CI, first case only). A release just after the cells'
decision point is taken a cycle later, which puts READY near 233 ns by that figure, past the 225 ns
that we hold at ss_cold with a tenth of the limit in reserve. That case was estimated from the first
and not run. With two cycles the same release phases come a cycle earlier, and the level at READY
still settles within the half cycle after FC falls (seq_cells_settled and ready_settled).

READY leaves the sequencer as READY_SEQ and reaches the macro's READY pin through a gate in
ctrl_buf, a NOR of READY_SEQ's inverse and the two signals that make PDS, the latch's fire and the
timer's sense. The gate sits one stage ahead of PDS, so READY falls before PDS moves, whatever the
sequencer's own clear takes. Through the kit cells at ss, 1.08 V, 0 C that clear takes about 10 ns,
and READY stood high over a core that PDS was already clamping.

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
expects FC high from edge 3 to edge 5 and READY high from the falling edge after edge 5. Half a
picosecond after every event
on an input or an output, it compares FC and READY with the expectation and checks that READY is not
high together with FC. Each edge of FC and READY must also fall on its own clock edge, and with the
clock running READY must come between 140.625 ns and 171.875 ns after the release. The bench also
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
     - FC from edge 3 to edge 5 and READY from the falling edge after edge 5, 140.625 ns to
       171.875 ns after the release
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

The planted fault ``ready_during_fc`` decodes READY with the wrong comparison, so READY rises on the
falling edge after edge 5 while FC is still high. The bench counts 2304 failures on it and none on
the RTL as it stands (``python3 -m sielo.seq`` on a patched copy).

Hardening
---------

The sequencer is built from sky130_fd_sc_hd cells through the kit's OpenROAD flow and timed at
ss_n40C_1v28 and ff_n40C_1v56 with a 5 % derate. No Liberty of the kit reaches 1.08 V, so the slow
view is the nearest one, at 1.28 V and -40 C.

The hd cells use high-threshold PMOS devices that run near threshold at ss, 1.08 V and 0 C, so the
timing views do not cover the lowest supply. The routed netlist must therefore be simulated as kit
transistor cells at ss, 1.08 V, 0 C, from PD release to READY and with the shortest PDS pulse that
ctrl_buf makes, and READY must come within 250 ns of PD release. If it does not, the cell library
changes. The bench that does this is described below. It first showed the rerun after the shortest
pulse missing the budget, which READY on the falling edge has put right.

Flow
----

``make flow`` runs ``flow/run.sh``, which takes ``rtl/sielo_seq.sv`` through the stock OpenROAD
flow for sky130hd with the design's own ``flow/config.mk`` and ``flow/sielo_seq.sdc``. The flow's
work, log, report and result folders all lie under ``build/flow``, and each run starts clean. The
routed design has 29 cells with devices: six dfrtp_1 flops and one dfrtn_1 for READY, the gating
cell, eleven gates, four port buffers, one buffer that the flow added on the clear, the tie cell,
and a three-buffer clock tree behind the gating cell with one dummy load.
CLK reaches the gating cell's clock pin and nothing else.

The die is 36 um by 36 um with a 2 um margin around the core. The stock power grid needs about
29 um of core for its first met4 and met5 straps, and that sets the size rather than the cells,
which fill under a third of the core. We name a plain buf_2 for the port buffers, because
buffer_ports otherwise picks a delay cell, and limit the clock tree to clkbuf_4.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Value
     - Reason
   * - CLK
     - 31.25 ns period
     - the 32 MHz bench clock
   * - PDS, RST_N
     - 5 ns maximum delay, no hold check
     - asynchronous clears taken in by the synchroniser, which must reach every flop and the gate
       within the stretcher's shortest pulse
   * - FC, READY
     - output delay 0 ns from the rising edge for FC and from the falling edge for READY, 20 fF load
     - each must follow the edge that sets it within one cycle
   * - inputs
     - driven by inv_2
     - a small on-chip driver

The flow repairs both corners at once (CORNERS = slow fast, with ss_n40C_1v28 and ff_n40C_1v56)
with a hold margin of 0.1 ns. ``flow/report.py``, the command bench ``flow``, then reads the
routed result. It counts the router's DRC and check_antennas' violations, checks the loads on CLK,
and times the routed netlist with its parasitics in OpenSTA, one Liberty at a time, with a 5 %
derate early and late.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - violations
     - 0
   * - clock_other_loads
     - 0
   * - setup slack, ss_n40C_1v28
     - 3.051 ns
   * - hold slack, ss_n40C_1v28
     - 2.011 ns
   * - setup slack, ff_n40C_1v56
     - 4.741 ns
   * - hold slack, ff_n40C_1v56
     - 0.319 ns

These come from ``signoff sim signoff/sielo.toml flow --corner tt``. The worst setup slack is on
the 5 ns bound from PDS to the gating cell. The register paths have about 25 ns to spare, and the
half-cycle paths into READY about 10 ns. The
whole flow takes about 95 s of CPU time on one thread.

Transistor cells
----------------

``flow/cells.py`` turns the routed DEF into ``build/flow/sielo_seq_cells.spice``, a subcircuit
``sielo_seq_cells`` with the pins of the d_cosim one. Every placed cell comes from the kit's
sky130_fd_sc_hd SPICE library with its pins mapped by name, VPWR and VPB on VDD, VGND and VNB on
VSS. Fill and tap cells are left out because their kit subcircuits hold no devices. ``make all``
builds the file. signoff replaces the kit cells' subcircuits in a deck with its own, and the
[[cell]] entries in ``signoff/sielo.toml`` make it simulate them from the kit's layout with its
C-only extraction, so each cell of the routed netlist needs such an entry. Routing parasitics
between the cells are left out.

The pdown bench uses these cells with the clock running and PD high. With
``signoff sim signoff/sielo.toml pdown --corner ff_hot``, ipd_ua is 0.878 uA, against 0.568 uA
with the RTL through d_cosim and 0.723 uA with the cells' plain kit netlists. The plain netlists
give their devices no junction areas, so they leave out the drain and source junction leakage, and
the schematic figure of this row reads low for that reason.

Three benches run the whole circuit with these cells at ss_cold, each with two cases of the wake
bench: seq_low_supply a long PD, seq_cells_pulse a 1 ns PD pulse and seq_cells_trip a pulse at the
stretcher's trip width. A deck of ctrl_buf alone first measures the stretcher's delays and bisects
its trip width, and each case is then a deck of its own with the tone gated on around READY. The
cells' clock-gating latch decides which edge takes a release when PDS falls 3.5 to 4.1 ns before a
rising edge, so each kind of release is placed with its PDS fall 4.6 ns and 3.0 ns before the edge,
and the bench fails unless the later one is taken by the next edge. Once READY is high, each case
repeats its PD event and reads READY's fall against PDS leaving its rail.

.. list-table::
   :header-rows: 1

   * - Figure, ss_cold, CI run of 24 December 2026
     - Long PD
     - 1 ns pulse
     - Trip-width pulse
     - Limit
   * - PD release, or pulse start, to READY, early and late side
     - 172.3 and 201.9 ns
     - 180.0 and 209.6 ns
     - 183.7 and 213.4 ns
     - 225 ns (aim), 250 ns
   * - PDS fall against the edge, early and late side
     - -4.43 and -2.83 ns
     - -4.43 and -2.83 ns
     - -5.21 and -3.61 ns
     - placed at -4.6 and -3.0 ns
   * - Tone level at READY against its final level
     - 0.118 dB
     - 0.078 dB
     - 0.078 dB
     - 1 dB
   * - READY's fall after PDS leaves its rail by 0.1 V
     - -0.047 ns
     - -0.047 ns
     - -0.047 ns
     - 2 ns

READY falls 47 ps before PDS leaves its rail, because its gate takes the latch's fire one stage
ahead of PDS. The stretcher takes 7.7 ns at ss_cold from a long PD's release to its PDS fall, against
20.2 ns before it timed its width from the trip, and a 1 ns pulse's PDS falls 14.4 ns after PD
falls, against 24.3 ns.

The 50 ps sweep across the decision point (``make decision``) has not been run yet, so the 3.5 to
4.1 ns comes from runs outside CI of the earlier ctrl_buf, and the sweep stays on the pending list.

The bench ``ready_sweep`` runs ctrl_buf and the cells alone at ss_cold. With READY high it applies
PD pulses across the stretcher's trip, in 10 ps steps from 30 ps below to 30 ps above it and in
1 ps steps (0.5 ps at the centre) within 5 ps of it, and counts the runs in which READY stays above
half supply more than 2 ns after PDS or PDS_B leaves its rail by 0.1 V. That count must be zero.
