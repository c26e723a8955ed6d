Design notes
============

Each note is a failure met while designing, with its cause and the fix that
stands in the design now. Notes marked second cut belong to the bottom-plate
switch with its settle path and to the ordered power-down.

Bootstrapped switch and its driver
----------------------------------

- The delayed gate of M4 (``hold_late``) was kicked to -0.39 V and the
  cascode node to 1.41 V at the end of track. The long delay device sat
  next to the output and dumped its channel charge there. Long devices that
  set a delay now sit on the supply side only, with 6 fF on the delayed
  node.
- The cascode node floated between TKB rising and M4 turning on and was
  kicked 0.2 V above VDD. M4H now takes M4's gate, so the two form an
  inverter and the node is always driven.
- The bottom plate of Cb went to -0.37 V at the start of track, because G
  drew its charge from Cb while the bottom plate floated. A keeper holds the
  bottom plate until about 2 ns after track rises, and G rises more slowly.
- With M6 at 0.5 um the bottom plate fell faster than G followed, and
  G minus the bottom plate reached VDD + 140 mV. M6 is back at 1 um and the
  rise of G is slowed at M6's gate instead.
- Long pass devices fed from TKB or enable injected up to 0.17 V of channel
  charge into the delayed nodes. They were replaced by current-starved
  stages.
- The channel charge of MDG lifted its floating node above VDD when G rose.
  14 fF from that node to VDD holds it.
- The switch driver's outputs were kicked 50 to 90 mV past the rails by
  Miller coupling of the 100 ps input edges. The first stages are small
  with 6 fF on their outputs, the output stages are weaker, and ONB and TKB
  are taken from ON and TK.
- At the crossings slow_hot and slow_fast_passives (make crossings), the
  100 ps enable edge kicked the enable inverter's output enable_b 54.7 and
  61.4 mV past a rail through the inverter's gate-drain capacitance, since
  only two minimum gates load it. It carries 6 fF now (2 x 2 um MIM, as in
  the bottom-plate switch), drawn in the sampler core. The bootstrap bench
  at slow_fast_passives then read 43.8 mV, its worst pair the bottom plate
  against the discharge pull-up's node.

Bottom-plate switch
-------------------

- No width of NMOS and PMOS stacks gated at the rails both settles X to
  0.25 mV in 1.5 us at slow and leaks under 17 pA at fast with X at 0.1 V.
  Every NMOS size leaks at least 2.2 pA at fast per uS it conducts near VCM
  at slow, because it has only Vgs = -X of reverse drive when X is low,
  and a PMOS with its well at VDD conducts only about 2 uS per um near VCM
  at slow because of body effect. The first cut (1.4 um NMOS stack, 1.0 um
  PMOS stack) settled to 0.12 mV but leaked 65 pA, and the droop bench gave
  0.33 to 0.46 mV over ten samples. The PMOS is now the main path, with its
  well switched to VCM in track and to VDD in hold (16 uS per um at slow),
  and the NMOS stack is cut to 0.3 um. The droop samples fell to 0.23 to
  0.34 mV, still over the limit.
- A PMOS next to a low X leaks about 13 pA per um at fast, whatever its
  length, from junction and gate-induced drain leakage at 1.2 V of reverse
  bias. That sets a floor near 27 pA for this topology, so its width is
  held to 1.5 um.
- Narrow, long NMOS devices leak far more per um (0.15/0.5 um leaks about
  1.3 nA per um) through the inverse narrow-width effect, so they are not
  used here.
- Mismatch adds up to 0.15 mV to the nominal droop of 0.19 mV, through the
  threshold spread of the subthreshold leakers. Not fixed yet.

- Second cut. The plain PMOS path alone could not bring X back from below
  VCM. Its source sits on VCM, so it has only 0.5 V of gate drive there and
  is slew-limited: X was still 390 mV from VCM at cycle 1 at tt. A helper
  path of three minimum NMOS with their gate at VDD now pulls X up from
  below while sample is high, and it is also the tie of X to VCM in sleep.
- Second cut. With the step to the midscale pattern at cycle 19, the helper
  left X about 0.1 V below VCM at cycle 0 at slow, and the 0.5 V jump of the
  track then took X below VSS, so the helper's gate at VDD saw 105 mV over
  VDD. The sequencer now takes the midscale pattern and raises sample at
  cycle 14, which gives X 3 us instead of 0.5 us to come back. X is then
  0.33 mV from VCM before track rises at slow (bottom_switch bench).
- Second cut. A NAND stack node in the helper's gate logic took the Miller
  kick of a gate edge while both of its devices were off (-0.19 V, 0.19 V
  over VDD across the output-side device). Buffering enable did not help,
  because the kick is a charge division and not an edge rate. 3.5 fF on
  each stack node cut it to about 50 mV, and at fast 53.7 mV were still
  left when enable fell with ONB low. A minimum PMOS gated by enable now
  ties that node to the helper gate before its lower device opens, so it is
  never isolated.
- Second cut. The ONB edges kicked the helper gate 51 mV below VSS at
  cycle 14 and 63 mV above VDD at the sampling edge at slow, through the
  gate-drain capacitance of the NAND on a node of a few fF. 6 fF on the
  helper gate holds it within 26 mV.
- Second cut. TKB was kicked by TK rising, 45 mV past VDD in the bootstrap
  bench at slow. 6 fF on TKB, as on ONB, brings it to 15 mV and leaves the
  bootstrapped switch's gate drive and tracking error unchanged.
