# Sielo

Sielo is a 3.2 to 4.7 GHz low-noise amplifier hard macro on SKY130 for the receive path of a
duty-cycled impulse-radio UWB ranging chip. The chip powers it down between pulse windows, so Sielo
also has to wake to a settled gain within 250 ns of PD release.

The input stage is a common-gate nfet_01v8 in its own p-well inside a deep n-well, with its cascode
and its replica in the same well. A res_high_po divider from the cascode drain holds the body 0.22 to
0.28 V above the source, which lowers the threshold and adds gmb to the input conductance at 1.2 V. A
cascoded common-source stage with staggered drain tanks gives the gain, and a source follower drives
50 ohm. A bias bank fed from a 100 uA bench reference, a body network and a fast-charge network bring
the core up from power-down under a small SystemVerilog sequencer.

```
+------------------------------ sielo_core, drawn (253 x 134 um) ------------------------------+
|       Cin          M2                       C1          M4                  Rg5               |
| RFIN --||--+-- M1 --+-- XD1 --+-- Rd1  ---||-- M3 --+-- XD2 --+-- Rd2  XG5 --/\/-- M5 --+-- Cout --- OUT
|            |   ^ body         |                              |                         |      |
|            |   +- VB - body_net                              |                        M6      |
| IBIAS -- bias_bank -- VG1, VG1R, VG2, VG3, VG4, VG6          |                                |
| PD ----- ctrl_buf --- PDS, PDS_B, FAST, FAST_B               |                                |
+------------|-------------------|-----------------------------|-------------------|------------+
             XS                  XD1                           XD2                 XG5
          Ls1 to VSS          Ld1 to VDD                    Ld2 to VDD        Lp from XD2
```

The four coils sit outside the drawn core, as lumped L with the series R of a Q of 8 at 4 GHz in
`spice/sielo_top.spice`, and so do the well-junction stand-ins. The sequencer (`rtl/sielo_seq.sv`)
takes PDS, a 32 MHz clock and reset, holds FC high for two cycles and then gives READY_SEQ. The
macro's READY is READY_SEQ through a gate in ctrl_buf that holds it low while PDS is high, one stage
ahead of PDS, so READY never stands high over a core that PD has clamped. The pulse stretcher in
ctrl_buf times its minimum width from the trip, so a long PD is released after gate delays.

No start-up circuit is needed. The mirrors take their current from the bench reference, and the
cascode line and the body come from resistive dividers. Each of these has one operating point, and
none of them is a self-biased loop that could rest at zero current.

## Results

The figures below come from the CI run of 25 December 2026 on a clean clone with an empty HOME
(`.ci/run` at commit 55adcad, on eight cores with nothing else on the machine), which simulates
every leaf from its C-only extraction, joined by `spice/sielo_core.spice` with the straps'
capacitance from the assembled core's extraction. That run ended SIGNOFF OPEN on the whole circuit,
where 53 of 54 rows passed and the project row powerup_ready_low missed at ss_cold and stands on
`signoff/pending`. The leaf and core configurations ended SIGNOFF PASS, and all six planted faults
were caught. `make schematic` was not rerun for this change, so the schematic column is gone until
it is. The datasheet (`doc/datasheet.rst`) gives every row with its minimum, typical and maximum
over the corners, and the main curves.

| Row | Limit | Extracted, worst | Corner |
|---|---|---|---|
| S21, 3.2 to 4.7 GHz | 9 dB or more | 14.4 dB | ss_hot |
| S11, 3.2 to 4.7 GHz | -7 dB or less | -8.54 dB | ff_cold |
| NF, 3.2 to 4.7 GHz | 6.0 dB or less | 5.86 dB | ss_hot |
| Active power | 16 mW or less, tt | 14.8 mW | tt |
| Powered-down current, sequencer as kit cells | 2 uA or less, ff_hot | 0.92 uA | ff_hot |
| PD release, or PD pulse start, to READY, sequencer as kit cells | 250 ns or less | 213.4 ns (193.9 ns under d_cosim) | ss_cold |
| Level at READY against final | 1 dB or less | 0.21 dB under d_cosim (0.12 dB with the kit cells) | ss_cold |
| Body above source | 0.2 to 0.35 V | 0.223 to 0.280 V | ss_cold, ff_cold |
| Rollett K, 0.1 to 20 GHz | above 1 | 360 | ff_cold |
| Magnitude of delta, 0.1 to 20 GHz | below 1 | 0.989 | ss_hot |
| 4 GHz tone gain after READY | 9 dB or more | 20.8 dB | ss_hot |
| Mismatch yield at 4 GHz, ss_cold | 29 of 30 | 30 of 30 | ss_cold |
| Model S21 at 4 GHz against the transistors | 0.5 dB or less | 0.012 dB | ff_hot |
| Sequencer bench failures and unknown outputs after reset | 0 | 0 and 0 | Icarus |
| Routed sequencer: violations, worst setup and hold slack | 0, 0 ns or more | 0, 3.02 ns and 0.32 ns | ss_n40C_1v28, ff_n40C_1v56 |
| S11 stretch row | -10 dB or less | -8.54 dB, missed | ff_cold |
| IIP3 stretch row, from the model, tones 100 MHz apart | -10 dBm or more | -23.3 dBm, missed | ss_cold |

