Design failures
===============

Each failure met while building Sielo, with its cause and the fix that went in. The runs named are
``signoff sim signoff/sielo.toml BENCH --corner CORNER`` unless a note says otherwise.

Transistor models
-----------------

**No model for wide devices.** The first M1 of 120 um as one instance stopped ngspice with "could not
find a valid modelname". The kit bins nfet_01v8 by total width and its widest bin ends at 100 um. Every
device above 100 um is now two or three repeated instances (M1, M2, M3, M4, M5, M6).

**Negative Pclm in the 4 um bin.** M5 drawn as 64 um in 16 fingers stopped the model check with
"Pclm is not positive". Fingers of 4 um at L = 0.15 um fall in a bin whose parameters are broken at our
bias. All RF devices now use 5 um fingers.

**PMOS threshold near 1 V.** The first bias bank used pfet_01v8 mirrors at L = 0.3 um. Their threshold is
0.65 V at L = 0.15 um and about 0.98 V at L = 0.5 um, so at 1.2 V the mirror gave 0.4 uA instead of
100 uA and the whole amplifier drew 76 uA. The mirror PMOS devices are now pfet_01v8_lvt at L = 1 um.

**Replica current off by DIBL.** With plain diode-connected replicas, M1 and M3 carried 40 % of their
target current. The replicas sat at a drain voltage of 0.8 V against 0.4 V on the RF devices, and at
L = 0.15 um drain-induced barrier lowering moves the current that much. Each replica now has its own
low-threshold cascode biased from the cascode line, so it sees the drain voltage of its RF device.

Bias and power-down
-------------------

**IBIAS switch that would not close.** An nfet_01v8 series switch at IBIAS had its source near 0.6 V
and its gate at VDD, so it stayed nearly off and the reference line starved. It became a pfet_01v8_lvt
switch driven by PDS.

**IBIAS leakage at ff_hot.** That single low-threshold switch leaked 1.58 uA into the clamped mirror at
ff, 1.32 V and 70 C (pdown at ff_hot), most of the 2 uA limit. Two switches in series cut it to 0.25 uA,
because the middle node floats and turns the upper device off harder.

**Bench reference out of compliance.** The bench's 100 uA PMOS source delivered 86 uA when the IBIAS
pin sat at 0.95 V. The pin voltage came down by making the reference diode and M6 low-threshold devices,
and the bench source is now a long low-threshold PMOS with less drain dependence.

**Powered-down leakage of ctrl_buf.** PMOS devices of 0.15 um leaked about 15 nA/um at ff and 70 C,
0.30 uA in all with PD high. The PMOS devices that are off while PD is high are now 0.18 um long, which
brought it to 6 nA in the cell's own bench.

Noise
-----

**Load resistor noise.** With Rd1 of 300 ohm the noise figure was 6.2 dB at tt. The contributions
printed by ngspice put Rd1 at 27 % of the added noise, next to M1 at 47 %. Rd1 went to 700 ohm and Rd2
down to 120 ohm to keep the gain, and NF at tt fell to 5.0 dB.

**Bias lines slow at ss_cold.** The wake bench at ss_cold read the tone 0.77 dB below its final level
at READY. The cascode line and the body rose over more than 100 ns, although FC was high. The top
switches of the cascode divider and of both body dividers were 2 to 4 um PMOS devices, whose on
resistance at 1.08 V and 0 C was comparable with the divider legs. It slowed the cascode line and upset
the ratio of the fast body divider. The switches are now 8 to 20 um wide, and settle_db at ss_cold
fell to 0.02 dB.

**Noise at ss_hot from starved bias.** NF reached 6.68 dB at ss_hot (noise bench) with M1 at 1.6 mA
instead of 2.5 mA. At 1.08 V the PMOS mirror outputs had fallen into triode and the bench reference
was out of compliance. The mirror PMOS devices were made three times wider, the IBIAS switches twice
as wide, the drain tanks were moved to the centre of the band (Ld1 5 nH, Ld2 4 nH) and Rd1 went to
1 kohm. NF at ss_hot came to 5.88 dB on the sweep of that time.

