vitsar_dac_driver on the MSB plate of vitsar_cdac, and a full array released and driven

* tighter than the converter runs, for edge peaks
.options method=gear reltol=1e-4
* 1 TOhm on every node, as in the converter runs: without it the operating
* point of the delayed hold fails at the slow corner. It adds about 1 pA to
* the released-plate figures.
.options rshunt=1e12

* SUPPLIES
Vsupply vdd_src 0 {vdd}
Rsupply vdd_src vdd 1
Vreference vref_src 0 {vref}
Rreference vref_src vref 100
Vsupply_aux vdd_aux_src 0 {vdd}
Rsupply_aux vdd_aux_src vdd_aux 1
Vreference_aux vref_aux_src 0 {vref}
Rreference_aux vref_aux_src vref_aux 100

* LOGIC, 100 PS EDGES
* D steps at 100, 400 and 700 ns for settling and energy. Later edges visit the
* orders that leave a stack node isolated: dac_enable falling with D high and
* with D low, and D moving while released.
Vd d 0 pwl(0 0 100n 0 100.1n {vdd} 400n {vdd} 400.1n 0 700n 0 700.1n {vdd} 1200n {vdd} 1200.1n 0
+ 1650n 0 1650.1n {vdd} 1800n {vdd} 1800.1n 0)
Vde de 0 pwl(0 0 20n 0 20.1n {vdd} 1000n {vdd} 1000.1n 0 1100n 0 1100.1n {vdd} 1300n {vdd} 1300.1n 0
+ 1400n 0 1400.1n {vdd})

* DEVICE UNDER TEST, MSB PLATE WITH X HELD
Xdut d db de p9 vref vdd 0 vitsar_dac_driver
Xcdac x p9 0 0 0 0 0 0 0 0 0 0 0 vitsar_cdac
Vx x 0 0.55

* N-SIDE DRIVER ON DB, OWN SUPPLIES
Xnext db db_next de pn vref_aux vdd_aux 0 vitsar_dac_driver
Xcdac_n xn pn 0 0 0 0 0 0 0 0 0 0 0 vitsar_cdac
Vxn xn 0 0.55

* RELEASED DRIVERS WITH THEIR PLATES HELD
Xleak_lo 0 dl_lo 0 pl_lo vref_aux vdd_aux 0 vitsar_dac_driver
Xleak_mid 0 dl_mid 0 pl_mid vref_aux vdd_aux 0 vitsar_dac_driver
Xleak_hi 0 dl_hi 0 pl_hi vref_aux vdd_aux 0 vitsar_dac_driver
Vhold_lo pl_lo 0 0.05
Vhold_mid pl_mid 0 0.5
Vhold_hi pl_hi 0 0.95

* X NEIGHBOURS OF THE WHOLE ARRAYS
* The comparator waits with its strobe low and the bottom-plate switch is open, as in
* the SAR steps. The array already carries the top plate's wire load.
Vcm vcm_src 0 0.55
Rcm vcm_src vcm 100

* WHOLE ARRAY ON A FLOATING X
* Every plate starts released at 0.95 V, as after a +0.9 FS track, and the
* drivers, scaled as in the analog top, take the MSB trial code at 100 ns. X is held only by its charge, so
* the plates that settle first are kicked by the ones that settle later.
Vde_array de_array 0 pwl(0 0 100n 0 100.1n {vdd})
Vmsb msb 0 {vdd}
Xa9 msb da9 de_array a9 vref_aux vdd_aux 0 vitsar_dac_driver
Xa8 0 da8 de_array a8 vref_aux vdd_aux 0 vitsar_dac_driver scale=0.5
Xa7 0 da7 de_array a7 vref_aux vdd_aux 0 vitsar_dac_driver scale=0.25
Xa6 0 da6 de_array a6 vref_aux vdd_aux 0 vitsar_dac_driver scale=0.125
Xa5 0 da5 de_array a5 vref_aux vdd_aux 0 vitsar_dac_driver scale=0.0625
Xa4 0 da4 de_array a4 vref_aux vdd_aux 0 vitsar_dac_driver scale=0.03125
Xa3 0 da3 de_array a3 vref_aux vdd_aux 0 vitsar_dac_driver scale=0.015625
Xa2 0 da2 de_array a2 vref_aux vdd_aux 0 vitsar_dac_driver scale=0.0078125
Xa1 0 da1 de_array a1 vref_aux vdd_aux 0 vitsar_dac_driver scale=0.00390625
Xa0 0 da0 de_array a0 vref_aux vdd_aux 0 vitsar_dac_driver scale=0.00195312
Xad 0 dad de_array ad vref_aux vdd_aux 0 vitsar_dac_driver scale=0.00195312
Xarray xa a9 a8 a7 a6 a5 a4 a3 a2 a1 a0 ad 0 vitsar_cdac
Xcompare_a xa vcm 0 compare_ap compare_an vdd_aux 0 vitsar_comparator
Xswitch_driver_a 0 0 0 on_a onb_a se_a seb_a tk_a tkb_a vdd_aux 0 vitsar_switch_driver
Xswitch_a xa vcm vcm on_a onb_a se_a seb_a vdd_aux vdd_aux 0 vitsar_bottom_switch
Rbias_xa xa 0 1t
.ic v(xa)=0.55 v(a9)=0.95 v(a8)=0.95 v(a7)=0.95 v(a6)=0.95 v(a5)=0.95 v(a4)=0.95 v(a3)=0.95
+ v(a2)=0.95 v(a1)=0.95 v(a0)=0.95 v(ad)=0.95

