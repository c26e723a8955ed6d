bottom-plate switch: settling from the cycle 14 step and the track jump, leakage into a held X, device voltages

* tighter than the converter runs, for edge peaks
.options method=gear reltol=1e-4
* At ss, 1.32 V and -40 C the operating point needs more than the default 100
* Newton iterations a gmin step, and the transient then stopped with 'timestep
* too small' at the sampling edge under the default charge tolerance of 1e-14 C.
* The iteration limits are raised and the charge tolerance is tightened.
.options itl1=1000 itl6=1000 chgtol=1e-16

* SUPPLIES
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1
vcm vcm_src 0 0.55
rcm vcm_src vcm 100
vcm_held vcm_held 0 0.55

* ONE SIDE WITH ITS DRIVER
* Every net that a device of the switch or its driver sees is copied into this
* subcircuit, so the device voltages can be read the same way on every side.
.subckt side plate common sample_in settle_in track_in enable_in supply input_source
vlink_cm cm common 0
vlink_sample sample sample_in 0
vlink_settle settle settle_in 0
vlink_track track track_in 0
vlink_enable en enable_in 0
vlink_vdd vdd supply 0
xdriver sample settle track on onb se seb tk tkb vdd 0 vitsar_switch_driver
xsw x cm cm on onb se seb en vdd 0 vitsar_bottom_switch
xcdac x plate plate plate plate plate plate plate plate plate plate plate 0 vitsar_cdac
* The input switch is the load on TK and TKB. Its plates sit on its own input, because the
* plate source already stands for both the drivers and the track.
rinput input_source input 1k
xinput input tk tkb en input input input input input input input input input input input vdd 0 vitsar_bootstrap
.ends

* X HELD BY A SOURCE, WITH A COPY OF EACH PATH ON THE SAME NETS
.subckt held level common sample_in settle_in track_in enable_in supply
vlink_cm cm common 0
vlink_sample sample sample_in 0
vlink_settle settle settle_in 0
vlink_track track track_in 0
vlink_enable en enable_in 0
vlink_vdd vdd supply 0
xdriver sample settle track on onb se seb tk tkb vdd 0 vitsar_switch_driver
xsw x cm cm on onb se seb en vdd 0 vitsar_bottom_switch
vsense x level 0
xplain plain onb cm xsw.well sg13_lv_pmos w=0.65u l=0.3u ng=1 m=1 as=0.221p ad=0.221p ps=1.98u pd=1.98u
vsense_plain plain level 0
xtie1 tie xsw.help tie_a 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xtie2 tie_a xsw.help tie_b 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xtie3 tie_b xsw.help cm 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
vsense_tie tie level 0
xstack1 stack xsw.sg stack_a 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xstack2 stack_a xsw.sg stack_b 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xstack3 stack_b xsw.sg cm 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
vsense_settle stack level 0
.ends

* SEQUENCER LINES, 100 PS EDGES
* Cycle 14 starts at 300 ns, cycle 0 at 3300 ns, cycle 1 at 3800 ns and
* cycle 2 (the sampling edge) at 4300 ns. sample is high from reset, falls
* for a conversion at 100 ns and rises again at cycle 14.
vsample sample 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 300n 0 300.1n {vdd} 4300n {vdd} 4300.1n 0)
vsettle settle 0 pwl(0 0 3800n 0 3800.1n {vdd} 4300n {vdd} 4300.1n 0)
vtrack track 0 pwl(0 0 3300n 0 3300.1n {vdd} 4550n {vdd} 4550.1n 0)
venable enable 0 {vdd}

* ENABLE FALLING IN THE SETTLE PHASE
* enable falls 200 ns into cycle 1 while settle stays high, the worst order
* for the settle path, and the plates move 300 ns later on the delayed enable.
vsample_reset sample_reset 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 300n 0 300.1n {vdd})
vsettle_late settle_late 0 pwl(0 0 3800n 0 3800.1n {vdd} 4700n {vdd} 4700.1n 0)
venable_fall enable_fall 0 pwl(0 {vdd} 4000n {vdd} 4000.1n 0)

