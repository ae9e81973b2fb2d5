Sielo datasheet
===============

Sielo is a low-noise amplifier hard macro for 3.2 to 4.7 GHz on SKY130, made for the receive path of
a duty-cycled impulse-radio UWB ranging chip. The chip powers it down between pulse windows, and
Sielo wakes from power-down to a settled gain in less than 250 ns.

The input is a common-gate nfet_01v8 in an isolated p-well. A resistive divider from its cascode
drain holds the device's body 0.22 to 0.28 V above its source, which lowers the threshold and adds
gmb to the input conductance, so the stage matches 50 ohm at a current that a 1.2 V supply allows.
A cascoded common-source stage with a series-peaked drain tank gives the gain, and a source follower
drives 50 ohm. A bias bank, a body network and a fast-charge network bring the core up from
power-down under a small sequencer built from sky130_fd_sc_hd cells.

The macro has two parts. The drawn core, ``sielo_core``, holds every active device, the bias, the
body network, the pulse stretcher and the MIM coupling capacitors in 253 by 134 um. The four coils
(Ls1, Ld1, Ld2 and Lp) sit outside it at labelled pins on the top metal. The sequencer,
``sielo_seq``, is hardened on its own through the kit's OpenROAD flow.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - RFIN
     - input
     - RF input, matched to 50 ohm, AC coupled inside
   * - OUT
     - output
     - RF output into 50 ohm, AC coupled inside
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V, one supply for the core and the sequencer
   * - IBIAS
     - input
     - 100 uA reference current sourced from the chip's own supply, cut off inside while PD is high.
       The specification's rows were met with the bench reference given under operating conditions.
       A source that delivers less current into the pin at a 1.08 V supply than the bench reference
       does raises the noise figure at ss_hot, where the NF row has its least margin.
   * - PD
     - input
     - power-down, active high, asynchronous
   * - CLK
     - input
     - 32 MHz clock of the sequencer, 31.25 ns period
   * - RST_N
     - input
     - sequencer reset, active low, asynchronous
   * - READY
     - output
     - high once the gain has settled after a release of PD, low within 2 ns of PDS rising
   * - READY_SEQ
     - sequencer to core
     - the sequencer's READY, before its gate in ctrl_buf
   * - FC
     - sequencer to core
     - fast-charge pulse, two clock cycles long
   * - PDS
     - core to sequencer
     - stretched PD, the sequencer's asynchronous clear
   * - XS
     - core to coil
     - Ls1 from XS to VSS, 4 nH
   * - XD1
     - core to coil
     - Ld1 from VDD to XD1, 4.8 nH
   * - XD2, XG5
     - core to coil
     - Ld2 from VDD to XD2, 4.4 nH, and Lp from XD2 to XG5, 1.5 nH
   * - VB
     - core to chip
     - body of the input device, a port so that the p-well junction can be modelled outside the
       core; leave it open

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply, VDD to VSS
     - 1.08 to 1.32 V
   * - Ambient temperature
     - 0 to 70 C
   * - Band
     - 3.2 to 4.7 GHz
   * - Source and load
     - 50 ohm
   * - IBIAS reference
     - 100 uA from a PMOS source on the chip supply. The specification's rows were met with the
       bench reference, a 1:1 pfet_01v8_lvt mirror of W 200 um and L 2 um set to 100 uA, on a supply
       at the corner's VDD. The pin feeds the bias bank's cascoded NMOS reference diode through two
       series PMOS switches. No bench of the project prints the pin's voltage, so the source's
       headroom at a 1.08 V supply is not given here. A source that delivers less current into the
       pin at a 1.08 V supply than the bench reference does raises the noise figure at ss_hot, where
       the NF row has its least margin, with 5.86 dB in the results table below against the
       specification's 6.0 dB. M1 is biased from the reference through the bias bank's mirrors, and
       it adds about half of the amplifier's own noise there (``make noise-share``, in the document
       "Noise contributions"). In an earlier state of the design the noise bench at ss_hot read
       6.68 dB when the mirrors starved M1, as the design failures document records under "Noise at
       ss_hot from starved bias".
   * - Coils
     - Q of 8 at 4 GHz, modelled as L with series R
   * - Clock
     - 32 MHz, edges of 0.5 ns

Every figure is judged at five corners, each of which meets both ends of the resistor and capacitor
spread and of the temperature range.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - tt
     - typical
     - 1.2 V
     - 27 C
     - typical
   * - ss_cold
     - slow
     - 1.08 V
     - 0 C
     - high
   * - ss_hot
     - slow
     - 1.08 V
     - 70 C
     - low
   * - ff_cold
     - fast
     - 1.32 V
     - 0 C
     - high
   * - ff_hot
     - fast
     - 1.32 V
     - 70 C
     - low

