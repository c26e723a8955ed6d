vitsar_dac_driver on the MSB and LSB plates, dac_enable kicks, power-down and wake

* tighter than the converter runs, for edge peaks
.options method=gear reltol=1e-4

* SUPPLIES
Vsupply vdd_src 0 {vdd}
Rsupply vdd_src vdd 1
Vreference vref_src 0 {vref}
Rreference vref_src vref 100
Vsupply_aux vdd_aux_src 0 {vdd}
Rsupply_aux vdd_aux_src vdd_aux 1
Vreference_aux vref_aux_src 0 {vref}
Rreference_aux vref_aux_src vref_aux 100

* ENABLE AND ITS DELAYED COPY
* enable falls at 2.5 us with the plates released and at 8 us with them driven,
* and rises again at 6 and 10 us.
Ven en 0 pwl(0 {vdd} 2500n {vdd} 2500.1n 0 6000n 0 6000.1n {vdd} 8000n {vdd} 8000.1n 0
+ 10000n 0 10000.1n {vdd})
Xdelay en el vdd_aux 0 vitsar_enable_delay

* ARRAY A, X HELD
* MSB and LSB drivers with the N-side driver on the MSB's DB. D steps at 100, 400 and
* 700 ns give the settling and energy. The sequencer's reset lines change on both
* enable falling edges: dac_enable to 1 and D to the midscale value.
Vde_a de_a 0 pwl(0 0 50n 0 50.1n {vdd} 1000n {vdd} 1000.1n 0 2500n 0 2500.1n {vdd})
Vd_a9 xa9_d 0 pwl(0 0 100n 0 100.1n {vdd} 400n {vdd} 400.1n 0 700n 0 700.1n {vdd} 850n {vdd} 850.1n 0
+ 2500n 0 2500.1n {vdd} 7000n {vdd} 7000.1n 0 8000n 0 8000.1n {vdd})
Vd_a0 xa0_d 0 pwl(0 0 850n 0 850.1n {vdd} 2500n {vdd} 2500.1n 0 7000n 0 7000.1n {vdd} 8000n {vdd}
+ 8000.1n 0)
Xa9 xa9_d xa9_db xa9_de en el xa9_tie xa9_p vref vdd 0 vitsar_dac_driver
Xan9 xan9_d xan9_db xan9_de en el xan9_tie xan9_p vref vdd 0 vitsar_dac_driver
Xa0 xa0_d xa0_db xa0_de en el xa0_tie xa0_p vref vdd 0 vitsar_dac_driver
Xcdac_a xa xa9_p 0 0 0 0 0 0 0 0 xa0_p 0 0 vitsar_cdac
Vxa xa 0 0.5
Xload_n xan9_p 0 cap_cmim w=33.94u l=33.94u
Xwire_n xan9_p 0 cparasitic c=133f

