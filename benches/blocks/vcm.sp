vitsar_vcm wake, kick and sleep

* tighter than the converter runs, for edge peaks
.options method=gear reltol=1e-4

.option gmin=1e-15 abstol=1e-15
* With enable low the bottom-plate switches leave nodes that the operating point
* at slow cannot solve under this gmin, so every node gets 10 TOhm. That adds
* less than 1 pA to the sleep currents.
.options rshunt=1e13

* SUPPLIES
Vsupply vdd_src 0 {vdd}
Rsupply vdd_src vdd 1
Vreference vref_src 0 {vref}
Rreference vref_src vref 100

* ENABLE, 100 PS EDGES
Ven en 0 pwl(0 0 1u 0 1.0001u {vdd} 46u {vdd} 46.0001u 0)

* DEVICE UNDER TEST WITH BOTH CDAC SIDES ON X
Xdut vref en vcm vb vdd 0 vitsar_vcm
Xcdac_p xp 0 0 0 0 0 0 0 0 0 0 0 0 vitsar_cdac
Xcdac_n xn 0 0 0 0 0 0 0 0 0 0 0 0 vitsar_cdac

* CYCLE 19 KICK
* From 30 us X is held 0.45 V above and 0.4 V below midscale, so the pair also
* carries a 25 mV common-mode step. Each side is held by a bottom-plate switch
* fed from a hold source, and at 40 us it is tied to VCM and VB by its own
* bottom-plate switch, as in the sampler core. The tie switches stay closed in
* sleep, as the sequencer's reset state leaves them, so X falls with VCM.
Vsupply_switch vdd_switch_src 0 {vdd}
Rsupply_switch vdd_switch_src vdd_switch 1
Vhold_p hold_p 0 0.95
Vhold_n hold_n 0 0.10
Vrelease release 0 pwl(0 0 30u 0 30.0001u {vdd} 39.995u {vdd} 39.9951u 0)
Vtie tie 0 pwl(0 0 40u 0 40.0001u {vdd})
Vopen open 0 0
Xhold_driver_p release open open hon_p honb_p hse_p hseb_p htk_p htkb_p vdd_switch 0 vitsar_switch_driver
Xhold_driver_n release open open hon_n honb_n hse_n hseb_n htk_n htkb_n vdd_switch 0 vitsar_switch_driver
Xhold_p xp hold_p hold_p hon_p honb_p hse_p hseb_p vdd_switch vdd_switch 0 vitsar_bottom_switch
Xhold_n xn hold_n hold_n hon_n honb_n hse_n hseb_n vdd_switch vdd_switch 0 vitsar_bottom_switch
Xtie_driver_p tie open open ton_p tonb_p tse_p tseb_p ttk_p ttkb_p vdd_switch 0 vitsar_switch_driver
Xtie_driver_n tie open open ton_n tonb_n tse_n tseb_n ttk_n ttkb_n vdd_switch 0 vitsar_switch_driver
Xtie_p xp vcm vb ton_p tonb_p tse_p tseb_p en vdd_switch 0 vitsar_bottom_switch
Xtie_n xn vcm vb ton_n tonb_n tse_n tseb_n en vdd_switch 0 vitsar_bottom_switch

.control
save v(en) v(vcm) v(vb) v(xp) v(xn) v(vdd) v(vref) v(vdd_src) v(vref_src)
+ v(xdut.enb) v(xdut.top) i(Vsupply) i(Vreference)
tran 1n 60u 0 5n

* SETTLED LEVEL AND WAKE
meas tran vcm_final find v(vcm) at=29.9u
let vcm_v = vcm_final
echo "vcm_v = $&vcm_v"
meas tran vb_final find v(vb) at=29.9u
let vb_v = vb_final
echo "vb_v = $&vb_v"
let wake_error = abs(v(vcm) - vcm_final)
meas tran settled when wake_error=0.5m cross=last from=1u to=29.9u
let vcm_settle_us = (settled - 1.00005u)*1e6
echo "vcm_settle_us = $&vcm_settle_us"

* ACTIVE AND SLEEP CURRENT
meas tran active_vdd avg i(Vsupply) from=28.9u to=29.9u
meas tran active_vref avg i(Vreference) from=28.9u to=29.9u
meas tran sleep_vdd avg i(Vsupply) from=55u to=60u
meas tran sleep_vref avg i(Vreference) from=55u to=60u
let active_na = -1e9*(active_vdd + active_vref)
let sleep_na = 1e9*(abs(sleep_vdd) + abs(sleep_vref))
let sleep_vref_na = 1e9*abs(sleep_vref)
let sleep_vdd_na = 1e9*abs(sleep_vdd)
echo "active_na = $&active_na"
echo "sleep_na = $&sleep_na"
echo "sleep_vref_na = $&sleep_vref_na"
echo "sleep_vdd_na = $&sleep_vdd_na"

* KICK
meas tran vcm_before find v(vcm) at=39.99u
let kick = abs(v(vcm) - vcm_before)
meas tran kick_peak max kick from=40u to=41.5u
meas tran kick_left find kick at=41.5u
meas tran split find v(xp) at=41.5u
meas tran split_n find v(xn) at=41.5u
let vcm_kick_mv = 1000*kick_peak
let vcm_kick_left_mv = 1000*kick_left
let x_split_uv = 1e6*abs(split - split_n)
echo "vcm_kick_mv = $&vcm_kick_mv"
echo "vcm_kick_left_mv = $&vcm_kick_left_mv"
echo "x_split_uv = $&x_split_uv"

* LEVELS IN SLEEP
meas tran vcm_asleep max v(vcm) from=55u to=60u
meas tran xp_asleep max v(xp) from=55u to=60u
meas tran xn_asleep max v(xn) from=55u to=60u
let asleep = (vcm_asleep + xp_asleep + abs(vcm_asleep - xp_asleep))/2
let asleep = (asleep + xn_asleep + abs(asleep - xn_asleep))/2
let sleep_level_mv = 1000*asleep
echo "sleep_level_mv = $&sleep_level_mv"

* OVERSTRESS, EVERY DEVICE OF THE DUT
let worst = -10
foreach pair v(en)-v(vdd) v(en)-v(xdut.enb) v(xdut.enb)-v(vdd) v(en) v(xdut.enb) v(xdut.enb)-v(vref)
+ v(xdut.enb)-v(xdut.top) v(xdut.top)-v(vref) v(xdut.enb)-v(vcm) v(vcm) v(xdut.top)
+ v(vdd)-v(vref) v(vdd)-v(xdut.top)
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
