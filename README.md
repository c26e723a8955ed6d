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
| vitsar_cdac | SPICE, typed out by `scripts/gen_cdac.py` | 1024 cap_cmim units per side |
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

## Results

The figures below come from `signoff run signoff/vitsar.toml` on commit
"Droop bench at reltol 1e-4" (the run that set this README, on 2026-12-25),
which is what `make test` runs in CI. The ramp,
power and droop benches simulate the extracted sampler core (capacitance
only, from `make layout`) with the schematic blocks around it; the enable
and supply benches simulate the schematic core. The sequencer is
co-simulated in Icarus. No figure comes from the model yet.

| Row | Limit | tt | slow | fast | Circuit | Status |
|---|---|---|---|---|---|---|
| conversion_tt | at most 1 LSB | 0 LSB | | | extracted core | met |
| conversion | at most 1 LSB | 0 LSB | 0 LSB | 0 LSB | extracted core | met, codes 6 to 1017 |
| overstress | at most 50 mV | 91.5 mV | 96.4 mV | 87.1 mV | schematic core | missed, in `signoff/pending` (later figures below) |
| wake | at most 1 LSB | 0 LSB | 1 LSB | 0 LSB | schematic core | met |
| supply_steps | at most 1 LSB | 0 LSB | 0 LSB | no value | schematic core | at fast the run with the train at 45 ns stopped with 'timestep too small' in that run; a later single run at fast read 0 LSB, so the row left `signoff/pending` |
| active_power | at most 10 uW | 3.14 uW | | | extracted core | met |
| sleep_current | at most 50 nA | 7.81 nA | | | extracted core | met |
| droop | at most 0.25 mV | | | 0.080 to 0.168 mV over ten samples | extracted core | met |
| sndr, sfdr, model_agreement | | | | | | the model comes later |
| logic_bench, reset_unknowns | | | | | | the sequencer's own benches come later |
| flow_violations, setup_slack, hold_slack | | | | | | the OpenROAD flow comes later |

The droop is the charge that reaches each array over the 9 us hold, divided
by the array's capacitance at its top plate (3.81 pF at fast). The planted
fault that draws the settle and helper paths as single long devices raises
it to 1.08 to 1.30 mV, so the droop row catches it.

The table above is from the run of commit "Droop bench at reltol 1e-4"; the
circuits have changed since (`doc/design_notes.rst`, third cut). Single
`signoff sim` runs on the later cells gave: the enable bench at tt 61.9 mV
of overstress (worst instance the P-side bit 5 CDAC driver; the comparator
is no longer the worst) and 0 LSB of wake error, on commit "Comparator:
slower tail gate ..."; the supply bench at fast 0 LSB at both delays on the
comparator of that commit. The CDAC driver was changed after that run (the small plates now
fall at the MSB's rate) and was not run in the enable bench before CI.

The drawn core is judged by `signoff run signoff/vitsar_sampler.toml`:
DRC and LVS clean (KLayout and Netgen), extracted, 6007.9 um2
(162.4 um x 37.0 um), no violation of the project's own LU.b and wide-metal
rules (`measure/layout_rules.py`), and the planted missing-tie fault caught
by those rules. A tile of 24 CDAC units passes DRC and LVS in the same run.

![sampler core](doc/vitsar_sampler.png)

From single `signoff sim` runs of the block benches on the later cells: the
comparator's worst device sees 33.1, 39.3 and 32.3 mV over VDD at tt, slow
and fast, with a third comparator whose inputs flip between 0.05 and 0.93 V
(decision 7.7 ns at tt for 0.5 LSB, 0.184 pJ a decision); the bottom-plate
switch's worst device sees 28.9 mV over VDD at tt; the CDAC driver at tt
settles the MSB plate in 31.6 ns, holds a plate within 25.6 mV of its rail
through two SAR steps at -1.0 FS, and its worst device sees 21.0 mV over
VDD. `make crossings` ended SIGNOFF PASS on the cells of commit "Comparator, bootstrap
and driver mended for the crossings" (`doc/crossings.rst`).

`.ci/run` on a clean clone of commit "Pending list, README and review rows
from the whole run" ended SIGNOFF OPEN for the converter (everything that
failed was on the pending list) and SIGNOFF PASS for the drawn core, with the
figures of the table. Its `make test` took 50.5 minutes on 8 cores, against
the 30 minutes aimed at. A `.ci/run` on a clean clone of commit "Enable
bench: 100 GOhm shunts, so that its operating point converges at slow" was
started and had not finished when this text was written: pytest passed, the
enable bench read 50.45, 97.74 and 58.11 mV of overstress at tt, slow and
fast (CDAC drivers at tt and fast; at slow the comparator's output
compare_n, 97.7 mV past a rail) and 0, 1 and 0 LSB of wake error; the ramp
at fast read every code right; the ramp at tt and slow, the supply, power
and droop runs were still going, so this commit has no CI verdict. The tighter charge tolerance of the converter
fixture makes each converter run about 2.5 times slower (`signoff/pending`,
ci_time). The supply train sweep was run at the slow corner alone
(`doc/supply_sweep.rst`).

## Documents

- `doc/design_review.rst`: the review findings and repairs, and the run that covers each.
- `doc/design_notes.rst`: design failures met, with cause and fix.
- `doc/crossings.rst`: the block benches at the corner crossings (`make crossings`).
- `doc/supply_sweep.rst`: the supply train at delays from the clock edge (`make supply-sweep`).
