# Vitsar

Vitsar is a 10-bit, 100 kS/s fully differential SAR converter IP on IHP SG13G2
for the housekeeping channel of a low-power radio. It measures battery,
temperature-sensor and RSSI voltages between radio bursts and sleeps between
readings. It uses sg13_lv devices and cap_cmim units on one supply of 1.08 to
1.32 V over -40 to 85 C. Full scale is ±1.0 V differential around a common mode
of 0.5 V, with a 2 MHz clock and a 1.0 V reference from the host.

The input is sampled on the bottom plate of a binary capacitor array. During
track, the common top plates (XP, XN) are held at VCM by stacked bottom-plate
switches while every bit plate follows the input through a bootstrapped NMOS
switch. The bottom-plate switches open first, and that edge is the sampling
instant. The CDAC drivers then move the plates between VREF and VSS and a
StrongARM comparator decides each bit. A SystemVerilog sequencer holds the SAR
register and the conversion control.

## Block diagram

```
            VINP              VINN                VREF
              |                 |                   |
     +--------+--------+ +------+----------+   +----+---------+
     | vitsar_bootstrap| | vitsar_bootstrap|   | vitsar_vcm   |--- VCM
     |  11 NMOS fingers| |  11 NMOS fingers|   | VCM 1 MOhm,  |--- VB
     +--------+--------+ +------+----------+   | VB 2 MOhm    |
              | PP9..PPD        | PN9..PND     +--------------+
     +--------+--------+ +------+----------+
     |  vitsar_cdac P  | |  vitsar_cdac N  |<-- 22 x vitsar_dac_driver
     |  1024 units     | |  1024 units     |    (scaled with the plate)
     +--------+--------+ +------+----------+
              XP                XN
              +--- vitsar_bottom_switch x2 (plain, settle and helper
              |                 |             paths from X to VCM)
           +--+-----------------+--+
           |   vitsar_comparator   |--> compare_p, compare_n
           +-----------------------+          |
                                              v
   CLK, EN --> vitsar_seq (SystemVerilog) --> sample, settle, track,
        ^                                     dac_enable, dac[9:0], strobe,
        |                                     enable, dout[9:0], valid
        +-- enable_late <-- vitsar_enable_delay <-- enable
   sample, settle, track --> vitsar_switch_driver x2 --> bottom switches, bootstraps
```

The sampler core (vitsar_sampler: both bootstrapped switches and both
bottom-plate switches) is drawn in Magic Tcl, mirrored about the P/N axis.

| Cell | Form | Content |
|---|---|---|
| vitsar_bootstrap | xschem | bootstrapped NMOS switch, 11 fingers, stacked gate pull-down |
| vitsar_bottom_switch | xschem | plain PMOS path, boosted settle path and helper path from X to VCM |
| vitsar_switch_driver | xschem | buffers for sample, settle and track, one per side |
| vitsar_dac_driver | xschem | tri-state plate driver from VREF to VSS, output scaled by a parameter |
| vitsar_enable_delay | xschem | delayed enable for the ordered power-down |
| vitsar_comparator | xschem | StrongARM latch with SR latch |
| vitsar_vcm | xschem | rhigh dividers for VCM and VB with an enable switch and decoupling |
| vitsar_cdac | SPICE, typed out by `scripts/gen_cdac.py` | 1024 cap_cmim units per side; a per-plate form with the units' area and perimeter is what the benches simulate |
| vitsar_sampler | SPICE, drawn by `layout/vitsar_sampler.tcl` | both bootstrapped switches and both bottom-plate switches |
| vitsar_analog | SPICE | the analog top |
| vitsar_seq | SystemVerilog | SAR register, conversion control, enable synchroniser |

## Setting up and running

The machine needs the IHP SG13G2 PDK under `PDK_ROOT`, ngspice 45 with
d_cosim, Icarus Verilog 13, xschem, Magic, KLayout, Netgen (LVS), GNU make,
Python 3.11 and the sign-off command `signoff`, which this project needs but
does not provide. Two commands do all the set-up on a fresh machine, including the
Python packages of `requirements.txt` in `.venv`:

```
make sim     # converts the 8-point ramp at the typical corner and prints the codes
make test    # what CI runs: pytest, then signoff run on both configurations, then signoff/pending
```

| Target | What it runs |
|---|---|
| `make layout` | draws the sampler core and the CDAC tile in Magic (GDS in `build/layout`) |
| `make snapshot` | redraws `doc/vitsar_sampler.png` from the GDS |
| `make blocks` | the block benches at tt, slow and fast, outside CI |
| `make crossings` | the block benches at the corner crossings of `sweeps/crossing.toml`, outside CI |
| `make supply-sweep` | the supply train at ten delays from the clock edge, outside CI |

`signoff run signoff/vitsar.toml` judges every row of the specification over
the tt, slow and fast corners; `signoff run signoff/vitsar_sampler.toml`
judges the drawn core (DRC, LVS, extraction, area and the project's own
layout rules). The last line of each gives the verdict, and only SIGNOFF
PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`, which `make test` prints.

## Converter runs

Every whole-converter run co-simulates the sequencer in Icarus through
d_cosim and starts from its operating point with EN low. The sequencer's
reset-high lines (sample, dac_enable, dac9) leave the co-simulation wrapper
inverted and are turned back by their bridges, so the operating point is
the reset state that a long sleep leaves. The enable bench shows that no
node moves from it in its first 5 us asleep. The solver settings of
`benches/converter.inc` are given there with their measured causes:

- a 10 ns maximum step in every transient, and a voltage tolerance of
  10 uV, against stops at the enable delay's Schmitt trigger;
- a pivot tolerance of 1e-21 for the cold, held nodes at the slow corner;
- 1 TOhm on each of the eight middle nodes of the sampler's stacked off
  paths, for the operating point at slow. No other node has a shunt, and
  X has none.

A run that still stops with 'timestep too small' is made once more at once
with chgtol at 1e-16, and its bench says so in its output. The stopped
run's deck and log stay beside it as `*.stopped.sp` and `*.stopped.log`.
The CDAC is simulated in its per-plate form, which keeps each plate's
capacitance within 0.02 % of its units. The design notes (Sleep operating
point and solver settings) hold the measurements behind each choice.

## Results

«RESULTS»

## Documents

- `doc/design_review.rst`: the review findings and repairs, and the run that covers each.
- `doc/design_notes.rst`: design failures met, with cause and fix.
- `doc/crossings.rst`: the block benches at the corner crossings (`make crossings`).
- `doc/supply_sweep.rst`: the supply train at delays from the clock edge (`make supply-sweep`).
