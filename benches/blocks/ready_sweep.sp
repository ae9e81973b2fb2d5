ctrl_buf and the routed sequencer as kit cells: PD pulses across the stretcher's trip while READY is high

.include build/flow/sielo_seq_cells.spice

.param period=31.25n
.csparam supply={vdd}

* supply, clock and reset as in the whole-circuit benches
Vdd VDD 0 {vdd}
Vclk CLK_SOURCE 0 pulse(0 {vdd} 0 0.5n 0.5n 15.125n {period})
Rclk CLK_SOURCE CLK 100
Vrst RST_SOURCE 0 pwl(0 0 2n 0 2.1n {vdd})
Rrst RST_SOURCE RST_N 1k

* PD through 1 kohm, a pulse at 240 ns once READY is high, set run by run
Vpd PD_SOURCE 0 pwl(0 0 1 0)
Rpd PD_SOURCE PD 1k

Xctrl PD FC PDS PDS_B FAST FAST_B READY_SEQ READY VDD 0 ctrl_buf
Xseq CLK RST_N PDS FC READY_SEQ VDD 0 sielo_seq_cells

* next-stage loads, as in ctrl_buf's own bench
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
let low = 0.1
let high = $supply - 0.1
set low = "$&low"
set high = "$&high"
save v(PD) v(PDS) v(PDS_B) v(READY)

* Trip width, bisected over 12 runs between 50 ps and 1 ns at half height with 30 ps edges, on a
* pulse at 5 ns while the sequencer is still in reset
set trip_low = 50e-12
set trip_high = 1e-9
repeat 12
  let width = ($trip_low + $trip_high)/2
  let top_end = 5.03n + width - 30p
  let fall_end = top_end + 30p
  alter @vpd[pwl] = [ 0 0 5n 0 5.03n $supply $&top_end $supply $&fall_end 0 ]
  tran 10p 30n 0 20p
  let pds_max = -1e30
  meas tran pds_max max v(PDS) from=5n
  if pds_max < -1e29
    echo error: measurement pds_max failed in the trip search
    quit 1
  end
  if pds_max > 0.9*$supply
    set trip_high = "$&width"
  else
    set trip_low = "$&width"
  end
  destroy all
end
let trip = ($trip_low + $trip_high)/2
set trip = "$&trip"

* Widths: 10 ps steps from 30 ps below the trip to 30 ps above it, then 1 ps steps within 5 ps of it
set runs = 0
set stale = 0
set tripped = 0
set worst = -1e30
foreach offset -30e-12 -20e-12 -10e-12 0 10e-12 20e-12 30e-12 -5e-12 -4e-12 -3e-12 -2e-12 -1e-12 -0.5e-12 0.5e-12 1e-12 2e-12 3e-12 4e-12 5e-12
  let width = $trip + $offset
  let top_end = 240.03n + width - 30p
  let fall_end = top_end + 30p
  alter @vpd[pwl] = [ 0 0 240n 0 240.03n $supply $&top_end $supply $&fall_end 0 ]
  tran 10p 280n 0 200p
  foreach name ready_high pds_max pds_b_min pds_leave pds_b_leave ready_fall
    let $name = -1e30
  end
  meas tran ready_high min v(READY) from=230n to=240n
  meas tran pds_max max v(PDS) from=239n
  meas tran pds_b_min min v(PDS_B) from=239n
  * crossings are measured only where they exist, because a measure that finds nothing fails the run
  if pds_max > $low
    meas tran pds_leave when v(PDS)=$low rise=1 td=239n
  end
  if pds_b_min < $high
    meas tran pds_b_leave when v(PDS_B)=$high fall=1 td=239n
  end
  let ready_min = -1e30
  meas tran ready_min min v(READY) from=239n
  if ready_min < $half
    meas tran ready_fall when v(READY)=$half fall=1 td=239n
  end
  if ready_high < $half
    echo error: READY was not high when the PD pulse came
    quit 1
  end
  let count = $runs + 1
  set runs = "$&count"
  * the earlier of the two rails to move starts the 2 ns count
  let leave = 1e30
  if pds_leave > -1e29
    let leave = pds_leave
  end
  if pds_b_leave > -1e29
    if pds_b_leave < leave
      let leave = pds_b_leave
    end
  end
  if leave < 1e29
    let count = $tripped + 1
    set tripped = "$&count"
    let late = 1e30
    if ready_fall > -1e29
      let late = ready_fall - leave
    end
    if late > $worst
      set worst = "$&late"
    end
    if late > 2n
      let count = $stale + 1
      set stale = "$&count"
      echo width $&width s: READY high $&late s after PDS left its rail
    end
  end
  destroy all
end

* the sweep must straddle the trip, or it has shown nothing
if $tripped = 0 | $tripped = $runs
  echo error: $tripped of $runs pulses tripped the stretcher, so the sweep missed the trip
  quit 1
end
let trip_width_ps = 1e12*$trip
let ready_fall_max_ns = 1e9*$worst
echo "runs = $runs"
echo "tripped_runs = $tripped"
echo "stale_ready_runs = $stale"
echo "trip_width_ps = $&trip_width_ps"
echo "ready_fall_max_ns = $&ready_fall_max_ns"
quit 0
.endc
.end
