Corner crossings
================

The converter's own corners pair the slow devices with the low supply, the
cold end and the worst-case passives, and the fast devices with the high
supply, the hot end and the best-case passives. Each block bench is run once
more at the crossings that those corners leave out, with
``signoff run sweeps/crossing.toml`` (``make crossings``), with the schematic blocks. The rows of
``sweeps/crossing.toml`` are the specification's device-voltage limit and
the block budgets of the plan.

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

Results
-------

The run on the cells of commit "Comparator, bootstrap and driver mended for
the crossings" (the working tree of that commit, before CI) ended SIGNOFF PASS:
every row is met at every crossing. Each row gives its worst crossing and the
range of its five values.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - At
     - Range over the five crossings
   * - bootstrap_overstress
     - at most 50
     - 46.59377 mV
     - fast_slow_passives
     - 37.379 to 46.594
   * - bottom_switch_overstress
     - at most 50
     - 40.23251 mV
     - slow_fast_passives
     - 23.637 to 40.233
   * - bottom_switch_cycle1
     - at most 162
     - 112.3519 mV
     - slow_fast_passives
     - 0.016224 to 112.35
   * - bottom_switch_settling
     - at most 0.25
     - 0.1573634 mV
     - slow_fast_passives
     - 2.6713e-05 to 0.15736
   * - dac_driver_overstress
     - at most 50
     - 24.7807 mV
     - slow_fast_passives
     - 18.436 to 24.781
   * - dac_settling
     - at most 250
     - 46.4885 ns
     - slow_hot
     - 27.482 to 46.489
   * - enable_delay_overstress
     - at most 50
     - 14.1498 mV
     - slow_cold_high
     - 7.5645 to 14.15
   * - enable_delay_fall
     - at least 20
     - 414.756 ns
     - fast_hot_low
     - 414.76 to 1223.6
   * - enable_delay_rise
     - at most 2000
     - 1160.04 ns
     - slow_cold_high
     - 402.96 to 1160
   * - vcm_overstress
     - at most 50
     - 20.6746 mV
     - slow_cold_high
     - 10.532 to 20.675
   * - comparator_errors
     - at most 0
     - 0
     - slow_cold_high
     - 0 to 0
   * - comparator_decision
     - at most 100
     - 11.5616 ns
     - slow_fast_passives
     - 6.5825 to 11.562
   * - comparator_overstress
     - at most 50
     - 41.3597 mV
     - slow_cold_high
     - 27.027 to 41.36
   * - comparator_gate_leak
     - at most 8
     - 4.2364 pA
     - fast_slow_passives
     - 0.039802 to 4.2364

Since the run before, on commit "Droop bench at reltol 1e-4", two rows
changed from missed to met. The bootstrapped switch's enable_b node had been
kicked 54.7 mV past a rail at slow_hot and 61.4 mV at slow_fast_passives; it
now carries 6 fF (``doc/design_notes.rst``). The bottom_switch bench had no
operating point at slow_cold_high; it now raises its Newton iteration limits
and tightens its charge tolerance, and it now runs through there (34.15 mV
over VDD in a single run of the bench at that crossing, before this run).
The comparator, the CDAC driver and the bottom-plate switch bench changed
between the two runs, so the other figures moved as well.
