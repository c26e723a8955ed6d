* Vitsar converter with its co-simulated sequencer, for the whole-converter benches.
* The bench drives vinps and vinns (input sources), clk, en and vtrain (supply
* disturbance, 0 V where none), and reads the bridged
* outputs dout9..dout0, valid and the comparator decisions.

.include spice/vitsar_sampler.spice
.include spice/vitsar_analog.spice

* SOLVER
* Every node gets 1 TOhm to ground. Without it the operating point fails at
* the slow corner and each factorisation of the transient takes fifty times
* longer. It adds about 1 pA a node, also to the supply currents.
.options rshunt=1e12
* The runs stopped with 'timestep too small' (cause unrecorded) where a large
* step met a fast digital-analog event: the enable delay's trigger, or a
* clock edge. A tighter charge tolerance (1e-16 C, the default is 1e-14 C)
* takes the step down before such events. It costs about 1.6 times the time
* in short runs, and about 2.5 times over the whole enable bench.
.options chgtol=1e-16

* SUPPLY AND REFERENCE
Vsupply vdds vtrain {vdd}
Rsupply vdds vdd 1
Vreference vrefs 0 {vref}
Rreference vrefs vref 100

* INPUT SOURCE IMPEDANCE
Rinp vinps vinp 1k
Rinn vinns vinn 1k

* SEQUENCER
aclk_in [enable_late compare_n compare_p en clk] [d_enable_late d_compare_n d_compare_p d_en d_clk] to_logic
aseq [d_enable_late d_compare_n d_compare_p d_en d_clk]
+ [d_valid d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0
+  d_strobe d_dac9 d_dac8 d_dac7 d_dac6 d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0
+  d_dac_enable d_track d_settle d_sample d_enable] sequencer
aseq_out [d_enable d_sample d_settle d_track d_dac_enable d_dac9 d_dac8 d_dac7 d_dac6 d_dac5
+  d_dac4 d_dac3 d_dac2 d_dac1 d_dac0 d_strobe]
+ [enable sample settle track dac_enable dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 strobe] to_analog
aread [d_valid d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0]
+ [valid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0] to_analog

.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/vitsar_seq.vvp"]
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

* CONVERTER
xdut vinp vinn vref vdd 0 sample settle track dac_enable
+ dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 strobe enable compare_p compare_n enable_late vitsar_analog
