Crossings of the ranges
=======================

The three locked corners tie each process to one end of the supply and temperature ranges. Slow
transistors only ever meet 1.71 V, -20 C and high resistors and capacitors, and fast transistors
only ever meet 1.89 V, 85 C and low ones. A block that leans on a combination the corners never
make, such as slow devices at the high supply or fast devices behind large capacitors, would pass
sign-off and still fail on silicon. We ran the converter once at the crossings of the ranges to
find such a block. The blocks are only exercised together, so every crossing runs the
whole-converter testbenches of sign-off (gain, settling, rejection, startup, stability and
convert) and the noise estimate.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_cold_1v71
     - ss
     - 1.71
     - -20
     - high
   * - ss_cold_1v89
     - ss
     - 1.89
     - -20
     - high
   * - ff_hot_1v71
     - ff
     - 1.71
     - 85
     - low
   * - ss_rclow_cold
     - ss
     - 1.71
     - -20
     - low
   * - ss_rclow_hot
     - ss
     - 1.71
     - 85
     - low
   * - ff_rchigh_cold_1v71
     - ff
     - 1.71
     - -20
     - high
   * - ff_rchigh_hot_1v71
     - ff
     - 1.71
     - 85
     - high
   * - ff_rchigh_cold_1v89
     - ff
     - 1.89
     - -20
     - high
   * - ff_rchigh_hot_1v89
     - ff
     - 1.89
     - 85
     - high

ss_cold_1v71 is the locked slow corner, run again as a reference. Slow transistors with low
resistors and capacitors run at 1.71 V, where the slow devices have the least headroom. For fast
transistors with high resistors and capacitors neither end of the supply was clearly the worse,
so both were run.

Running it
----------

``make crossings`` runs ``signoff run sweeps/crossings.toml -j 4``, which keeps four ngspice runs
busy. The configuration takes its cells and testbenches from ``benches/benches.toml``, as sign-off
does, and sits outside ``signoff/`` so that CI never picks it up. It includes no
locked limits, because their corners would be added to its own, and repeats the specification's
rows instead. Power, the typical-only function row and the mismatch run of the rejection are set
at the typical corner, so they are left out.

Results
-------

Every figure below is from the schematic netlists with estimated wire loads, because the
configuration lists no layout. The noise floor is an estimate from ``.noise`` in the held phase
states, the kT/C of the sampled nodes and the rejection measured in the bench's own run, because
ngspice has no periodic noise analysis. The table is from ``make crossings`` at commit f6e89f8,
after the mends described below, which ended in ``SIGNOFF PASS`` with every row met and took
33 min 51 s of wall time on four cores.

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Figure
     - Limit
     - ss_cold_1v71
     - ss_cold_1v89
     - ff_hot_1v71
     - ss_rclow_cold
     - ss_rclow_hot
     - ff_rchigh_cold_1v71
     - ff_rchigh_hot_1v71
     - ff_rchigh_cold_1v89
     - ff_rchigh_hot_1v89
   * - Conversion gain, -20 to +20 fF (mV/fF)
     - 25 to 35
     - 25.70
     - 25.71
     - 34.07
     - 34.14
     - 34.08
     - 25.71
     - 25.66
     - 25.72
     - 25.68
   * - Whole converter at +-32 fF, RNSF on (mV/fF)
     - 25 to 35
     - 25.70
     - 25.72
     - 34.00
     - 34.12
     - 34.02
     - 25.70
     - 25.64
     - 25.72
     - 25.67
   * - Settling against phases four times longer (%)
     - at most 0.1
     - 0.0032
     - 0.0058
     - 0.0143
     - 0.0102
     - 0.0172
     - 0.0013
     - 0.0171
     - 0.0075
     - 0.0124
   * - Type-A rejection (dB)
     - at least 18 (stretch 26)
     - 54.8
     - 52.3
     - 46.6
     - 51.7
     - 48.1
     - 54.1
     - 49.1
     - 51.8
     - 49.3
   * - Phase margin, differential loop, phase 3 (deg)
     - at least 55
     - 88.6
     - 88.8
     - 87.6
     - 87.7
     - 86.1
     - 90.2
     - 88.2
     - 90.4
     - 88.2
   * - Phase margin, common-mode loop, phase 3 (deg)
     - at least 45
     - 86.9
     - 86.3
     - 86.3
     - 85.8
     - 87.2
     - 86.1
     - 87.1
     - 86.0
     - 87.0
   * - Phase margin, offset-sampling loop, phase 1a (deg)
     - at least 45
     - 78.9
     - 90.9
     - 89.5
     - 70.0
     - 78.5
     - 92.5
     - 95.2
     - 98.5
     - 99.8
   * - Phase margin, noise-integration loop, phase 2 (deg)
     - at least 45
     - 91.2
     - 91.7
     - 89.5
     - 89.5
     - 88.0
     - 92.9
     - 90.9
     - 93.1
     - 91.0
   * - Phase margin, first-stage common-mode loop (deg)
     - at least 45 (own row)
     - 89.5
     - 91.0
     - 91.3
     - 87.6
     - 91.2
     - 91.9
     - 93.3
     - 92.3
     - 93.5
   * - Gain margin, first-stage common-mode loop (dB)
     - at least 10 (own row)
     - 23.9
     - 22.3
     - 22.9
     - 24.3
     - 21.9
     - 21.9
     - 22.4
     - 21.4
     - 22.1
   * - Phase margin, vbcm servo (deg)
     - at least 45 (own row)
     - 77.7
     - 78.1
     - 62.7
     - 67.9
     - 50.8
     - 86.1
     - 72.3
     - 86.4
     - 72.6
   * - Gain margin, vbcm servo (dB)
     - at least 10 (own row)
     - 16.2
     - 17.0
     - 16.0
     - 17.7
     - 17.0
     - 16.0
     - 15.0
     - 16.0
     - 14.9
   * - Output common mode, clocks 10 to 20 after power-up (mV)
     - at most 10
     - 4.5
     - 2.3
     - 3.8
     - 8.5
     - 7.6
     - 3.5
     - 1.1
     - 2.6
     - 2.1
   * - Noise floor, estimate (aF/rtHz)
     - at most 0.25 (stretch 0.15)
     - 0.205
     - 0.201
     - 0.226
     - 0.196
     - 0.217
     - 0.212
     - 0.235
     - 0.209
     - 0.234
   * - Open-loop gain lost with the gates 160 mV low (dB)
     - at most 3 (own row)
     - 0.42
     - 0.42
     - 1.73
     - 0.40
     - 0.57
     - 0.70
     - 1.84
     - 0.65
     - 1.46

