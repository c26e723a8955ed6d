Supply train sweep
==================

The supply_steps row is judged in CI at two delays of the 30 mV supply
train from the clock edge (20 and 45 ns). ``make supply-sweep`` runs the
same bench at ten delays, outside CI, to find the delays that CI must keep.
Each point is the mean code of two inputs a quarter LSB either side of the
threshold between codes 664 and 665, so a quiet converter reads 664.5.

We started the sweep at the slow corner alone, with
``signoff sim signoff/vitsar.toml supply_sweep --corner slow`` on commit
"Droop bench at reltol 1e-4" (schematic core). It stopped at its fourth
delay.

.. list-table::
   :header-rows: 1

   * - Train delay
     - Mean code at slow
     - Shift
   * - none (quiet)
     - 664.5
     -
   * - 0 ns
     - 664.5
     - 0
   * - 2 ns
     - 664.5
     - 0
   * - 10 ns
     - no value
     - the transient stopped with 'timestep too small' at 2.75 us
   * - 20 to 115 ns
     - not run
     -

The run at 10 ns failed in the same way as a run of the first integration
at that delay. The CI run of the supply bench at fast with the train
at 45 ns now stops in the same way (``doc/design_notes.rst``). The tt and fast corners were not run. CI therefore still
keeps the 20 and 45 ns delays, and the sweep stays open in
``signoff/pending``.
