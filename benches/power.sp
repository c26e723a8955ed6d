Vitsar power: active power while converting, then power-down current with the clock stopped

.include benches/converter.inc
Vtrain vtrain 0 0

* CLOCK AND ENABLE
* The clock's 71st and last pulse falls at 35.25 us, on the same edge as EN.
Vclk clk 0 PULSE(0 {vdd} 0 1n 1n 249n 500n 71)
Ven en 0 PWL(0 0 0.6u 0 0.601u {vdd} 35.249u {vdd} 35.25u 0)

* SUPPLY LEVELS FOR THE CONTROL SECTION
.csparam supply_volts={vdd}
.csparam reference_volts={vref}

* INPUT, CODE 665
Vinp vinps 0 0.65
Vinn vinns 0 0.35

.control
save i(vsupply) i(vreference)
tran 50n 65u 0 10n
* two whole conversions, from cycle 0 of the second conversion after enable
meas tran supply_active avg i(vsupply) from=12.5u to=32.5u
meas tran reference_active avg i(vreference) from=12.5u to=32.5u
* from 10 us after power-down
meas tran supply_sleep avg i(vsupply) from=45u to=65u
meas tran reference_sleep avg i(vreference) from=45u to=65u
let active_uw = -1e6 * (supply_active * supply_volts + reference_active * reference_volts)
let sleep_na = -1e9 * (supply_sleep + reference_sleep)
print active_uw sleep_na
.endc
.end
