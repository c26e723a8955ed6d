vitsar_enable_delay falling and rising delays, sleep current and overstress

* tighter than the converter runs, for edge peaks
.options method=gear reltol=1e-4
* The RC node of the delay line sits behind about 0.9 MOhm of rhigh. A voltage
* tolerance of 1e-4 there leaves up to about 100 pA of error in the sleep current,
* and it read 105 pA instead of 64 pA once the real loads were added, so the
* tolerance is tightened.
.options reltol=1e-6

* SUPPLY
Vsupply vdd_src 0 {vdd}
Rsupply vdd_src vdd 1

* ENABLE, 100 PS EDGES
* Falls at 1 us and rises at 11 us, once the delay line has settled asleep. A 200 ns
* pulse low at 14 us must not reach enable_late, and enable falls again at 15 us.
Ven en 0 pwl(0 {vdd} 1000n {vdd} 1000.1n 0 11000n 0 11000.1n {vdd} 14000n {vdd} 14000.1n 0
+ 14200n 0 14200.1n {vdd} 15000n {vdd} 15000.1n 0)

* DEVICE UNDER TEST
Xdut en el vdd 0 vitsar_enable_delay

* ENABLE_LATE LOADS
* The sampler core's two input switches and two bottom-plate switches, the VCM
* divider and the sequencer's flops, on their own supply so that the sleep
* current stays the delay line's. The switch drivers hold the reset state.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
Vsupply_load vdd_load_src 0 {vdd}
Rsupply_load vdd_load_src vdd_load 1
Vreference vref_src 0 {vref}
Rreference vref_src vref 100
Vinput input_src 0 0.5
Rinput_p input_src input_p 1k
Rinput_n input_src input_n 1k
Vlow low 0 0
Xvcm vref el vcm vb vdd_load 0 vitsar_vcm
Xdriver_p vdd_load low low on_p onb_p se_p seb_p tk_p tkb_p vdd_load 0 vitsar_switch_driver
Xdriver_n vdd_load low low on_n onb_n se_n seb_n tk_n tkb_n vdd_load 0 vitsar_switch_driver
Xbottom_p x_p vcm vb on_p onb_p se_p seb_p el vdd_load 0 vitsar_bottom_switch
Xbottom_n x_n vcm vb on_n onb_n se_n seb_n el vdd_load 0 vitsar_bottom_switch
* the plates of each input switch sit on its input, since only its enable input matters here
Xinput_p input_p tk_p tkb_p el input_p input_p input_p input_p input_p input_p input_p input_p
+ input_p input_p input_p vdd_load 0 vitsar_bootstrap
Xinput_n input_n tk_n tkb_n el input_n input_n input_n input_n input_n input_n input_n input_n
+ input_n input_n input_n vdd_load 0 vitsar_bootstrap
* enable_late clears or sets twelve flops (midscale, dac_enable and the ten SAR bits), taken unbuffered
Xflop0 q0 qb0 low low el vdd_load 0 sg13g2_dfrbp_1
Xflop1 q1 qb1 low low el vdd_load 0 sg13g2_dfrbp_1
Xflop2 q2 qb2 low low el vdd_load 0 sg13g2_dfrbp_1
Xflop3 q3 qb3 low low el vdd_load 0 sg13g2_dfrbp_1
Xflop4 q4 qb4 low low el vdd_load 0 sg13g2_dfrbp_1
Xflop5 q5 qb5 low low el vdd_load 0 sg13g2_dfrbp_1
Xflop6 q6 qb6 low low el vdd_load 0 sg13g2_dfrbp_1
Xflop7 q7 qb7 low low el vdd_load 0 sg13g2_dfrbp_1
Xflop8 q8 qb8 low low el vdd_load 0 sg13g2_dfrbp_1
Xflop9 q9 qb9 low low el vdd_load 0 sg13g2_dfrbp_1
Xflop10 q10 qb10 low low el vdd_load 0 sg13g2_dfrbp_1
Xflop11 q11 qb11 low low el vdd_load 0 sg13g2_dfrbp_1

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