- Second cut. The bottom plate of the settle boost capacitor went about
  0.1 V below VSS, and M5 saw 117 mV over VDD at slow, when M6 turned on
  faster than M9 could hold the plate. M9 is now 0.6 um, and 3.5 fF from
  M6's gate to the top plate slows M6.
- Second cut. With the settle boost capacitor at 5 x 5 um the boost was
  0.83 VDD, and X was 0.31 mV from VCM at the sampling edge at slow. A
  6 x 6 um capacitor gives 0.865 VDD and 0.14 mV.
- Second cut. The leakage operating point with gmin at 1e-15 does not
  converge at the slow corner, so the block bench solves it only at fast,
  where the droop row is set.

- Second cut, drawn core. The extraction put 28 fF of wiring on the settle
  gate and 15 fF on the top plate of its boost capacitor, against the 2 fF
  each that the schematic estimated. The 6 x 6 um capacitor then boosted only
  0.55 VDD, X was 32.7 mV from VCM at the sampling edge at slow, and the
  converter read its ramp end points 33 codes towards midscale (a settling
  error proportional to the cycle 0 jump acts as a gain error). The
  capacitor is 14 x 14 um and the schematic carries the extracted loads. A
  10 x 10 um capacitor still left 1.3 mV.
- Second cut. The settle boosts drew their charge from VCM at cycle 1, and
  VCM recovered through the whole hold (2.4 mV/us at its start in the droop
  bench at fast), which XP and XN followed unequally through the switches'
  voltage-dependent capacitances. The boosts now take their bottom plate
  from VB, a separate divider.
- Second cut. With the 14 x 14 um capacitor the bottom plate of the boost
  was dragged below VSS when the boost started, so M5 and M8 saw about
  220 mV over VDD at slow in the block bench (200 mV in the enable bench).
  M9 let go of SB before M5 had opened, and the charge of M6's gate and the
  charge that SY shares with SG both landed on the floating plate before SG
  was high enough for M8 to hold it at VB. A wider M9 (1.5 um) and a slower
  fall of hold_early only brought it to 201 mV. hold_early is now
  NAND(son, enable_i), so M9 holds SB until M5 has opened and SG has risen,
  and M8 then takes SB to VB. The dip at the start of the boost fell to
  50 mV, and to 30 mV with 12 fF on hold_early.
- Second cut. In the same change SG - SB reached VDD + 80 mV at the
  sampling edge and VDD + 156 mV when enable fell in the settle phase. M9
  pulled SB down within 1 ns while SG could follow only through M6. The
  pull-up of hold_early is now starved by a 1 um PMOS, so SB falls over a
  few nanoseconds.
- Second cut. With hold_early slowed, M4 pulled the cascode node down while
  SG was still boosted, and M4C saw VDD + 72 mV. hold_late is now starved
  more than hold_early, so M4 acts after SB has brought SG below VDD.
- Second cut. The static starving devices left nodes that gate edges kicked
  past the rails: late_high 43 mV over VDD at tt and early_low 48 mV under
  VSS at fast. MIM capacitors on both nodes fixed it but made the drawn core
  6772 um2, over its 6500 um2 bound. The starving devices are now twice as
  wide and twice as long (same W/L), so their own channels hold the nodes.
  Making the switching devices long instead, with no starved node, failed
  at once: the gate edge of a long MHN2 pulled hold_early 157 to 183 mV
  below VSS when enable fell.
- Second cut. A 2 um long, minimum-width starving PMOS on hold_late made the
  operating point of the block bench fail at slow (gmin and source stepping
  and the transient start all failed). The 0.3/2 um device that stands now
  converges.

CDAC driver
-----------

- The first NAND-based driver reached 187 mV over VDD when dac_enable fell
  with D high. The channel charge of the bottom device landed on a stack
  node isolated by the off top device. Keepers and tapered stacks only
  brought it to about 100 mV.
- A transmission-gate version coupled the edge of DB through its on
  channels into the weakly held control lines (88 to 139 mV). Long-channel
  inverters for slower edges made it worse (190 mV), because a weak, long
  holding device couples more through its own channel.
- A NAND3 on the three pins kicked its stack node 272 mV below VSS at
  power-down, when all three pins fall together. No stack now takes two
  pins that can fall at the same instant.
- With the delayed enable on the output-side device of a stack, that
  device's channel kicked the weakly held enable line 139 mV above VDD.
  Pins now go to the output-side devices and slow internal signals to the
  rail-side devices.
- Small gates on 1 fF nets bumped every inner net 45 to 80 mV the wrong
  way. The nets that never move with D carry 8 fF, which costs no energy
  per bit, and the devices on the PMOS gate are minimum size.
- A long-channel sleep pull-down (0.15/1 um) leaked 4.4 times more at fast,
  because long sg13_lv devices have the lower threshold. It is two
  minimum-size devices in series.
- Second cut. A driver that held its state in latches on D and dac_enable
  from the instant enable fell grew to 94 devices, and its output gates
  kicked an LSB plate by -112 to +173 mV at tt. The latches also raced the
  sequencer's reset, which changes their data on their closing edge. The
  sequencer now freezes the plate pattern itself until enable_late falls,
  so the driver lost its enable and its sleep pull-down and is the first
  cut's tri-state inverter again.

- Second cut. With equal drivers on binary plates, the many D = 0 plates
  pulled XP down at dac_enable rising while the MSB plate, held by a single
  2 um PMOS, followed it, and XP reached -0.14 V at slow. The output devices
  now scale with their plates (a subcircuit parameter, 1 for the MSB), and
  the pull-down turns on a stage after the pull-up. XP then stays above
  18 mV in the same run.