* ARRAY B, X TIED TO VCM THROUGH 100 KOHM
* The resistor stands in for the plain path of the bottom-plate switch (about 400 ns on
* the array), and X is held at 0.5 V through 2 kOhm while track is high, as in the
* bootstrap bench, so that the track edges of these ideal switches kick no plate.
* Switches stand in for the input switches: the plates track 1.0 V, then 0 V, then
* 1.0 V again until enable falls. dac_enable rises on the midscale pattern at
* 0.75 and 1.75 us with the plates released at the full-scale input. The divider takes
* the delayed enable here, so that X holds still while the plates must.
Vde_b de_b 0 pwl(0 0 750n 0 750.1n {vdd} 1000n {vdd} 1000.1n 0 1750n 0 1750.1n {vdd} 2000n {vdd}
+ 2000.1n 0 2500n 0 2500.1n {vdd})
Vd_b9 d_b9 0 pwl(0 {vdd} 2050n {vdd} 2050.1n 0 2500n 0 2500.1n {vdd})
Vd_bl d_bl 0 pwl(0 0 2050n 0 2050.1n {vdd} 2500n {vdd} 2500.1n 0)
Vin vin 0 pwl(0 1 1000n 1 1000.1n 0 2000n 0 2000.1n 1)
Vtrack track 0 pwl(0 1 500n 1 500.1n 0 1050n 0 1050.1n 1 1500n 1 1500.1n 0 2050n 0 2050.1n 1
+ 2500n 1 2500.1n 0)
.model track_switch sw vt=0.5 vh=0.1 ron=1k roff=1e13
Xb9 xb9_d xb9_db xb9_de en el xb9_tie xb9_p vref vdd 0 vitsar_dac_driver
Xb8 xb8_d xb8_db xb8_de en el xb8_tie xb8_p vref vdd 0 vitsar_dac_driver
Xb7 xb7_d xb7_db xb7_de en el xb7_tie xb7_p vref vdd 0 vitsar_dac_driver
Xb6 xb6_d xb6_db xb6_de en el xb6_tie xb6_p vref vdd 0 vitsar_dac_driver
Xb5 xb5_d xb5_db xb5_de en el xb5_tie xb5_p vref vdd 0 vitsar_dac_driver
Xb4 xb4_d xb4_db xb4_de en el xb4_tie xb4_p vref vdd 0 vitsar_dac_driver
Xb3 xb3_d xb3_db xb3_de en el xb3_tie xb3_p vref vdd 0 vitsar_dac_driver
Xb2 xb2_d xb2_db xb2_de en el xb2_tie xb2_p vref vdd 0 vitsar_dac_driver
Xb1 xb1_d xb1_db xb1_de en el xb1_tie xb1_p vref vdd 0 vitsar_dac_driver
Xb0 xb0_d xb0_db xb0_de en el xb0_tie xb0_p vref vdd 0 vitsar_dac_driver
Xbd xbd_d xbd_db xbd_de en el xbd_tie xbd_p vref vdd 0 vitsar_dac_driver
Xcdac_b xb xb9_p xb8_p xb7_p xb6_p xb5_p xb4_p xb3_p xb2_p xb1_p xb0_p xbd_p 0 vitsar_cdac
Rtie xb vcm 100k
Vx_track x_track 0 0.5
Sx_track xb x_track track 0 x_switch
.model x_switch sw vt=0.5 vh=0.1 ron=2k roff=1e13
Xvcm vref_aux el vcm vdd_aux 0 vitsar_vcm
S9 xb9_p vin track 0 track_switch
S8 xb8_p vin track 0 track_switch
S7 xb7_p vin track 0 track_switch
S6 xb6_p vin track 0 track_switch
S5 xb5_p vin track 0 track_switch
S4 xb4_p vin track 0 track_switch
S3 xb3_p vin track 0 track_switch
S2 xb2_p vin track 0 track_switch
S1 xb1_p vin track 0 track_switch
S0 xb0_p vin track 0 track_switch
Sd xbd_p vin track 0 track_switch

