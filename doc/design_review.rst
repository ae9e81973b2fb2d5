Design review
=============

The plan was reviewed against the requirements before design work, by working concrete cases through
it. Each finding below is a case that the plan failed, with its severity, the fix that the design
carries and the test or run that covers it now. The runs are those of ``signoff run
signoff/sielo.toml`` in CI, on the extracted leaves, unless the row says otherwise. Cases 4.1 to 4.3 came from
a second reading of the plan and are kept here in our own words.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The source coil's 35 ohm lifts XS by 50 to 90 mV. With the body divider returned to VSS, the
       body sits only 0.19 V above the source at ss, 1.08 V, and a replica with its source at VSS
       runs M1 about 40 % low.
     - serious
     - Both dividers return to XS. The VG1 replica now sits in cg_stage beside M1 with its source on
       XS, so it sees M1's VGS and VBS whatever the coil's resistance (C1 below).
     - body_bias at all five corners on the extracted leaves; power prints VS and the current in Ls1
       beside vbs_v
   * - R2
     - A 1 ns PD pulse while READY is high drops the bias lines at once but may reset only some of the
       sequencer's flops, so READY can stay high over a disturbed core.
     - serious
     - ctrl_buf stretches any PD pulse to 5 ns or more and drives both the clamps and PDS.
     - glitch bench at tt with the project rows glitch_ready_drop, glitch_rerun and glitch_settled
   * - R3
     - The bench reference keeps sinking 100 uA into the clamped IBIAS diode at power-down.
     - serious
     - Two series PMOS switches cut IBIAS off inside, and the bench reference is a PMOS source with
       real compliance.
     - pd_current at ff_hot, with pdown printing ibias_ua on its own line
   * - R4
     - M6's gate follows the output through its mirror and loads the follower, which loses 6 dB
       instead of 5.
     - moderate
     - M6 has its own MIM bypass at the device, after a 20 kohm filter.
     - s21 at all corners in the sparam bench, and the follower's block bench of the model
   * - R5
     - The clock-gating cell's clock pin switches at 32 MHz during power-down, and a buffer ahead of
       it would add more. No bench simulated the sequencer's current.
     - moderate
     - The gating cell is the only load on CLK, which ``make rtl-check`` holds on the RTL.
     - pd_current at ff_hot with the routed sequencer as kit transistor cells and the clock running,
       0.88 uA; clock_other_loads, 0 pins on CLK beside the gating cell's in the routed netlist
   * - R6
     - The worst wake is one cycle of phase plus six cycles, 218.75 ns, not 187.5 ns.
     - moderate
     - Budget restated, no register stage added. READY has since moved to the falling edge (case
       4.1), which makes the worst case 203.125 ns.
     - ready_time at all five corners, with release 2 placed so that PDS falls just after an edge
       (209.4 to 222.0 ns)
   * - R7
     - At ss with low resistors the tank resistors are 14.8 % low and band-worst S21 drops by about
       2 dB.
     - moderate
     - The locked ss_hot now has low passives, so the case is a locked corner. The schematic was
       brought back to 11 dB or more there (C1).
     - s21 at ss_hot on every CI run; the two supply crossings, ff at 1.08 V and 70 C and ss at
       1.32 V and 0 C, run once by ``make crossings`` (below)
   * - R8
     - At ff and 1.32 V the body could reach 0.30 to 0.33 V, past the 0.3 V for which the device
       model is meant.
     - moderate
     - k = 0.23 in both dividers.
     - body_bias at all five corners, highest 0.280 V at ff_cold
   * - 4.1
     - Nothing shows the sequencer's gates working at ss, 1.08 V, 0 C, where the high-threshold PMOS
       of the hd cells run near threshold and a 5 ns PDS pulse may be too short to clear READY.
     - moderate
     - The routed sequencer runs as kit transistor cells in the whole circuit at that corner. It
       first gave READY 249.5 ns after PD release and 255.1 ns after a trip-width PD pulse, so READY
       moved to the falling clock edge half a cycle after FC falls.
     - seq_cells_ready 238.9 ns, seq_cells_cleared, and seq_cells_rerun 244.5 ns at ss_cold
       (seq_low_supply bench); the review of the change below
   * - 4.2
     - Releasing PD just after a clock edge gives the core its longest time to settle. PDS falling
       just before an edge gives READY after only 187.5 ns plus the stretch (171.875 ns since READY
       moved to the falling edge).
     - moderate
     - The wake bench makes two releases in one run, placed by the PDS fall: 2 ns before an edge and
       2 ns after one. A copy of ctrl_buf in the bench measures the stretch so the releases follow it
       at every corner. ready_ns and settle_db are the worst of the two.
     - ready_time and ready_settled at all five corners; the short release reads 185.9 ns at tt
   * - 4.3
     - Reading the final level near the end of the run can compare READY with a level that is still
       moving, and a level above the final one read as a negative difference passes.
     - moderate
     - The final level is read from the same run while it sits at its active operating point, with PD
       low and the sequencer in reset so FC is low. settle_db is the absolute difference in dB.
     - ready_settled at all five corners; ``tests/test_wake.py`` holds a level 2 dB high and one 2 dB
       low to the same figure

