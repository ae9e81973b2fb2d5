# Sielo

Sielo is a 3.2 to 4.7 GHz low-noise amplifier hard macro on SKY130 for the receive path of a
duty-cycled impulse-radio UWB ranging chip. The chip powers it down between pulse windows, so Sielo
also has to wake to a settled gain within 250 ns of PD release.

The input stage is a common-gate nfet_01v8 in its own p-well inside a deep n-well. A res_high_po
divider from its cascode drain holds the body 0.22 to 0.27 V above the source, which lowers the
threshold and adds gmb to the input conductance at 1.2 V. A cascoded common-source stage with
staggered drain tanks gives the gain, and a source follower drives 50 ohm. A bias bank fed from a
100 uA bench reference, a body network and a fast-charge network bring the core up from power-down
under a small SystemVerilog sequencer.

```
          Cin           M2 (cascode)                  C1         M4 (cascode)
 RFIN ----||--+-- M1 (CG) --+-- XD1 --+-- Ld1, Rd1    --||-- M3 --+-- XD2 --+-- Ld2, Rd2
              |     ^ body  |         |                           |         |
             Ls1    |      body_net --+                           |        Lp
              |     +-------- VB                                  |         |
             VSS                                           XG5 -- Rg5 -- M5 (follower) --+-- Cout -- OUT
                                                                                          |
 IBIAS -- bias_bank -- VG1, VG2, VG3, VG4, VG6                                           M6
 PD ----- ctrl_buf --- PDS, PDS_B, FAST, FAST_B --- sielo_seq (CLK, RST_N) --- FC, READY
```

## Results

All figures come from `signoff run signoff/sielo.toml`, run by `.ci/run`, on the schematic
(xschem netlists with junction areas and estimated wire loads). No layout is drawn yet, so no figure
is extracted, and the model is not built yet.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| S21, 3.2 to 4.7 GHz | 9 dB or more | 15.2 dB | ss_hot | schematic |
| S11, 3.2 to 4.7 GHz | -7 dB or less | -10.2 dB | ff_cold | schematic |
| NF, 3.2 to 4.7 GHz | 6.0 dB or less | 5.85 dB | ss_hot | schematic |
| Active power | 16 mW or less, tt | 14.3 mW | tt | schematic |
| Powered-down current | 2 uA or less, ff_hot | 0.56 uA | ff_hot | schematic, sequencer as RTL |
| PD release to READY | 250 ns or less | 233.1 ns | ss_cold | schematic |
| Level at READY against final | 1 dB or less | 0.05 dB | ss_hot | schematic |
| Body above source | 0.2 to 0.35 V | 0.219 to 0.274 V | ss_cold, ff | schematic |
| Rollett K, 0.1 to 20 GHz | above 1 | 798 | ff_cold | schematic |
| Magnitude of delta, 0.1 to 20 GHz | below 1 | 0.989 | ff_cold | schematic |
| 4 GHz tone gain after READY | 9 dB or more | 21.1 dB | ss_hot | schematic |
| Mismatch yield at 4 GHz, ss_cold | 29 of 30 | 30 of 30 | ss_cold | schematic |

The model rows, the sequencer's bench and flow rows, the layout and the planted faults are not built
yet and stand on `signoff/pending`, which `make check` prints. Design failures met on the way are in
`doc/failures.rst`, and the review of the plan in `doc/design_review.rst`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machine. It runs every
bench at the five corners of the specification and judges each figure. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Set-up and use

The machine provides ngspice, xschem, Icarus Verilog, Yosys, the SKY130 kit under `$PDK_ROOT` and
`signoff`. Two commands set up a checkout:

```
python3 -m pip install scikit-rf numpy matplotlib pytest
make all
```

| Command | What it does |
|---|---|
| `make all` | schematics and netlists of the leaf cells, the Icarus image of the sequencer and its Yosys check |
| `make sim` | S-parameters and noise at tt through `signoff sim` |
| `make wake` | the wake-up transient at tt with the sequencer in the loop |
| `make mc` | 30 fixed-seed mismatch samples at ss_cold |
| `make check` | the test command: pytest, `signoff run` on each configuration in `signoff/`, then the pending list |
| `make core`, `make model`, `make seq` | not built yet, and they say so |

`.ci/run` installs the Python packages, builds everything from source, checks that the committed
schematics match their generator, runs `make check` and prints the CI time.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/src/` | leaf cells as SPICE subcircuits, one device a line with the reason for its size |
| `xschem/*.sch` | the leaf schematics, written from `xschem/src` by `xschem/draw.py` |
| `spice/` | `sielo_core.spice` joins the leaves, `sielo_top.spice` adds the coils |
| `rtl/` | the sequencer and its d_cosim wrapper |
| `benches/` | ngspice decks of the benches, and the ctrl_buf block bench |
| `sielo/` | RF arithmetic: Touchstone, S21, K and delta, noise figure, tone fits and wake figures |
| `tests/` | pytest tests, with the inputs that the project writes in `tests/cases/` |
| `signoff/` | the configuration, the locked limits and the pending list |