* PIN WIRING
* Every DUT has its own pin nets, so that the overstress loop can name them.
Vw_an9 xa9_db xan9_d 0
Vw_a9e de_a xa9_de 0
Vw_an9e de_a xan9_de 0
Vw_a0e de_a xa0_de 0
Vw_a9t vdd xa9_tie 0
Vw_an9t xan9_tie 0 0
Vw_a0t xa0_tie 0 0
Vw_b9 d_b9 xb9_d 0
Vw_b8 d_bl xb8_d 0
Vw_b7 d_bl xb7_d 0
Vw_b6 d_bl xb6_d 0
Vw_b5 d_bl xb5_d 0
Vw_b4 d_bl xb4_d 0
Vw_b3 d_bl xb3_d 0
Vw_b2 d_bl xb2_d 0
Vw_b1 d_bl xb1_d 0
Vw_b0 d_bl xb0_d 0
Vw_bd xbd_d 0 0
Vw_b9e de_b xb9_de 0
Vw_b8e de_b xb8_de 0
Vw_b7e de_b xb7_de 0
Vw_b6e de_b xb6_de 0
Vw_b5e de_b xb5_de 0
Vw_b4e de_b xb4_de 0
Vw_b3e de_b xb3_de 0
Vw_b2e de_b xb2_de 0
Vw_b1e de_b xb1_de 0
Vw_b0e de_b xb0_de 0
Vw_bde de_b xbd_de 0
Vw_b9t vdd xb9_tie 0
Vw_b8t xb8_tie 0 0
Vw_b7t xb7_tie 0 0
Vw_b6t xb6_tie 0 0
Vw_b5t xb5_tie 0 0
Vw_b4t xb4_tie 0 0
Vw_b3t xb3_tie 0 0
Vw_b2t xb2_tie 0 0
Vw_b1t xb1_tie 0 0
Vw_b0t xb0_tie 0 0
Vw_bdt xbd_tie 0 0

* ONE DRIVER OF EACH TIE ON ITS OWN SUPPLIES, FOR THE SLEEP CURRENT
Vsleep_hi_vdd vdd_hi 0 {vdd}
Vsleep_hi_vref vref_hi 0 {vref}
Vsleep_lo_vdd vdd_lo 0 {vdd}
Vsleep_lo_vref vref_lo 0 {vref}
Xsleep_hi vdd_aux dsh_db vdd_aux en el vdd_aux psh vref_hi vdd_hi 0 vitsar_dac_driver
Xsleep_lo 0 dsl_db vdd_aux en el 0 psl vref_lo vdd_lo 0 vitsar_dac_driver
Csleep_hi psh 0 100f
Csleep_lo psl 0 100f

* RELEASED DRIVERS WITH THEIR PLATES HELD
Xleak_lo 0 dl_lo 0 vdd_aux vdd_aux 0 pl_lo vref_aux vdd_aux 0 vitsar_dac_driver
Xleak_mid 0 dl_mid 0 vdd_aux vdd_aux 0 pl_mid vref_aux vdd_aux 0 vitsar_dac_driver
Xleak_hi 0 dl_hi 0 vdd_aux vdd_aux 0 pl_hi vref_aux vdd_aux 0 vitsar_dac_driver
Vhold_lo pl_lo 0 0.05
Vhold_mid pl_mid 0 0.5
Vhold_hi pl_hi 0 0.95

.control
save all
tran 0.05n 11000n 0 0.5n

* SETTLING TO 0.2 MV
meas tran final_rise find v(xa9_p) at=399n
meas tran final_fall find v(xa9_p) at=699n
let error_rise = abs(v(xa9_p) - final_rise)
let error_fall = abs(v(xa9_p) - final_fall)
meas tran settled_rise when error_rise=0.2m cross=last from=100n to=399n
meas tran settled_fall when error_fall=0.2m cross=last from=400n to=699n
meas tran left_rise find error_rise at=350n
meas tran left_fall find error_fall at=650n
let settle_rise = (settled_rise - 100.05n)*1e9
let settle_fall = (settled_fall - 400.05n)*1e9
let settle = (settle_rise + settle_fall + abs(settle_rise - settle_fall))/2
echo "settle_rise_ns = $&settle_rise"
echo "settle_fall_ns = $&settle_fall"
echo "settle_ns = $&settle"
let residue_uv = 1e6*(left_rise + left_fall + abs(left_rise - left_fall))/2
echo "residue_250ns_uv = $&residue_uv"
let plate_high_mv = 1000*final_rise
let plate_low_mv = 1000*final_fall
echo "plate_high_mv = $&plate_high_mv"
echo "plate_low_mv = $&plate_low_mv"