Results
-------

The table gives each row of the specification and each of the project's own rows, with its minimum,
its typical figure at tt and its maximum over the corners at which it is judged. These figures come
from the extracted leaves, in the CI run of ``signoff run signoff/sielo.toml`` whose curves are shown
below. Each leaf is simulated from its C-only extraction, joined by ``spice/sielo_core.spice`` with
the straps' capacitance from the assembled core's extraction. The last column is the worst figure of
the bare schematics, with no wiring at all, from ``make schematic``. The coils are tuned for the
extracted capacitance, so the bare schematic is not always the better of the two.

The table was generated from the CI run before READY's gate, the stretcher change and the two FC
cycles went in, and ``make schematic`` has not been rerun since. Its wake, stretcher and kit-cell
rows are therefore out of date, and the sections below give those figures from the CI run of
24 December 2026. ``make datasheet`` writes the table again once both runs have been made.

.. include:: datasheet_results.rst

Rows of the sequencer's benches and flow are judged once, and they and the low-supply run have no
schematic figure. In the schematic runs the sequencer's kit cells come from the kit's plain SPICE,
which gives their devices no junction areas, so the schematic figure of the powered-down current
leaves out their junction leakage. The stretch rows gate nothing. The S11 stretch row is missed at
ff_cold, and the intercept stretch row is missed at every corner. The section "Attempts on the
intercept" of the model's document gives the reasons and three attempts.

Active power
------------

The specification limits active power at tt alone, so the results table judges it there. The table
below gives it at every corner and at tt with VDD at 1.32 V, from the power bench
(``benches/power.sp``), which averages the supply current from 200 to 300 ns with PD low and leaves
out the bench reference current. Power rises with the supply and the fast process. It reaches
17.8 mW at ff_hot, and 17.0 mW at tt with VDD at 1.32 V, where the limit of 16 mW at tt does not
apply.

.. include:: datasheet_power.rst

``make datasheet`` writes this table. It takes the five corners from the power bench of the run of
``signoff run signoff/sielo.toml`` and runs ``signoff sim signoff/sielo.toml power --corner tt --at
vdd=1.32 --at temp=0,27`` for the last two rows. The figures shown here were written from
``signoff sim signoff/sielo.toml power``, which runs the same deck at the same five corners, and its
14.8 mW at tt is the figure of the CI run.

Power-down and wake-up
----------------------

PD is asynchronous and acts on the core directly through the pulse stretcher in ctrl_buf. A PD pulse
either leaves PDS at its rail or drives PDS and PDS_B full swing for at least the stretcher's
minimum width. PDS clamps every bias line to its off rail, opens the IBIAS switch and the top of the
body divider, grounds the body, and clears the sequencer. While PDS is high the sequencer's clock is
gated off, so only the gating cell's own clock pin still switches.

When a long PD falls, PDS follows after gate delays, and after a short pulse PDS falls once the
stretcher's minimum width, timed from the trip, has passed. The sequencer takes the release through
a two-flop synchroniser, holds FC high for two clock cycles while the fast-charge switches bring
every slow node to its final value, and raises READY_SEQ on the falling clock edge half a cycle after
FC falls. READY therefore comes 140.625 to 171.875 ns after the PDS fall, by the phase of the
release, plus the cells' own delay. A new PD pulse at any point clears FC at once, and READY falls
through its gate in ctrl_buf before PDS moves, so READY is never high over a core that PD has
clamped. The sequence then starts again.

.. list-table:: Power-down and wake timing on the extracted leaves, CI run of 24 December 2026
   :header-rows: 1

   * - Quantity
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - PD fall to PDS fall after a long PD, ns
     - 2.64
     - 7.70
     - 4.15
     - 1.72
     - 1.42
   * - 1 ns PD pulse's rise to its PDS fall, ns
     - 13.4
     - 15.4
     - 15.6
     - 12.4
     - 8.79
   * - Narrowest PD pulse that trips the stretcher, ps
     - 273
     - 371
     - 309
     - 251
     - 214
   * - PD release, or pulse start, to READY, sequencer under d_cosim, worst of six releases, ns
     - 187.5
     - 193.9
     - 191.4
     - 185.7
     - 181.9
   * - PD release, or pulse start, to READY, sequencer as kit cells, worst of six releases, ns
     - not run
     - 213.4
     - not run
     - not run
     - not run
   * - Tone level at READY against its final level, dB
     - 0.043
     - 0.207
     - 0.090
     - 0.112
     - 0.036

