ctrl_buf bench: PD width swept across the stretcher's trip point, output edges and static current

* supply
Vdd vdd 0 {vdd}

* FC and PD through 1 kohm. FC and the PD test pulse are altered run by run in the control block.
* Every run starts powered down, because with PD low the operating point may leave the latch
* half set, and releases PD at 2 ns so that the test pulse at 40 ns finds the cell settled.
Vfc fc_source 0 pulse(0 {vdd} 100n 100p 100p 30n 1)
Rfc fc_source fc 1k
Vpd_start pd_source pd_test pwl(0 {vdd} 2n {vdd} 2.03n 0)
Vpd pd_test 0 pulse(0 0 40n 30p 30p 1n 1)
Rpd pd_source pd 1k

Xdut pd fc pds pds_b fast fast_b 0 ready vdd 0 ctrl_buf

* next-stage loads
Cpds pds 0 150f
Cpds_b pds_b 0 150f
Cfast fast 0 100f
Cfast_b fast_b 0 100f

.control
set num_threads=1
set numdgt=10
save v(vdd) v(pd) v(fc) v(pds) v(pds_b) v(fast) v(fast_b) i(Vdd)

* Results pass between runs as shell variables, because each transient opens a new plot and the
* vectors of the last one go out of scope. A measure that fails keeps the sentinel -1e30.
set missing = 0
set runt_max = 0
set stretch_min = 1
set edge_max = 0
set trip_low = 0
set trip_high = 1
set bad_order = 0
set stretch_1ns_ns = -1e30
set pds_delay_ns = -1e30
set stretch_long_ns = -1e30
set idd_pd_high_ua = -1e30

* FC pulse with PD low
tran 2p 160n 0 5p
let supply = v(vdd)[0]
set supply = "$&supply"
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply
foreach name fast_delay fast_rise fast_fall fast_b_fall fast_b_rise idd_pd_low_before idd_pd_low_after idd_fc_high
  let $name = -1e30
end
meas tran fast_delay trig v(fc) val=$&half rise=1 targ v(fast) val=$&half rise=1
meas tran fast_rise trig v(fast) val=$&low rise=1 targ v(fast) val=$&high rise=1
meas tran fast_fall trig v(fast) val=$&high fall=1 targ v(fast) val=$&low fall=1
meas tran fast_b_fall trig v(fast_b) val=$&high fall=1 targ v(fast_b) val=$&low fall=1
meas tran fast_b_rise trig v(fast_b) val=$&low rise=1 targ v(fast_b) val=$&high rise=1
* C1 recharges for tens of ns after the release at 2 ns, so the first window starts at 85 ns.
meas tran idd_pd_low_before avg i(Vdd) from=85n to=100n
meas tran idd_pd_low_after avg i(Vdd) from=150n to=160n
meas tran idd_fc_high avg i(Vdd) from=115n to=130n
foreach name fast_delay fast_rise fast_fall fast_b_fall fast_b_rise idd_pd_low_before idd_pd_low_after idd_fc_high
  let value = $name
  if value < -1e29
    echo measurement $name failed in the FC run
    let count = $missing + 1
    set missing = "$&count"
  end
end
foreach name fast_rise fast_fall fast_b_fall fast_b_rise
  let value = $name
  if value > $edge_max
    set edge_max = "$&value"
  end
end
let fast_delay_ns = 1e9*fast_delay
set fast_delay_ns = "$&fast_delay_ns"
let idd_pd_low_ua = 1e6*max(abs(idd_pd_low_after), abs(idd_pd_low_before))
let idd_fc_high_ua = 1e6*abs(idd_fc_high)
set idd_pd_low_ua = "$&idd_pd_low_ua"
set idd_fc_high_ua = "$&idd_fc_high_ua"
destroy all
alter @vfc[pulse] = [ 0 0 100n 100p 100p 30n 1 ]

