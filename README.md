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

`signoff run` ends SIGNOFF PASS on all three configurations in the CI run of 24 December 2026
(`.ci/run` on a clean clone with an empty HOME, 1220 s on eight cores, 940 s of it in the benches
of `signoff/sielo.toml`). The extracted figures come from that run, which simulates every leaf from
its C-only extraction, joined by `spice/sielo_core.spice` with the straps' capacitance from the
assembled core's extraction. The schematic figures come from `make schematic`, the same benches on
the leaf schematics with no wiring at all. The tanks are tuned for the extracted capacitance, so the
bare schematic is not always the better of the two. In the schematic runs the sequencer's kit cells
come from the kit's plain SPICE, which gives their devices no junction areas, so the schematic
powered-down current leaves out their junction leakage. The datasheet (`doc/datasheet.rst`) gives every
row with its minimum, typical and maximum over the corners, and the main curves.

| Row | Limit | Extracted, worst | Corner | Schematic, worst | Corner |
|---|---|---|---|---|---|
| S21, 3.2 to 4.7 GHz | 9 dB or more | 14.4 dB | ss_hot | 12.5 dB | ss_hot |
| S11, 3.2 to 4.7 GHz | -7 dB or less | -8.54 dB | ff_cold | -8.69 dB | ff_cold |
| NF, 3.2 to 4.7 GHz | 6.0 dB or less | 5.86 dB | ss_hot | 5.88 dB | ss_hot |
| Active power, judged at tt | 16 mW or less, tt | 14.8 mW | tt | 14.8 mW | tt |
| Powered-down current, sequencer as kit cells | 2 uA or less, ff_hot | 0.88 uA | ff_hot | 0.71 uA | ff_hot |
| PD release to READY | 250 ns or less | 222.0 ns | ss_cold | 218.1 ns | ss_cold |
| Level at READY against final | 1 dB or less | 0.12 dB | ss_cold | 0.07 dB | ss_hot |
| Body above source | 0.2 to 0.35 V | 0.223 to 0.280 V | ss_cold, ff_cold | 0.226 to 0.288 V | ss_cold, ff_cold |
| Rollett K, 0.1 to 20 GHz | above 1 | 360 | ff_cold | 148 | ff_cold |
| Magnitude of delta, 0.1 to 20 GHz | below 1 | 0.989 | ss_hot | 0.990 | ss_hot |
| 4 GHz tone gain after READY | 9 dB or more | 20.7 dB | ss_hot | 21.6 dB | ss_hot |
| Mismatch yield at 4 GHz, ss_cold | 29 of 30 | 30 of 30 | ss_cold | 30 of 30 | ss_cold |
| Model S21 at 4 GHz against the transistors | 0.5 dB or less | 0.012 dB | ff_hot | 0.005 dB | ss_hot |
| Sequencer bench failures and unknown outputs after reset | 0 | 0 and 0 | Icarus | | |
| Routed sequencer: violations, worst setup and hold slack | 0, 0 ns or more | 0, 3.05 ns and 0.32 ns | ss_n40C_1v28, ff_n40C_1v56 | | |
| S11 stretch row | -10 dB or less | -8.54 dB, missed | ff_cold | -8.69 dB, missed | ff_cold |
| IIP3 stretch row, from the model, tones 100 MHz apart | -10 dBm or more | -23.3 dBm, missed | ss_cold | -24.6 dBm, missed | ss_cold |

Active power is judged at tt alone. Over the corners it runs from 11.1 mW at ss_cold to 17.8 mW at
ff_hot, and at tt with VDD at 1.32 V it is 17.0 mW (`signoff sim signoff/sielo.toml power`, with
`--corner tt --at vdd=1.32` for the last). The datasheet's table of active power gives each figure.

The project's own rows hold as well, on the extraction. The body loop's gain margin is 36.0 dB or
more. A PD pulse either leaves PDS within 33 uV of its rail or stretches it to 7.3 ns or more. At tt
a 1 ns PD pulse while READY is high reruns the sequence to a new READY 216.5 ns later, and a pulse
at the stretcher's trip width reruns it in 206.6 ns. The routed sequencer as kit transistor cells
at ss, 1.08 V, 0 C gives READY 238.9 ns after PD release and 244.5 ns after a trip-width PD pulse,
and the routed CLK net reaches the clock-gating cell alone. The model's own S21 at 4 GHz is 20.8 dB
or more. The assembled core's own extraction (`signoff run signoff/sielo_core.toml`) gives a
band-worst S21 of 19.90, 14.36 and 22.91 dB at tt, ss_hot and ff_cold.

All four planted faults are caught, in five entries: the body divider returned to VSS (body_bias),
the deep n-well left out of cg_stage (LVS), the follower's gate stopper drawn with W and L swapped
(s21, and the model's own S21 in a second entry), and READY raised while FC is still high (the
sequencer bench).

![Layout of sielo_core](doc/sielo_core_layout.png)

The picture is written by `layout/plot_core.py` (`make layout-plot`) from the core's GDS.

Both stretch rows are missed and gate nothing. The intercept is held by the gain ahead of the
follower, and three attempts on it are recorded in `doc/model.rst`. The only item left on
`signoff/pending`, which `make check` prints, is a `tool:` row on the kit's well diodes. Design
failures met on the way are in `doc/failures.rst`, the review of the plan and of its changes in
`doc/design_review.rst`, the sequencer in `doc/sequencer.rst`, and the noise contributions at the
worst corner in `doc/noise.rst`.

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
