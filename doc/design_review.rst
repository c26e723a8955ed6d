Design review
=============

The plan was reviewed against the requirements alone before any circuit was
designed. Concrete cases were worked through it, and only faults that a case
could show were reported. A second reading of the plan later added four
cases (S1 to S4). Every finding below names the test or run that covers it.
The whole-converter benches (ramp, enable, supply, power, droop) run in CI
through ``signoff run``. The block benches (bootstrap, bottom_switch,
dac_driver, vcm, comparator, comparator_leak) are entries of
``signoff/vitsar.toml`` that no row names, so ``signoff run`` leaves them
out; ``make blocks`` runs them at the tt, slow and fast corners, outside CI.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Slow corner, VINP = 1.0 V in track: the node between the gate
       pull-down M4 and its cascode M4c floats near VDD - Vth, so M4c sees
       about 1.4 V.
     - serious
     - M4H, a PMOS on M4's gate, forms an inverter with M4, so the node is
       driven to VDD in track and never floats.
     - ``bootstrap`` bench with 0, 1.0 and 1.05 V inputs
       (``overstress_mv``, ``g_minus_n_mv``); ``enable``
       bench (overstress row).
   * - R2
     - The plates jump from the last code to the next input while X is
       held only by a slow switch, pushing X about 0.25 V below VSS.
     - serious
     - The sequencer sets the midscale trial code and raises sample at
       cycle 14 (cycle 19 in the first cut, see D5), and releases the
       drivers at cycle 19 falling, so X moves at most 0.45 V. The first
       conversion after enable, which samples while VCM still rises, holds
       the midscale pattern and gives no valid.
     - ``enable`` bench, conversions alternating between +0.9 and -0.9 of
       full scale, and after the last wake from +0.9 to -1.0 and -1.0 to
       +1.0 of full scale (overstress row).
   * - R3
     - Lifting the bottom plate of a charged Cb with a strong pull-up drives
       Y to about 2 V; pulling it down at wake with Cb empty forward-biases
       M3's well.
     - serious
     - The discharge pull-up is a 0.15/4 um PMOS, about 200 times the
       resistance of M3, in series with a device gated by G, so it acts
       only once G is low. The hold pull-down returns through a slowly
       rising ``enable_late``.
     - ``bootstrap`` bench, sleep and wake episode (``overstress_mv``,
       ``cb_sleep_mv``); ``enable`` bench.
   * - R4
     - With the drivers released and the divider half open in sleep, VCM,
       X and the floating plates drift past the rails.
     - serious
     - In sleep every plate is driven to the midscale pattern from VREF and
       VSS, VCM is clamped to VSS, and each X node is tied to VCM by the
       helper path of its bottom-plate switch. The divider opens at VREF.
       The first cut drove every plate to VSS, which pushed a top plate
       below VSS at power-down (repair 2 below).
     - ``enable`` bench, 100 us asleep after EN falls during a full-scale
       track (overstress row).
   * - R5
     - EN falls and the host stops CLK on the same edge; a clocked enable
       never falls and the divider keeps drawing 500 nA.
     - serious
     - EN clears every register of ``vitsar_seq`` asynchronously, enable
       included.
     - ``power`` bench, CLK stopped on the EN falling edge (sleep_current
       row, tt). The reset test in Icarus is not built yet and is listed
       in ``signoff/pending``.
   * - R6
     - A 1.14 um square unit is 1.2996 um2, under the 1.30 um2 MIM
       minimum, so every unit fails DRC.
     - serious
     - 1.5 um square units; the CDAC generator refuses a unit narrower
       than 1.14 um or smaller than 1.30 um2.
     - ``tests/test_gen_cdac.py``; DRC and LVS of the drawn tile of 24
       units, judged in the configuration ``signoff/vitsar_sampler.toml``.
   * - R7
     - XP and XN sit on opposite sides of VCM in the droop case, so their
       leakages add; 35 pA each on 2.4 pF droops 0.26 mV.
     - serious
     - 25 pA budget per node on the larger array, 8 pA of it for the
       comparator gate; narrow, long comparator input pair.
     - ``droop`` bench, both polarities, fast corner, ten mismatch
       samples, gmin and abstol 1e-15 (droop row); ``comparator_leak``
       bench.
   * - R8
     - In sleep the hold pull-down of Cb's bottom plate fights the
       discharge pull-up, a DC path of microamperes.
     - serious
     - The hold pull-down returns through a device gated by
       ``enable_late``, off in sleep.
     - ``power`` bench (sleep_current row, tt); ``bootstrap`` bench
       (``sleep_na``). A separate transient logging that node's currents
       was not run.
   * - R9
     - At the end of track M4c, or M3 and M6, can see 1.5 V for a few
       nanoseconds, depending on which node moves first.
     - serious
     - M4's gate is delayed 2 to 3 ns, so the bottom plate of Cb falls
       first and G drops with it before M4 acts. The hold stays a single
       sequencer line.
     - ``bootstrap`` bench (``g_minus_n_mv``, ``y_minus_g_mv``,
       ``overstress_mv``); ``enable`` bench.
   * - R10
     - The bottom-plate switch has 0.58 V of gate drive at slow yet may
       leak only the droop budget at fast and 85 C.
     - serious
     - First cut: a 1.5 um PMOS with a switched well beside a 0.3 um
       stacked NMOS, which settled only to 1.7 mV at slow and drooped 0.24
       to 0.34 mV at fast. Second cut: a 0.65 um PMOS plain path, a settle
       path of three minimum NMOS with a boosted gate from cycle 1, and a
       helper path of three minimum NMOS gated at VDD (D1 to D9).
     - ``bottom_switch`` bench (``settle_err_mv`` against 0.25 mV,
       ``leak_total_low_pa``); ``droop`` bench; ``ramp`` at the slow corner.
   * - S1
     - Ramp points on codes 64, 192, ... 960 leave the six low bits all 0,
       so swapped low bits or a wrong unit count pass unseen.
     - serious
     - The ramp codes (6, 187, 336, 436, 582, 695, 824, 1017) give every
       bit both values and each bit its own pattern, and reach within 6
       codes of either end of the range.
     - ``tests/test_ramp_points.py``; ``ramp`` bench.
   * - S2
     - The X clamps of the VCM divider leak unequally when XP and XN sit on
       opposite sides of VCM, and the droop bench left them out.
     - serious
     - The droop bench holds the whole analog top, VCM divider included.
       The X clamps are gone in the second cut; X is tied in sleep by the
       bottom-plate switch's helper path.
     - ``droop`` bench.
   * - S3
     - The supply train meets every clock edge at one phase, so a single
       run may miss the phase that hurts.
     - moderate
     - The first cut ran the train at delays of 0, 2, 20 and 45 ns from the
       clock edge. CI keeps 20 and 45 ns on two inputs half an LSB apart and
       reports the largest mean shift; ``make supply-sweep`` runs ten
       delays outside CI (not yet run on these cells).
     - ``supply`` bench (supply_steps row).
   * - S4
     - valid marks the first conversion after enable, taken while VCM
       settles, as a good reading.
     - serious
     - valid stays low for the first conversion after enable and is a
       one-cycle pulse from cycle 14 of each later one.
     - ``ramp`` and ``enable`` benches count the valid readings (8 of 9
       conversions in the ramp; none while the enable bench's power-downs
       interrupt and six after its last wake). The logic bench is not built yet and is
       listed in ``signoff/pending``.