* PLATES
* All plates of the array move together. X steps 0.45 V away from VCM at
* cycle 14 and jumps 0.5 V further the same way at cycle 0, through the
* array's 3.7 pF of 4.2 pF on X.
.param step14 = {0.45 * 4.2 / 3.7}
.param step0 = {0.5 * 4.2 / 3.7}
vplate_up plate_up 0 pwl(0 0.5 300n 0.5 302n {0.5 + step14} 3300n {0.5 + step14} 3302n {0.5 + step14 + step0})
vplate_down plate_down 0 pwl(0 0.5 300n 0.5 302n {0.5 - step14} 3300n {0.5 - step14} 3302n {0.5 - step14 - step0})
vplate_up_drop plate_up_drop 0 pwl(0 0.5 300n 0.5 302n {0.5 + step14} 3300n {0.5 + step14} 3302n {0.5 + step14 + step0} 4300n {0.5 + step14 + step0} 4302n {0.5 + step14 + step0 + step14})
vplate_down_drop plate_down_drop 0 pwl(0 0.5 300n 0.5 302n {0.5 - step14} 3300n {0.5 - step14} 3302n {0.5 - step14 - step0} 4300n {0.5 - step14 - step0} 4302n {0.5 - step14 - step0 - step14})

* SIDES
vinput input_source 0 0.5
xabove plate_up vcm sample settle track enable vdd input_source side
xbelow plate_down vcm sample settle track enable vdd input_source side
xdrop_above plate_up_drop vcm sample_reset settle_late track enable_fall vdd input_source side
xdrop_below plate_down_drop vcm sample_reset settle_late track enable_fall vdd input_source side

* HELD X AT 0.10 V AND 0.98 V, AWAKE AND OPEN
* a full-scale sample held on the MSB trial code
vheld_low level_low 0 0.10
vheld_high level_high 0 0.98
vopen open 0 0
xheld_low level_low vcm_held open open open vdd vdd held
xheld_high level_high vcm_held open open open vdd vdd held

.control
tran 0.1n 4900n 0 0.5n

* SETTLING
let x_cycle0 = 0
let x_cycle1 = 0
let settle_err = 0
foreach side xabove xbelow
  let offset = v({$side}.x) - v(vcm)
  meas tran at_cycle0 find offset at=3299n
  meas tran at_cycle1 find offset at=3800n
  meas tran at_edge find offset at=4300n
  let x_cycle0 = max(x_cycle0, abs(at_cycle0))
  let x_cycle1 = max(x_cycle1, abs(at_cycle1))
  let settle_err = max(settle_err, abs(at_edge))
end
let x_cycle0_mv = x_cycle0 * 1e3
let x_cycle1_mv = x_cycle1 * 1e3
let settle_err_mv = settle_err * 1e3

* BOOSTED SETTLE GATE
let boost = v(xabove.xsw.sg) - v(vcm)
meas tran settle_boost max boost from=3900n to=4290n
let settle_boost_vdd = settle_boost / v(vdd)[0]
meas tran settle_gate max v(xabove.xsw.sg) from=3900n to=4290n

* SAMPLING EDGE, ON AGAINST SE
meas tran on_fall when v(xabove.on)=0.5*v(vdd)[0] fall=1 from=4290n
meas tran se_fall when v(xabove.se)=0.5*v(vdd)[0] fall=1 from=4290n
let on_se_skew_ps = (on_fall - se_fall) * 1e12

* SETTLE GATE DISCHARGE AFTER ENABLE FALLS
meas tran enable_edge when v(enable_fall)=0.5*v(vdd)[0] fall=1
meas tran gate_low when v(xdrop_above.xsw.sg)=0.2 fall=1 from=3990n
let settle_gate_off_ns = (gate_low - enable_edge) * 1e9