**Band edges missed by the sweep.** The S-parameter and noise sweeps were logarithmic, so neither had
a point at 4.7 GHz, and the band-worst pick looked only at the points it had. With linear sweeps that
include both edges, S21 at ss_hot read 15.1 dB instead of 16.9 dB and NF 6.02 dB instead of 5.88 dB.
The sweeps now run on a 50 MHz (S-parameters) and 100 MHz (noise) grid from edge to edge, and the
band-worst pick interpolates a band edge that falls between points. Ls1 came down from 11 nH to 8 nH,
which lowers its series resistance and moves the input resonance up, and the VG1 replica's source
resistor followed it to 600 ohm. NF at ss_hot was then 5.85 dB.

**Tone gain window over a power-down.** The first wake bench read its gain 40 ns after READY, which at
one clock phase ran past the next PD rise and read 16.2 dB instead of 22.5 dB at tt. The gain is now
read from 5 to 35 ns after the first READY, which comes at the same time at every corner because the
release is placed against the clock.

**Noise at ss_hot once the corners met both passive ends.** When ss_hot took low resistors and
capacitors, NF read 6.29 dB at 4.7 GHz (noise at ss_hot). Two causes added up. The VG1 replica's
600 ohm res_high_po fell with the resistor corner while the coil's resistance did not, so M1 ran at
2.18 mA instead of 2.5 mA. And at 4.7 GHz the cascode node's capacitance let M2 add 23 % of the noise,
beside M1's 45 %. Each step below was run as noise and sparam at ss_hot and ff_cold, with the
band-worst NF at ss_hot after it.

1. The replica moved into cg_stage with its source on XS, so it sees the VGS and VBS of M1 whatever
   the coil's resistance is. M1 then tracks the replica within 4 %, but NF rose to 6.48 dB. The
   replica now injects its noise at XS, and the per-device run puts it near 2 % of the output noise.
2. M2 moved into M1's p-well with its body on VB, and the cascode line rose from 0.96 to 0.99 VDD.
   The forward body lowers M2's VGS, and NF was 6.44 dB.
3. M1 grew to 180 um in three instances with a 36-finger ratio to the replica, for a lower VGS and
   more gm for its current (6.37 dB). M2 came down to 80 um (6.26 dB). At 60 um the cascode node fell
   to 0.25 V and pushed M1 towards triode, which cost more than the smaller capacitance saved.
4. Rd1 went from 1 kohm to 4 kohm, which raises the first stage's gain and cuts its own noise
   (6.00 dB). Ls1 came down from 8 nH to 5 nH, which lowers its series resistance and so VS (5.77 dB).
5. MP1 grew from 40 to 48 um, so M1 runs at 2.85 mA at ss_hot and 3.24 mA at tt, and Ls1 settled at
   4.5 nH to hold S11 at ff_cold. NF at ss_hot was then 5.57 dB and S11 at ff_cold -8.27 dB,
   with 14.8 mW at tt.

Once the leaves were drawn, the extraction added capacitance on XD1 and the cascode node, and NF at
ss_hot read 5.96 dB with the strap estimates in place. The coils, which sit outside the core, were
swept on the extraction (Ls1 4 to 5 nH, Ld1 4.4 to 4.8 nH, Ld2 3.6 to 4.4 nH) and settled at 4, 4.8
and 4.4 nH, which gives 5.86 dB at ss_hot on the extracted leaves in the final CI run. The bare
schematic, with no wiring at all, reads 5.88 dB there (make schematic), with its tanks tuned for the
extracted capacitance.

Two more changes were tried and dropped. A body ratio of 0.25 gained nothing and lifted the body to
0.30 V at ff, and a 3 kohm resistor that lowered MP0's drain voltage to MP1's drove M1 to 4 mA at
ff_cold and S11 to -7.5 dB.

Simulator and tool behaviour
----------------------------

**Well diodes make the matrix singular.** With the pw2dn diode of the isolated p-well in the netlist,
the power bench found the body 0.71 V above the source at tt. The combined device models that the
benches run give this diode a series resistance of 900e-12 ohm per unit area with the area in square
micrometres, so the diode's inner node is tied by 1e12 S and ngspice reports a singular matrix at that
node. A copy of the model with 900 ohm gave the expected 0.33 V. The pw2dn and ps2dn diodes stay in the
schematic for layout and LVS but are left out of the simulated netlist (spice_ignore), and an estimate
of their junction capacitance stands in. This stays open on the pending list.

