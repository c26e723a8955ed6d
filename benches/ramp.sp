Vitsar ramp: eight DC inputs at code centres, typical to every corner

* The codes mix the low bits, so that every bit is 1 at some points and 0 at
* others, and no two bits share a pattern. A swapped pair of bits or a wrong
* unit count in a low bit then moves at least one reading. The end points lie
* 6 codes inside either end of the range.
.param code1=6 code2=187 code3=336 code4=436 code5=582 code6=695 code7=824 code8=1017
.param lsb={vref/512}

.include benches/converter.inc
Vtrain vtrain 0 0

* CLOCK AND ENABLE
Vclk clk 0 PULSE(0 {vdd} 0 1n 1n 249n 500n)
Ven en 0 PWL(0 0 0.6u 0 0.601u {vdd})

* INPUT
* The first conversion after enable is not specified, so it sees point 1 and is
* not read. Point k is sampled at 3.5 us + 10 us k, set 5 us before its track,
* and read at 9.75 us + 10 us k.
Vinp vinps 0 PWL(0 {0.5+0.5*(code1-511)*lsb}
+ 17.5u {0.5+0.5*(code1-511)*lsb} 17.6u {0.5+0.5*(code2-511)*lsb}
+ 27.5u {0.5+0.5*(code2-511)*lsb} 27.6u {0.5+0.5*(code3-511)*lsb}
+ 37.5u {0.5+0.5*(code3-511)*lsb} 37.6u {0.5+0.5*(code4-511)*lsb}
+ 47.5u {0.5+0.5*(code4-511)*lsb} 47.6u {0.5+0.5*(code5-511)*lsb}
+ 57.5u {0.5+0.5*(code5-511)*lsb} 57.6u {0.5+0.5*(code6-511)*lsb}
+ 67.5u {0.5+0.5*(code6-511)*lsb} 67.6u {0.5+0.5*(code7-511)*lsb}
+ 77.5u {0.5+0.5*(code7-511)*lsb} 77.6u {0.5+0.5*(code8-511)*lsb})
Vinn vinns 0 PWL(0 {0.5-0.5*(code1-511)*lsb}
+ 17.5u {0.5-0.5*(code1-511)*lsb} 17.6u {0.5-0.5*(code2-511)*lsb}
+ 27.5u {0.5-0.5*(code2-511)*lsb} 27.6u {0.5-0.5*(code3-511)*lsb}
+ 37.5u {0.5-0.5*(code3-511)*lsb} 37.6u {0.5-0.5*(code4-511)*lsb}
+ 47.5u {0.5-0.5*(code4-511)*lsb} 47.6u {0.5-0.5*(code5-511)*lsb}
+ 57.5u {0.5-0.5*(code5-511)*lsb} 57.6u {0.5-0.5*(code6-511)*lsb}
+ 67.5u {0.5-0.5*(code6-511)*lsb} 67.6u {0.5-0.5*(code7-511)*lsb}
+ 77.5u {0.5-0.5*(code7-511)*lsb} 77.6u {0.5-0.5*(code8-511)*lsb})

* EXPECTED CODE, 1 mV A CODE
Vexpected expected 0 PWL(0 {code1*1m}
+ 25u {code1*1m} 25.1u {code2*1m}
+ 35u {code2*1m} 35.1u {code3*1m}
+ 45u {code3*1m} 45.1u {code4*1m}
+ 55u {code4*1m} 55.1u {code5*1m}
+ 65u {code5*1m} 65.1u {code6*1m}
+ 75u {code6*1m} 75.1u {code7*1m}
+ 85u {code7*1m} 85.1u {code8*1m})

.control
save valid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 expected
tran 50n 90.2u 0 10n
linearize valid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 expected
set wr_singlescale
set wr_vecnames
wrdata ramp.txt valid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 expected
.endc
.end