Review of the second cut
------------------------

The first cut showed that no plain-gated bottom-plate switch both settles X
at slow and meets the droop at fast, and that forcing the plates to VSS at
power-down pushes a top plate below VSS. The plan was changed to a boosted
settle path closed from cycle 1 and a power-down through the midscale
pattern, and the changed plan was reviewed against the requirements
(D1 to D4). Building it showed that the plain PMOS path cannot pull X up from
below VCM, so a helper path was added. That change, with the drivers holding
their state until a delayed enable, was reviewed against the requirements and
the changed plan alone (D5 to D9). The drawn core then showed that the settle
boost needs a larger capacitor and disturbs VCM, and those changes were
reviewed on the same terms (D10 to D13). Every fix below is in the design.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - Fast corner, full-scale input, EN falls 200 ns into cycle 1. The
       sequencer's reset raises dac_enable at once and the plates move while
       the settle gate is still at 1.62 V, 1.55 V from gate to X.
     - serious
     - enable discharges the settle gate through its cascoded pull-down,
       and no plate moves before ``enable_late`` falls (see D6).
     - ``enable`` bench, EN falling 200 ns into the settle cycle at full
       scale, every corner (overstress row); ``bottom_switch`` bench,
       enable falling in the settle phase (``settle_gate_off_ns``,
       ``overstress_mv``).
   * - D2
     - The droop budget did not close on the first cut's own leakage: per
       node 34.7 pA with the X clamps and the settle stack.
     - serious
     - No separate X clamps. The switch's paths are budgeted as a
       differential current from measured device figures.
     - ``bottom_switch`` bench at fast (``leak_plain_diff_pa``,
       ``leak_settle_diff_pa``, ``leak_tie_diff_pa``, ``leak_diff_pa``);
       ``droop`` row, ten samples on the extracted core.
   * - D3
     - From 0.15 VDD at cycle 1, tau = 80 ns over 500 ns leaves 0.31 mV per
       side.
     - moderate
     - The target is a settling factor of 7.5 over the whole track.
     - ``bottom_switch`` bench at slow from 0.45 V above and below VCM with
       the step at cycle 14 (``x_cycle1_mv``, ``settle_err_mv``); ``ramp``
       at slow (conversion row).
   * - D4
     - VCM power was under-budgeted: 1 uA from 1.0 V is 1.0 uW.
     - minor
     - Budget corrected.
     - ``power`` bench (active_power row).
   * - D5
     - Slow corner, +1.0 FS then -1.0 FS. With the midscale step at
       cycle 19 the helper leaves X about 85 mV below VCM at cycle 0, and
       the jump then takes X below VSS, so the helper's gate at VDD sees
       more than VDD + 50 mV.
     - moderate
     - The sequencer takes the midscale pattern and raises sample at
       cycle 14, which gives X 3 us instead of 0.5 us to come back.
     - ``bottom_switch`` bench (``x_cycle0_mv``, ``overstress_mv``);
       ``enable`` bench, whose conversions go from +1.0 to -1.0 of full
       scale (overstress row).
   * - D6
     - The drivers' hold latches close on the same instant at which the
       sequencer's reset changes their data. At slow they take
       dac_enable = 1 and pull the plates while G is at 1.9 V, so an input
       finger sees 1.42 V.
     - serious
     - ``enable_late`` returns to the sequencer, whose plate pattern
       (dac and dac_enable) is reset by it and frozen before. The drivers
       need no latch and no enable.
     - ``enable`` bench, EN falling in track, in the settle cycle and
       mid-conversion at full scale (overstress row).
   * - D7
     - VCM starts falling at enable but the plates move at enable_late, so
       X lands below VSS when the plates take the midscale pattern.
     - moderate
     - The VCM divider, its switch and its clamp run on ``enable_late``.
     - ``enable`` bench (overstress row); ``vcm`` bench.
   * - D8
     - A single NMOS discharging the settle gate would see 1.62 V at fast
       in every conversion.
     - minor
     - The settle gate is discharged through a cascoded pull-down as in
       the bootstrapped switch.
     - ``bottom_switch`` bench at fast (``overstress_mv``).
   * - D9
     - The budget's items added up to 56 pA against the 55 pA stated, and
       the helper's current into a high X was not given.
     - minor
     - The budget is kept as measured figures: plain 7.3, settle 21.7,
       helper 21.7 pA at fast.
     - ``bottom_switch`` bench at fast (``leak_*_pa``).
   * - D10
     - The settle boosts took their charge from VCM at cycle 1 (about
       45 fC a side), and VCM, on its 1 MOhm divider, was still recovering
       through the hold. XP and XN couple to VCM through the bottom-plate
       switches' voltage-dependent capacitances, so the recovery showed as
       a differential drift (VCM moved 2.4 mV/us at the start of the hold
       in the droop bench at fast). A faster divider alone cannot fix it
       within the power limit.
     - serious
     - The boosts take their bottom plate from VB, a separate 2 MOhm
       divider with its own 2.4 pF, so none of their charge comes from
       VCM. VCM stays at 1 MOhm.
     - ``droop`` row; ``vcm`` bench (``vb_v``).
   * - D11
     - The drawn core puts 28 fF on the settle gate and 15 fF on the top
       of its boost capacitor, so a 55 fF capacitor boosts only 0.55 VDD and
       X was 32.7 mV from VCM at the sampling edge at slow; the converter
       read its ramp end points 33 codes towards midscale.
     - serious
     - A 14 um x 14 um boost capacitor (about 300 fF) and the extracted
       loads in the schematic: 0.86 VDD, 0.19 mV at slow.
     - ``bottom_switch`` bench at slow (``settle_boost_vdd``,
       ``settle_err_mv``); ``ramp`` at slow on the extracted core.
   * - D12
     - A single device discharging the settle gate would see 1.52 V at fast.
     - moderate
     - The settle gate falls only through its cascoded pull-down.
     - ``bottom_switch`` bench at fast (``overstress_mv``).
   * - D13
     - With a faster VCM divider, VCM would fall before the plates move at
       ``enable_late``, and X would go below VSS.
     - moderate
     - VCM stays at 1 MOhm and falls only on ``enable_late``.
     - ``enable`` bench, EN falling in track and in the settle cycle
       (overstress row).