**Source resistor temperature in .noise.** A source resistor given temp=16.85 makes noise as if at
317 K in ngspice 45. The noise bench uses a noiseless source and the product code adds the 4kT0R of a
290 K source.

**d_cosim can't run twice.** A first short transient that measured the stretcher's delay, followed by
the main transient, left the sequencer dead in the second run ("This VVP simulation has already run",
and in ngspice 45 "mismatched XSPICE/co-simulator input counts: 3/0" and a hang). Each release is
now a deck of its own, run by ``sielo/wake_bench.py`` through signoff's header and netlist, and a
deck of ctrl_buf alone measures the stretcher's delays and trip width first.

**Wake bench past signoff's 30 minutes.** The wake bench ran its 4 GHz tone through 920 ns at a
5 ps maximum step, and on the extracted leaves with eight runs at once it did not finish in
30 minutes at any corner. A windowed maximum step is not to be had in ngspice: breakpoints from a
dense PWL cut the integration order after each one and read the tone 0.09 dB low, and the step
control of a delay line took sub-picosecond steps. The decks now gate the tone on only where a level
is read, take steps of up to 200 ps elsewhere, and set reltol to 1e-5, which makes the truncation
error control take steps of 3 to 15 ps while the tone is on. On the schematic that reads the tone
within 0.04 dB of a 5 ps run, and the tone is fitted on the simulator's own points, so no
resampling shrinks it.

**A measure that finds nothing fails the run.** The first READY sweep measured PDS's crossings after
every pulse, and for the pulses that do not trip the measures found nothing, which signoff counts
as a failed run. The sweep now measures a crossing only where the extreme shows that it exists.

**Clock edges counted twice.** Through the adc_bridge, each slow clock edge passed through the unknown
state and Icarus saw two rising edges, so FC rose two cycles early. The d_cosim wrapper holds each input
at its last known level while the bridge reports unknown.

Control buffer
--------------

**Slow switch-driver edges at ss.** The first ctrl_buf rose PDS_B and FAST in 1.0 ns at ss, 1.08 V and
0 C in its own bench (``benches/blocks/ctrl_buf_tb.sp`` with the ss corner swapped in), against 0.5 ns
in the plan, because the ss PMOS gives only about 13 uA/um at 1.08 V. The output PMOS devices and their
pre-drivers were made 1.5 to 2.5 times wider, keeping 0.18 um on those that are off at power-down. The
slowest edge is now 0.48 ns at ss 1.08 V 0 C and 0.16 ns at ff 1.32 V 70 C, and the cell's powered-down
current at ff 70 C is 0.011 uA.

**Runt on PDS near the trip width.** The stretcher let PD discharge the timing capacitor C1 directly,
so a pulse near the trip width left C1 half empty and the inverter chain followed it linearly. At
ss_cold a 0.218 ns pulse left PDS at 0.665 V, below the sequencer's threshold, while the clamps
already pulled the bias lines. Three fixes failed before the one that went in, each in the ctrl_buf
bench's width sweep.

1. A Schmitt trigger on the timing node, sized for wide hysteresis, tripped only at 640 ps at tt and
   still left runts of 1.1 V, because near its fold the sense node rose more slowly than C1 recharged
   through the threshold band. Balanced sizes regenerated faster but left too little hysteresis at
   ff_hot to hold 5 ns from a partly emptied C1.
2. Feedback from the sense node onto C1 through a window-gated NMOS still gave 1 V runts within
   0.01 ps of the trip width. The feedback device sat near its threshold at the metastable point, and
   C1 set a loop time constant near 0.5 ns, so the window closed before the loop decided.
3. A small latch set by a 1 um NMOS against its own 3 um PMOS sat near 0.5 V while PD was high and hung
   for several nanoseconds.

The stretcher now decides on a small latch behind an 8 kohm input filter, and only the latch's
full-swing output empties C1, which then recharges through R1 as before. A header PMOS driven by the
filtered PD cuts the latch's opposing PMOS off while PD is high, so the set acts alone, and a
three-inverter window clears the latch about 1 ns after it fires. With regular-threshold latch devices
a pulse within 0.002 ps of the trip width held the latch at mid-supply for more than 60 ns at
ss_cold, because both devices sit below threshold at 0.54 V there. The latch devices are now
low-threshold, and their PMOS devices 1 um long at L = 0.5 um, because at 2 um and L = 0.35 um they
leaked 0.35 uA each at ff_hot.

