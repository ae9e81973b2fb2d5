Cascaded two-port model
=======================

The model describes Sielo as three blocks in cascade, each a two-port with its noise and its
third-order intercept. We fit every block from benches of its own at the corner of the run, on the
same extracted leaves that the whole circuit uses, and cascade the blocks in ``sielo/model.py``. The
model's S21 at 4 GHz is held to within 0.5 dB of the transistors' at every corner, and the model gives
the input intercept, which no CI bench of the whole circuit measures.

One command bench, ``model`` in ``signoff/sielo.toml``, does all of this at one corner:
``python3 -m sielo.model`` runs the block decks of ``benches/model`` through the corner's model header
and the extracted cells that signoff hands it, then the whole circuit's S-parameters and noise, and
prints the figures. ``make model`` runs it at the five corners. A corner takes about 70 s on one
thread.

Blocks and cuts
---------------

The cuts are at XD1 and XD2. Each of them is one node against ground, so a block that is described
completely by its four S-parameters cascades exactly through its chain (ABCD) matrix, whatever the
reference of the measurement. The benches measure at 50 ohm.

.. list-table:: Blocks of the model
   :header-rows: 1

   * - Block
     - From, to
     - Leaves and coils
     - Straps held
     - Circuit and decks in ``benches/model``
   * - Input stage
     - RFIN to XD1
     - cg_stage, body_net, Ls1, Ld1, the two well stand-ins
     - XS, VB, XD1
     - ``input_stage.spice`` in ``input_stage.sp`` and ``input_stage_tones.sp``
   * - Gain stage
     - XD1 to XD2
     - cs_stage, Ld2
     - XD2
     - ``gain_stage.spice`` in ``gain_stage.sp`` and ``gain_stage_tones.sp``
   * - Follower
     - XD2 through Lp to OUT
     - Lp, sf_buffer
     - none
     - ``follower.spice`` in ``follower.sp`` and ``follower_tones.sp``

Every bench also holds a bias bank, a control buffer with PD and FC held low, and a bench reference,
all from ``benches/model/awake.spice``, as the whole circuit's benches hold them. The straps on the
bias and control lines are in that file too. The strap of a cut node counts in the block before the
cut only, so the cascade holds it once.

A port on XD1 or XD2 would pull the node to ground at DC, so the benches reach these nodes through a
DC block. The gain stage and the follower take their input node's DC level through a choke from a
source at the level that the block before them printed at its operating point, because C1 and M5's
gate see that voltage in the whole circuit. The S-parameter decks use 1 F and 1 H. The tone decks use
10 nF and 10 uH, because the larger values stopped the transient with a time step too small. Both are
fixtures of the bench and no part of the circuit.

What the cut leaves out is the coupling through the shared bias lines. In the whole circuit one bank
feeds every stage, VG2 and VG4 hang off the same cascode divider, and VG3, VG6 and the replica
branches share the bank's mirrors. Each block bench has a bank of its own with only its stage's lines
loaded. The model's S21 lands within 0.012 dB of the transistors' at every corner, so this coupling
is small at 4 GHz.

Equations
---------

Each block's ``sp`` run gives S and the admittance noise correlation matrix CY. With T0 = 290 K the
model computes

.. list-table::
   :header-rows: 1

   * - Quantity
     - Equation
   * - Chain matrix of a block
     - A from S at 50 ohm, and back again for the cascade
   * - Cascade
     - A = A1 A2 A3
   * - Chain noise correlation of a block
     - CA = T CY T^H, with T = [[0, B], [1, D]] from the block's own A
   * - Noise of the cascade
     - CA = CA1 + A1 CA2 A1^H + A1 A2 CA3 (A1 A2)^H
   * - Noise factor from a source Zs
     - F = 1 + (CA11 + 2 Re(CA12 Zs*) + CA22 abs(Zs)^2) / (4 k T0 Re Zs)
   * - Input intercept of the cascade
     - 1/IIP3 = 1/IIP3_1 + G1/IIP3_2 + G1 G2/IIP3_3

