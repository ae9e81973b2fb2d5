ctrl_buf leaf bench: one 1 ns PD pulse, PDS width and delay

Vdd vdd 0 {vdd}

* The cell starts powered down, because with PD low the operating point may leave the latch half
* set. The release at 0.5 ns stretches too, for up to 19 ns at ss_cold, so the test pulse comes
* at 24 ns and PDS must be low just before it.
Vpd_start pd_source pd_test pwl(0 {vdd} 0.5n {vdd} 0.53n 0)
Vpd pd_test 0 pulse(0 {vdd} 24n 30p 30p 1n 1)
Rpd pd_source pd 1k
Vfc fc 0 0

Xdut pd fc pds pds_b fast fast_b 0 ready vdd 0 ctrl_buf

* next-stage loads
Cpds pds 0 150f
Cpds_b pds_b 0 150f
Cfast fast 0 100f
Cfast_b fast_b 0 100f

.control
set num_threads=1
save v(vdd) v(pd) v(pds)
tran 2p 55n 0 5p

let half = v(vdd)[0]/2
let pds_before = 1e30
let pd_rise = -1e30
let pds_rise = -1e30
let pds_fall = -1e30
meas tran pds_before find v(pds) at=23.9n
meas tran pd_rise when v(pd)=$&half rise=1 td=23n
meas tran pds_rise when v(pds)=$&half rise=1 td=23n
meas tran pds_fall when v(pds)=$&half fall=1 td=23n

* A measure that fails keeps the sentinel, which fails the width row.
let pds_width_ns = 1e9*(pds_fall - pds_rise)
let pds_delay_ns = 1e9*(pds_rise - pd_rise)
if pd_rise < -1e29 or pds_rise < -1e29 or pds_fall < -1e29
  echo a PDS edge is missing
  let pds_width_ns = -1e30
end
if pds_before > half
  echo PDS is still high from the release when the test pulse comes
  let pds_width_ns = -1e30
end
print pds_width_ns pds_delay_ns
.endc
.end