- Second cut. The plate kick at the start of track that gave 417 mV in the
  first cut (see Power-down) gave 433 mV over VDD in the overstress row on
  the second-cut driver before its cascode. The corner and the device of that
  reading were not recorded. A released MSB plate waiting on VREF is lifted
  to about 1.46 V at the start of a full-scale track. That driver's pull-down
  was MNE (1 um, next to the plate, gated by x like the MPO path) in series
  with MNO (1.5 um, gated by DB), so a released driver had the lifted plate
  across MNE with its gate at VSS. Commit "CDAC driver pull-down cascoded at
  VDD with a NOR on the rail side ..." made MNE a cascode with its gate at
  VDD and gave MNO the data as ng = NOR(D, xb) on the rail side, so the lifted
  plate is never across a device with its gate at VSS. With the cascode and
  the output devices scaled with their plates, the worst devices of the
  overstress row were the P-side drivers of bits 7 and 6 at a SAR step of a
  -1.0 FS conversion (next note), and the comparator input at slow.
- Second cut. At each SAR step a high plate falls while a smaller one
  rises, and X moves by the difference. Every plate held at VSS was pulled
  below it by about its hold time constant times the slope of X. With the
  output devices scaled with their plates, the held and the switching
  plates have the same time constant, so the kick is a fixed share of the
  step whatever the sizes: the P-side bit 7 plate went to -0.13 V at the
  first step of a -1.0 FS conversion, and MPO and MNE saw VDD + 131 mV at tt
  and VDD + 159 mV at fast in the enable bench. Slowing the NOR pull-up did
  not change it (100 and 104 mV in the dac_driver bench). The pull-down
  below the cascode is now split. A weak device (0.3 um at scale 1)
  switches the plate, and a hold device (1.2 um) beside it turns on 12 to
  36 ns later, through an RC delay (rhigh 270 kOhm, 75 fF), and off two gate
  delays after ng falls. The held-plate kick fell to 23 to 26 mV in the
  dac_driver bench. On the way, a shared cascode with a hold device that
  came on within 2 ns made the kick worse (161 mV), a 6 ns delay left 81 mV,
  and a 4 um cascode put 100 pA of gate current into a released low plate.
- Second cut. With the switching device at 0.3 um, ng carries little gate
  load, and the D edge kicked it 45 mV over VDD through MN9 and MP10 at slow.
  3.5 fF on ng brings the driver's worst device to 22 mV there.
- Second cut. The operating point of the dac_driver bench fails at slow
  with the delayed hold, as it does for the converter runs. The bench now
  takes rshunt like them.
- Third cut, not fixed. With the comparator mended, the enable bench at tt
  reads 61.9 mV over VDD, on the P-side bit 5 driver: its plate, held at
  VSS, goes to -62 mV. It happens when a +0.9 FS conversion ends and the
  sequencer sets the midscale pattern: bits 8, 7, 6, 3 and 2 fall together,
  XP falls 0.34 V, at up to 0.2 V/ns in the first nanosecond, and every
  held plate follows it for a while (bit 4 to -40 mV, and the bit 9 plate,
  held at VREF, drops 0.17 V). Bit 5 is the largest plate held at VSS in
  that step, and its pull-down devices sit at the minimum width. A short
  run at tt of that step (a +0.9 FS input from enable) gave -62 mV, and
  -57 mV with the minimum width of MNE and MNH raised from 0.15 to 0.3 um,
  which is less than their strength suggests; the share of the plate's own
  response time against that of XP was not separated. With MNO's length
  also grown below scale 1/2 (to 1.04 um at most), so that the small plates
  fall no faster than the MSB's, the short run gave -47 mV, and the
  driver takes both. In the unfinished CI run of commit "Enable bench:
  100 GOhm shunts ..." the enable bench read 50.45 mV at tt (N-side bit 2
  driver) and 58.11 mV at fast (P-side bit 5 plate again): still missed.

Comparator
----------

- The drains went 0.4 to 0.5 V above VDD at the strobe rise. When the tail
  collapsed in about 50 ps, the long input pair drew its channel charge
  partly from the drain nodes faster than the reset PMOS could supply it.
  The tail is now driven from a slow internal line and the resets release
  about 0.3 ns later.
- At reset, the rising output coupled the other one to VDD + 0.1 V through
  the latch PMOS gate-drain capacitance. An equalizer PMOS between the
  outputs removes it.
- A NOR output latch left its stacked PMOS node floating when the same
  decision repeated, and the node was kicked to VDD + 0.13 V. The latch is
  now ratioed set NMOS with cross-coupled keepers.
- A long NMOS in the delay inverter coupled its output 0.5 V below VSS
  through its gate capacitance. It is a normal inverter loaded by a MOS
  capacitor.
- The strobe buffer output rose 103 mV over VDD at slow from the 100 ps
  strobe edge. MOS capacitors on strobe_b, release and evaluate damp it.
- In the block bench, 0.5 LSB decisions flipped numerically with 1 ns steps
  and the default trtol under gear. The bench sets trtol to 1, checked
  against a run with a 0.1 ns maximum step.
