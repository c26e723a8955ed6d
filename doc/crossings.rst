Corner crossings
================

The converter's own corners pair the slow devices with the low supply, the
cold end and the worst-case passives, and the fast devices with the high
supply, the hot end and the best-case passives. We ran each block bench once
more at the crossings that those corners leave out, with
``signoff run sweeps/crossing.toml`` (``make crossings``), on commit "Droop
bench at reltol 1e-4" with the schematic blocks. The rows of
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

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - slow_cold_high
     - fast_hot_low
     - slow_hot
     - slow_fast_passives
     - fast_slow_passives
   * - bootstrap_overstress
     - 50 mV
     - 45.3
     - 39.7
     - **54.7**
     - **61.4**
     - 46.6
   * - bottom_switch_overstress
     - 50 mV
     - no value
     - 21.8
     - 23.6
     - 38.9
     - 23.8
   * - bottom_switch_cycle1 (X from VCM at cycle 1)
     - 162 mV
     - no value
     - 0.79
     - 47.8
     - 112.4
     - 0.02
   * - bottom_switch_settling (X from VCM at the sampling edge)
     - 0.25 mV
     - no value
     - 0.0002
     - 0.028
     - 0.158
     - 0.00003
   * - dac_driver_overstress
     - 50 mV
     - 21.6
     - 20.8
     - 19.0
     - 26.0
     - 21.3
   * - dac_settling (MSB plate to 0.2 mV)
     - 250 ns
     - 41.4
     - 27.5
     - 46.5
     - 34.6
     - 34.3
   * - enable_delay_overstress
     - 50 mV
     - 14.1
     - 10.6
     - 13.5
     - 13.8
     - 7.6
   * - enable_delay_fall
     - at least 20 ns
     - 1224
     - 415
     - 898
     - 680
     - 817
   * - enable_delay_rise
     - 2000 ns
     - 1160
     - 403
     - 823
     - 641
     - 799
   * - vcm_overstress
     - 50 mV
     - 20.7
     - 11.8
     - 14.7
     - 18.3
     - 10.5
   * - comparator_errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - comparator_decision
     - 100 ns
     - 10.4
     - 5.2
     - 9.3
     - 10.1
     - 5.7
   * - comparator_overstress
     - 50 mV
     - 41.8
     - 34.8
     - 40.5
     - 49.1
     - 41.3
   * - comparator_gate_leak
     - 8 pA
     - 0.09
     - 2.11
     - 0.13
     - 0.04
     - 4.24

Overstress is in mV over VDD, times in ns and leakage in pA. The run ended
SIGNOFF FAIL on these points:

- The bootstrapped switch misses the device-voltage limit at slow_hot
  (54.7 mV) and slow_fast_passives (61.4 mV). In both the worst pair is its
  enable_b node against VSS, so the inverter output on enable is kicked past
  a rail. It was not mended in this run, and it is listed in
  ``signoff/pending``.
- At slow_cold_high the operating point of the bottom_switch bench does not
  converge (gmin stepping, source stepping and the transient start all
  fail), so its rows have no value there. One TOhm on every node, which
  makes the converter runs converge at slow, did not help. It is listed in
  ``signoff/pending``.
- The comparator stays within the limit at slow_fast_passives with 0.9 mV
  to spare.
