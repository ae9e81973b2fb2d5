Sielo wake-up and rerun at the lowest supply, with the routed sequencer as kit transistor cells

.include spice/sielo_core.spice
.include spice/sielo_top.spice
.include benches/include/reference.spice
.include build/flow/sielo_seq_cells.spice

* ctrl_buf's own bench bisects the stretcher's trip at 369.8 ps at ss_cold. Every width that trips
* gives the same shortest full-swing PDS pulse, about 20.6 ns, so the pulse sits 10 ps above the trip
* to stay tripped with the loads of the whole circuit.
.param period=31.25n trip_width=380p

* supplies and reference
Vdd VDD 0 {vdd}
Xref IBIAS bench_reference

* 50 ohm source and load, no tone
Rsource RFIN 0 50
Rload OUT 0 50

* Clock, 0.5 ns edges through 100 ohm, rising through half supply at k periods plus 0.25 ns
Vclk CLK_SOURCE 0 pulse(0 {vdd} 0 0.5n 0.5n 15.125n {period})
Rclk CLK_SOURCE CLK 100

* Reset released at 20 ns while PD is high
Vrst RST_SOURCE 0 pwl(0 0 20n 0 20.1n {vdd})
Rrst RST_SOURCE RST_N 1k

* Stretcher probe: a copy of ctrl_buf with loads like those in the core, released at 10 ns and
* pulsed at the trip width at 50 ns. The first run measures its two PD to PDS fall delays, and the
* second places the release and the pulse of PD by them.
Vprobe PROBE_SOURCE 0 pwl(0 {vdd} 10n {vdd} 10.03n 0)
Vprobe_pulse PROBE_TEST PROBE_SOURCE pulse(0 {vdd} 50n 30p 30p {trip_width - 30p} 1)
Rprobe PROBE_TEST PROBE_PD 1k
Xprobe PROBE_PD 0 PROBE_PDS PROBE_PDS_B PROBE_FAST PROBE_FAST_B 0 PROBE_READY VDD 0 ctrl_buf
Cprobe1 PROBE_PDS 0 30f
Cprobe2 PROBE_PDS_B 0 30f

* PD: high from the start, released so that PDS falls 2 ns after the edge at 94 ns, then, with
* READY high, the trip-width pulse placed so that its PDS fall comes 2 ns after the edge at 375.25 ns.
* Both sources get their times from the first run.
.param edge1={3*period + 0.25n} edge2={12*period + 0.25n}
.csparam edge1={edge1} edge2={edge2} trip_width={trip_width}
Vrelease PD_SOURCE PD_PULSE pulse({vdd} 0 1 30p 30p 1 2)
Vpulse PD_PULSE 0 pulse(0 {vdd} 1 30p 30p {trip_width - 30p} 2)
Rpd PD_SOURCE PD 1k

Xdut RFIN OUT IBIAS PD FC PDS READY_SEQ READY VDD 0 sielo_top
Xseq CLK RST_N PDS FC READY_SEQ VDD 0 sielo_seq_cells
Cready READY 0 20f

.control
set num_threads=1
save v(VDD) v(READY) v(PD) v(PDS) v(FC) v(CLK) v(PROBE_PD) v(PROBE_PDS)

* Probe run
tran 10p 90n 0 50p
let supply = v(VDD)[0]
let half = supply/2
foreach name probe_release probe_release_pds probe_pulse probe_pulse_pds
  let $name = -1e30
end
meas tran probe_release when v(PROBE_PD)=$&half fall=1
meas tran probe_release_pds when v(PROBE_PDS)=$&half fall=1
meas tran probe_pulse when v(PROBE_PD)=$&half rise=1 td=45n
meas tran probe_pulse_pds when v(PROBE_PDS)=$&half fall=1 td=45n
foreach name probe_release probe_release_pds probe_pulse probe_pulse_pds
  let value = $name
  if value < -1e29
    echo measurement $name failed in the probe run
    quit 1
  end
end
let release_delay = probe_release_pds - probe_release
let pulse_delay = probe_pulse_pds - probe_pulse
set supply = "$&supply"
let release_at = edge1 + 2n - release_delay - 15p
let pulse_at = edge2 + 2n - pulse_delay - 15p
let flat = trip_width - 30p
set release_at = "$&release_at"
set pulse_at = "$&pulse_at"
set flat = "$&flat"
let release_stretch_ns = 1e9*release_delay
let pulse_stretch_ns = 1e9*pulse_delay
echo "release_stretch_ns = $&release_stretch_ns"
echo "pulse_stretch_ns = $&pulse_stretch_ns"
destroy all

* Wake-up and rerun
alter @vrelease[pulse] = [ $supply 0 $release_at 30p 30p 1 2 ]
alter @vpulse[pulse] = [ 0 $supply $pulse_at 30p 30p $flat 2 ]
tran 10p 640n 0 50p
set wr_singlescale
set wr_vecnames
wrdata low_supply.data v(READY) v(PD) v(PDS) v(FC) v(CLK)
.endc
.end