**Release delayed by the stretch.** The stretcher released PDS only after C1 had recharged through R1,
so a long PD's release waited for the same 20 ns at ss_cold that stretches a short pulse, and a 1 ns
pulse's PDS fell 24 ns after PD. At ss_cold with the cells that put READY 245 ns after a release at
the worst phase and 249 ns after a 1 ns pulse. A short pulse at the trip now empties C1 (a NOR of
fire_b and window2 drives M22 and M23), so C1 recharges from the trip, and PDS is the NOR of fire and
the timer's sense. A long PD is then released through gate delays, 1 to 8 ns over the corners on the
extraction, and the shortest stretch is 7.4 ns at ff_hot.

**Latch state at the bench's operating point.** The ctrl_buf bench first started each run from an
operating point with PD low, which at ff_hot left the latch set, so PDS started high. Each run now
starts powered down and releases PD at 2 ns, which is also how the macro starts.

**Comparisons in ngspice's control language.** Inside ``let``, ``>`` is output redirection:
``let tripped = pds_max > half`` wrote a file named ``half`` and left ``tripped`` equal to
``pds_max``. The bench compares with nested ``if`` statements. A PULSE source with zero width also
holds its high level for the whole run, so the shortest bench pulse keeps 1 fs of top.

Layout
------

The leaves are drawn by Magic Tcl scripts on the kit's device generators. These are the traps that
cost a DRC or LVS run on the way, each with the fix that the scripts now carry.

**Short res_high_po fails DRC.** The generator draws the body 0.16 um shorter than L, so RG5 at
L = 0.5 um gave a 0.34 um body against the 0.35 um minimum. RG5 is now 0.51 um long in schematic and
layout alike.

**Generator size caps.** cap_mim_m3_1 stops at 30 um a side and each res_high_po generator at its own
width, and a larger size is clamped with only a note on standard error. The scripts pass ``wmax`` and
``lmax`` so CIN is drawn at 40 by 40 um and RD1 at 4 um wide, and Magic extracts the drawn sizes.

**Extracted poly resistors read high.** Magic extracts a 0.35 um res_high_po as the
res_high_po_0p35 model, which adds about 590 ohm of heads to 1112 ohm/um, where the schematic's
res_high_po gave R1 in ctrl_buf about 57 kohm. The extraction gives 65 kohm, so the stretch is about
13 % longer on the extraction (20.6 ns against 16.6 ns at ss_cold). We kept the drawn length, because
the wake budget still held, with READY at 237.6 ns at ss_cold at the time, and the shortest stretch at
ff_hot is 7.3 ns against the 5 ns row. The longer stretch counts in the low-supply miss under
Sequencer below.

**Via on a MIM top plate.** Magic refuses a via4 stacked on the capacitor's contact ("Can't overlap
those layers"), and unrelated metal3 must keep 1.2 um from the bottom plate and 1.34 um from capm. The
scripts take each top plate out on a metal4 tongue past the capacitor and keep via stacks clear of it.
A via placed on a MIM's pin box also missed the plate's metal4 twice in the core, which split VG1 and
VG2 in LVS, so the core script places its vias on the plate's merged polygon.

**Guard rings and gate pads.** Rings of two generated cells that overlap, or abut at unequal heights,
misalign their contacts (licon.1 to licon.3, difftap.3), and abutted rings leave a 50 nm metal1 gap
(m1.2). Cells now abut only at equal height or stand 0.5 um apart, with one metal1 bar painted along
each row of shared ring sides. An unused gate contact of a short device is under metal1's minimum
area, so the scripts widen it.

**Via1 on narrow stripes.** The generators' source and drain stripes and ring bars are 0.23 um wide,
narrower than a 0.26 um via1, so Magic's enclosure rule (via.5a) failed about 300 times in ctrl_buf.
Each via1 now sits on metal1 as wide as the via, carried 0.06 um past its ends.

**Gate links shorted by a neighbour.** For more than one finger at L under 0.26 um the generator
alternates gate contacts between the two ends, so each end needs a strap and a metal1 link on the
ring side. A shorter neighbour's ring bar landed on that link in ctrl_buf, and LVS reported VDD and
VSS shorted.