CY from ngspice is the circuit's own noise at the corner's temperature, so F computed this way counts
the source at 290 K. The model's NF and the transistors' NF in the table below both come from ``sp``
noise. That analysis leaves out flicker noise and reads up to 0.1 dB below the ``.noise`` bench.

G1 and G2 are available gains at 4 GHz from the source that each block sees in the cascade, which is
50 ohm for the input stage, the input stage's output impedance for the gain stage, and that of the
first two blocks for the follower. Each block's intercept is referred to the available power from
the same source. Its tone bench drives it from that source impedance, built as a series R, L and C,
and loads it with the input admittance of the blocks after it, built as a shunt R, C and L, both
taken from the block S-parameters at 4 GHz. The follower's input conductance is slightly negative at
ff_hot, so the gain stage's load resistor is negative there.

The tone benches put two tones at 3.95 and 4.05 GHz into each block and read the tones and the
products at 3.85 and 4.15 GHz over 20 to 40 ns. The window starts late because M3's gate bias behind
C1 and Rg3 drifts for some 10 ns after the tones start. The empty bins at 3.90, 4.00 and 4.10 GHz give
the floor of the run, and a product must stand 15 dB above it. A block too linear for that at its
tone level is taken at the floor plus 15 dB, which can only understate its intercept, and the model
prints ``BLOCK_iip3_bound = 1`` for it. A product within 25 dB of its tone fails the run.

Results
-------

.. list-table:: Model against the transistors at 4 GHz, ``signoff sim signoff/sielo.toml model`` (``make model``) on the extracted leaves
   :header-rows: 1

   * - Corner
     - Model S21
     - Transistor S21
     - Error
     - Model NF
     - Transistor NF
     - Model IIP3, tones 100 MHz apart
   * - tt
     - 25.706 dB
     - 25.715 dB
     - 0.009 dB
     - 4.111 dB
     - 4.110 dB
     - -19.9 dBm
   * - ss_cold
     - 24.942 dB
     - 24.947 dB
     - 0.005 dB
     - 4.097 dB
     - 4.096 dB
     - -23.3 dBm
   * - ss_hot
     - 20.758 dB
     - 20.767 dB
     - 0.010 dB
     - 5.344 dB
     - 5.343 dB
     - -20.6 dBm
   * - ff_cold
     - 28.005 dB
     - 28.014 dB
     - 0.009 dB
     - 3.174 dB
     - 3.174 dB
     - -20.4 dBm
   * - ff_hot
     - 23.558 dB
     - 23.570 dB
     - 0.012 dB
     - 4.499 dB
     - 4.498 dB
     - -16.9 dBm

Over the band from 3.2 to 4.7 GHz the model's S21 stays within 0.034 dB of the transistors' at every
corner (``s21_band_err_db``). Each run also writes ``model.csv`` in its folder, with the model's and
the transistors' S21 and NF over the band.

The two-tone bench of the whole circuit, bench iip3 in ``make iip3``, checks the model's intercept.
It puts the model's tones, 100 MHz apart at 3.95 and 4.05 GHz, through the whole extracted circuit
from 50 ohm, at -45 and then -40 dBm a tone, at tt and ss_cold. We run it through signoff rather
than as a plain deck, so that it simulates the same extracted leaves and corner header as the
model. It is a bench without a row, so CI does not run it. ``make iip3`` also runs bench iip3_close
at ss_cold, with the tones 10 MHz apart (see "Tone spacing" below).

.. list-table:: Input intercept at tt, tones 100 MHz apart
   :header-rows: 1

   * - Source
     - IIP3
     - Command
   * - Whole circuit, -45 dBm a tone
     - -19.9 dBm (-19.88)
     - ``make iip3``, bench iip3
   * - Whole circuit, -40 dBm a tone
     - -20.3 dBm
     - ``make iip3``, bench iip3
   * - Model
     - -19.9 dBm (-19.92)
     - ``make iip3`` or ``make model``, bench model

