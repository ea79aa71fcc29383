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

Every figure below comes from the `signoff run signoff/springmass.toml` inside `.ci/run` on a
clean clone of commit 2f55b30 (2026-12-20), on the schematic netlists (every block as transistors, with estimated wire loads and no layout
extracted). The noise floor is an estimate from `.noise` in the held phase states, the kT/C of
the sampled nodes and the measured rejection, because ngspice has no periodic noise analysis.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Conversion gain, -20 to +20 fF (mV/fF) | 25 to 35 | 29.49 | 25.70 | 34.09 |
| Whole converter at +-32 fF, RNSF on (mV/fF) | 25 to 35 | 29.47 | 25.70 | 34.07 |
| Settling against phases four times longer (%) | at most 0.1 | 0.055 | 0.011 | 0.055 |
| Type-A rejection (dB) | at least 18 (stretch 26) | 49.4 | 54.7 | 46.3 |
| Type-A rejection, 8 mismatch samples at tt (dB) | at least 18 | 47.1 worst | | |
| Phase margin, differential loop, phase 3 (deg) | at least 55 | 88.0 | 88.6 | 87.5 |
| Phase margin, common-mode loop, phase 3 (deg) | at least 45 | 86.1 | 86.9 | 86.2 |
| Phase margin, offset-sampling loop, phase 1a (deg) | at least 45 | 90.5 | 78.8 | 94.0 |
| Phase margin, noise-integration loop, phase 2 (deg) | at least 45 | 90.4 | 91.2 | 89.5 |
| Output common mode, clocks 10 to 20 after power-up (mV) | at most 10 | 4.6 | 4.3 | 5.6 |
| Noise floor, estimate (aF/rtHz) | at most 0.25 (stretch 0.15) | 0.181 | 0.178 | 0.187 |
| Power (uW) | at most 700 at tt | 300 | | |
| Open-loop gain lost with the gates 160 mV low (dB) | at most 3 (project's own row) | 0.58 | 0.42 | 1.37 |

The corners are tt at 1.8 V and 27 C, slow (ss, 1.71 V, -20 C, resistors and capacitors high)
and fast (ff, 1.89 V, 85 C, resistors and capacitors low). The noise stretch goal of 0.15 aF/rtHz
is missed. The real-number model and its agreement with the transistors, the three drawn blocks
and the rest of the open work are listed in `signoff/pending`.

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

The project needs ngspice 45, the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy, scipy and
pytest, GNU make and `signoff`, the sign-off tool installed on the project's machines. Two
commands do all the set-up:

| Command | What it does |
|---|---|
| `make typical` | simulates the whole converter at the typical corner and prints its figures |
| `make test` | runs the measurement tests (pytest) and `signoff run` on every configuration in `signoff/` |

The last line of `signoff run` is its verdict. Only `SIGNOFF PASS` means signed off.
`SIGNOFF OPEN` means that every check that failed is listed in `signoff/pending`, which CI prints,
so the converter is not signed off while that list has rows.

One 4 us frame of the whole converter at tt takes about 6 s of CPU in ngspice with the
testbenches' 10 ns maximum step (38.7 s for a 6.5-frame convert run). An earlier state of the
design took about 13 s a frame with a 2 ns step (85.6 s for the same run). CI (`.ci/run` on a
clean clone, pytest and the whole `signoff run` with its planted fault) took 8 min 50 s of wall
time and 56.5 min of CPU on 8 cores for commit 086b870, and 11 min 3 s for commit 2f55b30.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | one hand-written ngspice subcircuit per block, and the top level `springmass.spice` |
| `benches/` | ngspice testbenches, their shared fixture and the noise command |
| `measure/` | the Python measurements that each testbench's post runs |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests of the measurements, their input cases and the planted faults |
| `doc/` | the design review record and the design notes |

The design departs from the plan in a few places, each with its reason in
`doc/design_notes.rst`: the amplifier runs its input pair at about 840 uS with 0.85 pF of Miller
capacitance, the Miller capacitor takes the role of the reference design's CH, and the CMFB
refresh ratio is 0.75.