Repairs of the first cut
------------------------

The first cut was reviewed once built, and each repair below has its test or
run. The figures are in the README, under Results.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - Repair
     - Failing case
     - Fix
     - Test or run
   * - 1
     - No plain-gated bottom-plate switch both settles X at slow and meets
       the droop at fast.
     - Second cut: plain PMOS path of 0.65 um, settle path of three
       minimum NMOS with a boosted gate from cycle 1 to the sampling edge,
       helper path of three minimum NMOS (D1 to D9).
     - ``bottom_switch`` bench at slow, tt and fast (``x_cycle0_mv``,
       ``x_cycle1_mv``, ``settle_err_mv``, the leakage of each path,
       ``overstress_mv``); ``ramp`` at slow (conversion row); ``droop``
       row on the extracted core.
   * - 2
     - A power-down during a full-scale track forced every plate to VSS
       under floating top plates (193 mV over VDD at tt and fast).
     - Power-down through the midscale pattern: track and settle fall with
       enable, the plate pattern and VCM wait for ``enable_late`` from
       ``vitsar_enable_delay``, X is tied to VCM by the helper path, and
       the X clamps are gone. The sequencer's reset state is the midscale
       pattern with dac_enable high.
     - ``enable`` bench with EN falling in track, 200 ns into the settle
       cycle and in cycle 8, each at full scale, at every corner
       (overstress row); ``power`` bench (sleep_current row);
       ``enable_delay`` bench.
   * - 3
     - 417 mV over VDD at slow on the P-side MSB driver.
     - Found 6 ns after track rose with +1.0 of full scale after -0.9: the
       MSB plate, already at VREF, is lifted to about 1.4 V by XP while its
       input finger has no gate drive yet (Design notes, Power-down). The
       driver's pull-down now has a cascode with its gate at VDD, so no
       device sees the lifted plate against VSS.
     - ``enable`` bench at slow, whose conversions go from -1.0 to +1.0 of
       full scale (overstress row).
   * - 4
     - A released LSB plate kicked to about -60 mV at dac_enable rising,
       and XP went to -0.14 V there at slow, because equal drivers on
       binary plates let the many D = 0 plates pull X down while the MSB
       plate was not yet held.
     - Output devices scaled with their plates by a subcircuit parameter,
       and the pull-down turning on a stage after the pull-up.
     - ``dac_driver`` bench (``plate_kick_mv``, ``overstress_mv``); a run
       of the converter at slow with +0.9 of full scale saved XP at that
       edge (lowest XP 0.018 V against -0.144 V before).
   * - 5
     - The wake figure compared the second conversion with the third, which
       was not settled at slow.
     - The settled code comes from the first conversion sampled at least
       50 us after EN rises and must agree with the one after it.
     - ``enable`` bench (wake row); ``tests/test_wake.py``.
   * - 6
     - make test took 45 to 58 minutes, two thirds of it the supply bench.
     - The supply bench runs two inputs half an LSB apart at two train
       delays; the delay sweep is ``make supply-sweep``, outside CI. The
       enable bench reads six conversions after its last wake and none
       before.
     - The wall minutes of every bench are in ``signoff/pending`` under
       ci_time, which is still open (51 minutes against 30).
   * - 7
     - Architecture changes beyond the plan need a review before they are
       built.
     - The helper path, the driver hold and the timing change were
       reviewed against the requirements and the changed plan (D5 to D9
       above), and the boost capacitor and VB changes on the same terms
       (D10 to D13).
     - This document.