Review of the first circuit
---------------------------

The first whole circuit was run outside CI and its netlists and waveforms were read. The locked
corners changed after it, so that ss_hot has low passives and ff_cold high ones. The figures in the
last column come from ``signoff run signoff/sielo.toml`` in ``.ci/run``, on the extracted leaves,
unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - At ss, 1.08 V, 70 C with low passives, NF is 6.29 dB at 4.7 GHz and S21 12.3 dB at 3.2 GHz. The
       replica's resistor falls with the resistor corner while the coil's resistance does not, so M1
       runs low.
     - serious
     - The replica sits in cg_stage with its source on XS. M1 is 180 um at about 3 mA, M2 80 um in
       M1's p-well, Rd1 4 kohm and MP1 48 um, and the coils were retuned on the extraction. The steps
       and the two changes that were dropped are in the failure notes.
     - nf, s21 and s11 at all five corners: NF 5.86 dB at ss_hot, S21 14.4 dB at ss_hot, S11
       -8.54 dB at ff_cold. Before drawing, ``signoff run`` on the schematic with its wire
       estimates read 5.57 dB, 11 dB or more and -8.27 dB. With the tanks retuned for the
       extraction, the bare schematic reads NF 5.88 dB at ss_hot (``make schematic``), so the
       5.6 dB target for the schematic no longer holds there.
   * - C2
     - Noise at ss_hot and 4 GHz: M1 56 %, M2 19 %, Ld1 with Rd1 15 %, M3 4 %. The cascode node's
       capacitance lets M2's noise through.
     - note
     - M2 in M1's p-well at 80 um, Rd1 4 kohm, the spread of M1's current narrowed by the replica on
       XS, and cg_stage's drain strips trimmed to cut the cascode node from 63 to 41 fF.
     - ``make noise-share``, with its table at ss_hot in the noise notes (``doc/noise.rst``)
   * - C3
     - A PD pulse of about 0.218 ns at ss_cold leaves a 0.665 V runt on PDS while the clamps already
       pull the bias lines.
     - serious
     - A latch decides behind an input filter and only its full-swing output empties the timing
       capacitor, so a pulse either does nothing or gives a full stretch.
     - ctrl_runt and ctrl_stretch at all five corners from the ctrl_buf width sweep: the largest runt
       is 33 uV (ff_hot), the shortest stretch 7.3 ns (ff_hot); glitch rerun at tt 216.5 ns; a PD
       pulse at the trip width in the whole-circuit glitch bench at tt trips the stretcher and reruns
       to READY in 206.6 ns with the tone within 0.005 dB (glitch_runt_ready, glitch_runt_tone)
   * - C4
     - The Touchstone reader refuses valid two-port files in other units, formats and reference
       resistances, and with a noise block.
     - moderate
     - The reader checks completeness in a format-independent way and hands the file to scikit-rf
       with its option line in the customary order.
     - ``tests/test_touchstone.py``: one file of each form in ``tests/cases``, read against the
       pad's ABCD matrix, and each truncated in turn
   * - C5
     - The leaf schematics were written from SPICE sources by a script.
     - moderate
     - The six ``.sch`` files are the sources, drawn by hand with the signal path wired; the sources
       and their writer are gone.
     - xschem netlists of every leaf in each build, and LVS of every leaf and of the core
   * - C6
     - The combined models' pw2dn series resistance puts the body at 0.78 V at the operating point.
     - note
     - The well stand-ins sit in ``spice/sielo_top.spice`` at the drawn well areas, with VB a port of
       the core.
     - vbs_v at all five corners on the extraction (0.223 to 0.280 V); the well_diodes row on the
       pending list
   * - C7
     - READY comes one cycle after FC falls, while the output settles about 3 ns after it.
     - note
     - None at first, as the cycle was the margin for the hardened sequencer's gates at 1.08 V. The
       low-supply run of case 4.1 used that margin up, and READY now comes half a cycle after FC
       falls.
     - ready_time and ready_settled at all five corners (222.0 ns and 0.12 dB at ss_cold); the
       seq_cells rows at ss_cold

