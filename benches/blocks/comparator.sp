vitsar_comparator decisions, speed, energy, kickback and device voltages

* tighter than the converter runs, for edge peaks
.options method=gear reltol=1e-4

* kit standard cells, included as the kit's own testbenches do
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLY AND STROBE
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
vsupk vddk_src 0 {vdd}
rsupk vddk_src vddk 1
vstb strobe 0 pulse(0 {vdd} 500n 100p 100p 249.9n 500n)
vstbk strobek 0 pulse(0 {vdd} 500n 100p 100p 249.9n 500n)

* SEQUENCER SUPPLY AND CLOCK
* The SAR flops take the decision on the falling clock edge, which ends the strobe. The kit
* flop is rising-edge, so its clock is the inverse of the strobe.
vlogic vdd_logic_src 0 {vdd}
rlogic vdd_logic_src vdd_logic 1
vclock clock 0 pulse({vdd} 0 500n 100p 100p 249.9n 500n)

* INPUTS
* One value per strobe cycle, changed on the previous strobe fall. Cycle 0 presets the
* latch; every 0.5 LSB case follows a decision of the other sign, so its output toggles.
vinp src_p 0 pwl(0 0.46 750n 0.46 751n 0.51049 1250n 0.51049 1251n 0.50951 1750n 0.50951
+ 1751n 0.51049 2250n 0.51049 2251n 0.50951 2750n 0.50951 2751n 0.52 3250n 0.52 3251n 0.50951
+ 3750n 0.50951 3751n 0.56 4250n 0.56 4251n 0.50951 4750n 0.50951 4751n 0.5 5250n 0.5
+ 5251n 0.51049 5750n 0.51049 5751n 0.46 6250n 0.46 6251n 0.51049 6750n 0.51049 6751n 0.58951
+ 7250n 0.58951 7251n 0.59049 7750n 0.59049 7751n 0.58951 8250n 0.58951 8251n 0.59049
+ 8750n 0.59049 8751n 0.58 9250n 0.58 9251n 0.59049 9750n 0.59049 9751n 0.54 10250n 0.54
+ 10251n 0.59049 10750n 0.59049 10751n 0.6 11250n 0.6 11251n 0.58951 11750n 0.58951
+ 11751n 0.64 12250n 0.64 12251n 0.58951)
vinn src_n 0 pwl(0 0.56 750n 0.56 751n 0.50951 1250n 0.50951 1251n 0.51049 1750n 0.51049
+ 1751n 0.50951 2250n 0.50951 2251n 0.51049 2750n 0.51049 2751n 0.5 3250n 0.5 3251n 0.51049
+ 3750n 0.51049 3751n 0.46 4250n 0.46 4251n 0.51049 4750n 0.51049 4751n 0.52 5250n 0.52
+ 5251n 0.50951 5750n 0.50951 5751n 0.56 6250n 0.56 6251n 0.50951 6750n 0.50951 6751n 0.59049
+ 7250n 0.59049 7251n 0.58951 7750n 0.58951 7751n 0.59049 8250n 0.59049 8251n 0.58951
+ 8750n 0.58951 8751n 0.6 9250n 0.6 9251n 0.58951 9750n 0.58951 9751n 0.64 10250n 0.64
+ 10251n 0.58951 10750n 0.58951 10751n 0.58 11250n 0.58 11251n 0.59049 11750n 0.59049
+ 11751n 0.54 12250n 0.54 12251n 0.59049)
rinp src_p inp 10k
rinn src_n inn 10k

* CDAC ON EACH INPUT
* Every plate is on ground, as its driver holds it through a decision.
xcdac_p inp 0 0 0 0 0 0 0 0 0 0 0 0 vitsar_cdac
xcdac_n inn 0 0 0 0 0 0 0 0 0 0 0 0 vitsar_cdac

* COMPARATOR ON THE SOURCE
xdut inp inn strobe cmp_p cmp_n vdd 0 vitsar_comparator

* SEQUENCER FLOPS ON THE OUTPUTS
* One D input on each output, the register bit that takes the decision.
xflop_p flop_p flop_pb clock cmp_p vdd_logic vdd_logic 0 sg13g2_dfrbp_1
xflop_n flop_n flop_nb clock cmp_n vdd_logic vdd_logic 0 sg13g2_dfrbp_1

