* Vitsar supply steps: stimulus for benches/supply.py, which sets amplitude and delay

* The train's 125 ns period divides the 250 ns half cycle, so every clock edge
* meets it at the same phase, set by the delay.
.param lsb={vref/512} step={lsb/2} base={(665-1/2+1/4-511.5)*lsb}

* 30 MV STEPS, 1 NS EDGES, 8 MHZ
Vtrain vtrain 0 PULSE(0 {amplitude} {delay} 1n 1n 61.5n 125n)

* CLOCK AND ENABLE
Vclk clk 0 PULSE(0 {vdd} 0 1n 1n 249n 500n)
Ven en 0 PWL(0 0 0.6u 0 0.601u {vdd})

* INPUT
* Input k (k = 0, 1) is base + k step, so the two inputs lie a quarter LSB
* either side of the threshold between codes 664 and 665. The first
* conversion is not read.
Vinp vinps 0 PWL(0 {0.5+0.5*(base)}
+ 17.5u {0.5+0.5*(base+0*step)} 17.6u {0.5+0.5*(base+1*step)})
Vinn vinns 0 PWL(0 {0.5-0.5*(base)}
+ 17.5u {0.5-0.5*(base+0*step)} 17.6u {0.5-0.5*(base+1*step)})