Review of the changed plan
--------------------------

The plan was read once more after its first changes, by reading alone, before the core was drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - ID
     - Failing case
     - Fix, and the test or run that covers it
   * - D1
     - A fault patched only in a schematic never reaches a bench once the leaf is drawn, and a deep
       n-well fault can only fail LVS.
     - Both circuit faults build with ``make netlists gds`` only. body_divider_to_vss patches
       schematic and layout and fails body_bias at ss; deep_nwell_missing sits in
       ``signoff/sielo_leaves.toml`` and fails LVS of cg_stage. The faults check of each run.
   * - D2
     - With the core as one drawn cell, a bench cannot name its leaves.
     - Each leaf is drawn and listed on its own in ``signoff/sielo.toml``, and the assembled core is
       judged in ``signoff/sielo_core.toml``, whose S21 row agrees with the leaf level within
       0.06 dB.
   * - D3
     - The well stand-ins are ideal capacitors, which LVS refuses inside a leaf.
     - VB is a core port and the stand-ins sit in ``spice/sielo_top.spice``. LVS of every leaf and
       of the core.
   * - D4
     - M1 in the isolated p-well and M2 on the substrate cannot share diffusion.
     - M2 moved into M1's p-well with its body on VB at 80 um. nf at all five corners and the noise
       shares.
   * - D5
     - A uniform rise in M1's current would pull S11 at ff_cold towards its limit.
     - The noise came mostly from M2, Rd1 and the replica's tracking, with a 15 % rise in M1's
       current on top. s11 at ff_cold reads -8.54 dB on the extraction.

Review of the sequencer change
------------------------------

The low-supply run of the routed sequencer missed its budget (case 4.1), and READY moved from the
rising edge one cycle after FC falls to the falling edge half a cycle after it. That change was read
once more against the plan, by reading and with the Icarus benches, the Yosys check, a flow rebuild
with OpenSTA, and one wake run at ss_cold cut to its first release. The logic and its timing held.
The findings were about the record around the change.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 50

   * - ID
     - Failing case
     - Severity
     - Fix, and the test or run that covers it
   * - E1
     - The plan still gives READY at edge 7, a worst case of 218.75 ns, and charge injection settled
       within one cycle before READY.
     - moderate
     - The sequencer document and this table carry the change, and the plan's owner is asked to
       amend the plan. The core settles within a few nanoseconds of the FC fall (-0.86 dB at 0 ns,
       +0.20 dB at 2 ns, +0.14 dB at 5 ns, in the wake deck at ss_cold cut to its first release and
       run once outside CI), and ready_settled holds at all five corners in CI.
   * - E2
     - The README, this table and the failure notes still gave wake and glitch figures from READY on
       the rising edge.
     - moderate
     - Updated from the CI run that follows the change.
   * - E3
     - The SDC timed READY from the falling edge to the next rising edge, half a cycle, while its
       comment said one cycle.
     - note
     - READY's output delay is now taken from the falling edge; the flow bench's slacks are
       unchanged, since the worst setup path is PDS to the gating cell.
   * - E4
     - The sequencer document miscounted the routed cells.
     - note
     - Corrected against the routed netlist of ``make flow``.