* COMPARATOR ON FLOATING INPUTS
* Each input is a CDAC top plate tied to its source by a bottom-plate switch and its driver,
* with sample and settle together. The switches open 20 ns before every even strobe from
* cycle 2 on and close 20 ns before the next strobe, so the top plates float through a whole
* decision as in the converter.
* The switch needs about 400 ns to bring X within 0.1 mV, so this copy has its own sources.
* They carry the odd cycle's value 10 mV further out, so that the latch still decides the
* other sign 20 ns after the switch closes, and take the even cycle's value 20 ns after the
* odd strobe.
vkinp src_kp 0 pwl(0 0.46 750n 0.46 751n 0.52049 1020n 0.52049 1021n 0.50951 1750n 0.50951 1751n 0.52049
+ 2020n 0.52049 2021n 0.50951 2750n 0.50951 2751n 0.53 3020n 0.53 3021n 0.50951 3750n 0.50951
+ 3751n 0.57 4020n 0.57 4021n 0.50951 4750n 0.50951 4751n 0.49 5020n 0.49 5021n 0.51049
+ 5750n 0.51049 5751n 0.45 6020n 0.45 6021n 0.51049 6750n 0.51049 6751n 0.57951 7020n 0.57951
+ 7021n 0.59049 7750n 0.59049 7751n 0.57951 8020n 0.57951 8021n 0.59049 8750n 0.59049
+ 8751n 0.57 9020n 0.57 9021n 0.59049 9750n 0.59049 9751n 0.53 10020n 0.53 10021n 0.59049
+ 10750n 0.59049 10751n 0.61 11020n 0.61 11021n 0.58951 11750n 0.58951 11751n 0.65 12020n 0.65
+ 12021n 0.58951)
vkinn src_kn 0 pwl(0 0.56 750n 0.56 751n 0.49951 1020n 0.49951 1021n 0.51049 1750n 0.51049 1751n 0.49951
+ 2020n 0.49951 2021n 0.51049 2750n 0.51049 2751n 0.49 3020n 0.49 3021n 0.51049 3750n 0.51049
+ 3751n 0.45 4020n 0.45 4021n 0.51049 4750n 0.51049 4751n 0.53 5020n 0.53 5021n 0.50951
+ 5750n 0.50951 5751n 0.57 6020n 0.57 6021n 0.50951 6750n 0.50951 6751n 0.60049 7020n 0.60049
+ 7021n 0.58951 7750n 0.58951 7751n 0.60049 8020n 0.60049 8021n 0.58951 8750n 0.58951
+ 8751n 0.61 9020n 0.61 9021n 0.58951 9750n 0.58951 9751n 0.65 10020n 0.65 10021n 0.58951
+ 10750n 0.58951 10751n 0.57 11020n 0.57 11021n 0.59049 11750n 0.59049 11751n 0.53 12020n 0.53
+ 12021n 0.59049)
vhold hold 0 pwl(0 {vdd} 1480n {vdd} 1481n 0 1980n 0 1981n {vdd} 2480n {vdd} 2481n 0 2980n 0 2981n {vdd}
+ 3480n {vdd} 3481n 0 3980n 0 3981n {vdd} 4480n {vdd} 4481n 0 4980n 0 4981n {vdd} 5480n {vdd} 5481n 0 5980n 0
+ 5981n {vdd} 6480n {vdd} 6481n 0 6980n 0 6981n {vdd} 7480n {vdd} 7481n 0 7980n 0 7981n {vdd} 8480n {vdd} 8481n 0
+ 8980n 0 8981n {vdd} 9480n {vdd} 9481n 0 9980n 0 9981n {vdd} 10480n {vdd} 10481n 0 10980n 0 10981n {vdd}
+ 11480n {vdd} 11481n 0 11980n 0 11981n {vdd} 12480n {vdd} 12481n 0 12980n 0 12981n {vdd})
vopen open 0 0
xswitch_driver_p hold hold open on_p onb_p se_p seb_p tk_p tkb_p vddk 0 vitsar_switch_driver
xswitch_driver_n hold hold open on_n onb_n se_n seb_n tk_n tkb_n vddk 0 vitsar_switch_driver
xswitch_p kp src_kp src_kp on_p onb_p se_p seb_p vddk vddk 0 vitsar_bottom_switch
xswitch_n kn src_kn src_kn on_n onb_n se_n seb_n vddk vddk 0 vitsar_bottom_switch
xcdac_kp kp 0 0 0 0 0 0 0 0 0 0 0 0 vitsar_cdac
xcdac_kn kn 0 0 0 0 0 0 0 0 0 0 0 0 vitsar_cdac
xkick kp kn strobek kcmp_p kcmp_n vddk 0 vitsar_comparator
xkflop_p kflop_p kflop_pb clock kcmp_p vdd_logic vdd_logic 0 sg13g2_dfrbp_1
xkflop_n kflop_n kflop_nb clock kcmp_n vdd_logic vdd_logic 0 sg13g2_dfrbp_1

