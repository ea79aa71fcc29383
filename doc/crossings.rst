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

Every figure below is from the drawn macro, extracted flat by Magic (capacitance only), with the
loop and noise testbenches' split core on the extracted blocks, as in sign-off. Only the
testbench's kit clock buffer and sampler inverter come from their SPICE netlists, so signoff
labels the rows as met on the schematic. The noise floor is an estimate from ``.noise`` in the
held phase states, the kT/C of the sampled nodes and the rejection measured in the bench's own
run, because ngspice has no periodic noise analysis. The table is from ``signoff run
sweeps/crossings.toml -j 6`` at commit 5bbc36c, which ended in ``SIGNOFF PASS`` with every row met
at every crossing and took 46 min 30 s of wall time and 268 min of CPU, with two more simulations
of other work running on the same 8 cores.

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
     - 25.58
     - 25.59
     - 33.85
     - 33.92
     - 33.86
     - 25.58
     - 25.55
     - 25.59
     - 25.56
   * - Whole converter at +-32 fF, RNSF on (mV/fF)
     - 25 to 35
     - 25.57
     - 25.60
     - 33.77
     - 33.89
     - 33.79
     - 25.58
     - 25.52
     - 25.60
     - 25.55
   * - Settling against phases four times longer (%)
     - at most 0.1
     - 0.0069
     - 0.0103
     - 0.0227
     - 0.0066
     - 0.0142
     - 0.0217
     - 0.0028
     - 0.0082
     - 0.0137
   * - Type-A rejection (dB)
     - at least 18 (stretch 26)
     - 49.6
     - 48.0
     - 43.0
     - 46.8
     - 44.4
     - 47.3
     - 45.6
     - 47.6
     - 46.3
   * - Phase margin, differential loop, phase 3 (deg)
     - at least 55
     - 88.3
     - 88.5
     - 87.5
     - 87.5
     - 86.2
     - 89.8
     - 88.0
     - 89.9
     - 88.0
   * - Phase margin, common-mode loop, phase 3 (deg)
     - at least 45
     - 89.5
     - 88.9
     - 89.8
     - 89.3
     - 90.9
     - 88.7
     - 89.8
     - 88.5
     - 89.6
   * - Phase margin, offset-sampling loop, phase 1a (deg)
     - at least 45
     - 76.7
     - 88.5
     - 87.6
     - 68.3
     - 76.7
     - 90.3
     - 93.3
     - 96.3
     - 97.8
   * - Phase margin, noise-integration loop, phase 2 (deg)
     - at least 45
     - 90.6
     - 91.1
     - 89.2
     - 89.1
     - 87.7
     - 92.3
     - 90.4
     - 92.5
     - 90.5
   * - Phase margin, first-stage common-mode loop (deg)
     - at least 45 (own row)
     - 88.4
     - 89.7
     - 89.6
     - 86.1
     - 90.0
     - 90.5
     - 91.9
     - 90.9
     - 92.1
   * - Gain margin, first-stage common-mode loop (dB)
     - at least 10 (own row)
     - 24.1
     - 22.7
     - 23.2
     - 24.6
     - 22.4
     - 22.3
     - 22.8
     - 21.8
     - 22.5
   * - Phase margin, vbcm servo (deg)
     - at least 45 (own row)
     - 76.7
     - 77.0
     - 61.4
     - 66.6
     - 49.5
     - 85.0
     - 71.2
     - 85.3
     - 71.5
   * - Gain margin, vbcm servo (dB)
     - at least 10 (own row)
     - 17.4
     - 18.4
     - 17.6
     - 18.6
     - 18.7
     - 17.4
     - 16.6
     - 17.5
     - 16.6
   * - Output common mode with no input, clocks 10 to 20 after power-up (mV)
     - at most 10
     - 4.6
     - 7.6
     - 0.2
     - 3.7
     - 1.7
     - 6.9
     - 3.5
     - 6.0
     - 1.4
   * - Noise floor, estimate (aF/rtHz)
     - at most 0.25 (stretch 0.15)
     - 0.206
     - 0.203
     - 0.229
     - 0.199
     - 0.219
     - 0.213
     - 0.237
     - 0.211
     - 0.235
   * - Open-loop gain lost with the gates 160 mV low (dB)
     - at most 3 (own row)
     - 0.38
     - 0.37
     - 1.53
     - 0.35
     - 0.50
     - 0.61
     - 1.63
     - 0.56
     - 1.28

The gain is set by the capacitors and hardly moves with the transistors. High capacitors give
25.55 to 25.59 mV/fF and low ones 33.85 to 33.92 mV/fF, so fast transistors behind high
capacitors (25.55 mV/fF at ff_rchigh_hot_1v71) are the low end of the range, 2.2 % above the
limit. The rows with the least room are the vbcm servo's phase margin (49.5 degrees at
ss_rclow_hot), the output common mode after power-up (7.6 mV at ss_cold_1v89) and the noise
floor (0.237 aF/rtHz at ff_rchigh_hot_1v71). The noise stretch goal of 0.15 aF/rtHz is missed at
every crossing, as it is at the locked corners, and the rejection stretch goal of 26 dB is met at
every crossing. Against the schematic run of commit f6e89f8 the gain is about 0.1 mV/fF lower
behind high capacitors and 0.2 mV/fF lower behind low ones, and the servo's margin is about
1 degree lower.

Misses of the earlier runs and their mends
------------------------------------------

The run on the drawn macro missed nothing. The misses below are those of the earlier runs on the
schematics. The first run (commit 16f76a6, noise from commit eda4469) missed settling at four
crossings and rejection at one. The second run (commit 8bd1966, after the testbench mends) missed rejection and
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

* The mismatch runs of the rejection and the start-up at the crossings, and power, which the
  specification sets at typical.
* The first-stage common-mode loop in the phase-1a state, whose own rows were added to sign-off
  after the crossings configuration was written. The stability testbench prints it, but the
  crossings configuration has no row for it.
* Typical transistors at the ends of the ranges, temperatures inside the range, and slow
  transistors with low resistors and capacitors at 1.89 V.
* The real-number model, whose agreement row is set at the three locked corners.