Between the two levels the products rise 3.15 dB per dB and the tones 0.97 dB per dB, so the lower
level sits in the third-order range.

Tone spacing
------------

Every intercept above comes from two tones 100 MHz apart. A close-tone run outside CI, with the tones
10 MHz apart, had read -25.6 dBm at ss_cold with the products rising 2.3 to 2.8 dB per dB, which
suggested a memory in the bias nodes whose time constants are near 10 ns. The bench iip3_close
(``benches/iip3_close.sp``) checks this. It puts two tones spacing apart about 4 GHz through the
whole extracted circuit, at -45 and then -40 dBm a tone, and fits them and their products from 50
to 250 ns. That window holds whole periods of every tone, product and empty bin at spacings of 10,
30 and 100 MHz, and it starts well after the bias nodes have settled. The transient's maximum step
is 8 ps, twice that of bench iip3, to keep a run near 4 minutes of CPU. At 100 MHz spacing the
coarser step moves the tone gain by 0.06 dB and the intercept by 0.05 dB from bench iip3, which
fits with the 4 ps step.

.. list-table:: Whole circuit at ss_cold against tone spacing
   :header-rows: 1

   * - Spacing
     - Tones
     - IIP3, -45 dBm a tone
     - IIP3, -40 dBm a tone
     - Products' slope
     - Tone gain
     - Run
   * - 100 MHz
     - 3.95 and 4.05 GHz
     - -23.2 dBm (-23.17)
     - -23.6 dBm
     - 3.10
     - 24.66 dB
     - ``make iip3``, bench iip3 at ss_cold
   * - 100 MHz
     - 3.95 and 4.05 GHz
     - -23.2 dBm (-23.22)
     - -23.6 dBm
     - 3.08
     - 24.60 dB
     - bench iip3_close at ss_cold, ``--at spacing=100e6``
   * - 30 MHz
     - 3.985 and 4.015 GHz
     - -23.3 dBm (-23.25)
     - -23.7 dBm
     - 3.09
     - 24.62 dB
     - bench iip3_close at ss_cold, ``--at spacing=30e6``
   * - 10 MHz
     - 3.995 and 4.005 GHz
     - -23.2 dBm (-23.23)
     - -23.7 dBm
     - 3.10
     - 24.62 dB
     - ``make iip3``, bench iip3_close at ss_cold

The model gives -23.3 dBm at ss_cold (``make model``, from the results above, not rerun for this
section). Once the bias has settled, the intercept does not depend on the spacing from 10 to
100 MHz within 0.1 dB, and the products keep their slope of 3.

The low figure comes from the fit window. We refitted the traces of the same three iip3_close runs
over 0 to 200 ns, from the moment the tones start, with ``python3 -m sielo.report iip3 FOLDER
--tone-dbm -45 -40 --spacing S --window 0 200e-9 --points-per-period 30 --floor-margin 5``. That
gives -25.1 and -24.2 dBm at the two levels and a slope of 2.6 at every spacing (-25.10, -25.16
and -25.13 dBm at 10, 30 and 100 MHz). While the bias nodes settle, the tones' envelope drifts and
spreads into the product bins, so the products read high and rise less than 3 dB per dB. The
products then stand only 7 to 8 dB above the empty bins, and the report refuses the window unless
the margin is lowered, as it asks for 15 dB. A window from 20 ns already gives -23.35 dBm at 10 MHz
with a margin of 25 dB. The deck and window of the run outside CI are not in the project, so we
could not check that its window took in the settling, but its figure and its slope are what such a
window gives here.

One run held the bias lines still: bench iip3_close at ss_cold with ``--at bypass=100e-12``, which
adds 100 pF from VB, VG1, VG2, VG4 and VG6 to VSS. It reads -24.7 dBm with a slope of 2.97, but the
tone gain also rises by 1.7 dB to 26.3 dB, because the extra capacitance makes a better RF ground of
the gate lines than their own 0.8 pF. The output intercept stays within 0.2 dB (+1.6 against
+1.4 dBm), so this run cannot separate a memory of the bias lines from that change of gain. We ran
no other corner at 10 MHz spacing, no spacing below 10 MHz and no bias node alone with a larger
bypass.