* ENERGY FROM VDD AND VREF
let power = -v(vdd_src)*i(Vsupply) - v(vref_src)*i(Vreference)
meas tran energy_rise integ power from=100n to=400n
meas tran energy_fall integ power from=400n to=700n
let energy_rise_pj = energy_rise*1e12
let energy_fall_pj = energy_fall*1e12
echo "energy_rise_pj = $&energy_rise_pj"
echo "energy_fall_pj = $&energy_fall_pj"

* PLATE KICKS PAST THE RAILS, EVERY EDGE
let below = -v(xa9_p)
let above = v(xa9_p) - v(vref_src)
foreach plate v(xan9_p) v(xa0_p) v(xb9_p) v(xb8_p) v(xb7_p) v(xb6_p) v(xb5_p) v(xb4_p)
+ v(xb3_p) v(xb2_p) v(xb1_p) v(xb0_p) v(xbd_p)
  let below = (below - $plate + abs(below + $plate))/2
  let above = (above + $plate - v(vref_src) + abs(above - $plate + v(vref_src)))/2
end
let below_peak = vecmax(below)
let above_peak = vecmax(above)
let plate_kick_mv = 1000*(below_peak + above_peak + abs(below_peak - above_peak))/2
let plate_kick_low_mv = 1000*below_peak
let plate_kick_high_mv = 1000*above_peak
echo "plate_kick_low_mv = $&plate_kick_low_mv"
echo "plate_kick_high_mv = $&plate_kick_high_mv"
echo "plate_kick_mv = $&plate_kick_mv"
meas tran x_low min v(xb) from=750n to=950n
meas tran x_high max v(xb) from=1750n to=1950n
let x_kick_low_mv = 1000*x_low
let x_kick_high_mv = 1000*x_high
echo "x_kick_low_mv = $&x_kick_low_mv"
echo "x_kick_high_mv = $&x_kick_high_mv"

* ENABLE_LATE
let half = 0.5*v(vdd_aux)[0]
meas tran late_fall_1 when v(el)=$&half fall=1
meas tran late_rise_1 when v(el)=$&half rise=1
meas tran late_fall_2 when v(el)=$&half fall=2
let enable_late_delay_ns = (late_fall_1 - 2500.05n)*1e9
let enable_late_wake_ns = (late_rise_1 - 6000.05n)*1e9
echo "enable_late_delay_ns = $&enable_late_delay_ns"
echo "enable_late_wake_ns = $&enable_late_wake_ns"

* PLATES HOLD UNTIL ENABLE_LATE FALLS
* Released plates of array B float on X, which still relaxes to VCM, so they are
* judged against X.
let hold = 0
let stop_1 = late_fall_1 - 2n
let stop_2 = late_fall_2 - 2n
foreach across v(xa9_p) v(xan9_p) v(xa0_p) v(xb9_p)-v(xb) v(xb0_p)-v(xb)
  let level = $across
  meas tran start_1 find level at=2500n
  meas tran start_2 find level at=8000n
  let move_1 = abs(level - start_1)
  let move_2 = abs(level - start_2)
  meas tran held_1 max move_1 from=2500n to=$&stop_1
  meas tran held_2 max move_2 from=8000n to=$&stop_2
  let hold = (hold + held_1 + abs(hold - held_1))/2
  let hold = (hold + held_2 + abs(hold - held_2))/2
end
let plate_hold_mv = 1000*hold
echo "plate_hold_mv = $&plate_hold_mv"

* PLATES ASLEEP
meas tran vref_asleep find v(vref) at=5900n
let asleep = 0
foreach plate xa0_p xan9_p xb8_p xb7_p xb6_p xb5_p xb4_p xb3_p xb2_p xb1_p xb0_p xbd_p
  meas tran level max v($plate) from=5000n to=5900n
  let asleep = (asleep + abs(level) + abs(asleep - abs(level)))/2
end
foreach plate xa9_p xb9_p
  meas tran level min v($plate) from=5000n to=5900n
  let asleep = (asleep + abs(vref_asleep - level) + abs(asleep - abs(vref_asleep - level)))/2
