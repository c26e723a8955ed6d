bootstrapped input switch with its driver: track, hold, full-scale steps, sleep and wake

* tighter than the converter runs, for edge peaks
.options method=gear reltol=1e-4

* SUPPLIES
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1
vss vss 0 0
vcm vcm_src 0 0.55
rcm vcm_src vcm 100

* INPUT, 0 V, 1.0 V, 1.05 V, 0 V, then 1.0 V for the first track after wake
vinput vin_src 0 pwl(0 0 10u 0 10.001u 1.0 20u 1.0 20.001u 1.05 30u 1.05 30.001u 0 40u 0 40.001u 1.0)
rinput vin_src vin 1k

* SEQUENCER LINES
* track is high for 1 us every 10 us, sample opens the bottom plate 250 ns before track falls
vtrack track 0 pwl(0 0 2000n 0 2000.1n {vdd} 3000n {vdd} 3000.1n 0 12000n 0 12000.1n {vdd} 13000n {vdd} 13000.1n 0 22000n 0 22000.1n {vdd} 23000n {vdd} 23000.1n 0 32000n 0 32000.1n {vdd} 33000n {vdd} 33000.1n 0 46000n 0 46000.1n {vdd} 47000n {vdd} 47000.1n 0)
vsample sample 0 pwl(0 0 1500n 0 1500.1n {vdd} 2750n {vdd} 2750.1n 0 11500n 0 11500.1n {vdd} 12750n {vdd} 12750.1n 0 21500n 0 21500.1n {vdd} 22750n {vdd} 22750.1n 0 31500n 0 31500.1n {vdd} 32750n {vdd} 32750.1n 0 45500n 0 45500.1n {vdd} 46750n {vdd} 46750.1n 0)
venable enable 0 pwl(0 {vdd} 35u {vdd} 35.0001u 0 45u 0 45.0001u {vdd})

* settle is high through the last 500 ns before each sampling edge, as in cycle 1
vsettle settle 0 pwl(0 0 2250n 0 2250.1n {vdd} 2750n {vdd} 2750.1n 0 12250n 0 12250.1n {vdd} 12750n {vdd} 12750.1n 0 22250n 0 22250.1n {vdd} 22750n {vdd} 22750.1n 0 32250n 0 32250.1n {vdd} 32750n {vdd} 32750.1n 0 46250n 0 46250.1n {vdd} 46750n {vdd} 46750.1n 0)

* SAMPLER, ONE SIDE
xdriver sample settle track on onb se seb tk tkb vdd vss vitsar_switch_driver
* The bottom-plate switch holds X at VCM from the same driver, as in the sampler core.
xbottom xt vcm vcm on onb se seb enable vdd vss vitsar_bottom_switch
xboot vin tk tkb enable pl9 pl8 pl7 pl6 pl5 pl4 pl3 pl2 pl1 pl0 pld vdd vss vitsar_bootstrap

* CDAC
xcdac xt pl9 pl8 pl7 pl6 pl5 pl4 pl3 pl2 pl1 pl0 pld vss vitsar_cdac

.save i(vsupply) v(enable) v(on) v(onb) v(pl0) v(pl1) v(pl2) v(pl3) v(pl4) v(pl5) v(pl6) v(pl7)
.save v(pl8) v(pl9) v(pld) v(sample) v(tk) v(tkb) v(track) v(vcm) v(vdd) v(vin) v(vin_src) v(vss)
.save v(xboot.bottom) v(xboot.cascode) v(xboot.early_mid) v(xboot.enable_b) v(xboot.enable_late)
.save v(xboot.g) v(xboot.hold_early) v(xboot.hold_late) v(xboot.late_enable_mid) v(xboot.late_mid)
.save v(xboot.m6_gate) v(xboot.pulldown_mid) v(xboot.pullup_mid) v(xboot.y)
.save v(xdriver.sample_b) v(xdriver.track_b) v(xt)

.control
tran 0.2n 49u

* BOOSTED GATE
let g_minus_n = vecmax(v(xboot.g, xboot.cascode))
let y_minus_g = vecmax(v(xboot.y, xboot.g))
let g_minus_n_mv = g_minus_n * 1e3
let y_minus_g_mv = y_minus_g * 1e3
let drive = v(xboot.g) - v(vin)
meas tran gate_drive find drive at=12.74u
let gate_drive_mv = gate_drive * 1e3

* TRACK ERROR AT THE SAMPLING EDGE
* Both full-scale steps are checked, 0 to 1.0 V at 12 us and 1.05 to 0 V at 32 us.
let track_err = 0
foreach when 12.749u 32.749u
  meas tran input find v(vin_src) at=$when
  foreach plate pl9 pl8 pl7 pl6 pl5 pl4 pl3 pl2 pl1 pl0 pld
    meas tran settled find v($plate) at=$when
    let err = abs(settled - input)
    if err > track_err
      let track_err = err
    end
  end
