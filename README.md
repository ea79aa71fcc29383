# springmass-readout

springmass-readout is a fully differential switched-capacitor capacitance-to-voltage converter on
SKY130 for the accelerometer channel of a wearable health chip. Each sense electrode sits on 2 pF
of parasitics, so the kT/C charge frozen at reset dominates the noise of a plain converter. We
measure that charge in a second phase, while the sensor drive is idle, and cancel it in the third
phase through a cross-coupled capacitor (reset noise sampling feedforward, RNSF). One conversion
takes one 250 kHz clock period, and the output is valid at the end of the third phase.

```
            vref  vrstp vrstn                     ibias
              |     |     |                         |
rotor <-------+  +--+-----+---------+          +----+------+
inp  ----------->|   rnsf_network   |<-------->| bias_tree |
inn  ----------->|  switches, CI CNI|  gate,   +----+------+
                 |  CNC COSA CCM    |  first,       | pbias, vcmo
                 +--+----------^----+  out     +----v------+
       phases       |          |     <-------->| amplifier |---> outp, outn
clk ------+         |          |               +----^------+     (1 pF sampler)
rnsf_en --+-> clock_generator -+-> cmfb ------------+ cmctl
                        +----------------------------------------> valid
```

## Results

Every figure below comes from the `signoff run` inside `.ci/run` on a clean clone of commit
c2d0d8c (2026-12-21). The amplifier, the CMFB and the RNSF network are simulated from their drawn
layouts as extracted by Magic (capacitance only), the clock generator and the bias tree from
their schematics with estimated wire loads, and the wires between the drawn blocks carry the
loads of the floorplan (`make floorplan`). signoff labels such a mixed run as schematic. The
noise floor is an estimate from `.noise` in the held phase states, the kT/C of the sampled nodes
and the measured rejection, with every charge referred through the conversion gain measured at
the same corner, because ngspice has no periodic noise analysis. The model row compares the
frame model's gain with a gain run on transistors, each at the same corner. The model takes its
parameters from block runs of the extracted RNSF network and amplifier in the same testbench.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Conversion gain, -20 to +20 fF (mV/fF) | 25 to 35 | 29.35 | 25.60 | 33.90 |
| Whole converter at +-32 fF, RNSF on (mV/fF) | 25 to 35 | 29.34 | 25.60 | 33.88 |
| Settling against phases four times longer (%) | at most 0.1 | 0.005 | 0.006 | 0.001 |
| Type-A rejection (dB) | at least 18 (stretch 26) | 47.5 | 50.4 | 44.5 |
| Type-A rejection, 8 mismatch samples at tt (dB) | at least 18 | 45.1 worst | | |
| Phase margin, differential loop, phase 3 (deg) | at least 55 | 88.0 | 88.5 | 87.6 |
| Phase margin, common-mode loop, phase 3 (deg) | at least 45 | 88.9 | 89.4 | 89.4 |
| Phase margin, offset-sampling loop, phase 1a (deg) | at least 45 | 89.4 | 77.5 | 92.9 |
| Phase margin, noise-integration loop, phase 2 (deg) | at least 45 | 90.1 | 90.7 | 89.3 |
| Output common mode, clocks 10 to 20 after power-up (mV) | at most 10 | 5.7 | 6.7 | 5.5 |
| Noise floor, estimate (aF/rtHz) | at most 0.25 (stretch 0.15) | 0.213 | 0.204 | 0.223 |
| Power (uW) | at most 700 at tt | 300 | | |
| Open-loop gain lost with the gates 160 mV low (dB) | at most 3 (project's own row) | 0.51 | 0.37 | 1.21 |
| First-stage common-mode loop, phase / gain margin (deg, dB) | at least 45 / 10 (own rows) | 89.6 / 23.1 | 88.9 / 24.0 | 89.9 / 23.2 |
| vbcm servo, phase / gain margin (deg, dB) | at least 45 / 10 (own rows) | 70.2 / 18.1 | 77.0 / 17.5 | 62.1 / 17.7 |
| Frame model's gain against the transistors (%) | at most 3 | 0.58 | 0.46 | 0.77 |

The corners are tt at 1.8 V and 27 C, slow (ss, 1.71 V, -20 C, resistors and capacitors high)
and fast (ff, 1.89 V, 85 C, resistors and capacitors low). The noise stretch goal of 0.15 aF/rtHz
is missed. signoff's verdict for the converter is SIGNOFF PASS in this run. The model's long
spectra with RNSF on and off (`make spectra`) and its other figures are in the datasheet,
`doc/datasheet.rst`, which also holds the curves and the departures from the specification's
starting values.

The three drawn blocks pass their own configurations in the same run: no error in the kit's
KLayout deck or in Magic's full rules, an LVS match in netgen, and one row each on the extracted
block alone.

| Block | Size (um) | Own row | Limit | tt | slow | fast |
|---|---|---|---|---|---|---|
| amplifier | 162.0 x 83.3 | open-loop differential gain (dB) | at least 88.3 | 93.0 | 94.0 | 91.3 |
| cmfb | 65.9 x 59.6 | share of a common-mode error removed by one refresh | 0.72 to 0.78 | 0.730 | 0.732 | 0.727 |
| rnsf_network | 188.0 x 76.0 | CI seen by the outputs, over the schematic's CI | 0.991 to 1.011 | 1.008 | 1.007 | 1.009 |

![The RNSF network, the amplifier and the CMFB as placed in the floorplan](doc/layout.png)

The same run checks four planted faults, each a patch that signoff applies to a copy of the
project. Every one was caught at all three corners.

| Fault | Slip | Caught by |
|---|---|---|
| `nbs_mode_polarity` | CNC's summing switch gated by the mode line of the wrong polarity | rejection, -1.1 to -1.9 dB |
| `cnc_half_width` | CNC sized at half the width of CNI, in the schematic and the drawing | rejection, 6.1 to 6.5 dB |
| `cmc_overlap` | the CMFB's connect phase buffered from p13, so it overlaps its precharge in phase 3 | gain, 8.0 to 18.8 mV/fF |
| `unit_full_strap` | the capacitor array's unit with the generator's full top-plate strap | the RNSF network's extracted CI ratio, 1.048 to 1.066 |

A once-only run at nine crossings of the supply, temperature and process ranges, on the
schematics, is recorded with its misses and mends in `doc/crossings.rst`.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| inp, inn | input | sense electrodes (summing nodes) |
| rotor | output | sensor drive, vref in phases 1 and 2, vss in phase 3 |
| vref | input | 0.6 V drive reference |
| vrstp, vrstn | input | summing-node reset references, tied to vref in the application |
| ibias | input | 5 uA into the pin |
| clk | input | 250 kHz, 50 % duty |
| rnsf_en | input | 1 enables RNSF, latched at the end of phase 1a for the rest of the frame |
| outp, outn | output | differential output, valid at the end of phase 3 |
| valid | output | high in phase 3, for the next stage's sampler |

## Using it

The project needs ngspice 45, the SKY130 kit under `$PDK_ROOT`, Magic and netgen, Python 3 with
numpy, scipy and pytest, Verilator 5 with a C++ compiler for the frame model, a Python with the
`klayout` module for the layout script (`$PYTHON_EXE` where it is set, installed with pip where it
is missing), GNU make and `signoff`, the sign-off tool installed on the project's machines. The
targets outside CI also use matplotlib, which they install with pip where it is missing. Two commands do all the set-up:

| Command | What it does |
|---|---|
| `make typical` | simulates the whole converter at the typical corner and prints its figures |
| `make test` | runs the measurement tests (pytest), draws the blocks and runs `signoff run` on every configuration in `signoff/` |

The last line of `signoff run` is its verdict. Only `SIGNOFF PASS` means signed off.
`SIGNOFF OPEN` means that every check that failed is listed in `signoff/pending`, which CI prints,
so the converter is not signed off while that list has rows.

| Other target | What it does |
|---|---|
| `make layout` | draws the amplifier, the CMFB and the RNSF network into `build/gds` |
| `make floorplan` | places them as in the core, prints the wire loads between them and renders `doc/layout.png` |
| `make crossings` | the once-only sweep at the crossings of the ranges (`sweeps/crossings.toml`, about 34 min on four cores), never run by CI |
| `make spectra` | runs the model and noise testbenches at tt, slow and fast, reruns the frame model for 2^16 frames with RNSF on and off, prints the floors against the estimate and draws `doc/spectra.png` |
| `make curves` | runs the gain, settling and stability testbenches at tt and draws the datasheet's curves into `doc/` |

One 4 us frame of the whole converter at tt, with the three blocks extracted, takes about 11.6 s
of CPU in ngspice with the testbenches' 10 ns maximum step (75.7 s for the 6.5-frame convert run
of commit b583375). With every block as a schematic it took about 6 s (38.7 s for the same run at
commit 2f55b30). CI (`.ci/run` on a clean clone, pytest, the layout, the three block
configurations and the whole `signoff run` with its planted faults) took 23 min 13 s of wall time
and 143 min of CPU on 8 cores for commit c2d0d8c.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | one hand-written ngspice subcircuit per block, and the top level `springmass.spice` |
| `layout/` | the layout script of the drawn blocks and the floorplan script |
| `benches/` | ngspice testbenches, their shared fixture, the noise and model commands and the testbench list that sign-off and the crossings sweep share |
| `model/` | the frame model in SystemVerilog and the spectra script |
| `measure/` | the Python measurements that each testbench's post runs |
| `signoff/` | the sign-off configurations (the converter and each drawn block), the locked limits and the pending list |
| `sweeps/` | the crossings sweep, outside CI |
| `tests/` | pytest tests of the measurements, their input cases and the planted faults |
| `doc/` | the datasheet with its curves and the script that draws them, the design review record, the design notes and the crossings record |

The design departs from the plan in a few places, each with its reason in
`doc/design_notes.rst`: the amplifier runs its input pair at about 840 uS with 0.85 pF of Miller
capacitance, the Miller capacitor takes the role of the reference design's CH, the CMFB refresh
ratio is 0.75, the nulling resistors use the kit's 0.69 um high-resistance poly, and the vbcm
servo's zero resistor is 150 kOhm.