* WHOLE ARRAY THROUGH SAR STEPS AT -1.0 OF FULL SCALE, OWN SUPPLIES
* Every plate starts at VSS with X at 0.45 V, as after a -1.0 FS track. The
* drivers take the MSB trial code at 50 ns and step down twice, at 600 ns
* (bit 9 to 0, bit 8 to 1) and at 1100 ns (bit 8 to 0, bit 7 to 1). At each
* step a high plate falls while a smaller one rises, so X dips, and the plates
* held at VSS are pulled below it through their share of the array.
Vsupply_steps vdd_steps_src 0 {vdd}
Rsupply_steps vdd_steps_src vdd_steps 1
Vreference_steps vref_steps_src 0 {vref}
Rreference_steps vref_steps_src vref_steps 100
Vde_steps de_steps 0 pwl(0 0 50n 0 50.1n {vdd})
Vs9 s9 0 pwl(0 {vdd} 600n {vdd} 600.1n 0)
Vs8 s8 0 pwl(0 0 600n 0 600.1n {vdd} 1100n {vdd} 1100.1n 0)
Vs7 s7 0 pwl(0 0 1100n 0 1100.1n {vdd})
Xb9 s9 db9 de_steps b9 vref_steps vdd_steps 0 vitsar_dac_driver
Xb8 s8 db8 de_steps b8 vref_steps vdd_steps 0 vitsar_dac_driver scale=0.5
Xb7 s7 db7 de_steps b7 vref_steps vdd_steps 0 vitsar_dac_driver scale=0.25
Xb6 0 db6 de_steps b6 vref_steps vdd_steps 0 vitsar_dac_driver scale=0.125
Xb5 0 db5 de_steps b5 vref_steps vdd_steps 0 vitsar_dac_driver scale=0.0625
Xb4 0 db4 de_steps b4 vref_steps vdd_steps 0 vitsar_dac_driver scale=0.03125
Xb3 0 db3 de_steps b3 vref_steps vdd_steps 0 vitsar_dac_driver scale=0.015625
Xb2 0 db2 de_steps b2 vref_steps vdd_steps 0 vitsar_dac_driver scale=0.0078125
Xb1 0 db1 de_steps b1 vref_steps vdd_steps 0 vitsar_dac_driver scale=0.00390625
Xb0 0 db0 de_steps b0 vref_steps vdd_steps 0 vitsar_dac_driver scale=0.00195312
Xbd 0 dbd de_steps bd vref_steps vdd_steps 0 vitsar_dac_driver scale=0.00195312
Xsteps xb b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd 0 vitsar_cdac
Xcompare_b xb vcm 0 compare_bp compare_bn vdd_steps 0 vitsar_comparator
Xswitch_driver_b 0 0 0 on_b onb_b se_b seb_b tk_b tkb_b vdd_steps 0 vitsar_switch_driver
Xswitch_b xb vcm vcm on_b onb_b se_b seb_b vdd_steps vdd_steps 0 vitsar_bottom_switch
Rbias_xb xb 0 1t
.ic v(xb)=0.45 v(b9)=0 v(b8)=0 v(b7)=0 v(b6)=0 v(b5)=0 v(b4)=0 v(b3)=0
+ v(b2)=0 v(b1)=0 v(b0)=0 v(bd)=0