- Second cut, not fixed. Once the bottom-plate switch and the CDAC drivers
  were mended, the comparator became the worst instance of the enable bench
  (91.5 mV over VDD at tt, 96.4 mV at slow, 87.1 mV at fast), against 37.6 mV
  in its own bench at tt. A short run at fast with a -1.0 FS conversion and
  then a +1.0 FS one puts it at the strobe edges of the SAR steps, with one
  input near a rail (XP at 0.05 V). When strobe falls, the tail is kicked
  to -68 mV through M7 as its gate falls, while the reset pulls drain_p to
  VDD, so XM1 sees VDD + 87 mV between drain and source. At the strobe rise
  the reset devices XM10 and XM11 see VDD + 84 mV. The comparator's own
  bench keeps its inputs near VCM and does not reach these states.
- Third cut. The comparator bench now holds a third comparator whose inputs
  flip between 0.05 V and 0.93 V every cycle; on the second cut it read
  91.0 mV over VDD at tt there (XM2, drain_n to tail). With the high input
  at 0.93 V the tail charges to about 0.8 V through that input's device
  during reset. At the strobe rise the tail then falls in about 0.3 ns, and
  the forming channel of the long input device draws charge through its
  drain faster than the minimum reset PMOS can replace it, so the drain
  rises above VDD. At the strobe fall the drains rise in 0.15 ns; the
  input device going from triode into saturation pushes channel charge
  into the tail, which goes 70 to 100 mV below VSS while the other drain is
  already at VDD. In a stand-alone run at fast, longer M27 or M28 slowed
  one edge each but let the strobe buffer kick evaluate 120 to 190 mV past
  a rail. A MIM capacitor on the tail (20 to 50 fF) helped the strobe fall
  only (71 and 55 mV), and a wider reset PMOS made it worse (118 mV). What
  worked: M34 on evaluate from 0.5/0.5 to 2/1 um slows both tail edges,
  and M31, the release pull-down, from 0.3/0.13 to 0.15/0.7 um lets the
  drains rise gently at reset, while the tail follows them through the
  high input. M35 and M36 on strobe_b went from 0.5/0.5 to 1/1 um for the
  100 ps strobe edge at slow. A longer M31 (0.15/1 or 0.15/2 um) made the
  release node overshoot VDD by 54 to 114 mV at slow. Comparator bench:
  33.1, 39.3 and 32.3 mV over VDD at tt, slow and fast; the decision time
  of the 0.5 LSB cases rose from 6.5 to 7.7 ns at tt (11.9 ns at slow), and
  the energy per decision from 0.137 to 0.184 pJ at tt. In the enable
  bench at tt the comparator is no longer the worst instance.
- Fourth cut, not fixed. With the D inputs of the sequencer's flops
  (sg13g2_dfrbp_1) on its outputs in place of 10 fF, the comparator bench
  reads 41.9, 73.6 and 45.6 mV over VDD at tt, slow and fast, against
  33.1, 39.3 and 32.3 mV before. The worst pair is now an output against
  VDD. The output that falls at a decision undershoots VSS near its half
  supply crossing, 3.4 ns after the strobe rise in the full-scale copy at
  slow. A run of that copy alone at slow read 93 mV with the outputs
  unloaded, 72 mV with the flops and 28 mV with 10 fF, and 74 mV with a
  10 ps maximum step, so the step size is not the cause. A flop input is
  two gates of 0.42 um, much less than the 10 fF the bench assumed. This
  fits the 97.7 mV on compare_n in the enable bench at slow, where the
  outputs see only the logic bridge. The comparator misses the 50 mV limit
  at slow in its own bench.

VCM divider
-----------

- X clamps to VSS leaked 100 to 150 pA at fast and 85 C even as two devices
  in series, since long sg13_lv devices have a lower threshold and a short
  one still leaks 0.44 nA with its gate at 0 V. The X clamps now return to
  VCM, where they see at most 0.45 V and leak 0.4 to 8 pA. In sleep X
  still reaches VSS through the VCM clamp.
- The VCM divider of 2 MOhm took 18 us at tt (26 us at slow) to settle to
  0.5 mV after enable, with X connected from half a microsecond after
  enable. The first conversion after enable then sampled with VCM at
  0.36 V, and its MSB trial pushed XP to -0.30 V with a full-scale input.
  The sequencer now keeps the plates released and the comparator idle for
  that conversion, which is not specified and gives no valid, and the
  divider is 1 MOhm (1 uA from VREF) so that VCM is close to VREF/2 by the
  second conversion.
- The gate of the enable switch (1/0.5 um) kicked the top of the divider
  0.2 V below VSS at enable rising and 0.12 V above VDD at enable falling,
  since nothing but the divider holds that node. It carries 55 fF.

Power-down
----------

- When EN falls during a full-scale track, every CDAC driver forces its
  plate to VSS while the top plates float, so XP is pushed to -0.17 V and
  the bottom-plate switch and comparator inputs see VDD + 0.27 V. An
  ordered power-down was tried: a weak plate pull-down (0.15/10 um) with a
  plate-sense path that holds low plates firmly, and a long VCM clamp
  (0.15/20 um), so that the plates fall in about 0.7 us and VCM over a few
  microseconds. X then stayed above VSS at every corner, but the long gates
  biased in sleep drew gate-tunnelling current, 161 nA at tt and 1.6 uA at
  fast against the 50 nA limit, so that version was not taken. On the way,
  a long device on the VSS side of a stack pumped its isolated node to about
  3 V, a fast gate edge on the weak pull-down kicked an LSB plate to 1.24 V,
  and long PMOS gates on enable drove internal nodes to -0.7 V. The
  remaining candidates are weak paths whose gates are unbiased in sleep.