The stretcher's delays and trip width hold for PD edges of 30 ps through 1 kohm. They come from the
wake bench's probe of ctrl_buf, which drives PD that way and takes a pulse's width at half height at
its source. A slower PD edge, such as that of a small kit buffer on the 1.08 V supply at ss and 0 C,
delays PDS and lengthens the narrowest pulse that trips, so a pulse meant to restart the sequence
must be held correspondingly longer. No bench of the project drives PD with a slower edge. The wake
figures come from the wake bench, which in that run released a long PD, a 1 ns pulse and a
trip-width pulse 0.5 ns before and after a rising clock edge and reported the latest READY. The
kit-cell row comes from the benches seq_low_supply, seq_cells_pulse and seq_cells_trip, which
release the same three 4.6 and 3.0 ns before a rising clock edge at ss_cold only. The shortest
full-swing PDS pulse is 7.36 ns at ff_hot and 11.0 ns at ff_cold (ctrl_buf bench,
``benches/blocks/ctrl_buf_tb.sp``, in the CI run of 25 December 2026 at commit 55adcad).

At tt, a 1 ns PD pulse while READY is high drops READY 1.9 ns later, and the sequence reruns to a
new READY 186.2 ns after the pulse. A PD pulse at the stretcher's trip width of 273 ps trips it, and
the sequence reruns to READY 176.2 ns after that pulse, with the tone within 0.03 dB of its final
level.

While PD is high the macro draws 0.92 uA at ff_hot from VDD and IBIAS together, with the routed
sequencer as kit transistor cells and its clock running (pdown bench, same CI run). Of this,
0.50 uA flows from the bench reference into IBIAS and through the open series switch.

Power-up
--------

The chip's supply comes up with PD high and the sequencer held in reset. While the supply is still
low, the sequencer's kit cells and the gates in ctrl_buf work near or below threshold, so they can't
yet hold their outputs at the rails. FC then follows the supply at about 0.7 to 0.78 of it, and PDS
sits below it, which leaves the fast-charge switches partly on and the clamps partly off. Each takes
hold as the supply passes the values in the table below, and from there PD holds the core down as it
does at the full supply. On the extraction this is 0.91 V at ss_cold and 0.60 V at ff_hot.

The power-up bench (``benches/powerup.sp``) ramps VDD and the bench reference's supply together from
0 to the corner's supply in 1 us. PD follows the supply, RST_N is low, and the 32 MHz clock runs
through 100 ohm with its level scaled to the supply. The routed sequencer runs as kit transistor
cells, because d_cosim's logic levels are fixed. RST_N is released at 1020 ns and PD at 1066 ns,
which puts the PDS fall 4 to 9 ns after a rising clock edge, near the late end of READY's spread.

.. list-table:: Power-up figures on the extracted leaves, CI run of 24 December 2026, with the schematic beside them
   :header-rows: 1

   * - Quantity
     - ss_cold
     - ff_hot
     - ss_cold, schematic
     - ff_hot, schematic
   * - Supply at which PDS rises above 0.9 of the supply for good, V
     - 0.764
     - 0.491
     - 0.721
     - 0.469
   * - Supply at which FC falls below 0.1 of the supply for good, V
     - 0.908
     - 0.601
     - 0.875
     - 0.571
   * - Highest READY until PD release, share of the final supply
     - 0.106
     - 0.051
     - 0.061
     - 0.030
   * - Peak supply current during the ramp, VDD and reference, mA
     - 0.139
     - 0.142
     - 0.131
     - 0.138
   * - Supply at that peak, V
     - 0.91
     - 1.30
     - 0.88
     - 1.26
   * - Peak current from VDD alone during the ramp, mA
     - 0.039
     - 0.041
     - 0.031
     - 0.037
   * - PD release to READY, ns
     - 188.0
     - 170.6
     - 211.0
     - 201.2

Most of the peak is the bench reference's own 100 uA. On the schematic the core and the sequencer
draw 1 to 15 uA while the supply ramps, and about 5 uA of that charges the core's capacitance, with
short spikes on top, far below the active current of 10 to 14 mA, so the partly-on fast-charge
switches draw no current of note during the ramp. The rows ``powerup_ready_low`` (below 0.1 of the
supply) and ``powerup_ready`` (250 ns or less) judge the two READY figures. On the extraction READY
reaches 115 mV at ss_cold, which misses powerup_ready_low, and that row stands on the pending list.

