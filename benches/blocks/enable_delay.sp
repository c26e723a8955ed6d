vitsar_enable_delay falling and rising delays, sleep current and overstress

* tighter than the converter runs, for edge peaks
.options method=gear reltol=1e-4

* SUPPLY
Vsupply vdd_src 0 {vdd}
Rsupply vdd_src vdd 1

* ENABLE, 100 PS EDGES
* Falls at 1 us and rises at 11 us, once the delay line has settled asleep. A 200 ns
* pulse low at 14 us must not reach enable_late, and enable falls again at 15 us.
Ven en 0 pwl(0 {vdd} 1000n {vdd} 1000.1n 0 11000n 0 11000.1n {vdd} 14000n {vdd} 14000.1n 0
+ 14200n 0 14200.1n {vdd} 15000n {vdd} 15000.1n 0)

* DEVICE UNDER TEST
* The load stands for the enable_late inputs of 22 drivers and the bootstrap cells.
Xdut en el vdd 0 vitsar_enable_delay
Cload el 0 20f

.control
save v(en) v(el) v(vdd) i(Vsupply) v(xdut.nb) v(xdut.rc) v(xdut.sn) v(xdut.sp) v(xdut.y) v(xdut.yb)
tran 0.1n 18000n 0 1n

* DELAYS AT HALF SUPPLY
let half = 0.5*v(vdd)[0]
meas tran late_fall when v(el)=$&half fall=1
meas tran late_rise when v(el)=$&half rise=1
meas tran late_fall_2 when v(el)=$&half fall=2
let fall_delay_ns = (late_fall - 1000.05n)*1e9
let rise_delay_ns = (late_rise - 11000.05n)*1e9
let fall_delay_2_ns = (late_fall_2 - 15000.05n)*1e9
echo "fall_delay_ns = $&fall_delay_ns"
echo "fall_delay_2_ns = $&fall_delay_2_ns"
echo "rise_delay_ns = $&rise_delay_ns"

* EDGES
let low = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]
meas tran fall_start when v(el)=$&high fall=1
meas tran fall_end when v(el)=$&low fall=1
meas tran rise_start when v(el)=$&low rise=1
meas tran rise_end when v(el)=$&high rise=1
let fall_edge_ps = (fall_end - fall_start)*1e12
let rise_edge_ps = (rise_end - rise_start)*1e12
echo "fall_edge_ps = $&fall_edge_ps"
echo "rise_edge_ps = $&rise_edge_ps"
meas tran late_min min v(el)
meas tran late_max max v(el)
let rail_excess_mv = 1000*(-late_min + late_max - v(vdd)[0] + abs(-late_min - late_max + v(vdd)[0]))/2
echo "rail_excess_mv = $&rail_excess_mv"
meas tran pulse_dip min v(el) from=14000n to=15000n
let pulse_dip_mv = 1000*(v(vdd)[0] - pulse_dip)
echo "pulse_dip_mv = $&pulse_dip_mv"

* SLEEP CURRENT
meas tran sleep_current avg i(Vsupply) from=10000n to=10900n
let sleep_pa = -1e12*sleep_current
echo "sleep_pa = $&sleep_pa"

* OVERSTRESS, EVERY DEVICE OF THE DUT
let worst = -10
foreach pair v(en)-v(xdut.nb) v(vdd)-v(xdut.nb) v(vdd)-v(en) v(xdut.nb) v(en) v(xdut.rc)-v(xdut.sp) v(vdd)-v(xdut.sp)
+ v(vdd)-v(xdut.rc) v(xdut.rc)-v(xdut.y) v(xdut.sp)-v(xdut.y) v(vdd)-v(xdut.y) v(xdut.sn)-v(xdut.y) v(xdut.y) v(xdut.rc)-v(xdut.sn)
+ v(xdut.rc) v(xdut.sn) v(xdut.sp) v(vdd)-v(xdut.sn) v(xdut.y)-v(xdut.yb) v(vdd)-v(xdut.yb) v(xdut.yb) v(el)-v(xdut.yb)
+ v(vdd)-v(el) v(el)
  let excess = vecmax(abs($pair) - v(vdd))
  if excess > worst
    let worst = excess
    set worst_pair = "$pair"
  end
end
let overstress_mv = 1000*worst
echo "worst device voltage: $worst_pair"
echo "overstress_mv = $&overstress_mv"
.endc
.end
