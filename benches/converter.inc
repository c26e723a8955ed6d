* Vitsar converter with its co-simulated sequencer, for the whole-converter benches.
* The bench drives vinps and vinns (input sources), clk, en and vtrain (supply
* disturbance, 0 V where none), and reads the bridged
* outputs dout9..dout0, valid and the comparator decisions.

.include spice/vitsar_sampler.spice
.include spice/vitsar_analog.spice

* SOLVER
* Every transient of the converter runs with a 10 ns maximum step (tran ...
* 0 10n), so that no 50 ns step lands on the regeneration of the enable
* delay's Schmitt trigger. Short decks with the wake and power-down edges
* shifted in steps of 0.1 and 0.25 ns still stopped there with 'timestep too
* small' (no node named): 4 of 54 at the default voltage tolerance and 1 of
* 72 at 10 uV, at no cost in time. A stopped run is made once more with a
* tighter charge tolerance by the bench scripts.
.options vntol=1e-5
* At -40 C the held nodes (X in hold, the middle nodes of off stacks) carry
* conductances below the default pivot tolerance of 1e-13 S, and the sparse
* solver then refactors with tiny pivots at every step. A 10 us window at
* slow took 26 s of CPU with this tolerance and 145 s without it, 126 s of
* them in factorisation.
.options pivtol=1e-21
* The middle nodes of the sampler's stacked off paths float in sleep between
* two off devices, and the operating point at slow fails through gmin and
* source stepping without a path for them. Each gets 1 TOhm, and X gets
* none. The names are those of the extracted core; the benches that
* simulate the schematic core rename them.
rsolver_boot_p xdut.xsampler.xbootp_pulldown_mid 0 1e12
rsolver_boot_n xdut.xsampler.xbootn_pulldown_mid 0 1e12
rsolver_son_p xdut.xsampler.xbotp_son_mid 0 1e12
rsolver_son_n xdut.xsampler.xbotn_son_mid 0 1e12
rsolver_early_p xdut.xsampler.xbotp_early_mid 0 1e12
rsolver_early_n xdut.xsampler.xbotn_early_mid 0 1e12
rsolver_late_p xdut.xsampler.xbotp_late_mid 0 1e12
rsolver_late_n xdut.xsampler.xbotn_late_mid 0 1e12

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
+  d_strobe d_dac9_b d_dac8 d_dac7 d_dac6 d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0
+  d_dac_enable_b d_track d_settle d_sample_b d_enable] sequencer
aseq_out [d_enable d_settle d_track d_dac8 d_dac7 d_dac6 d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0
+  d_strobe]
+ [enable settle track dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 strobe] to_analog
aseq_inverted [d_sample_b d_dac_enable_b d_dac9_b] [sample dac_enable dac9] to_analog_inverted
aread [d_valid d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0]
+ [valid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0] to_analog

.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/vitsar_seq.vvp"]
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.model to_analog_inverted dac_bridge(out_low={vdd} out_high=0 t_rise=100p t_fall=100p)

* CONVERTER
xdut vinp vinn vref vdd 0 sample settle track dac_enable
+ dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 strobe enable compare_p compare_n enable_late vitsar_analog