- In the same case the hold pull-down of the bootstrapped switch on the side
  whose input is at 0 V sees 208 to 265 mV over VDD a few nanoseconds after
  track and enable fall together. The sampler now powers down on
  enable_late, so its hold pull-down is still returned to VSS when track
  falls with enable, and the enable bench no longer names the bootstrapped
  switch as its worst instance.
- At dac_enable rising, the CDAC driver pulls its D = 0 plates down at once
  while its PMOS turns on late through the slow enable chain, and a
  released LSB plate that was driven low kicks to about -60 mV. Both were
  seen on the whole analog top. Both output devices now take the buffered
  dac_enable, the pull-down a stage after the pull-up, and the output
  devices scale with their plates (see CDAC driver). The whole array released at
  0.95 V and driven to the MSB trial code on a floating X kicks no plate
  more than 13.6 mV past a rail at slow with the final cell (dac_driver
  bench), and 25.6 mV at fast in the run before the scaling.
- Enable alone does not discharge G while track is high. With enable
  falling in track and track held high, G stayed at 1.80 V for 1.5 us at
  slow in the bootstrap bench, and with track falling at the same instant
  it reached 0.1 V in 5.8 ns. The sequencer's reset must lower track
  together with enable.

- At the slow corner the enable bench of the first cut put 417 mV over VDD
  on the sleep pull-down of the P-side MSB driver (xdut.xdacp9), 6 ns after
  track rose in a conversion with +1.0 of full scale after one at -0.9
  (32.506 us in that run). The MSB plate waits on VREF in the midscale
  pattern, and VINP was also 1.0 V, so its input finger had no gate drive
  until G passed VINP + Vth. The fingers of the low plates, which start at
  VSS, turned on as soon as G passed Vth, charged their plates from the
  input and lifted XP by 0.49 V while the MSB finger was still off. The
  coupling took the MSB plate to 1.41 V, and the released driver's devices
  with their gates at VSS saw it. The run that found it was repeated with
  the waveforms saved around that instant.

Converter runs
--------------

- The first whole-converter ramp took 11.7 minutes of CPU at the typical
  corner with gear integration and reltol 1e-4, about 4,000 time points a
  conversion at 4.3 ms of device evaluation each. With trapezoidal
  integration at the same reltol, and the reworked CDAC driver, it took
  6.5 minutes on a loaded machine and read every code right. With the
  default reltol of 1e-3 it was faster still, but seven of the eight ramp
  points read one code off (188 for 187, 335 for 336), so the converter
  benches keep reltol 1e-4. The block benches keep gear. The droop bench
  first ran at reltol 1e-5 and now runs at 1e-4, since its charge reading
  moved by 0.1 % between the two.
- At the slow corner the whole-converter ramp ran for over 25 minutes. The
  operating point failed through gmin and source stepping, ngspice fell back
  to a transient operating point, and the transient then spent 8 ms on each
  matrix factorisation against 0.3 ms at tt, from the tiny pivots of cold,
  off devices. One TOhm from every node to ground (rshunt) lets dynamic gmin
  stepping converge and cut an 8 us run from 57 s to 7 s. It adds about
  1 pA a node, which the sleep-current figure carries as a small
  overestimate.
- The ramp at the slow corner read up to 4 codes off (191 for 187), with
  the codes pulled towards midscale. At the sampling edge of that point XP
  was still 5.0 mV below VCM and XN 2.0 mV above it. X must settle twice
  per conversion: from the last code to the midscale pattern at cycle 19,
  and again from midscale to the new input when track rises at cycle 0,
  which leaves it only the 1.0 us of track. The bottom-plate switch was
  sized for 1.5 us, and VCM itself still rose by about 4 mV/us there,
  because the divider settles slowly with the wcs resistors. The second
  cut, with its boosted settle path, reads every ramp code right at slow.
- Second cut. The ramp at slow stopped with 'timestep too small' at 56 us
  under trapezoidal integration, as the supply bench had under its train.
  Every run now uses gear integration with reltol 1e-4.
- The droop bench's transient drifts at a rate set by the integration, not
  only by leakage. The same run at fast gave +0.16, +0.18, -0.10 and
  -0.73 mV over 9 us with gear and maximum steps of 10, 50, 100 and 2 ns,
  +1.18 mV with trapezoidal integration and -0.32 mV with backward Euler,
  each drift linear in time. A reltol of 1e-6 did not change it (at 1e-7
  the operating point failed), and removing the comparator did not either. With 0 V sources on every
  path into XN, the currents of the switches and of the array stayed within
  2.3 pA of each other between the 10 ns and 2 ns runs, while XN moved at
  -9.2 and +101 uV/us: the node voltage moved with no current into the
  array to carry it. The held sample is the charge on the array, so the
  droop bench now reads the charge that reaches each array through a 0 V
  source between the top plate and the array, and divides it by the
  array's capacitance at its top plate, measured in the same bench. The
  node voltages are still printed, and not used. At fast without mismatch
  the bench read 0.078 mV for the positive polarity with its 10 ns maximum
  step, and 0.084 mV when its deck was run by hand with a 2 ns maximum
  step, while the node voltages of the same two runs gave 0.16 and 0.73 mV.
- Second cut. With the CDAC driver's delayed hold and the bottom-plate
  switch's new hold lines, the active power at tt rose from 2.56 to 3.14 uW
  and the sleep current from 5.88 to 7.81 nA, both still within their
  limits. Which devices take the extra power was not measured.
- Second cut, not fixed. The supply bench at fast with the train delayed
  45 ns stopped with 'timestep too small' at 1.9 us, so the supply_steps row
  has no value at fast. A 4 us run of the same deck got past that point with
  chgtol at 1e-16 (the default is 1e-14), and also with reltol at 2e-4. The
  whole bench with the tighter chgtol was not run at every corner, so the
  bench does not take it yet.
