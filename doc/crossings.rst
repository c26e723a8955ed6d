Corner crossings
================

The converter's own corners pair the slow devices with the low supply, the
cold end and the worst-case passives, and the fast devices with the high
supply, the hot end and the best-case passives. Each block bench is run once
more, on the schematic blocks, at the crossings that those corners leave
out. ``make crossings`` runs them through ``signoff run sweeps/crossing.toml``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - VDD
     - Temperature
     - Passives
   * - slow_cold_high
     - ss
     - 1.32 V
     - -40 C
     - wcs
   * - fast_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - slow_hot
     - ss
     - 1.08 V
     - 85 C
     - wcs
   * - slow_fast_passives
     - ss
     - 1.08 V
     - -40 C
     - bcs
   * - fast_slow_passives
     - ff
     - 1.32 V
     - 85 C
     - wcs

Rows
----

Every block is held to the device-voltage limit of the specification, 50 mV
over VDD between any two terminals of a device. Some blocks are also held to
the budgets that the converter's rows rest on. Each figure is named as its
block bench prints it.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Holds
   * - bootstrap_overstress
     - ``bootstrap.overstress_mv``
     - at most 50 mV
     - largest device voltage over VDD in the bootstrapped switch
   * - bottom_switch_overstress
     - ``bottom_switch.overstress_mv``
     - at most 50 mV
     - largest device voltage over VDD in the bottom-plate switch and its driver
   * - bottom_switch_cycle1
     - ``bottom_switch.x_cycle1_mv``
     - at most 162 mV
     - X from VCM when the settle path closes (0.15 VDD at 1.08 V)
   * - bottom_switch_settling
     - ``bottom_switch.settle_err_mv``
     - at most 0.25 mV
     - X from VCM at the sampling edge
   * - dac_driver_overstress
     - ``dac_driver.overstress_mv``
     - at most 50 mV
     - largest device voltage over VDD in the CDAC driver
   * - dac_settling
     - ``dac_driver.settle_ns``
     - at most 250 ns
     - MSB plate within 0.2 mV of its final level (half a clock cycle)
   * - enable_delay_overstress
     - ``enable_delay.overstress_mv``
     - at most 50 mV
     - largest device voltage over VDD in the enable delay
   * - enable_delay_fall
     - ``enable_delay.fall_delay_ns``
     - at least 20 ns
     - enable_late after enable falls, three times the slowest discharge of G and of the settle gate
   * - enable_delay_rise
     - ``enable_delay.rise_delay_ns``
     - at most 2000 ns
     - enable_late after enable rises
   * - vcm_overstress
     - ``vcm.overstress_mv``
     - at most 50 mV
     - largest device voltage over VDD in the VCM and VB dividers
   * - comparator_errors
     - ``comparator.errors``
     - at most 0
     - wrong decisions
   * - comparator_decision
     - ``comparator.decision_ns``
     - at most 100 ns
     - slowest decision
   * - comparator_overstress
     - ``comparator.overstress_mv``
     - at most 50 mV
     - largest device voltage over VDD in the comparator
   * - comparator_gate_leak
     - ``comparator_leak.gate_leak_pa``
     - at most 8 pA
     - input gate current of the idle comparator

Results
-------

The run on the cells of commit "Comparator, bootstrap and driver mended for
the crossings" (the working tree of that commit, before CI) ended SIGNOFF PASS:
every row is met at every crossing. Each row gives its worst crossing and the
range of its five values.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst
     - At
     - Range over the five crossings
   * - bootstrap_overstress
     - 46.59377 mV
     - fast_slow_passives
     - 37.379 to 46.594
   * - bottom_switch_overstress
     - 40.23251 mV
     - slow_fast_passives
     - 23.637 to 40.233
   * - bottom_switch_cycle1
     - 112.3519 mV
     - slow_fast_passives
     - 0.016224 to 112.35
   * - bottom_switch_settling
     - 0.1573634 mV
     - slow_fast_passives
     - 2.6713e-05 to 0.15736
   * - dac_driver_overstress
     - 24.7807 mV
     - slow_fast_passives
     - 18.436 to 24.781
   * - dac_settling
     - 46.4885 ns
     - slow_hot
     - 27.482 to 46.489
   * - enable_delay_overstress
     - 14.1498 mV
     - slow_cold_high
     - 7.5645 to 14.15
   * - enable_delay_fall
     - 414.756 ns
     - fast_hot_low
     - 414.76 to 1223.6
   * - enable_delay_rise
     - 1160.04 ns
     - slow_cold_high
     - 402.96 to 1160
   * - vcm_overstress
     - 20.6746 mV
     - slow_cold_high
     - 10.532 to 20.675
   * - comparator_errors
     - 0
     - slow_cold_high
     - 0 to 0
   * - comparator_decision
     - 11.5616 ns
     - slow_fast_passives
     - 6.5825 to 11.562
   * - comparator_overstress
     - 41.3597 mV
     - slow_cold_high
     - 27.027 to 41.36
   * - comparator_gate_leak
     - 4.2364 pA
     - fast_slow_passives
     - 0.039802 to 4.2364

Since the run before, on commit "Droop bench at reltol 1e-4", two rows
changed from missed to met. The bootstrapped switch's enable_b node had been
kicked 54.7 mV past a rail at slow_hot and 61.4 mV at slow_fast_passives; it
now carries 6 fF (Design notes, Bootstrapped switch and its driver). The
bottom_switch bench had no operating point at slow_cold_high; it now raises
its Newton iteration limits and tightens its charge tolerance, and it now
runs through there (34.15 mV over VDD in a single run of the bench at that
crossing, before this run). The comparator, the CDAC driver and the
bottom-plate switch bench changed between the two runs, so the other figures
moved as well.
