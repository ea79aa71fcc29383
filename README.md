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
d81d957 (2026-12-21). The converter is simulated as the drawn macro, extracted flat by Magic
(capacitance only): all five blocks and every wire between them. Only the testbench's two kit
standard cells (the clock buffer and the sampler's inverter) come from their SPICE netlists, and
for that signoff labels each row "met on the schematic". The loop and noise testbenches hold the
phase lines in a split copy of the core, which wires the five extracted blocks without the few fF
of wiring between them (see the design notes, section Macro layout). The noise floor is an
estimate from `.noise` in the held phase states, the kT/C of the sampled nodes and the measured
rejection, with every charge referred through the conversion gain measured at the same corner,
because ngspice has no periodic noise analysis. The model row compares the frame model's gain
with a gain run on transistors, each at the same corner, and the model takes its parameters from
block runs of the extracted RNSF network and amplifier in the same testbench.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Conversion gain, -20 to +20 fF (mV/fF) | 25 to 35 | 29.32 | 25.58 | 33.87 |
| Whole converter at +-32 fF, RNSF on (mV/fF) | 25 to 35 | 29.31 | 25.57 | 33.85 |
| Settling against phases four times longer (%) | at most 0.1 | 0.004 | 0.007 | 0.016 |
| Type-A rejection (dB) | at least 18 (stretch 26) | 45.7 | 49.6 | 43.6 |
| Type-A rejection, 8 mismatch samples at tt (dB) | at least 18 | 44.3 worst | | |
| Phase margin, differential loop, phase 3 (deg) | at least 55 | 87.8 | 88.3 | 87.5 |
| Phase margin, common-mode loop, phase 3 (deg) | at least 45 | 89.1 | 89.5 | 89.6 |
| Phase margin, offset-sampling loop, phase 1a (deg) | at least 45 | 88.5 | 76.7 | 92.1 |
| Phase margin, noise-integration loop, phase 2 (deg) | at least 45 | 90.0 | 90.6 | 89.2 |
| Output common mode with no input, clocks 10 to 20 after power-up (mV) | at most 10 | 3.6 | 4.6 | 2.2 |
| Output common mode with no input, 8 fixed-seed mismatch samples at tt (mV) | at most 10 (project's own row) | 6.5 worst; holds for these eight seeds only, some other mismatch samples exceed 10 mV | | |
| Noise floor, estimate (aF/rtHz) | at most 0.25 (stretch 0.15) | 0.216 | 0.206 | 0.227 |
| Power (uW) | at most 700 at tt | 303 | | |
| Open-loop gain lost with the gates 160 mV low (dB) | at most 3 (project's own row) | 0.51 | 0.38 | 1.20 |
| First-stage common-mode loop, phase 3, phase / gain margin (deg, dB) | at least 45 / 10 (own rows) | 89.4 / 23.0 | 88.4 / 24.1 | 89.7 / 23.0 |
| First-stage common-mode loop, phase 1a, phase / gain margin (deg, dB) | at least 45 / 10 (own rows) | 68.3 / 33.0 | 72.9 / 30.1 | 65.1 / 33.0 |
| vbcm servo, phase / gain margin (deg, dB) | at least 45 / 10 (own rows) | 69.7 / 18.0 | 76.7 / 17.4 | 61.6 / 17.6 |
| Frame model's gain against the transistors (%) | at most 3 | 0.61 | 0.48 | 0.80 |

The corners are tt at 1.8 V and 27 C, slow (ss, 1.71 V, -20 C, resistors and capacitors high)
and fast (ff, 1.89 V, 85 C, resistors and capacitors low). The noise stretch goal of 0.15 aF/rtHz
is missed. signoff's verdict for the converter is SIGNOFF PASS in this run. The model's long
spectra with RNSF on and off (`make spectra`) and its other figures are in the datasheet,
`doc/datasheet.rst`, which also holds the curves and the departures from the specification's
starting values.

Each drawn block and the macro pass their own configurations in the same run: no error in the
kit's KLayout deck or in Magic's full rules, an LVS match in netgen, and one row each on the
extracted block alone.

| Block | Own row | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| amplifier | open-loop differential gain (dB) | at least 88.3 | 93.0 | 94.0 | 91.3 |
| cmfb | share of a common-mode error removed by one refresh | 0.72 to 0.78 | 0.729 | 0.731 | 0.726 |
| rnsf_network | CI seen by the outputs, over the schematic's CI | 0.991 to 1.011 | 1.008 | 1.007 | 1.009 |
| clock_generator | shortest gap between phase lines that must not overlap (ns) | at least 10 | 21.4 | 27.7 | 16.6 |
| bias_tree | vcmo less vdd/2 (mV) | -20 to 20 | -1.17 | -1.26 | -1.06 |
| macro | conversion gain, -20 to +20 fF, macro extracted as a whole (mV/fF) | 25 to 35 | 29.32 | 25.58 | 33.87 |

The macro is 468.0 x 220.6 um. inp, inn, rotor, vref, vrstp, vrstn, vdd and vss leave on the left
edge beside the RNSF network, clk, rnsf_en and ibias on the top edge, and outp, outn and valid on
the right edge. vss and vdd are two met3 rings round the macro.

![The drawn macro: clock generator top left, RNSF network below it, amplifier, CMFB and bias tree to the right](doc/layout.png)

| Block | Size (um) | Place in the macro |
|---|---|---|
| rnsf_network | 188.0 x 76.0 | left, beside the input pins |
| clock_generator | 190.0 x 69.6 | above the RNSF network, phase lines dropping straight onto its switches |
| amplifier | 162.0 x 83.3 | right of the RNSF network, behind a 12 um shielded channel |
| cmfb | 65.9 x 59.6 | right of the amplifier |
| bias_tree | 181.4 x 28.0 | above the amplifier, mirrored |

The same run checks the planted faults, each a patch that signoff applies to a copy of the
project. Every one was caught at all three corners.

| Fault | Slip | Caught by |
|---|---|---|
| `nbs_mode_polarity` | CNC's summing switch gated by the mode line of the wrong polarity, in the schematic and the drawing | rejection, -1.7 to -1.0 dB |
| `cnc_half_width` | CNC sized at half the width of CNI, in the schematic and the drawing | rejection, 6.1 to 6.5 dB |
| `cmc_overlap` | the CMFB's connect phase buffered from p13, so it overlaps its precharge in phase 3, in the schematic and the drawing | gain, 8.0 to 18.8 mV/fF, and the clock generator's shortest gap, -1982 to -1969 ns |
| `unit_full_strap` | the capacitor array's unit with the generator's full top-plate strap | the RNSF network's extracted CI ratio, 1.048 to 1.066 |

A once-only run at nine crossings of the supply, temperature and process ranges, on the drawn
macro, is recorded with its misses and mends in `doc/crossings.rst`.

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
`klayout` module for the layout scripts (`$PYTHON_EXE` where it is set, installed with pip where it
is missing), GNU make and `signoff`, the sign-off tool installed on the project's machines. The
targets outside CI also use matplotlib, which they install with pip where it is missing. Two commands do all the set-up:

| Command | What it does |
|---|---|
| `make typical` | draws the blocks and the macro, then simulates the whole converter at the typical corner and prints its figures (2 min 29 s on a clean clone with an empty HOME at commit 5bbc36c) |
| `make test` | runs the measurement tests (pytest), draws the blocks and the macro and runs `signoff run` on every configuration in `signoff/` |

The last line of `signoff run` is its verdict. Only `SIGNOFF PASS` means signed off.
`SIGNOFF OPEN` means that every check that failed is listed in `signoff/pending`, which CI prints,
so the converter is not signed off while that list has rows.

| Other target | What it does |
|---|---|
| `make layout` | draws the five blocks and the macro into `build/gds` |
| `make picture` | renders `doc/layout.png` from the drawn macro and prints its size |
| `make crossings` | the once-only sweep at the crossings of the ranges on the drawn macro (`sweeps/crossings.toml`, 46 min 30 s on six cores at commit 5bbc36c), never run by CI |
| `make spectra` | runs the model and noise testbenches at tt, slow and fast, reruns the frame model for 2^16 frames with RNSF on and off, prints the floors against the estimate and draws `doc/spectra.png` |
| `make curves` | runs the gain, settling and stability testbenches at tt and draws the datasheet's curves into `doc/` |

One 4 us frame of the whole converter at tt, as the extracted macro, takes about 15 s of CPU
with the testbenches' 10 ns maximum step (1 min 55 s for `signoff sim signoff/springmass.toml gain
--corner tt`, 7.6 frames and the macro's extraction, at commit d81d957). With every block as a
schematic it took about 6 s (38.7 s for the 6.5-frame convert run at commit 2f55b30). CI (`.ci/run`
on a clean clone with an empty HOME, pytest, the layout, the six block and macro configurations
and the whole `signoff run` with its planted faults) took 43 min 41 s of wall time and 221 min of
CPU on 8 cores for commit d81d957, with two simulations of other work running on the same
machine for most of it. The block and macro configurations take about 11 min of that, with at
most three simulations each, and the converter's configuration the rest.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | one hand-written ngspice subcircuit per block, and the top level `springmass.spice` |
| `layout/` | one layout script per drawn block, the macro's script, the shared drawing helpers and the picture script |
| `benches/` | ngspice testbenches, their shared fixture, the noise and model commands and the testbench list that sign-off and the crossings sweep share |
| `model/` | the frame model in SystemVerilog and the spectra script |
| `measure/` | the Python measurements that each testbench's post runs |
| `signoff/` | the sign-off configurations (the converter, each drawn block and the macro), the locked limits and the pending list |
| `sweeps/` | the crossings sweep, outside CI |
| `tests/` | pytest tests of the measurements, their input cases and the planted faults |
| `doc/` | the datasheet with its curves and the script that draws them, the design review record, the design notes and the crossings record |

The design departs from the plan in a few places, each with its reason in
`doc/design_notes.rst`: the amplifier runs its input pair at about 840 uS with 0.85 pF of Miller
capacitance, the Miller capacitor takes the role of the reference design's CH, the CMFB refresh
ratio is 0.75, the nulling resistors use the kit's 0.69 um high-resistance poly, and the vbcm
servo's zero resistor is 150 kOhm.