The schematic columns come from ``signoff sim signoff/sielo.toml powerup --corner ss_cold
--schematic`` and the same at ff_hot, run with three FC cycles, which is why READY comes later
there. The extracted columns come from the CI run.

Cascaded model
--------------

The cascaded two-port model describes the amplifier as its input stage, gain stage and follower,
each fitted at the corner of the run from block benches on the same extracted leaves. Its S21 at
4 GHz lies within 0.012 dB of the transistors' at every corner, and it gives the input intercept,
which is a stretch row. The model's own document, "Cascaded two-port model", describes the blocks,
the equations and three attempts on the intercept.

.. list-table:: Model at 4 GHz, ``make model`` on the extracted leaves
   :header-rows: 1

   * - Corner
     - Model S21
     - Transistor S21
     - Model NF
     - Model IIP3, tones 100 MHz apart
   * - tt
     - 25.71 dB
     - 25.72 dB
     - 4.11 dB
     - -19.9 dBm
   * - ss_cold
     - 24.94 dB
     - 24.95 dB
     - 4.10 dB
     - -23.3 dBm
   * - ss_hot
     - 20.76 dB
     - 20.77 dB
     - 5.34 dB
     - -20.6 dBm
   * - ff_cold
     - 28.01 dB
     - 28.01 dB
     - 3.17 dB
     - -20.4 dBm
   * - ff_hot
     - 23.56 dB
     - 23.57 dB
     - 4.50 dB
     - -16.9 dBm

The noise figures of this table come from ngspice's ``sp`` noise analysis at 4 GHz, which leaves out
flicker noise. The nf row is judged on the ``.noise`` bench over the band.

Every intercept in this datasheet comes from two tones 100 MHz apart, at 3.95 and 4.05 GHz, unless
it says otherwise. Two-tone transients of the whole extracted circuit at -45 dBm a tone (``make
iip3``, bench iip3) give -19.9 dBm at tt and -23.2 dBm at ss_cold, against the model's -19.9 and
-23.3 dBm. With the tones 10 MHz apart, at 3.995 and 4.005 GHz, the whole circuit gives -23.2 dBm at
ss_cold (``make iip3``, bench iip3_close), so the intercept does not depend on the spacing between
10 and 100 MHz. The section "Tone spacing" of the model's document gives the runs, and the lower
figure that a fit window taking in the bias nodes' settling gives.

Curves
------

Every curve below is drawn by ``python3 -m sielo.datasheet plots`` (``make datasheet``) from the
folder of the CI run named in its lower corner, on the extracted leaves.

.. figure:: datasheet_sparam.png

   S21, S11 and S22 from 0.1 to 20 GHz at the five corners, with the band shaded.

.. figure:: datasheet_nf.png

   Noise figure over the band from the ``.noise`` bench, with the source at 290 K.

.. figure:: datasheet_stability.png

   Rollett K and the magnitude of delta from 0.1 to 20 GHz.

.. figure:: datasheet_wake.png

   Wake at ss_cold: two releases of PD, the first 2 ns before a clock edge and the second 2 ns after
   one, with PDS, FC, READY and the amplitude of the 4 GHz tone at OUT.

.. figure:: datasheet_mc.png

   S21 and S11 at 4 GHz over the 30 fixed-seed mismatch samples at ss_cold.

.. figure:: datasheet_model.png

   S21 of the transistors and of the cascaded model at each corner, and their difference.

.. figure:: sielo_core_layout.png

   Layout of ``sielo_core``, 253 by 134 um, drawn by ``layout/plot_core.py`` from the core's GDS.

Notes
-----

The sequencer's timing views are the kit's ss_n40C_1v28 and ff_n40C_1v56 Liberty, with a 5 %
derate. No Liberty of the kit reaches 1.08 V, so the slow view is the nearest one, and the routed
sequencer is simulated as kit transistor cells at ss, 1.08 V, 0 C in the whole circuit instead.
There READY comes at most 201.9 ns after PD release, and 213.4 ns after a PD pulse at the
stretcher's trip width, over releases on each side of the cells' decision point (benches
seq_low_supply and seq_cells_trip at ss_cold in the CI run of 24 December 2026).

The p-well and deep n-well junctions of the input device are modelled by their capacitance at the
drawn areas in ``spice/sielo_top.spice``, because the kit's combined diode models stop the operating
point. This stays an open item of the sign-off tool on ``signoff/pending``.