* PD test pulses at 40 ns, widths at 50% of the source: a fixed list, a long pulse, then a bisection
* of the trip width between the widest fixed pulse that leaves PDS alone and the narrowest one that
* trips. Measures start at 35 ns, after the release at power-up.
set pd_widths = ( 30e-12 50e-12 75e-12 100e-12 125e-12 150e-12 175e-12 200e-12 218e-12 250e-12 300e-12 400e-12 500e-12 750e-12 1e-9 2e-9 60e-9 )
set fixed_runs = 17
set bisection_runs = 14
set run = 0
let total = $fixed_runs + $bisection_runs
repeat $&total
  let index = $run
  if index < $fixed_runs
    compose widths values $pd_widths
    let width = widths[index]
  else
    let width = ($trip_low + $trip_high)/2
  end
  set width = "$&width"
  * ngspice reads a zero pulse width as the whole run, so the shortest pulse keeps 1 fs of top
  let flat = width - 30e-12
  if flat < 1e-15
    let flat = 1e-15
  end
  let stop = 40n + width + 60n
  alter @vpd[pulse] = [ 0 $supply 40n 30p 30p $&flat 1 ]
  tran 2p $&stop 0 5p

  let half = $supply/2
  let low = 0.1*$supply
  let high = 0.9*$supply
  foreach name pds_max pds_min pds_b_max pds_b_min
    let $name = -1e30
  end
  meas tran pds_max max v(pds) from=35n
  meas tran pds_min min v(pds) from=35n
  meas tran pds_b_max max v(pds_b) from=35n
  meas tran pds_b_min min v(pds_b) from=35n
  foreach name pds_max pds_min pds_b_max pds_b_min
    let value = $name
    if value < -1e29
      echo measurement $name failed for a PD pulse of $width s
      let count = $missing + 1
      set missing = "$&count"
    end
  end
  * a pulse trips only if it drives both outputs full swing, and anything short of that is a runt
  let tripped = 0
  if pds_max > high
    if pds_b_min < low
      let tripped = 1
    end
  end
  let index = $run

  if tripped
    * full-swing width, counted where PDS is above 90% and PDS_B below 10%
    foreach name pd_rise pd_fall pds_up pds_down pds_b_down pds_b_up pds_mid_rise pds_mid_fall pds_rise pds_fall pds_b_fall pds_b_rise
      let $name = -1e30
    end
    meas tran pd_rise when v(pd)=$&half rise=1 td=35n
    meas tran pd_fall when v(pd)=$&half fall=1 td=35n
    meas tran pds_up when v(pds)=$&high rise=1 td=35n
    meas tran pds_down when v(pds)=$&high fall=1 td=35n
    meas tran pds_b_down when v(pds_b)=$&low fall=1 td=35n
    meas tran pds_b_up when v(pds_b)=$&low rise=1 td=35n
    meas tran pds_mid_rise when v(pds)=$&half rise=1 td=35n
    meas tran pds_mid_fall when v(pds)=$&half fall=1 td=35n
    meas tran pds_rise trig v(pds) val=$&low rise=1 td=35n targ v(pds) val=$&high rise=1 td=35n
    meas tran pds_fall trig v(pds) val=$&high fall=1 td=35n targ v(pds) val=$&low fall=1 td=35n
    meas tran pds_b_fall trig v(pds_b) val=$&high fall=1 td=35n targ v(pds_b) val=$&low fall=1 td=35n
    meas tran pds_b_rise trig v(pds_b) val=$&low rise=1 td=35n targ v(pds_b) val=$&high rise=1 td=35n
    let failures = 0
    foreach name pd_rise pd_fall pds_up pds_down pds_b_down pds_b_up pds_mid_rise pds_mid_fall pds_rise pds_fall pds_b_fall pds_b_rise
      let value = $name
      if value < -1e29
        echo measurement $name failed for a PD pulse of $width s
        let failures = failures + 1
      end
    end
    if failures > 0
      let count = $missing + failures
      set missing = "$&count"
    else
      * one pulse only: PDS must stay low after its fall
      let after = pds_mid_fall + 1n
      let pds_after = -1e30
      meas tran pds_after max v(pds) from=$&after to=$&stop
      if pds_after > low
        echo PDS rises again after its fall for a PD pulse of $width s
        let count = $missing + 1
        set missing = "$&count"
      end
      let full_width = min(pds_down - pds_up, pds_b_up - pds_b_down)
      if full_width < $stretch_min
        set stretch_min = "$&full_width"
      end
      foreach name pds_rise pds_fall pds_b_fall pds_b_rise
        let value = $name
        if value > $edge_max
          set edge_max = "$&value"
        end
      end
      let stretch = pds_mid_fall - pd_fall
      echo pulse $width s tripped, full swing for $&full_width s, PD fall to PDS fall $&stretch s
      if abs(width - 1e-9) < 1e-15
        let stretch_1ns_ns = 1e9*stretch
        set stretch_1ns_ns = "$&stretch_1ns_ns"
        let pds_delay_ns = 1e9*(pds_mid_rise - pd_rise)
        set pds_delay_ns = "$&pds_delay_ns"
      end
      if width > 50e-9
        let stretch_long_ns = 1e9*stretch
        set stretch_long_ns = "$&stretch_long_ns"
        let idd_pd_high = -1e30
        meas tran idd_pd_high avg i(Vdd) from=70n to=100n
        if idd_pd_high < -1e29
          echo measurement idd_pd_high failed
          let count = $missing + 1
          set missing = "$&count"
        end
        let idd_pd_high_ua = 1e6*abs(idd_pd_high)
        set idd_pd_high_ua = "$&idd_pd_high_ua"
      end
    end
    if width < $trip_high
      set trip_high = "$&width"
    end
  else
    * the largest excursion of PDS or PDS_B from its idle rail
    let runt = max(max(pds_max, -pds_min), max($supply - pds_b_min, pds_b_max - $supply))
    echo pulse $width s left PDS alone, runt $&runt V
    if runt > $runt_max
      set runt_max = "$&runt"
    end
    if width > $trip_low
      set trip_low = "$&width"
    end
  end

  * after the fixed list the widths must split into one band that trips and one that does not
  if index = $fixed_runs - 1
    if $trip_low > $trip_high
      echo a PD pulse trips the stretcher while a wider one does not
      set bad_order = 1
    end
    if $trip_low = 0
      echo the shortest PD pulse already trips the stretcher
      set bad_order = 1
    end
  end
  let next = index + 1
  set run = "$&next"
  destroy all
