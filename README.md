# Vitsar

Vitsar is a 10-bit, 100 kS/s fully differential SAR converter IP on IHP SG13G2
for the housekeeping channel of a low-power radio. It measures battery,
temperature-sensor and RSSI voltages between radio bursts and sleeps between
readings. It uses sg13_lv devices and cap_cmim units on one supply of 1.08 to
1.32 V over -40 to 85 C. Full scale is ±1.0 V differential around a common mode
of 0.5 V, with a 2 MHz clock and a 1.0 V reference from the host. Code c is
centred on a differential input of (c - 511) LSB, with 1 LSB = 2 V / 1024, so
0 V reads code 511. The figures below hold for a source of 1 kOhm on each
input.

The input is sampled on the bottom plate of a binary capacitor array. During
track, the common top plates (XP, XN) are held at VCM by stacked bottom-plate
switches while every bit plate follows the input through a bootstrapped NMOS
switch. VCM is 0.55 VREF, above the input common mode, so that a held
full-scale sample leaves the low top plate 0.1 V above VSS, where the off
paths of the bottom-plate switches leak little. The bottom-plate switches
open first, and that edge is the sampling instant. The CDAC drivers then
move the plates between VREF and VSS and a StrongARM comparator decides
each bit. A SystemVerilog sequencer holds the SAR register and the
conversion control.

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
| vitsar_vcm | xschem | rhigh dividers for VCM and VB at 0.55 VREF, with an enable switch and decoupling |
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

The figures below come from `.ci/run` on a clean clone of commit 7d88943
(2026-12-27), which ran `make test`: pytest (101 passed), then
`signoff run` on both configurations. The converter ended SIGNOFF OPEN,
with everything that failed on `signoff/pending`, and the drawn core
SIGNOFF PASS. The ramp, power and droop benches simulate the extracted
sampler core (capacitance only, from `make layout`) with the schematic
blocks around it; the enable and supply benches simulate the schematic
core (`signoff/pending`, schematic_core). The sequencer is co-simulated in
Icarus. No figure comes from the model yet. Every bench but droop runs on
nominal devices, so the conversion figures hold no offset; the untrimmed
offset has not been measured.

| Row | Limit | tt | slow | fast | Circuit | Status |
|---|---|---|---|---|---|---|
| conversion_tt | at most 1 LSB | 0 LSB | | | extracted core | met |
| conversion | at most 1 LSB | 0 LSB | 0 LSB | 0 LSB | extracted core | met, codes 6 to 1017 |
| overstress | at most 50 mV | 60.53 mV | 94.66 mV | 83.06 mV | schematic core | missed, in `signoff/pending` |
| wake | at most 1 LSB | 0 LSB | 0 LSB | 0 LSB | schematic core | met |
| supply_steps | at most 1 LSB | 0 LSB | 0 LSB | 0 LSB | schematic core | met |
| active_power | at most 10 uW | 3.20 uW | | | extracted core | met |
| sleep_current | at most 50 nA | 9.19 nA | | | extracted core | met |
| droop | at most 0.25 mV | | | 0.082 to 0.147 mV over ten samples, the worst of +-0.9 and +-1.0 V held | extracted core | met |
| sndr, sfdr, model_agreement | | | | | | the model comes later |
| logic_bench, reset_unknowns | | | | | | the sequencer's own benches come later |
| flow_violations, setup_slack, hold_slack | | | | | | the OpenROAD flow comes later |

The worst overstress is the comparator's output compare_n after the wake
at slow, the P-side bottom-plate switch (hold_late against late_mid) in
the power-down during track at fast, and the MSB CDAC driver in the
power-down in cycle 8 at tt. Each enable case now starts from the sleep
operating point, which moved the fast figure from 58.1 to 83.1 mV against
the earlier bench that ran its cases one after another. The sleep current
rose from 7.81 to 9.19 nA against the run of commit "Droop bench at reltol
1e-4", with the solver shunts gone and the CDAC in its per-plate form;
where the extra current flows was not measured. With VCM at 0.5 VREF the
droop bench read 0.165 to 0.284 mV once it held the ends of the input
range (commit 4211314, `signoff sim`); VCM at 0.55 VREF keeps the low top
plate 0.1 V above VSS (Design notes, Droop at the ends of the input range).
The planted fault that draws the settle and helper paths as single long
devices fails the droop row at 0.61 to 1.18 mV.

The drawn core is judged by `signoff run signoff/vitsar_sampler.toml` in
the same run: DRC and LVS clean (KLayout and Netgen), extracted, 6007.9 um2
(162.4 um x 37.0 um), no violation of the project's own LU.b and wide-metal
rules (`measure/layout_rules.py`), and the planted missing-tie fault caught
by those rules. A tile of 24 CDAC units passes DRC and LVS in the same run.

![sampler core](doc/vitsar_sampler.png)

### Run time

`make test` took 2286 s on 8 cores in that run, against the 30 minutes
aimed at, and 269 CPU minutes in all (the `time` of `.ci/run`), against the
150 aimed at (`signoff/pending`, ci_time). The run of commit 7282af9 took
1727 s and 203 CPU minutes, with two held inputs in the droop bench. Each
bench prints the CPU time of its ngspice runs, one thread each:

| Bench | tt | slow | fast |
|---|---|---|---|
| ramp | 22.4 min | 23.9 min | 23.7 min |
| enable (four cases side by side) | 23.9 min, two runs made again | 22.8 min | 20.3 min |
| supply (three runs side by side) | 24.6 min | 26.8 min | 22.5 min |
| power | 7.8 min | | |
| droop (ten samples, four held inputs each) | | | 24.5 min, 2.20 to 2.73 min a sample |

The planted droop fault took 276 s of wall time after the rows.

### Block benches

Each block bench loads its block with its next stage as the project builds
it (the CDAC arrays, the real bottom-plate and input switches, the VCM
divider, the kit's sg13g2_dfrbp_1 flops for the sequencer's inputs). From
single `signoff sim` runs of the block benches with these loads (commit
fecea03, schematic, CDAC in its unit form): the comparator's worst device sees 41.9, 73.6 and
45.6 mV over VDD at tt, slow and fast (decision 7.6 ns at tt for 0.5 LSB,
0.168 pJ a decision), so it misses its share of the overstress limit at
slow; the bottom-plate switch's worst device sees 29.0 mV over VDD at tt;
the CDAC driver settles the MSB plate in 31.6 ns at tt and its worst device
sees 21.0 mV over VDD. `make crossings` ended SIGNOFF PASS on the cells of
commit "Comparator, bootstrap and driver mended for the crossings"
(Corner crossings, Results), before the block benches took their real loads.

## Documents

| Document | File | Contents |
|---|---|---|
| Design review | `doc/design_review.rst` | the review findings and repairs, and the run that covers each |
| Design notes | `doc/design_notes.rst` | design failures met, with cause and fix |
| Corner crossings | `doc/crossings.rst` | the block benches at the corner crossings (`make crossings`) |
| Supply train sweep | `doc/supply_sweep.rst` | the supply train at delays from the clock edge (`make supply-sweep`) |
