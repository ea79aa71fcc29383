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
busy. The configuration sits outside ``signoff/`` so that CI never picks it up. It includes no
locked limits, because their corners would be added to its own, and repeats the specification's
rows instead. Power, the typical-only function row and the mismatch run of the rejection are set
at the typical corner, so they are left out.

Results
-------

Every figure below is from the schematic netlists with estimated wire loads. No block is drawn
yet, so none is from an extracted layout. All rows but noise are from ``make crossings`` at
commit 16f76a629d6d797fa0303fd6a7337e16aea7f1df, which took 26 min 25 s of wall time on four
cores. The configuration had no noise bench then. The noise row is from
``signoff sim sweeps/crossings.toml noise -j 4`` at commit
eda44691c3ee45f84af33aab90f431fa397d3249, which only added that bench and its rows, and took
6 min 54 s. The noise floor is an estimate from ``.noise`` in the held phase states, the kT/C of
the sampled nodes and the rejection measured in the bench's own run, because ngspice has no
periodic noise analysis.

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
     - 34.09
     - 25.71
     - 25.66
     - 25.72
     - 25.68
   * - Whole converter at +-32 fF, RNSF on (mV/fF)
     - 25 to 35
     - 25.70
     - 25.70
     - 34.03
     - 34.12
     - 34.06
     - 25.70
     - 25.67
     - 25.72
     - 25.67
   * - Settling against phases four times longer (%)
     - at most 0.1
     - 0.011
     - 0.340 miss
     - 0.324 miss
     - 0.016
     - 0.306 miss
     - 0.009
     - 0.114 miss
     - 0.016
     - 0.059
   * - Type-A rejection (dB)
     - at least 18 (stretch 26)
     - 54.7
     - 52.2
     - 45.4
     - 51.8
     - 12.6 miss
     - 51.6
     - 49.0
     - 51.8
     - 49.0
   * - Phase margin, differential loop, phase 3 (deg)
     - at least 55
     - 88.6
     - 88.8
     - 87.6
     - 87.6
     - 86.1
     - 90.2
     - 88.1
     - 90.3
     - 88.2
   * - Phase margin, common-mode loop, phase 3 (deg)
     - at least 45
     - 86.9
     - 86.3
     - 86.4
     - 85.9
     - 87.3
     - 86.1
     - 87.1
     - 86.0
     - 87.0
   * - Phase margin, offset-sampling loop, phase 1a (deg)
     - at least 45
     - 78.8
     - 90.8
     - 89.4
     - 69.9
     - 78.4
     - 92.4
     - 95.1
     - 98.4
     - 99.7
   * - Phase margin, noise-integration loop, phase 2 (deg)
     - at least 45
     - 91.2
     - 91.7
     - 89.4
     - 89.5
     - 87.9
     - 92.8
     - 90.8
     - 93.0
     - 90.9
   * - Output common mode, clocks 10 to 20 after power-up (mV)
     - at most 10
     - 4.3
     - 2.2
     - 3.2
     - 8.4
     - 6.7
     - 3.6
     - 1.3
     - 2.3
     - 2.1
   * - Noise floor, estimate (aF/rtHz)
     - at most 0.25 (stretch 0.15)
     - 0.178
     - 0.173
     - 0.189
     - 0.172
     - 0.242
     - 0.181
     - 0.194
     - 0.179
     - 0.193
   * - Open-loop gain lost with the gates 160 mV low (dB)
     - at most 3 (project's own row)
     - 0.42
     - 0.42
     - 1.73
     - 0.40
     - 0.57
     - 0.70
     - 1.84
     - 0.65
     - 1.46

The run ended in ``SIGNOFF FAIL`` with five misses, four on settling and one on rejection. The
figures of ss_cold_1v71 equal those of the slow corner in the CI run of commit 2f55b30 to the
printed digits. The rejection stretch goal of 26 dB is met everywhere but at ss_rclow_hot, and
the noise stretch goal of 0.15 aF/rtHz is missed at every crossing, as it is at the locked
corners. The noise figure at ss_rclow_hot uses the 12.6 dB rejection of that corner, so it is
pessimistic for the reason given below.

The gain is set by the capacitors and hardly moves with the transistors. High capacitors give
25.66 to 25.72 mV/fF and low ones 34.07 to 34.14 mV/fF, so fast transistors behind high
capacitors (25.66 mV/fF at ff_rchigh_hot_1v71) are the low end of the range. The rows that pass
with the least room are the offset-sampling margin (69.9 degrees) and the output common mode
after power-up (8.4 mV), both at ss_rclow_cold.

Misses
------

Both misses come from the testbenches' start state and sit in the first frame that the measure
keeps. Neither is mended yet, so the crossings stay open.

Settling at ss_cold_1v89, ff_hot_1v71, ss_rclow_hot and ff_rchigh_hot_1v71
   The testbenches start cmctl at 0.461 + 1.97 (vdd - 1.71) V, a fit that follows the supply
   alone and suits the locked corners. The level that cmctl settles to also follows temperature.
   The stability testbench of the same run found it at 0.46 V at 1.71 V and -20 C, near 0.64 V
   at 1.71 V and 85 C and at 1.89 V and -20 C, and at 0.81 V at 1.89 V and 85 C, for either
   process. At the four corners that miss, cmctl starts 0.17 to 0.19 V away from it. The output
   common mode is then still 66 to 82 mV off in the first frame that the measure keeps, and the
   differential sample of that frame differs from the slow run's by 0.9 to 3.5 mV. From the next
   frame on the two runs agree within 0.6 mV (0.05 %) at every crossing. A copy of the settling
   deck with cmctl started at the level found by the stability testbench, and nothing else
   changed, gave 0.024 to 0.040 % at the four corners (schematic, same commit, deck not
   committed). A start level of 0.461 + 0.98 (vdd - 1.71) + 0.00168 (T + 20) V fits all nine
   crossings within 12 mV.

Rejection at ss_rclow_hot
   The ramp timer of the clock generator starts from the operating point, where the ramp current
   has charged the held level towards the top of its range, because the source feeds it while the
   clock is low and nothing discharges it. The clear window of about 10 ns at the start of each low
   half then brings it down, and the timer runs normally once the held level is within the ramp's
   reach. At ss_rclow_hot the held level starts higher, each window removes less and the ramp
   reaches less far, so this takes one frame more than at the other crossings. A copy of the gain
   deck with the timer's nodes saved (schematic, same commit, deck not committed) showed the held
   level starting at 1.25 V and the ramp topping out at 0.72 V there, against 1.11 V and 0.80 V at
   ss_rclow_cold. The phase lines saved by the settling testbench show the first phase 2 at 15.3 us
   at ss_rclow_hot and at 11.4 us or earlier at the other crossings. The frame sampled at 14 us,
   the first that the rejection measure keeps, has no noise integration, so RNSF cannot act in it
   and the RNSF-on output moves there by 188 mV, as much as with RNSF off. From the next frame on
   the RNSF-on shift is 0.8 to 1.3 mV, and the same waveforms measured with four warm-up frames
   give 46.8 dB. After a real supply ramp the held level starts from zero. A copy of the startup
   deck at ss_rclow_hot with the phase lines saved showed phase 2 from the first clock (schematic,
   same commit, deck not committed).

Not run
-------

* The mismatch run of the rejection at the crossings, and power, which the specification sets at
  typical.
* Any extracted layout, because no block is drawn yet.
* Typical transistors at the ends of the ranges, temperatures inside the range, and slow
  transistors with low resistors and capacitors at 1.89 V.
* The real-number model, which is not built yet.