end
let plate_sleep_mv = 1000*asleep
echo "plate_sleep_mv = $&plate_sleep_mv"
meas tran x_sleep_low min v(xb) from=2500n to=6000n
meas tran x_sleep_high max v(xb) from=2500n to=6000n
let x_power_down_low_mv = 1000*x_sleep_low
let x_power_down_high_mv = 1000*x_sleep_high
echo "x_power_down_low_mv = $&x_power_down_low_mv"
echo "x_power_down_high_mv = $&x_power_down_high_mv"

* SLEEP CURRENT OF ONE DRIVER, WORSE TIE
meas tran sleep_hi_vdd avg i(Vsleep_hi_vdd) from=5000n to=5900n
meas tran sleep_hi_vref avg i(Vsleep_hi_vref) from=5000n to=5900n
meas tran sleep_lo_vdd avg i(Vsleep_lo_vdd) from=5000n to=5900n
meas tran sleep_lo_vref avg i(Vsleep_lo_vref) from=5000n to=5900n
let sleep_hi = abs(sleep_hi_vdd) + abs(sleep_hi_vref)
let sleep_lo = abs(sleep_lo_vdd) + abs(sleep_lo_vref)
let sleep_driver_pa = 1e12*(sleep_hi + sleep_lo + abs(sleep_hi - sleep_lo))/2
let sleep_tie_high_pa = 1e12*sleep_hi
let sleep_tie_low_pa = 1e12*sleep_lo
echo "sleep_tie_high_pa = $&sleep_tie_high_pa"
echo "sleep_tie_low_pa = $&sleep_tie_low_pa"
echo "sleep_driver_pa = $&sleep_driver_pa"

* NOTHING MOVES ON WAKE
let wake = 0
foreach plate xa9_p xan9_p xa0_p xb9_p xb8_p xb0_p
  meas tran before find v($plate) at=5990n
  let move = abs(v($plate) - before)
  meas tran moved max move from=5990n to=6990n
  let wake = (wake + moved + abs(wake - moved))/2
end
let plate_wake_mv = 1000*wake
echo "plate_wake_mv = $&plate_wake_mv"

* RELEASED PLATE LEAKAGE
meas tran leak_lo find i(Vhold_lo) at=2400n
meas tran leak_mid find i(Vhold_mid) at=2400n
meas tran leak_hi find i(Vhold_hi) at=2400n
let leak = abs(leak_lo)
let leak = (leak + abs(leak_mid) + abs(leak - abs(leak_mid)))/2
let leak = (leak + abs(leak_hi) + abs(leak - abs(leak_hi)))/2
let released_leak_pa = leak*1e12
echo "released_leak_pa = $&released_leak_pa"

