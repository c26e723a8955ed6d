vitsar_dac_driver on the MSB plate of vitsar_cdac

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

* LOGIC, 100 PS EDGES
* D steps at 100, 400 and 700 ns for settling and energy. Later edges visit the
* orders that leave a stack node isolated: dac_enable falling with D high and
* with D low, enable falling while driving low, all three falling together as
* at power-down, and dac_enable and D rising while asleep.
Vd d 0 pwl(0 0 100n 0 100.1n {vdd} 400n {vdd} 400.1n 0 700n 0 700.1n {vdd} 1200n {vdd} 1200.1n 0
+ 1650n 0 1650.1n {vdd} 1800n {vdd} 1800.1n 0 1900n 0 1900.1n {vdd})
Vde de 0 pwl(0 0 20n 0 20.1n {vdd} 1000n {vdd} 1000.1n 0 1100n 0 1100.1n {vdd} 1300n {vdd} 1300.1n 0
+ 1400n 0 1400.1n {vdd} 1800n {vdd} 1800.1n 0 1900n 0 1900.1n {vdd})
Ven en 0 pwl(0 0 20n 0 20.1n {vdd} 1500n {vdd} 1500.1n 0 1600n 0 1600.1n {vdd} 1800n {vdd} 1800.1n 0)

* DEVICE UNDER TEST, MSB PLATE WITH X HELD
Xdut d db de en p9 vref vdd 0 vitsar_dac_driver
Xcdac x p9 0 0 0 0 0 0 0 0 0 0 0 vitsar_cdac
Vx x 0 0.5

* N-SIDE DRIVER ON DB, OWN SUPPLIES
Xnext db db_next de en pn vref_aux vdd_aux 0 vitsar_dac_driver
Xload_n pn 0 cap_cmim w=33.94u l=33.94u
Xwire_n pn 0 cparasitic c=133f

* RELEASED DRIVERS WITH THEIR PLATES HELD
Xleak_lo 0 dl_lo 0 vdd_aux pl_lo vref_aux vdd_aux 0 vitsar_dac_driver
Xleak_mid 0 dl_mid 0 vdd_aux pl_mid vref_aux vdd_aux 0 vitsar_dac_driver
Xleak_hi 0 dl_hi 0 vdd_aux pl_hi vref_aux vdd_aux 0 vitsar_dac_driver
Vhold_lo pl_lo 0 0.05
Vhold_mid pl_mid 0 0.5
Vhold_hi pl_hi 0 0.95

.control
save v(d) v(db) v(de) v(en) v(p9) v(pn) v(vdd) v(vref) v(vdd_src) v(vref_src)
+ v(xdut.enb) v(xdut.ens) v(xdut.gp) v(xdut.r) v(xdut.s1) v(xdut.s2) v(xdut.u) v(xdut.x) v(xdut.xb)
+ i(Vsupply) i(Vreference) i(Vhold_lo) i(Vhold_mid) i(Vhold_hi)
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

* SLEEP FORCES VSS
meas tran sleep_peak max v(p9) from=2000n to=2100n
let plate_sleep_mv = 1000*sleep_peak
echo "plate_sleep_mv = $&plate_sleep_mv"
meas tran release_drift pp v(p9) from=1010n to=1095n
let release_drift_mv = 1000*release_drift
echo "release_drift_mv = $&release_drift_mv"

* OVERSTRESS, EVERY DEVICE OF THE DUT
let worst = -10
foreach pair v(xdut.gp)-v(vref) v(xdut.gp)-v(p9) v(p9)-v(vref) v(de)-v(xdut.r) v(de)-v(p9)
+ v(p9)-v(xdut.r) v(db) v(db)-v(xdut.r) v(xdut.r) v(xdut.enb)-v(xdut.u) v(xdut.enb)-v(p9)
+ v(p9)-v(xdut.u) v(xdut.enb) v(xdut.u) v(d)-v(vdd) v(d)-v(db) v(db)-v(vdd) v(d) v(en)-v(vdd)
+ v(en)-v(xdut.enb) v(xdut.enb)-v(vdd) v(en) v(xdut.enb)-v(xdut.ens) v(xdut.ens)-v(vdd)
+ v(xdut.ens) v(de)-v(vdd) v(de)-v(xdut.xb) v(xdut.xb)-v(vdd) v(xdut.ens)-v(xdut.xb)
+ v(de)-v(xdut.s2) v(xdut.xb)-v(xdut.s2) v(xdut.ens)-v(xdut.s2) v(xdut.s2) v(xdut.xb)-v(xdut.x)
+ v(xdut.x)-v(vdd) v(xdut.xb) v(xdut.x) v(d)-v(xdut.gp) v(xdut.gp)-v(vdd) v(xdut.x)-v(xdut.gp)
+ v(d)-v(xdut.s1) v(xdut.gp)-v(xdut.s1) v(xdut.x)-v(xdut.s1) v(xdut.s1)
  let excess = vecmax(abs($pair) - v(vdd))
  if excess > worst
    let worst = excess
  end
end
let overstress_mv = 1000*worst
echo "overstress_mv = $&overstress_mv"
.endc
.end