.control
save v(d) v(db) v(de) v(p9) v(pn) v(vdd) v(vref) v(vdd_src) v(vref_src) v(vdd_aux) v(vref_aux)
+ v(xdut.gp) v(xdut.r) v(xdut.s1) v(xdut.x) v(xdut.xb) v(xdut.ng) v(xdut.nm) v(xdut.xbb)
+ v(xdut.h) v(xdut.hb) v(xdut.rd)
+ i(Vsupply) i(Vreference) i(Vhold_lo) i(Vhold_mid) i(Vhold_hi)
+ v(xa) v(a9) v(a8) v(a7) v(a6) v(a5) v(a4) v(a3) v(a2) v(a1) v(a0) v(ad)
+ v(vref_steps) v(xb) v(b9) v(b8) v(b7) v(b6) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0) v(bd)
tran 0.05n 2100n 0 0.5n

* SETTLING TO 0.2 MV
meas tran final_rise find v(p9) at=399n
meas tran final_fall find v(p9) at=699n
let error_rise = abs(v(p9) - final_rise)
let error_fall = abs(v(p9) - final_fall)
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

* RELEASED PLATE LEAKAGE
meas tran leak_lo find i(Vhold_lo) at=2090n
meas tran leak_mid find i(Vhold_mid) at=2090n
meas tran leak_hi find i(Vhold_hi) at=2090n
let leak = abs(leak_lo)
let leak = (leak + abs(leak_mid) + abs(leak - abs(leak_mid)))/2
let leak = (leak + abs(leak_hi) + abs(leak - abs(leak_hi)))/2
let released_leak_pa = leak*1e12
echo "released_leak_pa = $&released_leak_pa"
meas tran release_drift pp v(p9) from=1010n to=1095n
let release_drift_mv = 1000*release_drift
echo "release_drift_mv = $&release_drift_mv"

* PLATE KICK PAST THE RAILS, WHOLE ARRAY
let kick = -10
foreach plate a9 a8 a7 a6 a5 a4 a3 a2 a1 a0 ad
  let above = vecmax(v($plate) - v(vref_aux))
  let below = vecmax(-v($plate))
  if above > kick
    let kick = above
  end
  if below > kick
    let kick = below
  end
end
let array_kick_mv = 1000*kick
echo "array_kick_mv = $&array_kick_mv"
let kick_steps = -10
foreach plate b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd
  let above = vecmax(v($plate) - v(vref_steps))
  let below = vecmax(-v($plate))
  if above > kick_steps
    let kick_steps = above
  end
  if below > kick_steps
    let kick_steps = below
  end
end
let step_kick_mv = 1000*kick_steps
echo "step_kick_mv = $&step_kick_mv"
if kick_steps > kick
  let kick = kick_steps
end
let plate_kick_mv = 1000*kick
echo "plate_kick_mv = $&plate_kick_mv"
meas tran array_x find v(xa) at=400n
echo "array_x_v = $&array_x"

* OVERSTRESS, EVERY DEVICE OF THE DUT
let worst = -10
foreach pair v(xdut.gp)-v(vref) v(xdut.gp)-v(p9) v(p9)-v(vref) v(vdd)-v(xdut.r) v(vdd)-v(p9)
+ v(p9)-v(xdut.r) v(xdut.ng) v(xdut.ng)-v(xdut.r) v(xdut.r) v(d)-v(vdd) v(d)-v(db) v(db)-v(vdd) v(d)
+ v(db) v(de)-v(vdd) v(de)-v(xdut.xb) v(xdut.xb)-v(vdd) v(de) v(xdut.xb)
+ v(xdut.xb)-v(xdut.x) v(xdut.x)-v(vdd) v(xdut.x) v(d)-v(xdut.gp) v(xdut.gp)-v(vdd)
+ v(xdut.x)-v(xdut.gp) v(d)-v(xdut.s1) v(xdut.gp)-v(xdut.s1) v(xdut.x)-v(xdut.s1) v(xdut.s1)
+ v(xdut.nm)-v(vdd) v(xdut.xbb)-v(xdut.nm) v(d)-v(xdut.ng) v(d)-v(xdut.nm) v(xdut.ng)-v(xdut.nm)
+ v(xdut.xbb)-v(xdut.ng) v(xdut.xbb)-v(vdd) v(xdut.x)-v(xdut.xbb) v(xdut.xbb)
+ v(xdut.h) v(xdut.h)-v(xdut.r) v(xdut.ng)-v(vdd) v(xdut.hb) v(xdut.hb)-v(vdd) v(xdut.hb)-v(xdut.ng)
+ v(xdut.rd) v(xdut.rd)-v(xdut.ng) v(xdut.h)-v(vdd) v(xdut.h)-v(xdut.hb)
  let excess = vecmax(abs($pair) - v(vdd))
  if excess > worst
    let worst = excess
  end
end
let overstress_mv = 1000*worst
echo "overstress_mv = $&overstress_mv"
.endc
.end