* OVERSTRESS, EVERY DEVICE OF EVERY DUT
let worst = -10
foreach dut xa9 xan9 xa0 xb9 xb8 xb7 xb6 xb5 xb4 xb3 xb2 xb1 xb0 xbd
  set d = {$dut}_d
  set db = {$dut}_db
  set de = {$dut}_de
  set tie = {$dut}_tie
  set p = {$dut}_p
  set d_nf = {$dut}.d_nf
  set d_ni = {$dut}.d_ni
  set d_pf = {$dut}.d_pf
  set d_pi = {$dut}.d_pi
  set dd = {$dut}.dd
  set ded = {$dut}.ded
  set den = {$dut}.den
  set dn = {$dut}.dn
  set down = {$dut}.down
  set down1_b = {$dut}.down1_b
  set down2 = {$dut}.down2
  set down3_b = {$dut}.down3_b
  set down_s1 = {$dut}.down_s1
  set down_s2 = {$dut}.down_s2
  set dq = {$dut}.dq
  set dqb = {$dut}.dqb
  set e_nf = {$dut}.e_nf
  set e_ni = {$dut}.e_ni
  set e_pf = {$dut}.e_pf
  set e_pi = {$dut}.e_pi
  set enb = {$dut}.enb
  set eq = {$dut}.eq
  set eqb = {$dut}.eqb
  set gn = {$dut}.gn
  set gn_s1 = {$dut}.gn_s1
  set gp = {$dut}.gp
  set gp_s1 = {$dut}.gp_s1
  set gtn = {$dut}.gtn
  set gtn_s1 = {$dut}.gtn_s1
  set gtn_s2 = {$dut}.gtn_s2
  set gts = {$dut}.gts
  set gts_s1 = {$dut}.gts_s1
  set gts_s2 = {$dut}.gts_s2
  set late = {$dut}.late
  set late_b = {$dut}.late_b
  set tie_b = {$dut}.tie_b
  set tie_down_b = {$dut}.tie_down_b
  set tie_down_b_s1 = {$dut}.tie_down_b_s1
  set tie_up = {$dut}.tie_up
  set tie_up_s1 = {$dut}.tie_up_s1
  set up1 = {$dut}.up1
  set up2_b = {$dut}.up2_b
  set up3 = {$dut}.up3
  set up_b = {$dut}.up_b
  set up_b_s1 = {$dut}.up_b_s1
  set up_b_s2 = {$dut}.up_b_s2
  foreach pair v(en)-v($enb) v(vdd)-v($enb) v(vdd)-v(en) v($enb) v(en) v($d)-v($dn)
  + v(vdd)-v($dn) v($d)-v(vdd) v($dn) v($d) v($dd)-v($dn) v(vdd)-v($dd) v($dd) v($de)-v($den)
  + v(vdd)-v($den) v(vdd)-v($de) v($den) v($de) v($ded)-v($den) v(vdd)-v($ded) v($ded)
  + v($d_pi)-v($dd) v(vdd)-v($d_pi) v($dqb)-v($enb) v($d_pi)-v($dqb) v(vdd)-v($dqb)
  + v($d_pi)-v($enb) v($dqb)-v(en) v($d_ni)-v($dqb) v($dqb) v($d_ni)-v(en) v($d_ni)
  + v($d_ni)-v($dd) v($dq)-v($dqb) v(vdd)-v($dq) v($dq) v($d_pf)-v($dq) v(vdd)-v($d_pf)
  + v($d_pf)-v($dqb) v($d_pf)-v(en) v($d_nf)-v($dqb) v($d_nf)-v($enb) v($d_nf) v($d_nf)-v($dq)
  + v($ded)-v($e_pi) v(vdd)-v($e_pi) v($enb)-v($eqb) v($e_pi)-v($eqb) v(vdd)-v($eqb)
  + v($e_pi)-v($enb) v(en)-v($eqb) v($e_ni)-v($eqb) v($eqb) v($e_ni)-v(en) v($e_ni)
  + v($ded)-v($e_ni) v($eq)-v($eqb) v(vdd)-v($eq) v($eq) v($e_pf)-v($eq) v(vdd)-v($e_pf)
  + v($e_pf)-v($eqb) v($e_pf)-v(en) v($e_nf)-v($eqb) v($e_nf)-v($enb) v($e_nf) v($e_nf)-v($eq)
  + v($db)-v($dq) v($db)-v(vdd) v($db) v(el)-v($late_b) v(vdd)-v($late_b) v(vdd)-v(el)
  + v($late_b) v(el) v($late)-v($late_b) v(vdd)-v($late) v($late) v($dq)-v($up_b)
  + v(vdd)-v($up_b) v($eq)-v($up_b) v($late)-v($up_b) v($up_b)-v($up_b_s1) v($up_b)
  + v($dq)-v($up_b_s1) v($up_b_s1) v($eq)-v($up_b_s1) v($up_b_s1)-v($up_b_s2)
  + v($eq)-v($up_b_s2) v($up_b_s2) v($late)-v($up_b_s2) v($down)-v($dq) v($down)-v($down_s1)
  + v(vdd)-v($down) v($down_s1)-v($dq) v(vdd)-v($down_s1) v($down_s1)-v($eqb)
  + v($down_s1)-v($down_s2) v($down_s2)-v($eqb) v(vdd)-v($down_s2) v($down_s2)-v($late_b)
  + v($down) v($down)-v($eqb) v($down)-v($late_b) v($up1)-v($up_b) v(vdd)-v($up1) v($up1)
  + v($up1)-v($up2_b) v(vdd)-v($up2_b) v($up2_b) v($up2_b)-v($up3) v(vdd)-v($up3) v($up3)
  + v($down)-v($down1_b) v(vdd)-v($down1_b) v($down1_b) v($down1_b)-v($down2) v(vdd)-v($down2)
  + v($down2) v($down2)-v($down3_b) v(vdd)-v($down3_b) v($down3_b) v($gp)-v($up1) v(vdd)-v($gp)
  + v($gp)-v($up3) v($gp)-v($gp_s1) v($gp) v($gp_s1)-v($up1) v($gp_s1) v($gp_s1)-v($up3)
  + v($down1_b)-v($gn) v($gn)-v($gn_s1) v(vdd)-v($gn) v($down1_b)-v($gn_s1) v(vdd)-v($gn_s1)
  + v($down3_b)-v($gn_s1) v($gn) v($down3_b)-v($gn) v($tie)-v($tie_b) v(vdd)-v($tie_b)
  + v($tie)-v(vdd) v($tie_b) v($tie) v($late)-v($tie_up) v($tie_up)-v($tie_up_s1)
  + v(vdd)-v($tie_up) v($late)-v($tie_up_s1) v(vdd)-v($tie_up_s1) v($tie_b)-v($tie_up_s1)
  + v($tie_up) v($tie_b)-v($tie_up) v($late_b)-v($tie_down_b) v(vdd)-v($tie_down_b)
  + v($tie_b)-v($tie_down_b) v($tie_down_b)-v($tie_down_b_s1) v($tie_down_b)
  + v($late_b)-v($tie_down_b_s1) v($tie_down_b_s1) v($tie_b)-v($tie_down_b_s1) v($gts)-v($up1)
  + v($gts)-v($gts_s1) v(vdd)-v($gts) v($gts_s1)-v($up1) v(vdd)-v($gts_s1) v($gts_s1)-v($up3)
  + v($gts_s1)-v($gts_s2) v($gts_s2)-v($up3) v(vdd)-v($gts_s2) v($gts_s2)-v($tie_up) v($gts)
  + v($gts)-v($up3) v($gts)-v($tie_up) v($down1_b)-v($gtn) v(vdd)-v($gtn) v($down3_b)-v($gtn)
  + v($gtn)-v($tie_down_b) v($gtn)-v($gtn_s1) v($gtn) v($down1_b)-v($gtn_s1) v($gtn_s1)
  + v($down3_b)-v($gtn_s1) v($gtn_s1)-v($gtn_s2) v($down3_b)-v($gtn_s2) v($gtn_s2)
  + v($gtn_s2)-v($tie_down_b) v($p)-v($gp) v($p)-v(vref) v($p)-v(vdd) v(vref)-v($gp)
  + v(vdd)-v(vref) v($p)-v($gn) v($p) v($p)-v($gts) v(vref)-v($gts) v($p)-v($gtn)
    let excess = vecmax(abs($pair) - v(vdd))
    if excess > worst
      let worst = excess
      set worst_dut = $dut
      set worst_pair = "$pair"
    end
  end
end
let overstress_mv = 1000*worst
echo "worst device voltage in $worst_dut: $worst_pair"
echo "overstress_mv = $&overstress_mv"
.endc
.end