end
let track_err_mv = track_err * 1e3

* SLEEP
let cb = v(xboot.y) - v(xboot.bottom)
meas tran cb_sleep find cb at=44.9u
let cb_sleep_mv = cb_sleep * 1e3
meas tran sleep_current avg i(vsupply) from=40u to=44.9u
let sleep_na = -sleep_current * 1e9

* DEVICE VOLTAGES AGAINST VDD
set pairs = ( )
set pairs = ( $pairs v(sample,vss) v(sample,xdriver.sample_b) v(xdriver.sample_b,vss) v(sample,vdd) v(xdriver.sample_b,vdd) v(xdriver.sample_b,on) )
set pairs = ( $pairs v(on,vss) v(on,vdd) v(on,onb) v(onb,vss) v(onb,vdd) v(track,vss) )
set pairs = ( $pairs v(track,xdriver.track_b) v(xdriver.track_b,vss) v(track,vdd) v(xdriver.track_b,vdd) v(xdriver.track_b,tk) v(tk,vss) )
set pairs = ( $pairs v(tk,vdd) v(tk,tkb) v(tkb,vss) v(tkb,vdd) v(xboot.g,pl9) v(xboot.g,vin) v(vin,pl9) v(xboot.g,pl8) )
set pairs = ( $pairs v(vin,pl8) v(xboot.g,pl7) v(vin,pl7) v(xboot.g,pl6) v(vin,pl6) v(xboot.g,pl5) )
set pairs = ( $pairs v(vin,pl5) v(xboot.g,pl4) v(vin,pl4) v(xboot.g,pl3) v(vin,pl3) v(xboot.g,pl2) )
set pairs = ( $pairs v(vin,pl2) v(xboot.g,pl1) v(vin,pl1) v(xboot.g,pl0) v(vin,pl0) v(xboot.g,pld) )
set pairs = ( $pairs v(vin,pld) v(xboot.g,vdd) v(xboot.g,xboot.y) v(xboot.y,vdd) v(xboot.m6_gate,xboot.y) v(xboot.m6_gate,xboot.g) )
set pairs = ( $pairs v(tk,xboot.bottom) v(tk,xboot.m6_gate) v(xboot.m6_gate,xboot.bottom) v(xboot.g,xboot.bottom) v(vin,xboot.bottom) v(tkb,xboot.pulldown_mid) )
set pairs = ( $pairs v(tkb,xboot.bottom) v(xboot.bottom,xboot.pulldown_mid) v(xboot.hold_early,xboot.pulldown_mid) v(xboot.hold_early,xboot.bottom) v(xboot.enable_late,vss) v(xboot.enable_late,xboot.pulldown_mid) )
set pairs = ( $pairs v(xboot.pulldown_mid,vss) v(vdd,xboot.cascode) v(xboot.g,xboot.cascode) v(xboot.hold_late,vss) v(xboot.hold_late,xboot.cascode) v(xboot.cascode,vss) )
set pairs = ( $pairs v(xboot.hold_late,vdd) v(tk,xboot.hold_early) v(xboot.hold_early,vdd) v(tk,xboot.early_mid) v(xboot.hold_early,xboot.early_mid) v(vdd,vss) )
set pairs = ( $pairs v(vdd,xboot.early_mid) v(xboot.early_mid,vss) v(vss,xboot.late_mid) v(xboot.late_mid,vdd) v(tk,xboot.late_mid) v(tk,xboot.hold_late) )
set pairs = ( $pairs v(xboot.hold_late,xboot.late_mid) v(enable,vdd) v(enable,xboot.enable_b) v(xboot.enable_b,vdd) v(enable,vss) v(xboot.enable_b,vss) )
set pairs = ( $pairs v(vss,xboot.late_enable_mid) v(xboot.late_enable_mid,vdd) v(xboot.enable_b,xboot.late_enable_mid) v(xboot.enable_b,xboot.enable_late) v(xboot.enable_late,xboot.late_enable_mid) v(xboot.g,xboot.pullup_mid) )
set pairs = ( $pairs v(xboot.pullup_mid,vdd) v(xboot.enable_late,xboot.pullup_mid) v(xboot.enable_late,xboot.bottom) v(xboot.bottom,xboot.pullup_mid) )
let overstress = -10
set worst = none
foreach pair $pairs
  let margin = vecmax(abs($pair) - v(vdd))
  if margin > overstress
    let overstress = margin
    set worst = "$pair"
  end
end
echo "largest device voltage over VDD: $worst"
let overstress_mv = overstress * 1e3

print overstress_mv g_minus_n_mv y_minus_g_mv gate_drive_mv track_err_mv cb_sleep_mv sleep_na
.endc
.end
