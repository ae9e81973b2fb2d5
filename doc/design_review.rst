Design review
=============

The plan was reviewed against the requirements before design work, by working concrete cases through
it. Each finding below is a case that the plan failed, with its severity, the fix that the design
carries and the test or run that covers it now. The runs are those of ``signoff run
signoff/sielo.toml`` in CI, on the schematic, unless the row says otherwise. Cases 4.1 to 4.3 came from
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
     - s21 at all corners in the sparam bench; the follower's block bench comes with the model
   * - R5
     - The clock-gating cell's clock pin switches at 32 MHz during power-down, and a buffer ahead of
       it would add more. No bench simulated the sequencer's current.
     - moderate
     - The gating cell is the only load on CLK, which ``make rtl-check`` holds on the RTL.
     - open: pd_current with the sequencer as kit transistor cells, and the flow's netlist checked
       for a buffer on CLK (pending items pdown_sequencer_netlist and seq_flow)
   * - R6
     - The worst wake is one cycle of phase plus six cycles, 218.75 ns, not 187.5 ns.
     - moderate
     - Budget restated, no register stage added.
     - ready_time at all five corners, with release 2 placed so that PDS falls just after an edge
       (223.9 to 233.1 ns)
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
     - body_bias at all five corners, highest 0.274 V at ff_cold
   * - 4.1
     - Nothing shows the sequencer's gates working at ss, 1.08 V, 0 C, where the high-threshold PMOS
       of the hd cells run near threshold and a 5 ns PDS pulse may be too short to clear READY.
     - moderate
     - The routed sequencer is to be simulated as transistor cells at that corner from PD release to
       READY, with the shortest PDS pulse, and held to 250 ns.
     - open: pending item seq_gates_low_supply, since the flow and its netlist are not built yet
   * - 4.2
     - Releasing PD just after a clock edge gives the core its longest time to settle. PDS falling
       just before an edge gives READY after only 187.5 ns plus the stretch.
     - moderate
     - The wake bench makes two releases in one run, placed by the PDS fall: 2 ns before an edge and
       2 ns after one. A copy of ctrl_buf in the bench measures the stretch so the releases follow it
       at every corner. ready_ns and settle_db are the worst of the two.
     - ready_time and ready_settled at all five corners; the short release reads 199.8 ns at tt
   * - 4.3
     - Reading the final level near the end of the run can compare READY with a level that is still
       moving, and a level above the final one read as a negative difference passes.
     - moderate
     - The final level is read from the same run while it sits at its active operating point, with PD
       low and the sequencer in reset so FC is low. settle_db is the absolute difference in dB.
     - ready_settled at all five corners; ``tests/test_wake.py`` holds a level 2 dB high and one 2 dB
       low to the same figure
