* Vitsar droop: stimulus for benches/droop.py, which sets the held input

* The sequencer is replaced by fixed control lines here. The DAC holds the MSB
* trial code after sampling a differential input of the given volts, so XP and
* XN sit on opposite sides of VCM and their leakages add. The comparator idles.

* SUPPLY AND REFERENCE
Vsupply vdds 0 {vdd}
Rsupply vdds vdd 1
Vreference vrefs 0 {vref}
Rreference vrefs vref 100

* INPUT
Vinp vinps 0 {0.5+held/2}
Vinn vinns 0 {0.5-held/2}
Rinp vinps vinp 1k
Rinn vinns vinn 1k

* CONTROL LINES, 100 PS EDGES
Venable enable 0 {vdd}
Vsample sample 0 PWL(0 {vdd} 2u {vdd} 2.0001u 0)
Vsettle settle 0 PWL(0 0 1u 0 1.0001u {vdd} 2u {vdd} 2.0001u 0)
Vtrack track 0 PWL(0 {vdd} 2.25u {vdd} 2.2501u 0)
Vdac_enable dac_enable 0 PWL(0 0 2.75u 0 2.7501u {vdd})
Vmsb dac9 0 {vdd}
Vstrobe strobe 0 0
Vdac8 dac8 0 0
Vdac7 dac7 0 0
Vdac6 dac6 0 0
Vdac5 dac5 0 0
Vdac4 dac4 0 0
Vdac3 dac3 0 0
Vdac2 dac2 0 0
Vdac1 dac1 0 0
Vdac0 dac0 0 0

xdut vinp vinn vref vdd 0 sample settle track dac_enable
+ dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 strobe enable compare_p compare_n enable_late vitsar_analog

* gmin and abstol at 1e-15 keep the picoampere leakages. The charge read by
* the bench moved by 0.1 % between reltol 1e-4 and 1e-5, so it keeps 1e-4.
.options method=gear reltol=1e-4 gmin=1e-15 abstol=1e-15