The wake row gives the latest READY with the routed sequencer as kit transistor cells at ss, 1.08 V,
0 C, over a long PD, a 1 ns PD pulse and a pulse at the stretcher's trip width, each released 4.6
and 3.0 ns before a rising clock edge, on either side of the cells' decision point measured outside
CI: 201.9, 209.6 and 213.4 ns, against the 225 ns that we hold there. With the sequencer under
d_cosim, the same three released 0.5 ns before and after a rising clock edge at all five corners
give 193.9 ns at the latest, at ss_cold. READY falls 47 ps before PDS leaves its rail when PD comes
again. At tt a 1 ns PD pulse while READY is high drops READY 1.9 ns later and reruns the sequence to
a new READY 186.2 ns after the pulse, and a pulse at the trip width reruns it in 176.2 ns. The body
loop's gain margin is 36.0 dB or more. The power-up bench holds READY below 0.106 of the supply
during a 1 us ramp at ss_cold, just over the project's 0.1, which is on the pending list.

The planted faults are the body divider returned to VSS (body_bias), the deep n-well left out of
cg_stage (LVS), the follower's gate stopper drawn with W and L swapped (s21, and the model's own
S21 in a second entry), READY raised while FC is still high (the sequencer bench), and READY's gate
left out of ctrl_buf (READY's fall with the kit cells at ss_cold).

![Layout of sielo_core](doc/sielo_core_layout.png)

The picture is written by `layout/plot_core.py` (`make layout-plot`) from the core's GDS.

Both stretch rows are missed and gate nothing. The intercept is held by the gain ahead of the
follower, and three attempts on it are recorded in `doc/model.rst`. `signoff/pending`, which
`make check` prints, holds the power-up row above, the `tool:` row on the kit's well diodes, the
50 ps sweep across the cells' decision point, the datasheet's generated results table, which is
out of date, and the parts of the plan not built yet (the noise margin rows, the one-finger replica
fault, the supply straps, the mirror layout and the macro).
Design failures met on the way are in `doc/failures.rst`, the review of the plan and of its changes
in `doc/design_review.rst`, the sequencer in `doc/sequencer.rst`, and the noise contributions at
the worst corner in `doc/noise.rst`.

### CPU time

The table gives the time of each run in the CI run above, with up to eight runs at once, from the
first to the last file that the run wrote in its folder. Every ngspice run is one thread, so this is
about its CPU time. The whole of `.ci/run` took 107 CPU minutes (6287 s user and 108 s system, from
GNU time) in 22.2 minutes on eight cores, and the longest run was ctrl_buf at ff_hot with
6.8 minutes. Both aims are met, 180 CPU minutes in all and no run above 8 minutes. On a machine of
two cores the same total comes to about 54 minutes if both cores stay busy, inside CI's 120 minutes.
That figure is worked out from the total, and no run on two cores was made.

| Item | Runs | Longest run, min | Sum, min |
|---|---|---|---|
| build: netlists, GDS, core, Icarus, flow, kit cells | 1 | 1.3 (wall) | 1.3 (wall) |
| pytest | 1 | 0.5 | 0.5 |
| sparam, noise, power | 5 each | 0.04 | 0.4 |
| mc | 30 | 0.03 | 0.7 |
| body_loop | 3 | 0.02 | 0.05 |
| pdown | 1 | 0.3 | 0.3 |
| model | 5 | 1.1 | 4.7 |
| wake, long PD | 5 | 2.3 | 10.9 |
| wake_pulse | 5 | 2.2 | 10.6 |
| wake_trip | 5 | 2.2 | 10.2 |
| glitch | 1 | 2.4 | 2.4 |
| seq_low_supply, seq_cells_pulse, seq_cells_trip | 1 each | 4.3 | 12.0 |
| ready_sweep | 1 | 4.0 | 4.0 |
| powerup | 2 | 1.9 | 3.4 |
| ctrl_buf | 5 | 6.8 | 33.2 |
| seq, flow report | 1 each | 0.0 | 0.0 |
| fault body_divider_to_vss | 5 | 0.07 | 0.2 |
| fault gate_stopper_swapped_s21 | 5 | 0.05 | 0.2 |
| fault gate_stopper_swapped_model | 5 | 1.9 | 8.2 |
| fault ready_during_fc | 1 | 0.0 | 0.0 |
| fault ready_gate_missing | 1 | 4.5 | 4.5 |
| signoff/sielo_core.toml | 1 | 0.2 (wall) | 0.2 (wall) |
| signoff/sielo_leaves.toml | 1 | 0.2 (wall) | 0.2 (wall) |

Most of the time goes to ctrl_buf's trip search, to the transients that carry the 4 GHz tone at
READY, and to the kit transistor cells, whose extraction makes each time step costly.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machine. It runs every
bench at the five corners of the specification and judges each figure. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Set-up and use

The machine provides ngspice, xschem, Magic, Icarus Verilog, Yosys, OpenROAD with the flow scripts
under `$FLOW_HOME`, the SKY130 kit under `$PDK_ROOT` and `signoff`. Two commands set up a checkout
and show that it works:

```
make sim
make check
```

`make sim` installs the Python packages that the code imports (scikit-rf, numpy, matplotlib and
pytest, from PyPI), builds everything and runs the S-parameter and noise benches at tt. `make check`
is the test command.

| Command | What it does |
|---|---|
| `make all` | netlists of the leaf schematics, the GDS of each leaf and of the core, the core's LVS netlist, the Icarus image of the sequencer and its Yosys check, the sequencer through the OpenROAD flow and its routed netlist as kit transistor cells |
| `make sim` | the Python packages, `make all`, then S-parameters and noise at tt through `signoff sim` |
| `make wake` | the six wake-up releases at tt with the sequencer in the loop |
| `make decision` | one release against a clock edge at ss_cold, in 50 ps steps across the kit cells' decision point |
| `make mc` | 30 fixed-seed mismatch samples at ss_cold |
| `make core` | the leaves and the assembled core through DRC, LVS and their rows on the extraction |
| `make noise-share` | each device's share of the noise at ss_hot |
| `make loop` | the body-bias loop's gain at tt, ss_hot and ff_cold |
| `make crossings` | each leaf's bench and the whole circuit at the two supply crossings |
| `make schematic` | every bench on the bare schematics |
| `make layout-plot` | the picture of the core in `doc/` |
| `make check` | the test command: pytest, `signoff run` on each configuration in `signoff/`, then the pending list |
| `make model` | the cascaded two-port model against the transistors at each corner |
| `make iip3` | two tones 100 MHz apart through the whole circuit at tt and ss_cold, the model's intercept at tt, then two tones 10 MHz apart at ss_cold |
| `make seq` | the sequencer's self-checking Icarus bench and reset test, failing unless both counts are zero, then the routed sequencer's violations, slack and clock loads |
| `make flow` | the sequencer through the stock OpenROAD flow into `build/flow` |
| `make datasheet` | the datasheet's curves and results table from the last run of `signoff/sielo.toml` and `make schematic`, and its table of active power at every corner and at tt with VDD at 1.32 V |

`.ci/run` installs the Python packages and GNU time where it is missing, builds everything from
source, runs `make check` and prints the CI time.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | the six leaf schematics, with the reason for each size beside its device |
| `layout/` | one Magic script for each leaf, `sielo_core.tcl` for the assembled core, and the picture's script |
| `spice/` | `sielo_core.spice` joins the leaves, `sielo_top.spice` adds the coils and the well stand-ins |
| `rtl/` | the sequencer, its d_cosim wrapper, its self-checking Icarus bench and its reset test |
| `flow/` | the sequencer's OpenROAD flow script, its configuration and constraints, the reporting script of the flow bench, and the converter of the routed netlist to kit cells |
| `benches/` | ngspice decks of the benches, with the leaf benches, the model's block benches in `benches/model/`, the wake decks in `benches/wake/` (one a release, with the glitch deck and the stretcher probe), and the ctrl_buf and READY sweeps in `benches/blocks/` |
| `sielo/` | RF arithmetic: Touchstone, S21, K and delta, noise figure and noise shares, tone fits, wake figures and the cascaded model, the wake bench that runs one deck a release, the runner of the sequencer's Icarus benches, and the datasheet's curves and table |
| `doc/` | the datasheet, the model, the sequencer, the noise shares, the design review and the design failures |
| `tests/` | pytest tests, with the inputs that the project writes in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the configurations (whole circuit, leaves, core), the locked limits and the pending list |
