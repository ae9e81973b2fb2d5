Stretcher probe: ctrl_buf's PD to PDS delays and its trip width, which place the wake releases

.param period=31.25n

* supply, PD through 1 kohm as in the core, loads like those in the core
Vdd VDD 0 {vdd}
Vpd PD_SOURCE 0 pwl(0 {vdd} 5n {vdd} 5.03n 0 20n 0 20.03n {vdd} 21n {vdd} 21.03n 0)
Rpd PD_SOURCE PD 1k
Xctrl PD 0 PDS PDS_B FAST FAST_B 0 READY VDD 0 ctrl_buf
Cpds PDS 0 30f
Cpds_b PDS_B 0 30f
Cready READY 0 20f
.csparam supply={vdd}

.control
set num_threads=1
set supply = "$&supply"
let half = $supply/2
set half = "$&half"
save v(PD) v(PDS)

* Delays of a long PD and of a 1 ns pulse
tran 10p 40n 0 20p
foreach name long_fall long_pds pulse_rise pulse_pds
  let $name = -1e30
end
meas tran long_fall when v(PD)=$half fall=1
meas tran long_pds when v(PDS)=$half fall=1
meas tran pulse_rise when v(PD)=$half rise=1
meas tran pulse_pds when v(PDS)=$half fall=1 td=15n
foreach name long_fall long_pds pulse_rise pulse_pds
  let value = $name
  if value < -1e29
    echo error: measurement $name failed in the probe
    quit 1
  end
end
let delay_long_ns = 1e9*(long_pds - long_fall)
let delay_pulse_ns = 1e9*(pulse_pds - pulse_rise)
echo "delay_long_ns = $&delay_long_ns"
echo "delay_pulse_ns = $&delay_pulse_ns"
destroy all

* Trip width, bisected over 12 runs between 50 ps and 1 ns at half height with 30 ps edges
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

* Delay of a pulse 1 ps above the narrowest width that tripped
let trip_width = $trip_high + 1p
let top_end = 5.03n + trip_width - 30p
let fall_end = top_end + 30p
alter @vpd[pwl] = [ 0 0 5n 0 5.03n $supply $&top_end $supply $&fall_end 0 ]
tran 10p 45n 0 20p
let trip_rise = -1e30
let trip_pds = -1e30
meas tran trip_rise when v(PD)=$half rise=1
meas tran trip_pds when v(PDS)=$half fall=1
if trip_pds < -1e29
  echo error: the trip-width pulse did not trip the probe
  quit 1
end
let trip_width_ps = 1e12*trip_width
let delay_trip_ns = 1e9*(trip_pds - trip_rise)
let trip_step_ps = 1e12*($trip_high - $trip_low)
echo "trip_width_ps = $&trip_width_ps"
echo "trip_step_ps = $&trip_step_ps"
echo "delay_trip_ns = $&delay_trip_ns"
quit 0
.endc
.end
