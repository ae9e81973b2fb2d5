ctrl_buf bench: PD stretch, output edges and static current

* corner block, swapped for ss or ff with vdd and temp
.lib /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.param vdd=1.2
.temp 27
* end of corner block

.param mc_mm_switch=0 mc_pr_switch=0
.include ../../xschem/src/ctrl_buf.cir

* supply
Vdd vdd 0 {vdd}

* FC: one pulse with PD low
Vfc fc_source 0 PWL(0 0 10n 0 10.1n {vdd} 40n {vdd} 40.1n 0)
Rfc fc_source fc 1k

* PD: 1 ns, 300 ps and 50 ns pulses, widths at 50%
Vpd pd_source 0 PWL(0 0 60n 0 60.1n {vdd} 61n {vdd} 61.1n 0
+ 170n 0 170.1n {vdd} 170.3n {vdd} 170.4n 0
+ 270n 0 270.1n {vdd} 320n {vdd} 320.1n 0)
Rpd pd_source pd 1k

Xdut pd fc pds pds_b fast fast_b vdd 0 ctrl_buf

* next-stage loads
Cpds pds 0 150f
Cpds_b pds_b 0 150f
Cfast fast 0 100f
Cfast_b fast_b 0 100f

.control
set num_threads=1
save v(vdd) v(pd) v(fc) v(pds) v(pds_b) v(fast) v(fast_b) i(Vdd)
tran 5p 500n 0 20p

* thresholds from the supply node
let supply = v(vdd)[0]
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply

* results start at a value no measurement can give
let failed = -1e30
foreach name pd_1ns pds_1ns pd_300ps pds_300ps pd_long pds_long pds_delay fast_delay pds_rise pds_fall pds_b_fall pds_b_rise fast_rise fast_fall fast_b_fall fast_b_rise idd_pd_low idd_pd_high idd_fc_high
  let $name = failed
end

* pulse widths at 50%
meas tran pd_1ns trig v(pd) val=$&half rise=1 targ v(pd) val=$&half fall=1
meas tran pds_1ns trig v(pds) val=$&half rise=1 targ v(pds) val=$&half fall=1
meas tran pd_300ps trig v(pd) val=$&half rise=2 targ v(pd) val=$&half fall=2
meas tran pds_300ps trig v(pds) val=$&half rise=2 targ v(pds) val=$&half fall=2
meas tran pd_long trig v(pd) val=$&half rise=3 targ v(pd) val=$&half fall=3
meas tran pds_long trig v(pds) val=$&half rise=3 targ v(pds) val=$&half fall=3

* delays at 50%
meas tran pds_delay trig v(pd) val=$&half rise=1 targ v(pds) val=$&half rise=1
meas tran fast_delay trig v(fc) val=$&half rise=1 targ v(fast) val=$&half rise=1

* output edges, 10 to 90%
meas tran pds_rise trig v(pds) val=$&low rise=1 targ v(pds) val=$&high rise=1
meas tran pds_fall trig v(pds) val=$&high fall=1 targ v(pds) val=$&low fall=1
meas tran pds_b_fall trig v(pds_b) val=$&high fall=1 targ v(pds_b) val=$&low fall=1
meas tran pds_b_rise trig v(pds_b) val=$&low rise=1 targ v(pds_b) val=$&high rise=1
meas tran fast_rise trig v(fast) val=$&low rise=1 targ v(fast) val=$&high rise=1
meas tran fast_fall trig v(fast) val=$&high fall=1 targ v(fast) val=$&low fall=1
meas tran fast_b_fall trig v(fast_b) val=$&high fall=1 targ v(fast_b) val=$&low fall=1
meas tran fast_b_rise trig v(fast_b) val=$&low rise=1 targ v(fast_b) val=$&high rise=1

* static supply current in each state
* The delay capacitor recharges over tens of ns after each PD pulse, so every window
* starts at least 100 ns after the last PD fall.
meas tran idd_fc_high avg i(Vdd) from=30n to=40n
meas tran idd_pd_high avg i(Vdd) from=305n to=320n
meas tran idd_pd_low avg i(Vdd) from=480n to=500n

* an averaging window past the end of the run reads zero without failing
let missing = 0
let stop_time = time[length(time) - 1]
if stop_time < 499n
  echo transient stopped early
  let missing = missing + 1
end
foreach name pd_1ns pds_1ns pd_300ps pds_300ps pd_long pds_long pds_delay fast_delay pds_rise pds_fall pds_b_fall pds_b_rise fast_rise fast_fall fast_b_fall fast_b_rise idd_pd_low idd_pd_high idd_fc_high
  let value = failed
  let value = $name
  if value < -1e29
    echo measurement $name failed
    let missing = missing + 1
  end
end
if missing > 0
  quit 1
end

let stretch_1ns_ns = (pds_1ns - pd_1ns)*1e9
let stretch_300ps_ns = (pds_300ps - pd_300ps)*1e9
let stretch_long_ns = (pds_long - pd_long)*1e9
let pds_delay_ns = pds_delay*1e9
let fast_delay_ns = fast_delay*1e9

let edge_max_ns = 0
foreach name pds_rise pds_fall pds_b_fall pds_b_rise fast_rise fast_fall fast_b_fall fast_b_rise
  let value = 1e9*$name
  if value > edge_max_ns
    let edge_max_ns = value
  end
end

let idd_static_ua = 0
foreach name idd_pd_low idd_pd_high idd_fc_high
  let value = 1e6*abs($name)
  if value > idd_static_ua
    let idd_static_ua = value
  end
end

echo "stretch_1ns_ns = $&stretch_1ns_ns"
echo "stretch_300ps_ns = $&stretch_300ps_ns"
echo "stretch_long_ns = $&stretch_long_ns"
echo "pds_delay_ns = $&pds_delay_ns"
echo "fast_delay_ns = $&fast_delay_ns"
echo "edge_max_ns = $&edge_max_ns"
let idd_powered_down_ua = 1e6*abs(idd_pd_high)

echo "idd_static_ua = $&idd_static_ua"
echo "idd_powered_down_ua = $&idd_powered_down_ua"
quit 0
.endc

.end