* COMPARATOR AT FULL-SCALE INPUTS
* In the SAR steps of a full-scale conversion the top plates sit near 0.10 V and 0.98 V, so
* the tail charges to about 0.8 V through the high input during reset and the pair's
* channel charge moves fast at both strobe edges. The decision flips every cycle.
vsupw vddw_src 0 {vdd}
rsupw vddw_src vddw 1
vwinp src_wp 0 pwl(0 0.10 751n 0.10 752n 0.98 1251n 0.98 1252n 0.10 1751n 0.10 1752n 0.98
+ 2251n 0.98 2252n 0.10 2751n 0.10 2752n 0.98 3251n 0.98 3252n 0.10 3751n 0.10 3752n 0.98
+ 4251n 0.98 4252n 0.10 4751n 0.10 4752n 0.98 5251n 0.98 5252n 0.10 5751n 0.10 5752n 0.98
+ 6251n 0.98 6252n 0.10 6751n 0.10 6752n 0.98 7251n 0.98 7252n 0.10 7751n 0.10 7752n 0.98
+ 8251n 0.98 8252n 0.10 8751n 0.10 8752n 0.98 9251n 0.98 9252n 0.10 9751n 0.10 9752n 0.98
+ 10251n 0.98 10252n 0.10 10751n 0.10 10752n 0.98 11251n 0.98 11252n 0.10 11751n 0.10
+ 11752n 0.98 12251n 0.98 12252n 0.10 12751n 0.10 12752n 0.98)
vwinn src_wn 0 pwl(0 0.98 751n 0.98 752n 0.10 1251n 0.10 1252n 0.98 1751n 0.98 1752n 0.10
+ 2251n 0.10 2252n 0.98 2751n 0.98 2752n 0.10 3251n 0.10 3252n 0.98 3751n 0.98 3752n 0.10
+ 4251n 0.10 4252n 0.98 4751n 0.98 4752n 0.10 5251n 0.10 5252n 0.98 5751n 0.98 5752n 0.10
+ 6251n 0.10 6252n 0.98 6751n 0.98 6752n 0.10 7251n 0.10 7252n 0.98 7751n 0.98 7752n 0.10
+ 8251n 0.10 8252n 0.98 8751n 0.98 8752n 0.10 9251n 0.10 9252n 0.98 9751n 0.98 9752n 0.10
+ 10251n 0.10 10252n 0.98 10751n 0.98 10752n 0.10 11251n 0.10 11252n 0.98 11751n 0.98
+ 11752n 0.10 12251n 0.10 12252n 0.98 12751n 0.98 12752n 0.10)
rwinp src_wp winp 10k
rwinn src_wn winn 10k
xcdac_wp winp 0 0 0 0 0 0 0 0 0 0 0 0 vitsar_cdac
xcdac_wn winn 0 0 0 0 0 0 0 0 0 0 0 0 vitsar_cdac
xwide winp winn strobe wcmp_p wcmp_n vddw 0 vitsar_comparator
xwflop_p wflop_p wflop_pb clock wcmp_p vdd_logic vdd_logic 0 sg13g2_dfrbp_1
xwflop_n wflop_n wflop_nb clock wcmp_n vdd_logic vdd_logic 0 sg13g2_dfrbp_1

* Gear's default truncation tolerance lets a 0.5 LSB decision flip during regeneration
* with nanosecond steps, so the step control is tightened instead of the step.
.option trtol=1

.control
save vdd vdd_src vsup#branch vstb#branch strobe inp inn cmp_p cmp_n kp kn kcmp_p kcmp_n
+ xdut.drain_p xdut.tail xdut.drain_n xdut.evaluate xdut.out_p xdut.out_n xdut.release
+ xdut.win_p xdut.win_n xdut.strobe_b xdut.evaluate_b
+ vddw winp winn wcmp_p wcmp_n xwide.drain_p xwide.tail xwide.drain_n xwide.evaluate
+ xwide.out_p xwide.out_n xwide.release xwide.win_p xwide.win_n xwide.strobe_b
+ xwide.evaluate_b
tran 1n 13u