Repairs of the second cut
-------------------------

The whole-converter runs of the second cut left the overstress and droop
rows missed. These repairs change circuits inside their blocks and the droop
bench, and leave the blocks, ports and timing of the plan as they were.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - Repair
     - Failing case
     - Fix
     - Test or run
   * - 8
     - At slow the settle boost's bottom plate went about 0.2 V below VSS
       when the boost started, so M5 and M8 of the bottom-plate switch saw
       200 mV over VDD in the enable bench.
     - hold_early is NAND(son, enable_i), so M9 holds SB until M5 has
       opened and SG has risen. Its pull-up is starved, so SB falls slowly
       at the sampling edge, and hold_late is starved more, so M4 acts after
       SB (Design notes, Bottom-plate switch).
     - ``bottom_switch`` bench at tt, slow and fast (``overstress_mv``,
       ``settle_err_mv``); ``enable`` bench (overstress row); the drawn core
       (DRC, LVS, area).
   * - 9
     - At the first SAR step of a -1.0 FS conversion the plates held at VSS
       were pulled 0.13 V below it, so the P-side bit 7 driver saw 131 mV
       over VDD at tt and 159 mV at fast.
     - The driver's pull-down is split into a weak switching device and a
       hold device that turns on 12 to 36 ns later, so a held plate is held
       about three times stiffer than a switching plate is driven.
     - ``dac_driver`` bench, whose second array goes through two such steps
       (``step_kick_mv``, ``overstress_mv``); ``enable`` bench (overstress
       row); ``ramp`` at slow (conversion row).
   * - 10
     - The droop bench read the drift of the floating top plates, which
       moved with the integration step by more than the limit (0.16 mV with
       a 10 ns step, 0.73 mV with 2 ns, at fast), with no current into the
       arrays to carry it.
     - The bench reads the charge that reaches each array through a 0 V
       source and divides it by the array's capacitance, which it measures
       too. The same deck read 0.078 and 0.084 mV with the two steps.
     - ``droop`` row, ten samples at fast on the extracted core;
       ``tests/test_droop.py``.
   * - 11
     - With one comparator input near 0.05 V and the other near 0.93 V, as
       in the SAR steps of a full-scale conversion, the tail and drains of
       the comparator were kicked past the rails at both strobe edges, so
       the comparator was the worst instance of the enable bench (87 to
       96 mV over VDD).
     - The tail gate's edges are slowed by a larger MOS capacitor on
       evaluate, and the drains rise gently at reset through a weaker
       release pull-down (Design notes, Comparator).
     - ``comparator`` bench, whose third comparator flips between those
       inputs every cycle (``overstress_mv``, decisions); ``enable`` bench
       (overstress row).
   * - 12
     - At the crossings slow_hot and slow_fast_passives the 100 ps enable
       edge kicked the bootstrapped switch's enable_b node 54.7 and 61.4 mV
       past a rail; at slow_cold_high the bottom_switch bench had no
       operating point.
     - 6 fF on enable_b, drawn in the sampler core; the bottom_switch bench
       raises its Newton iteration limits and tightens its charge tolerance.
     - ``make crossings`` (Corner crossings, Results); the drawn core
       (DRC, LVS, area).
   * - 13
     - When a +0.9 FS conversion ends and the midscale pattern is set, bits
       8, 7, 6, 3 and 2 fall together and XP falls 0.34 V; the bit 5 plate,
       held at VSS, went to -62 mV at tt, the smaller plates having fallen
       fastest.
     - The switching device of the small drivers grows in length instead of
       stopping at the minimum width, so every plate falls at about the same
       rate, and the cascode and hold devices are at least 0.3 um wide.
     - ``enable`` bench (overstress row); ``dac_driver`` bench.
   * - 14
     - A held ±1.0 V sample leaves the low X 55 mV above VSS, and the off
       stacks leak 0.284 mV into it (fast, ten samples).
     - VCM at 0.55 VREF.
     - ``droop`` row, four held inputs.

