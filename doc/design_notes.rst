Design notes
============

Each note is a failure met while designing the first cut, with its cause and
the fix that stands in the design now.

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

Bottom-plate switch
-------------------

- No width of the NMOS and PMOS stacks gated at the rails both settles X to
  0.25 mV in 1.5 us at slow and leaks under 17 pA at fast with X at 0.1 V.
  The best stacks give about 0.6 uS of conductance at slow per pA of
  leakage at fast, where about 1.2 is needed. We kept the size that
  settles (1.4 um NMOS, 0.12 mV at slow, 65 pA at fast) and let the droop
  row judge the sum. A gate boosted above VCM is the next candidate.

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

VCM divider
-----------

- X clamps to VSS leaked 100 to 150 pA at fast and 85 C even as two devices
  in series, since long sg13_lv devices have a lower threshold and a short
  one still leaks 0.44 nA with its gate at 0 V. The X clamps now return to
  VCM, where they see at most 0.45 V and leak 0.4 to 8 pA. In sleep X
  still reaches VSS through the VCM clamp.

Converter runs
--------------

- The first whole-converter ramp took 11.7 minutes of CPU at the typical
  corner with gear integration and reltol 1e-4, about 4,000 time points a
  conversion at 4.3 ms of device evaluation each. With trapezoidal
  integration at the same reltol, and the reworked CDAC driver, it took
  6.5 minutes on a loaded machine and read every code right. With the
  default reltol of 1e-3 it was faster still, but seven of the eight ramp
  points read one code off (188 for 187, 335 for 336), so the converter
  benches keep reltol 1e-4. The block benches keep gear, and the droop
  bench tightens reltol to 1e-5.