The stretch row asks for -10 dBm, and the model misses it at every corner. The table gives each
block's own intercept at its input and its share of 1/IIP3 at 4 GHz. The follower and the gain stage
carry nearly all of it, and the input stage a few percent.

.. list-table:: Share of 1/IIP3 at 4 GHz, ``make model``
   :header-rows: 1

   * - Corner
     - Input stage
     - Gain stage
     - Follower
   * - tt
     - -3.6 dBm, 2 %
     - -9.3 dBm, 36 %
     - +3.8 dBm, 62 %
   * - ss_cold
     - -4.3 dBm, 1 %
     - -13.7 dBm, 45 %
     - +0.6 dBm, 53 %
   * - ss_hot
     - -3.2 dBm, 2 %
     - -13.2 dBm, 61 %
     - +1.9 dBm, 38 %
   * - ff_cold
     - -1.3 dBm, 1 %
     - -8.5 dBm, 29 %
     - +4.5 dBm, 69 %
   * - ff_hot
     - +4.5 dBm, 1 %
     - -7.1 dBm, 38 %
     - +5.0 dBm, 62 %

The available gains at tt are 6.1 dB for the input stage, 15.5 dB for the gain stage and 4.9 dB for
the follower.

Attempts on the intercept
-------------------------

The gain stage alone, taken as G1 over its own intercept, already holds the cascade to about
-15.4 dBm at tt, so a perfectly linear follower would still miss -10 dBm. The follower's 4.5 mA into
50 ohm gives it an output intercept of about +8.7 dBm. At today's gain, -10 dBm would need about
+16.5 dBm there, which is some 2.5 times the follower's current and 13 mW more than the 16 mW power
limit leaves. Trading gain for intercept is bounded by the band-edge S21 at ss_hot and by the noise
figure at ss_hot, which is within 0.15 dB of its limit.

We tried three changes, each in a scratch copy of the schematic netlists (no layout), and ran the
model at tt and the sparam, noise and power benches with ``--schematic``. The reference is the bare
schematic, which has about 2 dB more gain than the extraction.

.. list-table:: Intercept attempts on the schematic, ``signoff sim signoff/sielo.toml BENCH --corner C --schematic``
   :header-rows: 1

   * - Attempt
     - Model IIP3, tt
     - Model S21, tt
     - S21 band worst, ss_hot
     - NF band worst, ss_hot
     - Power, tt
   * - Schematic as designed
     - -22.1 dBm
     - 27.6 dB
     - 12.5 dB
     - 5.88 dB
     - 14.8 mW
   * - 1. Follower current up a third (a fourth M6 finger group)
     - -21.6 dBm
     - 27.6 dB
     - 11.9 dB
     - 5.88 dB
     - 16.5 mW, over the limit
   * - 2. Rd2 at two thirds of its value, 2.8 dB less gain in the gain stage
     - -20.4 dBm
     - 24.8 dB
     - 10.2 dB
     - 6.04 dB, over the limit
     - 14.8 mW
   * - 3. M3 degenerated by a res_high_po of W 20, L 0.51 in its source
     - -12.9 dBm
     - 15.4 dB
     - 4.1 dB, under the limit
     - 7.86 dB, over the limit
     - 12.0 mW

More follower current buys little, because the gain stage's share grows as the follower's falls.
Less gain in the gain stage moves the intercept by about 0.6 dB per dB of gain and pushes the noise
figure at ss_hot past 6 dB before it buys 2 dB. Degeneration comes nearest, but it takes the gain
stage's replica out of step with M3, so M3's current falls by more than half, and it costs 8 dB of S21
at ss_hot and 2 dB of noise figure. We keep the design as it is. The stretch row stays printed as
missed, at -23.3 dBm (ss_cold) to -16.9 dBm (ff_hot) on the extraction.