**Cascode node capacitance.** The first cg_stage layout put 63 fF on CASC, 35 fF of it coupling to XS
along the interleaved drain and source strips of M1, and the extracted NF at ss_hot read 5.87 dB
against 5.57 dB on the schematic. The drain strips of M1 and M2 now carry metal1 only over their top
part, and fewer, shorter straps join them, which brought CASC to 41 fF. NF barely moved (5.83 dB),
because even with every CASC wiring capacitance deleted NF read 5.68 dB. The source strips keep full
metal, because local interconnect at 12.8 ohm per square would add real resistance in series with XS
that a C-only extraction does not show.

**Generator strip order.** ``viasrc`` and ``viadrn`` follow the generator's even and odd strips, not
the circuit's source and drain, and in M1 and M2 the even strips are the sources. A positive value
draws metal on the bottom of the strip and a negative one on the top.

**A bench deck rerun by hand.** Running a bench's ``run.sp`` with ngspice directly gave NF 0.05 dB
higher than signoff, because ngspice then misses the kit's ``spinit``. Hand reruns copy that file in
as ``.spiceinit`` first.

**Shared bias node in a leaf bench.** Two followers that shared one VG6 node in the leaf bench
coupled each other's signal through the gate bypass, so the buffer read -4.77 dB instead of -5.28 dB.
Each device under test in a leaf bench now has its own mirror.

**Divider legs of unrelated lengths.** The first body_net drew the body divider as two bars of 83.76
and 24.14 um, whose ratio is no whole number, so the legs shared no unit and their heads and any
gradient moved the ratio. Both dividers are now arrays of one unit each, 10 units over 3 for
k = 3/13, with a dummy at each end of the array (0.35 by 6.4 um units for the body divider, 1 by
1.24 um for the fast one). The schematic keeps each leg as one resistor of the summed length, which
LVS matches after it merges the series units.

**Via on a resistor array's link.** The VB via1 on the metal1 link between two heads of the array
left 0.04 um slots beside the heads, and a link end taken from an earlier unit length sat 5 nm
under the heads (m1.2). The link under a via now covers the via's whole pad, and the link ends come
from the generated heads at the final length.

Sequencer
---------

**READY late at the lowest supply.** The routed sequencer as kit transistor cells at ss, 1.08 V,
0 C gave READY 249.5 ns after PD release and 255.1 ns after a PD pulse at the stretcher's trip width,
against 250 ns (seq_low_supply at ss_cold). The hd cells' high-threshold PMOS run near threshold
there, so the cells took 12.5 ns from a clock edge to READY, and the stretcher took 20.2 ns from the
release and 25.8 ns from the trip-width pulse to its PDS fall. READY now takes the falling clock edge
after FC falls, half a cycle earlier, which gives 238.9 ns and 244.5 ns.

**READY high over a clamped core.** With the routed sequencer as kit cells at ss_cold, READY fell
about 10.5 ns after PDS rose, through the cells' clear path and port buffers, while PDS had already
clamped the bias lines. READY now passes a NOR in ctrl_buf that takes the latch's fire and the
timer's sense, one stage ahead of PDS, so it falls before PDS moves.

**READY past 225 ns at ss_cold.** The stretcher change alone left READY near 233 ns after a release
just past the cells' decision point at ss_cold (203.6 ns measured on the early side, and a cycle more
on the late side by estimate). FC is now two cycles long, which the level at READY allows.

**READY during the supply ramp.** With READY now driven by the NOR in ctrl_buf, the power-up bench
found READY at up to 0.106 of the supply during a 1 us ramp at ss_cold on the extraction, against
the project's 0.1 (0.061 on the schematic). The cause has not been analysed yet and no fix has been
tried, so the row stands on the pending list.

**A clear level set before time zero.** A reset test that gave RST_N and PDS their levels in their
declarations left every flop unknown, because Icarus shows the flops no falling clear_n when the level
is in place before any process runs. The reset test drives its inputs from its first process at time
zero, and the sequencer document says why.

Model
-----

**Intercept short of the stretch row.** The cascaded model gives -23.3 to -16.9 dBm of input
intercept against the -10 dBm stretch row. The gain stage and the follower carry almost all of
1/IIP3, and three attempts on the schematic (more follower current, less gain-stage gain, M3
degeneration) each broke the power, S21 or noise row before they reached -10 dBm. The design stays
as it is, and the stretch row stays printed as missed (the model's document, section "Attempts on
the intercept").