* DRIVER OUTPUTS AGAINST THE RAILS
let kick = -10
set kicked = none
foreach side xabove xbelow xdrop_above xdrop_below
  foreach out on onb se seb tk tkb
    let over = max(vecmax(v({$side}.$out) - v(vdd)), vecmax(-v({$side}.$out)))
    if over > kick
      let kick = over
      set kicked = "$side $out"
    end
  end
end
echo "driver output furthest past a rail: $kicked"
let driver_kick_mv = kick * 1e3

* DEVICE VOLTAGES AGAINST VDD
* Every pair of terminals of every device of the switch and its driver, on
* every side, through the normal conversion, the enable fall and the hold.
* The pair list is typed out by scripts/device_pairs.py from the two
* netlists, and tests/test_device_pairs.py holds it to them.
set pairs = ( )
set pairs = ( $pairs n_cascode n_d_sample_b n_d_settle_b n_d_track_b n_early_high n_early_low n_enable n_enable_b )
set pairs = ( $pairs n_enable_i n_help_mid n_hold_early n_hold_late n_late_high n_late_mid n_on n_onb )
set pairs = ( $pairs n_sample n_sb n_se n_seb n_settle n_son n_tk n_tkb )
set pairs = ( $pairs n_track n_vdd n_cascode-n_hold_late n_cascode-n_sg n_cascode-n_vdd n_d_sample_b-n_on n_d_sample_b-n_sample n_d_sample_b-n_vdd )
set pairs = ( $pairs n_d_settle_b-n_se n_d_settle_b-n_settle n_d_settle_b-n_vdd n_d_track_b-n_tk n_d_track_b-n_track n_d_track_b-n_vdd n_early_high-n_enable_i n_early_high-n_hold_early )
set pairs = ( $pairs n_early_high-n_son n_early_high-n_vdd n_early_low-n_early_mid n_early_low-n_enable_i n_early_low-n_vdd n_early_mid-n_enable_i n_early_mid-n_hold_early n_early_mid-n_son )
set pairs = ( $pairs n_enable-n_enable_b n_enable-n_vdd n_enable_b-n_enable_i n_enable_b-n_son n_enable_b-n_son_mid n_enable_b-n_vdd n_enable_i-n_help n_enable_i-n_help_mid )
set pairs = ( $pairs n_enable_i-n_hold_early n_enable_i-n_hold_late n_enable_i-n_late_high n_enable_i-n_late_mid n_enable_i-n_vdd n_help-n_help_a n_help-n_help_b n_help-n_help_mid )
set pairs = ( $pairs n_help-n_onb n_help-n_vcm n_help-n_vdd n_help-n_x n_help_a-n_help_b n_help_a-n_x n_help_b-n_vcm n_help_mid-n_onb )
set pairs = ( $pairs n_hold_early-n_sb n_hold_early-n_son n_hold_late-n_late_high n_hold_late-n_late_mid n_hold_late-n_se n_hold_late-n_vdd n_late_high-n_se n_late_high-n_vdd )
set pairs = ( $pairs n_late_mid-n_se n_m6_gate-n_sb n_m6_gate-n_sg n_m6_gate-n_son n_m6_gate-n_sy n_on-n_onb n_on-n_vcm n_on-n_vdd )
set pairs = ( $pairs n_on-n_well n_onb-n_vcm n_onb-n_vdd n_onb-n_x n_sample-n_vdd n_sb-n_sg n_sb-n_son n_sb-n_vcm )
set pairs = ( $pairs n_se-n_seb n_se-n_vdd n_seb-n_son n_seb-n_son_mid n_seb-n_vdd n_settle-n_vdd n_sg-n_stack_a n_sg-n_stack_b )
set pairs = ( $pairs n_sg-n_sy n_sg-n_vcm n_sg-n_vdd n_sg-n_x n_son-n_son_mid n_son_mid-n_vdd n_stack_a-n_stack_b n_stack_a-n_x )
set pairs = ( $pairs n_stack_b-n_vcm n_sy-n_vdd n_tk-n_tkb n_tk-n_vdd n_tkb-n_vdd n_track-n_vdd n_vcm-n_well n_vcm-n_x )
set pairs = ( $pairs n_vdd-n_well )
let overstress = -10
set worst = none
foreach side xabove xbelow xdrop_above xdrop_below xheld_low xheld_high
  let n_x = v({$side}.x)
  let n_vcm = v({$side}.cm)
  let n_vdd = v({$side}.vdd)
  let n_enable = v({$side}.en)
  foreach net sample settle track on onb se seb tk tkb
    let n_$net = v({$side}.$net)
  end
  foreach net sample_b settle_b track_b
    let n_d_$net = v({$side}.xdriver.$net)
  end
  foreach net cascode early_high early_low early_mid enable_b enable_i hold_early hold_late late_high late_mid m6_gate sb sg son son_mid stack_a stack_b sy help help_a help_b help_mid well
    let n_$net = v({$side}.xsw.$net)
  end
  foreach pair $pairs
    let margin = vecmax(abs($pair) - n_vdd)
    if margin > 0.025
      echo "more than 25 mV over VDD: $side $pair $&margin"
    end
    if margin > overstress
      let overstress = margin
      set worst = "$side $pair"
    end
  end