let vh = mean(vdd)/2
let held = kp - kn
compose positive values 0 1 0 1 0 1 0 1 0 0 1 0 1 0 1 0 1 0 1 0 1 1 0 1 0
compose half values 0 1 1 1 1 0 1 0 1 0 1 0 1 1 1 1 1 0 1 0 1 0 1 0 1

* DECISIONS AND SPEED
let errors = 0
let worst_ns = 0
let worst_kick = 0
let k = 0
while k lt 25
  let tk = 500e-9*(k + 1)
  let sgn = 2*positive[$&k] - 1
  let t_early = tk + 240e-9
  let t_late = tk + 490e-9
  meas tran p1 find v(cmp_p) at=$&t_early
  meas tran n1 find v(cmp_n) at=$&t_early
  meas tran p2 find v(cmp_p) at=$&t_late
  meas tran n2 find v(cmp_n) at=$&t_late
  let good = (sgn gt 0)*(p1 gt vh)*(n1 lt vh)*(p2 gt vh)*(n2 lt vh) + (sgn lt 0)*(p1 lt vh)*(n1 gt vh)*(p2 lt vh)*(n2 gt vh)
  if good lt 1
    let errors = errors + 1
    echo "wrong decision in cycle $&k"
  end

  * full-scale copy: inp high in odd cycles
  let wsgn = 2*(k - 2*floor(k/2)) - 1
  meas tran wp1 find v(wcmp_p) at=$&t_early
  meas tran wn1 find v(wcmp_n) at=$&t_early
  let good = (wsgn gt 0)*(wp1 gt vh)*(wn1 lt vh) + (wsgn lt 0)*(wp1 lt vh)*(wn1 gt vh)
  if good lt 1
    let errors = errors + 1
    echo "wrong decision at full-scale inputs in cycle $&k"
  end

  let is_half = half[$&k]
  if is_half gt 0
    let t_from = tk - 5e-9
    let tdec = 1
    if sgn gt 0
      meas tran tdec trig v(strobe) val=$&vh td=$&t_from rise=1 targ v(cmp_p) val=$&vh td=$&t_from rise=1
    else
      meas tran tdec trig v(strobe) val=$&vh td=$&t_from rise=1 targ v(cmp_n) val=$&vh td=$&t_from rise=1
    end
    if tdec gt worst_ns*1e-9
      let worst_ns = tdec*1e9
    end
  end

  * floating-input copy: even cycles from 2 on
  let floating = (k gt 1)*((k - 2*floor(k/2)) lt 0.5)
  if floating gt 0
    meas tran kp1 find v(kcmp_p) at=$&t_early
    meas tran kn1 find v(kcmp_n) at=$&t_early
    let good = (sgn gt 0)*(kp1 gt vh)*(kn1 lt vh) + (sgn lt 0)*(kp1 lt vh)*(kn1 gt vh)
    if good lt 1
      let errors = errors + 1
      echo "wrong decision on floating inputs in cycle $&k"
    end
    let t_before = tk - 5e-9
    let t_after = tk + 475e-9
    meas tran d_before find held at=$&t_before
    meas tran d_after find held at=$&t_after
    let kick = abs(d_after - d_before)
    if kick gt worst_kick
      let worst_kick = kick
    end
  end
  let k = k + 1
end

* ENERGY
* 24 whole strobe cycles; the strobe driver is charged at CV^2 from VDD
let p_supply = -v(vdd_src)*vsup#branch
let i_strobe = -vstb#branch
let i_strobe_in = i_strobe*(i_strobe gt 0)
meas tran e_supply integ p_supply from=750n to=12750n
meas tran q_strobe integ i_strobe_in from=750n to=12750n
let energy_supply = e_supply/24
let energy_strobe = q_strobe*mean(vdd)/24

