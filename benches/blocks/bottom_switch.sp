bottom-plate switch: settling of X over the 1 us of track, off leakage and device voltages

* tighter than the converter runs, for edge peaks
.options method=gear reltol=1e-4

* SUPPLIES
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1
vss vss 0 0
vcm vcm_src 0 0.5
rcm vcm_src vcm 100

* SEQUENCER LINES
vsample sample 0 pwl(0 0 100n 0 100.1n {vdd} 1600n {vdd} 1600.1n 0)
vtrack track 0 0
vsample_off sample_off 0 0

* SETTLING FROM 0.45 V ABOVE AND BELOW VCM
* X jumps by up to 0.45 V when the plates take the input at cycle 0 and must
* be back at VCM when sample falls 1 us later.
xdriver_high sample track on_high onb_high tk_high tkb_high vdd vss vitsar_switch_driver
xswitch_high x_high vcm on_high onb_high vdd vss vitsar_bottom_switch
c_array_high x_high 0 3.7p
c_wire_high x_high 0 0.5p

xdriver_low sample track on_low onb_low tk_low tkb_low vdd vss vitsar_switch_driver
xswitch_low x_low vcm on_low onb_low vdd vss vitsar_bottom_switch
c_array_low x_low 0 3.7p
c_wire_low x_low 0 0.5p

.ic v(x_high)=0.95 v(x_low)=0.05

* OFF LEAKAGE WITH X HELD AT 0.1 V AND 0.9 V
xdriver_off sample_off track on_off onb_off tk_off tkb_off vdd vss vitsar_switch_driver
vhold_low hold_low 0 0.1
vsense_low hold_low x_leak_low 0
xswitch_leak_low x_leak_low vcm on_off onb_off vdd vss vitsar_bottom_switch
vhold_high hold_high 0 0.9
vsense_high hold_high x_leak_high 0
xswitch_leak_high x_leak_high vcm on_off onb_off vdd vss vitsar_bottom_switch

* HOLD AT THE RAILS OF THE X RANGE, FOR DEVICE VOLTAGES
vrail_low x_rail_low 0 0
xswitch_rail_low x_rail_low vcm on_off onb_off vdd vss vitsar_bottom_switch
vrail_high x_rail_high 0 1.0
xswitch_rail_high x_rail_high vcm on_off onb_off vdd vss vitsar_bottom_switch

* DEVICE VOLTAGES
* Largest of |Vgs|, |Vgd| and |Vds| over the five devices of one switch, less VDD.
.func excess3(a, b, c) {max(max(abs(a-b), abs(a-c)), abs(b-c))}
.func worst(x, on, onb, mid, well) {max(max(max(excess3(x, onb, vcm_level()), excess3(x, on, mid)), max(excess3(mid, on, vcm_level()), excess3(well, on, vdd_level()))), excess3(well, on, vcm_level()))}
.func vcm_level() {v(vcm)}
.func vdd_level() {v(vdd)}
b_excess_high excess_high 0 v = worst(v(x_high), v(on_high), v(onb_high), v(xswitch_high.mid), v(xswitch_high.well)) - v(vdd)
b_excess_low excess_low 0 v = worst(v(x_low), v(on_low), v(onb_low), v(xswitch_low.mid), v(xswitch_low.well)) - v(vdd)
b_excess_rail0 excess_rail0 0 v = worst(v(x_rail_low), v(on_off), v(onb_off), v(xswitch_rail_low.mid), v(xswitch_rail_low.well)) - v(vdd)
b_excess_rail1 excess_rail1 0 v = worst(v(x_rail_high), v(on_off), v(onb_off), v(xswitch_rail_high.mid), v(xswitch_rail_high.well)) - v(vdd)

.options gmin=1e-15 abstol=1e-15
.save v(x_high) v(x_low) v(vcm) v(on_high) v(onb_high) i(vsense_low) i(vsense_high)
.save v(excess_high) v(excess_low) v(excess_rail0) v(excess_rail1)

.control
tran 1n 2u
meas tran x_high_end find v(x_high) at=1100n
meas tran x_low_end find v(x_low) at=1100n
meas tran vcm_end find v(vcm) at=1100n
let err_high = abs(x_high_end - vcm_end)
let err_low = abs(x_low_end - vcm_end)
let settle = err_high
if err_low > err_high
  let settle = err_low
end
let settle_high_mv = err_high * 1e3
let settle_low_mv = err_low * 1e3
let settle_err_mv = settle * 1e3
meas tran leak_low avg i(vsense_low) from=1.7u to=2u
meas tran leak_high avg i(vsense_high) from=1.7u to=2u
let leak_low_pa = abs(leak_low) * 1e12
let leak_high_pa = abs(leak_high) * 1e12
meas tran excess_settle_high max v(excess_high)
meas tran excess_settle_low max v(excess_low)
meas tran excess_hold_low max v(excess_rail0)
meas tran excess_hold_high max v(excess_rail1)
let overstress = max(max(excess_settle_high, excess_settle_low), max(excess_hold_low, excess_hold_high))
let overstress_mv = overstress * 1e3
print settle_high_mv settle_low_mv
print settle_err_mv leak_low_pa leak_high_pa
print overstress_mv
.endc
.end