end

* results
if $stretch_1ns_ns < -1e29
  echo no stretch for the 1 ns PD pulse
  set bad_order = 1
end
if $stretch_long_ns < -1e29
  echo no stretch or current for the long PD pulse
  set bad_order = 1
end
let failures = $missing + $bad_order
if failures > 0
  echo $&failures checks failed
  quit 1
end
let runt_max_v = $runt_max
let stretch_min_ns = 1e9*$stretch_min
let edge_max_ns = 1e9*$edge_max
let trip_width_ps = 1e12*($trip_low + $trip_high)/2
let trip_step_ps = 1e12*($trip_high - $trip_low)
let idd_static_ua = max(max($idd_pd_low_ua, $idd_pd_high_ua), $idd_fc_high_ua)
let stretch_1ns_ns = $stretch_1ns_ns
let stretch_long_ns = $stretch_long_ns
let fast_delay_ns = $fast_delay_ns
let pds_delay_ns = $pds_delay_ns
let idd_powered_down_ua = $idd_pd_high_ua
let idd_pd_low_ua = $idd_pd_low_ua
echo "runt_max_v = $&runt_max_v"
echo "stretch_min_ns = $&stretch_min_ns"
echo "trip_width_ps = $&trip_width_ps"
echo "trip_step_ps = $&trip_step_ps"
echo "stretch_1ns_ns = $&stretch_1ns_ns"
echo "stretch_long_ns = $&stretch_long_ns"
echo "pds_delay_ns = $&pds_delay_ns"
echo "fast_delay_ns = $&fast_delay_ns"
echo "edge_max_ns = $&edge_max_ns"
echo "idd_static_ua = $&idd_static_ua"
echo "idd_powered_down_ua = $&idd_powered_down_ua"
echo "idd_pd_low_ua = $&idd_pd_low_ua"
quit 0
.endc

.end