- The supply train delay sweep was started on the cells of the first
  integration and stopped when the cells changed under it; one of its
  runs at slow (train at 10 ns) stopped with 'timestep too small'.
- Third cut. With the comparator of the third cut, the supply bench at fast
  ran through (0 LSB at both delays, 22 minutes). The enable bench at tt
  then stopped with 'timestep too small' at 2.18 us instead, during a
  50 ns step in which the RC ramp of the enable delay crosses its Schmitt
  trigger's threshold. The same deck ran past that point without the
  overstress probes, or with chgtol at 1e-16. The probes were 774
  B-sources in the circuit, one per device, with abs() and max() in each,
  so they took part in every Newton iteration and in the step control. A
  10 us run of the enable deck took 36 s with them and 24 s without.
  The enable bench now saves every node that a device terminal touches and
  reduces each distinct terminal pair to its largest ``|Va - Vb| - VDD`` after
  the transient, in ngspice's control language (1441 pairs at the
  converter level); nothing is added to the circuit. The enable bench at
  tt took 19.9 minutes this way, against 45 minutes in the clean-clone CI
  run of the second cut.
- The enable bench's clock, which reaches only the sequencer, used to run
  through the 100 us of sleep, where every one of its 1 ns edges cost
  about 18 time points. It now stops 10 us after the last power-down and
  restarts in phase 5.6 us before the last wake.
- Third cut. The enable bench at tt stopped again with 'timestep too small'
  (cause unrecorded: no node failed Newton's test, so a device or a code
  model kept reporting non-convergence) at 55.18 us, 1.58 us after a wake:
  the same instant of the enable delay as the stops at 2.18 us (tt) and
  1.9 us (supply bench, fast). Each time the Schmitt trigger's node y had
  just begun to rise at the end of a long step. 6 fF on y let the two decks
  that had stopped run through, but the whole run that followed stopped in
  three more places: the ramp at tt at 2.20 us and the enable bench at fast
  at 26.89 us (both the enable delay again) and at slow at 180.01 us, 10 ns
  after a clock edge. The capacitor was taken out again. Feeding the
  sequencer's enable_late input through 100 kOhm and 10 fF did not help
  (enable at fast), nor did hysteresis or 1 ns of delay in that input's
  bridge (short run at tt), while a fixed waveform in its place ran through.
  With chgtol at 1e-16 C (default 1e-14 C) the ramp at tt, the enable
  bench at fast and at tt, and the short run ran through their stops; with
  1e-15 C the first two did as well. The converter fixture now sets
  chgtol to 1e-16. The 4 us ramp start took 54 s with it and 32 s with the
  RC variant, and the 57 us enable start 7.2 against 4.5 minutes.
- Third cut. In CI the enable bench at slow then failed at its operating
  point: gmin and source stepping failed and the transient operating point
  stopped at its initial time point, with or without the tighter chgtol
  (the run of commit "Enable delay: 6 fF on the trigger node ..." had got
  past it, with 6 fF on the trigger node). The bench starts asleep with a
  full-scale input. With 100 GOhm from every node to ground instead of
  1 TOhm the operating point passed (1 us runs at slow); the enable bench
  takes that, and the power bench, which reads the sleep current, keeps
  1 TOhm.

Sleep operating point and solver settings
-----------------------------------------

- Every converter run starts from its operating point, with EN low. The
  co-simulated sequencer's outputs stay low until its first event, so the
  operating point saw sample, dac_enable and dac9 low, while EN low holds
  them high. The CDAC drivers were then all in their high-impedance state,
  and the plates, the drivers' inner nodes and the top plates were held by
  nothing but rshunt. Comparing the operating points with 100 GOhm and
  10 TOhm from every node to ground (ramp deck at tt) moved the N-side
  plates by 36 to 61 mV and the drivers' inner nodes by up to 669 mV. The
  co-simulation wrapper now gives these three lines inverted, and the
  bridges turn them back, so the operating point is the reset state. The
  enable bench shows that nothing moves from it in the first 5 us asleep.
- With the reset state at the operating point, the same comparison moved
  these nodes, all between two off devices or behind an off device: the
  middle nodes of the sampler's stacked off paths (son_mid by 671 mV at tt
  and 163 mV at slow, pulldown_mid by 76 mV, late_mid and early_mid by 6 to
  10 mV), the CDAC drivers' node r (up to 93 mV at slow), the enable
  delay's node sp (247 mV at slow) and the comparator's tail (35 mV at
  slow). Without any shunt the operating point at slow failed through gmin
  and source stepping. With 1 TOhm on the eight middle nodes of the
  sampler alone it converged. With shunts on the drivers' r nodes, or on
  sp and the tail, or on every node outside the sampler and the drivers,
  but not on these eight, it failed. At tt and fast it converged with no shunt at all. The
  converter fixture now puts 1 TOhm on those eight nodes and nothing on
  any other node, so X is loaded by no shunt. rshunt had put 1025 shunts
  in parallel on each top plate, about 0.5 nA out of X.
- Without rshunt, a 10 us window at slow took 145 s of CPU against 26 s,
  126 s of them in matrix factorisation: at -40 C the held and stacked
  nodes carry conductances below the default pivot tolerance of 1e-13 S.
  With pivtol at 1e-21 the window took 26 s and read the same codes. At tt
  the global shunt made no difference to the run time once the operating
  point was the sleep state (25 us window: 187 s with rshunt, 195 s
  without, on a loaded machine).