The gain is set by the capacitors and hardly moves with the transistors. High capacitors give
25.66 to 25.72 mV/fF and low ones 34.07 to 34.14 mV/fF, so fast transistors behind high
capacitors (25.66 mV/fF at ff_rchigh_hot_1v71) are the low end of the range. The rows with the
least room are the vbcm servo's phase margin (50.8 degrees at ss_rclow_hot), the output common
mode after power-up (8.5 mV at ss_rclow_cold) and the noise floor (0.235 aF/rtHz at
ff_rchigh_hot_1v71). The noise stretch goal of 0.15 aF/rtHz is missed at every crossing, as it is
at the locked corners, and the rejection stretch goal of 26 dB is met at every crossing.

Misses of the earlier runs and their mends
------------------------------------------

The first run (commit 16f76a6, noise from commit eda4469) missed settling at four crossings and
rejection at one. The second run (commit 8bd1966, after the testbench mends) missed rejection and
noise at ff_rchigh_hot_1v71 and the vbcm servo's phase margin at ss_rclow_hot. The design notes
give each cause and fix in their section on the crossings.

.. list-table::
   :header-rows: 1

   * - Run
     - Miss
     - Cause
     - Mend
   * - 16f76a6
     - settling 0.340, 0.324, 0.306 and 0.114 % at ss_cold_1v89, ff_hot_1v71, ss_rclow_hot and
       ff_rchigh_hot_1v71
     - The testbenches start cmctl from a fit to the supply alone, and at these crossings it
       settles 0.17 to 0.19 V away, so the first kept frame was still moving.
     - The settling testbench keeps one more warm-up frame.
   * - 16f76a6
     - rejection 12.6 dB at ss_rclow_hot
     - The timer's held level started from the operating point near the top of its range, and
       the first noise integration came a frame late, in the first kept frame.
     - The testbenches start the timer's held level and ramp empty, as after power-up.
   * - 8bd1966
     - rejection 11.9 dB and noise 0.303 aF/rtHz at ff_rchigh_hot_1v71
     - The rnsf_en latch lost its state for one frame in the RNSF-on run of the rejection
       testbench. Its node drove the mode gates directly and fell while their outputs switched.
       The noise estimate uses the rejection of its own run of the same deck. Only the rejection
       run's waveforms were read.
     - The latch node drives one inverter, and buffered copies drive the mode gates.
   * - 8bd1966
     - vbcm servo phase margin 43.5 degrees at ss_rclow_hot
     - Low resistors move the servo's compensation zero up towards the crossover.
     - The zero resistor is 150 kOhm instead of 100 kOhm.

Not run
-------

* The mismatch run of the rejection at the crossings, and power, which the specification sets at
  typical.
* The extracted layouts of the drawn blocks. Sign-off judges those at the locked corners.
* Typical transistors at the ends of the ranges, temperatures inside the range, and slow
  transistors with low resistors and capacitors at 1.89 V.
* The real-number model, which is not built yet.
* The crossings with the hold capacitor on the rnsf_en latch node, which was added after the
  sign-off run of commit 85ebb6b (see the design notes). The table above is from commit f6e89f8,
  before it.