The same reading estimated, from the seq_low_supply figures and not by a run, that the rerun after
a trip-width pulse with PDS falling right at a clock edge, rather than 2 ns after one, comes near
246.5 ns at ss_cold, inside the 250 ns but by about 3.5 ns. No bench runs that phase.

Review of the built design
--------------------------

The built design was run on a clean clone and read as netlists, layout and waveforms, with runs
outside CI: noise by ``sp`` noise, compression and two tones, corners between the locked ones, the
coils' tolerance, mismatch at ss_cold and ff_cold, NF under mismatch, and release phases and PD
widths across the stretcher's trip at ss_cold with the sequencer as kit cells. A second reading of
the fixes then added G1 to G5. F1 to F4, F9, F10, F12 and F13 are handled in this design. F5 to F8,
F11, G1 and G4 concern the noise margin, the replicas and the layout's supply and mirrors, and stay
open on ``signoff/pending`` (nf_margin, replica_one_finger, supply_straps, mirror_rings).

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - CI ended SIGNOFF FAIL after 46 minutes: the wake bench did not finish inside signoff's
       30 minutes a run at any corner with eight runs at once.
     - serious
     - Each release is a deck of its own, the tone is on only from 9 ns after the FC fall until
       5.5 ns after READY and in a short final-level run, and quiet stretches take 200 ps steps.
       The glitch and kit-cell benches work the same way, the kit-cell cases are split into three
       benches, and the width sweep runs on ctrl_buf and the cells alone.
     - the CPU table in the README, from the CI run it names
   * - F2
     - With the sequencer as kit cells at ss_cold, READY fell about 10.5 ns after PDS rose, over a
       core that was already down.
     - serious
     - READY_SEQ passes a static gate in ctrl_buf, one stage ahead of PDS.
     - seq_cells_ready_fall, seq_cells_ready_fall_pulse and seq_cells_ready_fall_trip at ss_cold;
       the fault ready_gate_missing
   * - F3
     - At the trip width the stretcher's latch resolved in 19 ns and READY fell 29.4 ns after the
       pulse.
     - serious
     - READY follows the latch's fire through the same gate, so it falls when PDS starts to move.
     - ready_sweep_stale at ss_cold, 19 widths across the trip in 10 ps and 1 ps steps on ctrl_buf
       and the cells
   * - F4
     - At ss_cold the gating cell decides 3.5 to 4.1 ns before the edge, and the latest READY came
       5 ns inside the limit; the wake releases missed that phase.
     - serious
     - The stretcher times its 5 ns from the trip and releases a long PD after gate delays, and FC
       is two cycles long. The kit-cell benches place each release 4.6 and 3.0 ns before the edge
       and fail unless the later one is taken by the next edge; the wake bench does the same 0.5 ns
       either side of the edge at every corner.
     - seq_cells_ready_aim (225 ns) and its pulse and trip rows at ss_cold, ready_time at every
       corner; the 50 ps sweep (make decision) is not yet run and stays on the pending list
   * - F9
     - Two tones 10 MHz apart gave -25.6 dBm at ss_cold against -23.3 dBm at 100 MHz.
     - moderate
     - The datasheet states the spacing, and make iip3 runs the 10 MHz case at ss_cold. At steady
       state the intercept does not depend on the spacing; the model's document gives the runs.
     - make iip3
   * - F10
     - Active power at 1.32 V reaches 16.8 to 17.4 mW, while the limit holds at tt only.
     - note
     - The datasheet gives active power at every corner and at 1.32 V.
     - the datasheet's power table
   * - F12
     - After a 1 ns PD pulse, PDS fell 24.3 ns after PD, and READY came 248.8 ns after the pulse at
       ss_cold with the cells.
     - serious
     - As F4: the stretcher now times from the trip, so a 1 ns pulse's PDS falls 14.4 ns after PD
       falls at ss_cold, against 24.3 ns before (the wake bench's probe in the CI run).
     - the pulse and trip cases of the wake bench at every corner and of the kit-cell benches at
       ss_cold
   * - F13
     - During a 1 us supply ramp, FC sat at 0.6 to 0.72 of the supply and PDS below half supply over
       part of the ramp.
     - moderate
     - A power-up bench ramps the supply and the reference together with PD high and RST_N low. It
       showed about 0.14 mA at the peak, most of it the reference, so ctrl_buf is unchanged, and the
       datasheet gives the supply from which PD holds the core down. On the extraction READY reached
       0.106 of the supply during the ramp at ss_cold, against the project's 0.1, and that row is
       on the pending list.
     - powerup_ready_low and powerup_ready at ss_cold and ff_hot
   * - F5 to F8, F11
     - NF under mismatch and coil tolerance, gate resistance, supply straps, mirror layout.
     - serious
     - Open.
     - pending: nf_margin, replica_one_finger, supply_straps, mirror_rings
   * - G1, G4
     - Where the gate-resistance estimate must sit, and which row catches a one-finger replica.
     - serious
     - Open, with F5 to F7.
     - pending: nf_margin, replica_one_finger
   * - G2
     - The 225 ns aim did not add up with the stretcher as it was, and under d_cosim the wake bench
       read about 224 ns at ss_cold while the cells gave 245 ns.
     - serious
     - The aim is judged with the kit cells at ss_cold; the stretcher change and two FC cycles.
     - seq_cells_ready_aim and its pulse and trip rows
   * - G3
     - A count of runs with READY high while PDS is off its rail would count every tripping width.
     - serious
     - A run counts only when READY is above half supply more than 2 ns after PDS or PDS_B leaves
       its rail by 0.1 V.
     - ready_sweep_stale
   * - G5
     - The per-run aims added up to 136 CPU minutes before builds, configurations and faults.
     - serious
     - Every bench, build, configuration and fault is counted in the README's CPU table.
     - the CPU table in the README

Crossings
---------

The locked corners meet both passive ends at each process corner. The two supply crossings that they
leave out were run once with ``make crossings``, on the extracted leaves: each leaf's own bench from
``signoff/sielo_leaves.toml``, then the whole circuit's S-parameters, noise and power.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff, 1.08 V, 70 C, low passives
     - ss, 1.32 V, 0 C, high passives
   * - Band-worst S21
     - 15.0 dB
     - 22.1 dB
   * - Band-worst S11
     - -11.5 dB
     - -8.6 dB
   * - Band-worst NF
     - 5.61 dB
     - 4.09 dB
   * - Body above source
     - 0.226 V
     - 0.280 V
   * - Active power
     - 12.7 mW
     - 16.4 mW
   * - Input stage gain to XD1 at 4 GHz
     - 12.3 dB
     - 13.8 dB
   * - Follower and gain stage at 4 GHz
     - -5.8 dB and 6.8 dB
     - -5.3 dB and 11.2 dB
   * - Current into the M3 replica
     - 128 uA
     - 133 uA
   * - PDS pulse for a 1 ns PD pulse
     - 10.3 ns
     - 12.4 ns

Every binding row and every leaf row holds at both crossings. Active power at ss, 1.32 V, 0 C is
16.4 mW, over the 16 mW that the specification sets at the typical corner only, because the PMOS
mirrors deliver more current at the higher supply.