- The CDAC is simulated in a per-plate form: one cap_cmim per plate with
  the area and perimeter of its units, typed out by scripts/gen_cdac.py
  beside the unit form. It holds each plate's capacitance within 0.02 % of
  the units at cap_typ, cap_wcs and cap_bcs (tests/test_gen_cdac.py) and
  draws the same mismatch, since the kit scales sigma by 1/sqrt(area). The
  25 us window at tt took 174 s against 196 s with the units. The drawn
  tile and its LVS keep the units, because the merged device is narrower
  than MIM.a.
- chgtol is back at its default of 1e-14 C. The 25 us window at tt took
  158 s with it and 337 s with 1e-16 C (11,307 against 25,012 time
  points). Every converter transient runs with a 10 ns maximum step.
  ngspice lowers trtol to 1 whenever an XSPICE device is present.
  Restoring 7 (set xtrtol=7) cut the window to 114 s, but the LSB decision
  of the first ramp point flipped (code 7 for 6) while X agreed within
  0.2 uV at every strobe, so the comparator's regeneration was integrated
  too coarsely. It was not taken.
- The stop at the enable delay's Schmitt trigger. Short decks at tt with
  the 10 ns maximum step, the wake edge shifted in 0.25 ns steps (12) or
  in 0.1 ns steps (36), and the power-down edge in track shifted in
  0.25 ns steps (6), were run with each setting. With the default
  tolerances 1 of the first 18 stopped with 'timestep too small' (power-
  down in track at 13.43 us, 0.73 us after EN fell, where the trigger's
  node y regenerates), and 3 of the other 36 (wake, near 2.2 us, as y
  regenerates and the comparator's latch resolves). Newton failed down to
  a 1e-20 s step with no node named, so a device or a code model kept
  reporting non-convergence. A replay of a stopped deck with the
  sequencer's outputs as fixed sources ran through, also with trtol at 1,
  so the event path of the XSPICE bridges takes part. The cause inside the
  bridges was not found. Starting the comparator's latch in a defined
  state (.ic) stopped the wake edge shared by 12 decks. itl4 at 200 or
  1000 stopped 1 of 18 each. chgtol at 1e-15 or 1e-16 stopped none of 35
  and of 30, at 1.3 and 1.65 times the time. vntol at 1e-5 (default 1e-6)
  stopped 1 of 72, at no cost in time. The fixture takes vntol 1e-5, and
  the bench scripts make a stopped run once more at once with chgtol 1e-16
  and say so in their output, so a stop costs one run at about twice the
  time instead of the row.
- In the first clean-clone CI run with these settings two of the 30
  converter runs stopped and were made again: the supply bench's quiet run
  at slow at 26.5 us, in the middle of a conversion, and its 20 ns train
  run at tt at 2.19 us, at the wake. The supply bench then read the codes
  of the stopped runs instead of their repeats, and both corners failed.
  The repeat now runs in the same folder, and the stopped run's deck and
  log are renamed beside it.
- The first cut of benches/converter_deck.py, which runs the ramp and
  power decks as commands, kept the fixture's include of the schematic
  sampler core beside the extracted core in the bench's cells, so the deck
  held two subcircuits of that name. The power run at tt made with it was
  stopped before it finished and its figures were not used. The script now
  drops every fixture include of a cell that the bench's cells define, and
  fails when a solver shunt lands on a node that no device touches.

Droop reading
-------------

The droop row reads the charge that reaches each array, not the voltage of
the held node. A 0 V source is placed between each top plate (XP, XN) and
its array, its current is integrated over the 9 us hold, and the charge is
divided by the array's capacitance at its top plate, measured in a short
run of the same bench. The charge on the array is the held sample, and its
reading does not move with the integration step, while the node voltage of
the same run does (see the droop bench under Converter runs).

We checked the reading against a known current. The deck of the row, at
the positive polarity, was run once as it is and once with an ideal DC
source driving a known current from ground into XP and the same current
out of XN. The plain run was subtracted from the driven one, so the
leakage of the circuit drops out, and the remainder was compared with
I x 9 us / C. All runs are at the fast corner with seed 1 (C = 3.809 pF).

=========  ========  ==============  =============  =========  =======
Core       Max step  Source          Expected (uV)  Read (uV)  Error
=========  ========  ==============  =============  =========  =======
extracted  10 ns     +20 pA into XP  +47.26         +46.89     -0.77 %
extracted  10 ns     -20 pA into XN  -47.26         -46.95     -0.64 %
extracted  10 ns     -20 pA into XP  -47.26         -46.89     -0.77 %
extracted  10 ns     +20 pA into XN  +47.26         +46.95     -0.64 %
extracted  2 ns      +20 pA into XP  +47.26         +46.89     -0.77 %
extracted  2 ns      -20 pA into XN  -47.26         -46.95     -0.64 %
schematic  10 ns     +20 pA into XP  +47.26         +47.17     -0.18 %
schematic  10 ns     -20 pA into XN  -47.26         -47.22     -0.08 %
=========  ========  ==============  =============  =========  =======

- The extracted rows use the header and cells that ``signoff sim
  signoff/vitsar.toml droop --corner fast`` wrote for fast sample 1 (Magic
  extraction of the sampler core), copied to
  ``/work/runs/hB/known_extracted``, and were made there with
  ``python3 benches/droop.py --known-pa 20 -20`` with SIGNOFF_DIR,
  SIGNOFF_HEADER and SIGNOFF_NETLIST set to that folder and its two files.
  The 2 ns rows are the same two decks with the maximum step changed by
  hand, in ``/work/runs/hB/known_extracted_2ns``.
- The schematic rows come from ``tests/test_droop.py``, which runs the
  plain and the driven deck side by side on the schematic cells and fails
  beyond 3 % or with the array outside 3.81 pF +/- 10 %. It takes about
  23 s on this machine.
- The reading is short of I x 9 us / C by the share of the current that
  charges the other loads on X (comparator input, switch junctions and
  wiring), about 25 to 30 fF in the extracted core. The held node droops by
  I x 9 us over the array and those loads together, which is what the
  reading gives.
- The plain run read +0.3216 fC into the P array and +0.0143 fC into the
  N array, the same as the row's fast sample 1 at the positive polarity.
  Its XN moved -0.162 mV at 10 ns and -0.142 mV at 2 ns, against the
  +0.004 mV that its array's charge gives.
- The node voltages of the driven runs, less those of the plain run, also
  give the known change (+46.9 uV on XP), because the drift is the same in
  both. The known answer therefore shows the scale and sign of the charge
  reading, and the choice between the two readings rests on the step
  dependence.

Droop at the ends of the input range
------------------------------------

The droop bench first held only +0.9 and -0.9 V. At +1.0 and -1.0 V the low
top plate sits 55 mV above VSS instead of 97 mV, and the NMOS off stacks of
the bottom-plate switch (helper and settle paths) leak about three times as
much into it, since their device next to X has only -X of reverse gate
drive. With all four inputs, ``signoff sim signoff/vitsar.toml droop
--corner fast`` (extracted core, ten samples) read 0.165 to 0.284 mV, three
samples over the 0.25 mV limit, and the worst input was always an end of
the range. The spread comes from the threshold spread of the two stacks of
minimum devices.

- First attempt: wider, longer stacks. A device study at fast (X at 0.05 V)
  and slow (gate boosted, X at VCM) gave the leakage per conductance of
  stacks of 0.13 um gates: 0.50 pA/uS for three 0.15 um devices, 0.37 for
  three 0.3 um and 0.25 for nine or ten 0.8 um devices, through the inverse
  narrow-width effect, with a mismatch spread (one sigma over 20 draws) of
  34 %, 23 % and 9 to 11 %. Longer gates leak more (0.15/0.3 um leaks 2.6
  times more than 0.15/0.13 um for the same boosted conductance). The
  settle path became nine and the helper path ten 0.8/0.13 um gates on one
  diffusion each, drawn in the core (6080 um2, DRC and LVS clean). The
  bottom_switch bench at fast then read 35.9 pA of differential leakage
  against 50.7 pA, and the droop bench 0.169 to 0.185 mV. The review of
  that plan found the fault that the runs then showed: the overlap charge
  of the 0.8 um gates kicked the 17 inner nodes of each side about 0.3 V
  below VSS when the gates fell, nothing but their own junctions held them,
  and they refilled from X through the hold (the high X lost 0.77 fC in
  9 us). At slow the device next to X saw 135 mV over VDD in the
  bottom_switch bench and 227.65 mV in the enable bench (wake case).
  A 2 x 2 um MIM on the node next to X made the schematic droop at fast
  worse (0.38 mV), because that node then drained into the rest of the
  stack and the whole stack refilled from X. The attempt was dropped.
- The charge that an off stack's inner nodes take from X scales with the
  overlap of its inner gate edges, (n - 1) W, while its leakage falls only
  slowly with W and n. No size of NMOS stack both leaks less and draws less
  from X than three minimum devices, so the repair moves X instead.
- Second attempt, kept: VCM at 0.55 VREF. In bottom-plate sampling the
  top-plate common mode is free of the input common mode, and the
  subthreshold leakage into the low X falls about e-fold for every 40 mV
  that X rises. The VCM and VB dividers keep their total length, with the
  upper four segments at 0.45 and the lower four at 0.55 of it. A held
  full-scale sample now leaves the low X at 0.10 V and the high X at
  0.98 V (fast). The schematic droop at fast (nominal devices) at -1.0 V
  fell from 0.148 to 0.067 mV, and the droop bench on the extracted core
  read 0.082 to 0.147 mV over ten samples (``signoff sim``, and the same in
  the clean-clone CI run of commit 7d88943). VCM is not raised further,
  because the device next to X in the settle stack sees the high X against
  a node that is kicked below VSS when the settle gate falls (below).
- The enable bench at slow (``signoff sim``) then read 104.41 mV over VDD
  on that device (XN against stack_a, wake case), against the comparator's
  92.92 mV before. The schematic had no wire load on the stacks' middle
  nodes, so stack_a held only its junctions. In a cut of the bottom_switch
  bench at slow it fell 0.63 V, to -0.08 V, when SG fell, and a slower SG
  fall (M4 1 um long) gained only 12 mV. The extracted core has 1.6 to
  2.3 fF on those nodes, and 2 fF alone held stack_a at 0.46 V in the same
  cut. The schematic now carries the extracted wire loads of stack_a,
  stack_b, help_a and help_b, and the enable bench at slow reads 94.66 mV,
  its worst device again the comparator (compare_n against VDD after the
  wake), in ``signoff sim`` and in the CI run of commit 7d88943.
- The plain PMOS leaks out of the high X as it nears VDD. At the locked fast
  corner (1.32 V) this is small, but the review of the plan estimated
  22.5 pA at ff, 85 C and 1.08 V, a crossing that no row names. The droop
  was not run there.
