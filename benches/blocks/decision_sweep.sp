ctrl_buf and the routed sequencer as kit cells: one PD release placed against a rising clock edge

.include build/flow/sielo_seq_cells.spice

* offset is the PDS fall against the rising edge at 94 ns, the fourth, stepped by make decision
.param period=31.25n offset=-4n
.csparam supply={vdd} edge={3*period + 0.25n} offset={offset}

* supply, clock and reset as in the whole-circuit benches
Vdd VDD 0 {vdd}
Vclk CLK_SOURCE 0 pulse(0 {vdd} 0 0.5n 0.5n 15.125n {period})
Rclk CLK_SOURCE CLK 100
Vrst RST_SOURCE 0 pwl(0 0 2n 0 2.1n {vdd})
Rrst RST_SOURCE RST_N 1k

* PD through 1 kohm, high from the start, released in the second run
Vpd PD_SOURCE 0 pwl(0 {vdd} 5n {vdd} 5.03n 0)
Rpd PD_SOURCE PD 1k

Xctrl PD FC PDS PDS_B FAST FAST_B READY_SEQ READY VDD 0 ctrl_buf
Xseq CLK RST_N PDS FC READY_SEQ VDD 0 sielo_seq_cells
Cpds PDS 0 150f
Cpds_b PDS_B 0 150f
Cfast FAST 0 100f
Cfast_b FAST_B 0 100f
Cready READY 0 20f

.control
set num_threads=1
set supply = "$&supply"
let half = $supply/2
set half = "$&half"
save v(PD) v(PDS) v(READY) v(CLK)

* The release delay of PD to PDS, then the release placed by it
tran 10p 20n 0 20p
let pd_fall = -1e30
let pds_fall = -1e30
meas tran pd_fall when v(PD)=$half fall=1
meas tran pds_fall when v(PDS)=$half fall=1
if pds_fall < -1e29
  echo error: PDS did not fall in the delay run
  quit 1
end
let release = edge + offset - (pds_fall - pd_fall) - 15p
let release_end = release + 30p
alter @vpd[pwl] = [ 0 $supply $&release $supply $&release_end 0 ]
destroy all
tran 10p 330n 0 200p
foreach name pds_at ready_at edge_at
  let $name = -1e30
end
meas tran pds_at when v(PDS)=$half fall=1
meas tran ready_at when v(READY)=$half rise=1
meas tran edge_at when v(CLK)=$half rise=4
foreach name pds_at ready_at edge_at
  let value = $name
  if value < -1e29
    echo error: measurement $name failed
    quit 1
  end
end
let phase_ns = 1e9*(pds_at - edge_at)
let ready_ns = 1e9*(ready_at - pds_at)
echo "phase_ns = $&phase_ns"
echo "ready_ns = $&ready_ns"
quit 0
.endc
.end