Reviews of the droop repair
---------------------------

Both changes of the plan for repair 14 were reviewed before they were
built, each against the requirements and the changed plan alone.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Outcome
     - Test or run
   * - W1
     - Nine and ten 0.8 um gates per stack: when the gates fall, the
       overlap charge takes the inner nodes about 0.13 V below VSS, and
       they refill from the high X through the hold.
     - fault
     - Confirmed (0.3 V, 0.77 fC from the high X); the wide stacks were
       dropped.
     - ``droop`` bench; ``bottom_switch`` and ``enable`` benches at slow.
   * - W2
     - The same stacks at slow: the device next to a high X sees 1.19 V.
     - fault
     - Confirmed (135 and 227.65 mV over VDD); dropped with W1.
     - ``bottom_switch`` and ``enable`` benches at slow.
   * - W3
     - The same stacks load the settle boost 15 times more.
     - risk
     - The boost fell from 0.86 to 0.84 VDD and X settled closer at slow
       (0.246 against 0.290 mV); dropped with W1.
     - ``bottom_switch`` bench at slow.
   * - V1
     - VCM at 0.55 VREF, ff, 85 C and 1.08 V: the plain PMOS leaks about
       22.5 pA out of the high X at 0.98 V.
     - risk
     - Open: no row names this crossing and it was not run.
     - ``droop`` bench at that crossing.
   * - V2
     - VCM at 0.55 VREF, slow: the settle device next to a high X sees
       about 1.11 V against the node kicked below VSS.
     - fault
     - Confirmed at 104.41 mV over VDD on the schematic, which lacked the
       stacks' wire loads; with the extracted 1.6 to 2.3 fF the node stays
       near VCM and the comparator is the worst device again (94.66 mV).
     - ``enable`` bench at slow (overstress row).
   * - V3
     - An input common mode away from 0.5 V moves the low X again.
     - risk
     - The specification sets 0.5 V; the droop bench holds it there.
     - ``droop`` bench.
   * - V4
     - The helper path is missing from the droop budget of the plan.
     - note
     - The bench reads every leaker; the budget text is the plan's.
     - ``droop`` row.
   * - V5
     - VB must follow VCM at wake and be off in sleep.
     - risk
     - VB is the second divider under the same enable switch.
     - ``enable`` bench (wake row); ``power`` bench (sleep row).