* DEVICE VOLTAGES
* every distinct terminal pair of every MOS in the cell, against the local VDD, from
* just before the first strobe, because the operating point may leave the output latch
* at mid-rail and its first resolution is not a normal decision
let zref = 0*vdd
let window = time gt 450e-9
set first = ( inp inp xdut.drain_p inn inn xdut.drain_n xdut.evaluate xdut.evaluate xdut.tail
+ xdut.out_n xdut.drain_p xdut.drain_p xdut.drain_n xdut.drain_n vdd vdd vdd xdut.out_p
+ xdut.out_n xdut.drain_p vdd xdut.drain_n vdd xdut.out_p xdut.out_p xdut.win_p vdd xdut.out_n
+ xdut.out_n xdut.win_n vdd cmp_n cmp_n cmp_p cmp_p cmp_n cmp_p cmp_n strobe strobe
+ xdut.strobe_b strobe vdd xdut.evaluate vdd xdut.evaluate xdut.evaluate_b vdd xdut.evaluate_b
+ xdut.release )
set second = ( xdut.drain_p xdut.tail xdut.tail xdut.drain_n xdut.tail xdut.tail xdut.tail zref
+ zref xdut.out_p xdut.out_n xdut.out_p xdut.out_p xdut.out_n xdut.out_n xdut.out_p
+ xdut.release xdut.release xdut.release xdut.release xdut.drain_p xdut.release xdut.drain_n
+ xdut.win_p zref zref xdut.win_p xdut.win_n zref zref xdut.win_n xdut.win_p zref xdut.win_n
+ zref cmp_p vdd vdd xdut.strobe_b zref zref vdd xdut.strobe_b xdut.strobe_b xdut.evaluate
+ xdut.evaluate_b zref xdut.evaluate_b xdut.release zref )
let worst_stress = -10
let i = 1
while i le 50
  let stress = vecmax((abs(v($first[$&i]) - v($second[$&i])) - vdd)*window - 10*(1 - window))
  if stress gt worst_stress
    let worst_stress = stress
    set worst_pair = "$first[$&i] $second[$&i]"
  end
  let i = i + 1
end

set wide_first = ( winp winp xwide.drain_p winn winn xwide.drain_n xwide.evaluate
+ xwide.evaluate xwide.tail xwide.out_n xwide.drain_p xwide.drain_p xwide.drain_n
+ xwide.drain_n vddw vddw vddw xwide.out_p xwide.out_n xwide.drain_p vddw xwide.drain_n
+ vddw xwide.out_p xwide.out_p xwide.win_p vddw xwide.out_n xwide.out_n xwide.win_n vddw
+ wcmp_n wcmp_n wcmp_p wcmp_p wcmp_n wcmp_p wcmp_n strobe strobe xwide.strobe_b strobe
+ vddw xwide.evaluate vddw xwide.evaluate xwide.evaluate_b vddw xwide.evaluate_b
+ xwide.release )
set wide_second = ( xwide.drain_p xwide.tail xwide.tail xwide.drain_n xwide.tail
+ xwide.tail xwide.tail zref zref xwide.out_p xwide.out_n xwide.out_p xwide.out_p
+ xwide.out_n xwide.out_n xwide.out_p xwide.release xwide.release xwide.release
+ xwide.release xwide.drain_p xwide.release xwide.drain_n xwide.win_p zref zref
+ xwide.win_p xwide.win_n zref zref xwide.win_n xwide.win_p zref xwide.win_n zref wcmp_p
+ vddw vddw xwide.strobe_b zref zref vddw xwide.strobe_b xwide.strobe_b xwide.evaluate
+ xwide.evaluate_b zref xwide.evaluate_b xwide.release zref )
* the same pairs in the full-scale copy, against its own supply
let i = 1
while i le 50
  let stress = vecmax((abs(v($wide_first[$&i]) - v($wide_second[$&i])) - vddw)*window - 10*(1 - window))
  if stress gt worst_stress
    let worst_stress = stress
    set worst_pair = "$wide_first[$&i] $wide_second[$&i]"
  end
  let i = i + 1
end

echo "errors = $&errors"
echo "decision_ns = $&worst_ns"
let energy_pj = (energy_supply + energy_strobe)*1e12
let energy_strobe_pj = energy_strobe*1e12
let kick_uv = worst_kick*1e6
let overstress_mv = worst_stress*1e3
echo "energy_pj = $&energy_pj"
echo "energy_strobe_pj = $&energy_strobe_pj"
echo "kick_uv = $&kick_uv"
echo "overstress_mv = $&overstress_mv"
echo "worst pair: $worst_pair"
.endc

.end