end
echo "largest device voltage over VDD: $worst"
let overstress_mv = overstress * 1e3

print x_cycle0_mv x_cycle1_mv settle_err_mv settle_boost_vdd settle_gate on_se_skew_ps settle_gate_off_ns
print driver_kick_mv overstress_mv

* LEAKAGE INTO A HELD X, AWAKE AND OPEN
* The default gmin hides picoamperes, so the held sides are solved once more
* as an operating point with gmin and abstol at 1e-15. That point does not
* converge at the slow corner, and the leakage budget is set at the fast one,
* so it is solved only there.
let supply = v(vdd)[0]
if supply < 1.25
  quit
end
* The arrays on the other sides leave nodes that this operating point cannot
* solve, so every node also gets 1 POhm, below a femtoampere on a held X.
option gmin=1e-15 abstol=1e-15 rshunt=1e15
op
let total_low = i(v.xheld_low.vsense)
let total_high = i(v.xheld_high.vsense)
let plain_low = i(v.xheld_low.vsense_plain)
let plain_high = i(v.xheld_high.vsense_plain)
let tie_low = i(v.xheld_low.vsense_tie)
let tie_high = i(v.xheld_high.vsense_tie)
let stack_low = i(v.xheld_low.vsense_settle)
let stack_high = i(v.xheld_high.vsense_settle)
let leak_plain_low_pa = plain_low * 1e12
let leak_plain_high_pa = plain_high * 1e12
let leak_settle_low_pa = stack_low * 1e12
let leak_settle_high_pa = stack_high * 1e12
let leak_tie_low_pa = tie_low * 1e12
let leak_tie_high_pa = tie_high * 1e12
let leak_total_low_pa = total_low * 1e12
let leak_total_high_pa = total_high * 1e12
let leak_plain_diff_pa = (plain_low - plain_high) * 1e12
let leak_settle_diff_pa = (stack_low - stack_high) * 1e12
let leak_tie_diff_pa = (tie_low - tie_high) * 1e12
let leak_diff_pa = (total_low - total_high) * 1e12

print leak_plain_low_pa leak_plain_high_pa leak_settle_low_pa leak_settle_high_pa leak_tie_low_pa leak_tie_high_pa
print leak_total_low_pa leak_total_high_pa leak_plain_diff_pa leak_settle_diff_pa leak_tie_diff_pa leak_diff_pa
.endc
.end
