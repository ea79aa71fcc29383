springmass-readout datasheet
============================

springmass-readout is a fully differential switched-capacitor capacitance-to-voltage converter
on SKY130 for a differential MEMS accelerometer. It converts one sample per 250 kHz clock period
and delivers a differential voltage that is valid at the end of each period, for a 1 pF sampling
stage. Each sense electrode sits on 2 pF of parasitics, so in a plain converter the kT/C charge
frozen on the summing nodes at reset sets the noise floor. We measure that charge in a second
phase, while the sensor drive is idle, and subtract it in the third phase through a cross-coupled
capacitor. This is reset noise sampling feedforward (RNSF), and it can be turned off with a pin.

=======================================================  ==============================
Key figure (typical corner, extracted macro)             Value
=======================================================  ==============================
Conversion gain                                          29.32 mV/fF
Input range                                              +-32 fF per side (+-8 g)
Noise floor, estimate, RNSF on                           0.216 aF/rtHz
Type-A rejection by RNSF                                 45.7 dB
Power at 1.8 V                                           303 uW
Supply, temperature                                      1.71 to 1.89 V, -20 to 85 C
=======================================================  ==============================

The measured figures in this table come from the CI run of commit d81d957, described under
Results.

How it works
------------

The converter contains five blocks: a two-stage Miller amplifier, a switched-capacitor
common-mode feedback (CMFB), the RNSF network of switches and capacitors, a three-phase clock
generator and a bias tree.

::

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

A frame starts at the rising clock edge. Phases 1 and 2 share the clock's high half and phase 3
is its low half. The clock generator times phase 1 from a ramp against the length of the previous
low half, so every phase scales with the clock period and none depends on absolute currents or
capacitor values.

Phase 1 (autozero, then reset)
   In phase 1a the first stage is autozeroed onto the offset-sampling capacitor COSA, with the
   summing node held at vref. In phase 1b the summing node is reset to vrst and released. The
   reset freezes a kT/C charge on the summing node, and any error on vrst is frozen in the same
   way. The summing node holds about 3.4 pF (3.375 pF at tt in the noise testbench at commit
   13f2c8c, schematic). The outputs are shorted together through phase 1 so that the second stage does
   not slew while the first stage is autozeroed.

Phase 2 (noise integration)
   The summing node floats and the loop closes through CNI, which takes the frozen charge. The
   output moves by that charge over CNI, and with RNSF enabled the cross-coupled capacitor CNC
   stores the opposite output's step. The sensor drive (rotor) stays at vref, so no signal
   enters.

Phase 3 (amplify)
   The rotor falls from vref to vss and CI integrates the signal charge. CNI returns its charge
   to the summing node, and CNC delivers the same charge with the opposite sign. With CNC equal
   to CNI the frozen charge cancels in the differential output and only a common-mode part is
   left, which the CMFB absorbs. valid is high in phase 3 and falls before the internal switches
   open, so the next stage samples the settled output.

The differential output at the end of phase 3 is::

   Vout = (2 dC (vref + dVcm) + (Qp - Qn)(1 - CNC/CNI)) / CI

where dC is the change of each sensor capacitor, Qp and Qn are the charges frozen at reset and
dVcm is the common-mode step of the summing nodes in phase 3. The step comes from the rotor
stepping down while CCM steps up, and it was -46.3 mV at tt in the noise testbench at commit
13f2c8c on the schematic. With RNSF disabled CNC stays parked, phase 2 is an idle wait and the
converter behaves as a conventional one.

The phase lengths below are from the settling testbench at tt (``make curves``, commit
cba1c4c), which runs the same frames at 250 kHz and with phases four times longer. Phases 1 and 2
are the medians that the testbench prints, and phase 3 is read as the time that valid is high.

===================  ===========  ============
Phase                250 kHz      62.5 kHz
===================  ===========  ============
1 (1a and 1b)        633 ns       2426 ns
2                    1331 ns      5538 ns
3 (valid high)       1971 ns      7971 ns
===================  ===========  ============

Pins
----

=============  ==========  ===================================================================
Pin            Direction   Description
=============  ==========  ===================================================================
vdd, vss       supply      1.71 to 1.89 V
inp, inn       input       sense electrodes (summing nodes)
rotor          output      sensor drive, vref in phases 1 and 2, vss in phase 3
vref           input       0.6 V drive reference
vrstp, vrstn   input       summing-node reset references, tied to vref in the application
ibias          input       5 uA into the pin
clk            input       250 kHz, 50 % duty
rnsf_en        input       1 enables RNSF, latched at the end of phase 1a for the rest of the
                           frame
outp, outn     output      differential output, valid at the end of phase 3
valid          output      high in phase 3, for the next stage's sampler
=============  ==========  ===================================================================

vrstp and vrstn are separate only so that a one-sided reset error can be applied in test.

Operating conditions
--------------------

The testbenches drive the converter under the conditions below, and every result in this
datasheet was obtained under them.

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply
     - 1.71 to 1.89 V
   * - Temperature
     - -20 to 85 C
   * - Clock
     - 250 kHz, 50 % duty, through a kit buffer. The settling testbench also runs 62.5 kHz.
   * - vref
     - 0.6 V through 1 kOhm
   * - ibias
     - 5 uA, with 10 MOhm in parallel
   * - Sensor, per side
     - 550 fF static capacitance, moving by 4 fF/g in opposite directions on the two sides
       (+-32 fF at +-8 g)
   * - Electrode parasitics
     - 2 pF to ground per electrode (600 fF of sensor, 1.2 pF of ESD, 200 fF of pad)
   * - Input common mode
     - static charge can shift the summing nodes by up to 160 mV
   * - Load
     - each output drives a kit transmission gate onto a 1 pF MIM sampler that valid controls
   * - Output common mode
     - vdd/2

The corners are tt (1.8 V, 27 C), slow (ss, 1.71 V, -20 C, resistors and capacitors high) and
fast (ff, 1.89 V, 85 C, resistors and capacitors low).

Results
-------

Every figure in this section comes from the ``signoff run`` inside CI on a clean clone of
commit d81d957. In that run the converter is the drawn macro, extracted flat by Magic
(capacitance only): the five blocks and every wire between them. We call this the extracted
macro below. The loop and noise testbenches hold the phase lines in a split copy of the core that
wires the five extracted blocks without the wiring between them (extracted blocks below), because
they break the loops at the gates and cmctl. signoff labels the rows as met on the schematic,
because the testbench's kit clock buffer and sampler inverter come from their SPICE netlists. The
noise floor is an estimate from ``.noise`` in the held phase states, the kT/C of the sampled nodes
and the measured rejection, with every charge referred through the conversion gain of the same
corner, because ngspice has no periodic noise analysis.

.. list-table::
   :header-rows: 1
   :widths: 34 16 8 8 8 26

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Source
   * - Conversion gain, fitted over -20 to +20 fF (mV/fF)
     - 25 to 35
     - 29.32
     - 25.58
     - 33.87
     - extracted macro
   * - Whole converter at +-32 fF, RNSF on (mV/fF)
     - 25 to 35
     - 29.31
     - 25.57
     - 33.85
     - extracted macro
   * - Settling against phases four times longer (%)
     - at most 0.1
     - 0.004
     - 0.007
     - 0.016
     - extracted macro
   * - Type-A rejection (dB)
     - at least 18
     - 45.7
     - 49.6
     - 43.6
     - extracted macro
   * - Type-A rejection, 8 mismatch samples at tt, worst (dB)
     - at least 18
     - 44.3
     -
     -
     - extracted macro, fixed seeds
   * - Phase margin, differential loop, phase 3 (deg)
     - at least 55
     - 87.8
     - 88.3
     - 87.5
     - extracted blocks
   * - Phase margin, common-mode loop, phase 3 (deg)
     - at least 45
     - 89.1
     - 89.5
     - 89.6
     - extracted blocks
   * - Phase margin, offset-sampling loop, phase 1a (deg)
     - at least 45
     - 88.5
     - 76.7
     - 92.1
     - extracted blocks
   * - Phase margin, noise-integration loop, phase 2 (deg)
     - at least 45
     - 90.0
     - 90.6
     - 89.2
     - extracted blocks
   * - Output common mode with no input, clocks 10 to 20 after power-up (mV)
     - at most 10
     - 3.6
     - 4.6
     - 2.2
     - extracted macro
   * - Output common mode with no input, 8 fixed-seed mismatch samples at tt, worst (mV)
     - at most 10 (project's own row)
     - 6.5
     -
     -
     - extracted macro, these eight seeds only; some other mismatch samples exceed 10 mV
   * - Noise floor, 1 kHz band (aF/rtHz)
     - at most 0.25
     - 0.216
     - 0.206
     - 0.227
     - estimate, extracted blocks
   * - Power (uW)
     - at most 700 at tt
     - 303
     -
     -
     - extracted macro
   * - Open-loop gain lost with the gates 160 mV low (dB)
     - at most 3 (project's own row)
     - 0.51
     - 0.38
     - 1.20
     - extracted blocks
   * - First-stage common-mode loop, phase 3, phase / gain margin (deg, dB)
     - at least 45 / 10 (project's own rows)
     - 89.4 / 23.0
     - 88.4 / 24.1
     - 89.7 / 23.0
     - extracted blocks
   * - First-stage common-mode loop, phase 1a, phase / gain margin (deg, dB)
     - at least 45 / 10 (project's own rows)
     - 68.3 / 33.0
     - 72.9 / 30.1
     - 65.1 / 33.0
     - extracted blocks
   * - vbcm servo, phase / gain margin (deg, dB)
     - at least 45 / 10 (project's own rows)
     - 69.7 / 18.0
     - 76.7 / 17.4
     - 61.6 / 17.6
     - extracted blocks
   * - Frame model's gain against the transistors (%)
     - at most 3
     - 0.61
     - 0.48
     - 0.80
     - model against the extracted macro

Every row above is met at every corner, and signoff's verdict for the converter in that run is
SIGNOFF PASS. Mismatch was simulated for the rejection and the start-up, over the same eight
fixed-seed samples at tt. The start-up's 10 mV holds for those eight seeds only: some other
mismatch samples of the drawn macro miss it.

Two figures of the typical corner come from the gain testbench run by ``make curves`` at commit
cba1c4c on the extracted core of that time (the amplifier, CMFB and RNSF network extracted, the
clock generator and bias tree as schematics). They are not sign-off rows.

==============================================  ===============
Figure at tt                                    Value
==============================================  ===============
Offset, untrimmed, no mismatch                  +0.48 mV
Largest deviation from the fitted line          0.0032 % of span
==============================================  ===============

The offset includes no mismatch, and no offset figure over mismatch has been run.

Stretch goals
-------------

The specification sets two stretch goals, which are printed and gate nothing.

================================  =============  ==============================================
Stretch goal                      Limit          Result
================================  =============  ==============================================
Noise floor                       0.15 aF/rtHz   missed: 0.206 to 0.227 at the three corners,
                                                 0.199 to 0.237 at the crossings
Type-A rejection                  26 dB          met: 43.6 dB lowest at the three corners,
                                                 44.3 dB worst mismatch sample at tt,
                                                 43.0 dB lowest at the crossings
================================  =============  ==============================================

The corner figures are from the CI run of commit d81d957 (extracted macro), the crossing figures
from the crossings run of commit 5bbc36c (extracted macro), described below.

Crossings of the ranges
-----------------------

The three corners tie each process to one end of the supply and temperature ranges. We also ran
the whole-converter testbenches and the noise estimate once at nine crossings: slow transistors
cold with high resistors and capacitors at both supplies, slow transistors at 1.71 V with low
resistors and capacitors cold and hot, fast transistors hot at 1.71 V with low resistors and
capacitors, and fast transistors with high resistors and capacitors at both supplies and both
ends of the temperature range. The run is ``signoff run sweeps/crossings.toml`` at commit 5bbc36c
on the extracted macro, and it ended with every row met. The table gives the worst figure of
each row over the nine crossings.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - Conversion gain (mV/fF)
     - 25 to 35
     - 25.55 and 33.92
     - ff, high R and C, 85 C, 1.71 V and ss, low R and C, -20 C, 1.71 V
   * - Whole converter at +-32 fF (mV/fF)
     - 25 to 35
     - 25.52 and 33.89
     - the same two crossings
   * - Settling (%)
     - at most 0.1
     - 0.0227
     - ff, low R and C, 85 C, 1.71 V
   * - Type-A rejection (dB)
     - at least 18
     - 43.0
     - ff, low R and C, 85 C, 1.71 V
   * - Phase margin, differential / common-mode loop (deg)
     - at least 55 / 45
     - 86.2 / 88.5
     - ss, low R and C, 85 C, 1.71 V / ff, high R and C, -20 C, 1.89 V
   * - Phase margin, offset-sampling / noise-integration loop (deg)
     - at least 45
     - 68.3 / 87.7
     - ss, low R and C, -20 C, 1.71 V / ss, low R and C, 85 C, 1.71 V
   * - First-stage common-mode loop, phase / gain margin (deg, dB)
     - at least 45 / 10
     - 86.1 / 21.8
     - ss, low R and C, -20 C, 1.71 V / ff, high R and C, -20 C, 1.89 V
   * - vbcm servo, phase / gain margin (deg, dB)
     - at least 45 / 10
     - 49.5 / 16.6
     - ss, low R and C, 85 C, 1.71 V / ff, high R and C, 85 C, 1.71 V
   * - Output common mode with no input after power-up (mV)
     - at most 10
     - 7.6
     - ss, high R and C, -20 C, 1.89 V
   * - Noise floor, estimate (aF/rtHz)
     - at most 0.25
     - 0.237
     - ff, high R and C, 85 C, 1.71 V
   * - Open-loop gain lost with the gates 160 mV low (dB)
     - at most 3
     - 1.63
     - ff, high R and C, 85 C, 1.71 V

The gain is set by the capacitors and hardly moves with the transistors, so fast transistors
behind high capacitors give the lowest gain. The rows with the least room are the vbcm servo's
phase margin, the output common mode after power-up and the noise floor. The crossings were not
run with the mismatch samples.

Curves
------

The three curves are drawn by ``make curves``, which runs the gain, settling and stability
testbenches at tt and plots their waveform files. The figures here are from commit cba1c4c, on
the extracted core of that time (the amplifier, CMFB and RNSF network extracted, the clock
generator and bias tree as schematics). They were not drawn again on the macro.

.. image:: gain.png
   :alt: Differential output against dC with the fitted line and its residuals

Differential output at the end of phase 3 against the change of each sensor capacitor, gain
testbench at tt, commit cba1c4c, extracted core. The fit gives 29.35 mV/fF and an offset of
+0.48 mV, and no point lies more than 40 uV from the line.

.. image:: settling.png
   :alt: Differential output over frames of alternating full-scale steps, and the distance from the final level over phase 3

Alternating +32 and -32 fF frames at 250 kHz, settling testbench at tt, commit cba1c4c,
extracted core. The top panel shows the differential output and the samples that the settling
row keeps. The lower panel shows, for each kept frame, the distance of the output from its level
10 ns before valid falls. In the last 2 ns, as valid falls and the samplers' switches open, the
differential output moves by about 0.7 mV in this run and by about the same in the run with
phases four times longer, so the curve stops 10 ns before the edge. The output comes within
0.1 % of its final level about 0.95 us into phase 3 and lies 0.0047 % from the run with longer
phases.

.. image:: loop_gain.png
   :alt: Magnitude and phase of the differential loop gain with the crossover and phase margin marked

Differential loop gain T with the switches held in the third-phase state, stability testbench
at tt, commit cba1c4c, extracted core. The loop crosses over at 1.15 MHz with 88.0 degrees of
phase margin, and the phase reaches -180 degrees near 96 MHz, 43.4 dB below unity. The loop gain
at 1 kHz is 49.9 dB.

Layout
------

The converter is one macro of 468.0 x 220.6 um, drawn by a short klayout.db script per block and
one that places the blocks and writes out every wire between them. The clock generator sits
above the RNSF network so that its 19 phase lines drop straight onto the network's switches. The
amplifier sits right of the network behind a 12 um channel in which the gate pair runs on met4
over a met3 vss plane, with the first-stage and output pairs below the plane. The extracted
coupling from a gate to either output is under 0.005 fF. The CMFB sits right of the amplifier and
the bias tree above it, and two met3 rings carry vss (outside) and vdd (inside).

.. image:: layout.png
   :alt: The drawn macro

The drawn macro as built by ``make layout`` and rendered by ``make picture`` at commit d81d957:
the clock generator (top left) above the RNSF network, the amplifier (centre), the bias tree above
it and the CMFB (right).

======  ========================================================  =======
Edge    Pins                                                      Layer
======  ========================================================  =======
left    inp, inn                                                  met4
left    rotor, vref, vrstp, vrstn                                 met2
left    vss (outer ring), vdd (inner ring)                        met3
top     clk, rnsf_en, ibias                                       met4
right   outp, outn, valid                                         met2
======  ========================================================  =======

Each drawn block and the macro pass their own configuration in the CI run of commit d81d957: no
error in the kit's KLayout deck or in Magic's full rules, an LVS match in netgen, and one row on
the extracted block alone.

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Own row
     - Limit
     - tt
     - slow
     - fast
   * - amplifier
     - 162.0 x 83.3
     - open-loop differential gain (dB)
     - at least 88.3
     - 93.0
     - 94.0
     - 91.3
   * - cmfb
     - 65.9 x 59.6
     - share of a common-mode error removed by one refresh
     - 0.72 to 0.78
     - 0.729
     - 0.731
     - 0.726
   * - rnsf_network
     - 188.0 x 76.0
     - CI seen by the outputs, over the schematic's CI
     - 0.991 to 1.011
     - 1.008
     - 1.007
     - 1.009
   * - clock_generator
     - 190.0 x 69.6
     - shortest gap between phase lines that must not overlap (ns)
     - at least 10
     - 21.4
     - 27.7
     - 16.6
   * - bias_tree
     - 181.4 x 28.0
     - vcmo less vdd/2 (mV)
     - -20 to 20
     - -1.17
     - -1.26
     - -1.06
   * - macro
     - 468.0 x 220.6
     - conversion gain over -20 to +20 fF, extracted as a whole (mV/fF)
     - 25 to 35
     - 29.32
     - 25.58
     - 33.87

Departures from the starting values
-----------------------------------

The specification gives starting values for the clock and the capacitors. The design departs from
them as below. The reasons are recorded in more detail in the design notes and the design review
record.

.. list-table::
   :header-rows: 1
   :widths: 18 20 24 38

   * - Item
     - Starting value
     - In the design
     - Reason
   * - Clock
     - the reference design's 100 kHz
     - 250 kHz
     - The specification asks for two and a half times the reference design's rate, so that a
       later decimator has room to work. Phase 3 is then only about 1.95 us long, which sets the
       amplifier's sizing below.
   * - Capacitor device
     - the reference design's capacitors, in its own process
     - the kit's sky130_fd_pr__cap_mim_m3_1 for every capacitor
     - Resistors and capacitors must be the kit's where it has them. The MIM's corners move a
       40 fF square by +16 and -15 %, and that spread sets most of the gain spread. CI is
       therefore one square plate, since CI split into units would widen the spread past the
       gain window. The array units carry a minimum top-plate pad so that the extracted coupling
       does not add to CI (design notes, section RNSF network layout).
   * - Amplifier sizing
     - (plan) 480 uS per input device, 1.1 pF Miller capacitor
     - about 840 uS from a pfet_01v8_lvt pair, 0.85 pF Miller capacitor, sized by gm/ID
     - Phase 3 must settle to 0.1 % in 1.95 us at every corner, so the closed-loop poles' real
       part times 1.95 us must be at least 8 and the loop must cross over at 0.8 MHz or more at
       the fast corner. The lvt pair reaches a gm/ID of only about 14 at 85 C, and the feedback
       factor is 0.0077 at the fast corner, so 1.1 pF would have needed more than 160 uA.
   * - CI, CNI, CNC
     - 40 fF each, scaled together
     - 37.5 fF each, one 4.18 um square
     - CI sets the gain, and the common-mode step of the summing nodes in phase 3 (-46 mV at tt)
       takes its share of the 0.6 V drive. 37.5 fF centres the gain at about 29.4 mV/fF so that
       the slow and fast corners stay inside 25 to 35 mV/fF. CNI equals CI so that the phase-2
       step stays inside the output range, and CNC equals CNI because the cancellation depends
       only on their ratio.
   * - COSA
     - 4 pF
     - 4 pF per side, four 1 pF units
     - unchanged
   * - CCM
     - 300 fF
     - 300 fF per side
     - unchanged
   * - CH
     - 1 pF
     - no separate capacitor, the Miller capacitor takes its role
     - In the reference design CH is the band-limiting load of a single-stage amplifier. In this
       two-stage Miller amplifier the Miller capacitor, from each first-stage output through the
       nulling resistor to its output in every phase, sets the band and the sampled amplifier
       noise instead (design review, second review, case 2).
   * - CMFB refresh ratio
     - (plan) at least 0.31
     - 0.75, from 600 fF refresh and 200 fF sense capacitors, with 2 pF on vbcm
     - After power-up cmctl starts more than 0.6 V from its settled level. With a ratio of 0.43
       the output common mode was still 53 mV off at the tenth clock, against the 10 mV limit.
       The 2 pF on vbcm keeps the refresh capacitors' precharge from kicking the replica servo.

A few smaller changes from the plan concern the user less. The nulling resistors use the kit's
0.69 um high-resistance poly, which is the narrowest width the kit draws and extracts. The vbcm
servo's zero resistor is 150 kOhm, for margin at slow transistors with low resistors. The
rnsf_en latch is transparent through phase 1a and closed from phase 1b to the next frame, so a
change of mode never moves CNC inside phase 3.

Application notes
-----------------

The gain depends a little on the sensor. In the gain testbench on the schematic (commit 1cd69c2)
10 % more static capacitance lowered the gain by 1.7 %, and 10 % more electrode parasitic raised
it by 0.5 %. The gain row is judged at the nominal sensor, and the worst 10 % pairing still meets
it with 1.1 % to spare at the slow corner and 0.9 % at the fast one.

A mismatch between the parasitic capacitances of the two electrodes appears as an offset. In
phase 3 both summing nodes step down by about 45 mV in common mode, and each electrode's
parasitic carries its own share of that step into CI. In the gain testbench at tt on the
extracted core (commit c5ac391), 100 fF more on the inp electrode alone moved the offset by
-116.1 mV, which is -3.96 fF of input. At the same rate 10 fF of mismatch would give about
0.4 fF. Only the 100 fF case was run.

With nominal devices the output common mode is within 10 mV of vdd/2 from the tenth clock after
power-up. With mismatch it can lie more than 10 mV from vdd/2 (see Not verified). rnsf_en can
change at any time, and it takes effect in the first frame whose phase 1a ends after the change.
Block runs of the clock generator toggled rnsf_en in every phase at tt, slow and fast at 250 kHz
without a glitch (design notes, section Clock generator). The toggle was not run at 62.5 kHz.

Real-number model
-----------------

The frame model is a real-number SystemVerilog description of one conversion, run in Verilator.
Each summing node is a floating island from the opening of the reset switch to the end of
phase 3, so the model solves the charge balance of each island, the charge frozen on each gate at
the end of the autozero and the amplifier's finite gain once per phase, and lets each phase
settle with one closed-loop time constant. It draws seeded kT/C charges where the switches freeze
them (the gate at the end of the autozero, the summing node at the end of the reset, CNC's plate
b at the end of phase 2) and adds the amplifier's noise sampled at the ends of phases 2 and 3.
Its parameters come from block runs at the same corner: the extracted RNSF network held in the
phase-2 and phase-3 states gives CI, CNI, CNC, CCM, COSA and the summing-node totals, and the
extracted amplifier under each phase's load gives the open-loop gain, the closed-loop time
constants, the gate capacitance and the sampled noise. The model testbench then runs the gain
testbench on transistors in its own folder, and the agreement row holds the two gains within
3 %.

=======================================  =======  =======  =======  ==========
Figure (make spectra, commit cba1c4c)    tt       slow     fast     Source
=======================================  =======  =======  =======  ==========
Model conversion gain (mV/fF)            29.52    25.72    34.16    model
Transistor conversion gain (mV/fF)       29.35    25.60    33.90    extracted
Gain error, at most 3 (%)                0.58     0.46     0.77     both
Model rejection (dB)                     51.0     53.1     47.9     model
Model settling error (%)                 0.0001   0.00002  0.0011   model
Amplifier open-loop gain (dB)            93.0     94.0     91.3     extracted
Phase-3 closed-loop time constant (ns)   144      125      171      extracted
=======================================  =======  =======  =======  ==========

The transistor figures in this table are from the model testbench's own run of the gain
testbench. The open-loop gain and the time constant are parameters that the model testbench
reads from the extracted amplifier, closed with the feedback factor of the extracted network.

The model's gain sits 0.5 to 0.8 % above the transistors'. Its rejection is limited by the
phase-2 loop gain and comes out about 3 dB above the transistors'. The model leaves out the
switches' charge injection and the amplifier's nonlinearity, and we have not split either gap
between them.

The long spectra below are 2^16 frames of the model at each corner with RNSF on and off (fixed
seed), from ``make spectra``, which also runs the noise testbench for the estimate beside them.

=======  ===================  ==========  ===================  ==========
Corner   RNSF on, model       estimate    RNSF off, model      estimate
=======  ===================  ==========  ===================  ==========
tt       0.209                0.213       0.607                0.748
slow     0.200                0.204       0.542                0.621
fast     0.220                0.223       0.688                0.858
=======  ===================  ==========  ===================  ==========

Floors in aF/rtHz over the 1 kHz band, model and noise testbench of ``make spectra`` at commit
cba1c4c on the extracted core.

.. image:: spectra.png
   :alt: Input-referred spectra of the frame model with RNSF on and off at tt, slow and fast

With RNSF on the model and the estimate agree within about 2 %. With RNSF off the model lies
13 to 20 % under the estimate, because it draws the autozero error as kT/C alone, while the
estimate's reading of the held autozero state also holds the first stage's own noise in its
unity-gain loop (design notes, section Frame model). The spectra are white, as every charge is
sampled once per frame.

Not verified
------------

* The noise floor is an estimate, not a periodic noise analysis.
* Mismatch was run for the rejection and the start-up, with eight fixed-seed samples at tt.
  Some mismatch samples other than those eight miss the start-up's 10 mV: their output common
  mode settles more than 10 mV from vdd/2. Offset and gain over mismatch have not been run.
* The loop and noise testbenches simulate the extracted blocks without the few fF of wiring
  between them, because they break the loops inside the macro.
* The frame model's settling is one exponential per phase, and its gain leaves out switch charge
  injection and the amplifier's nonlinearity. Its RNSF-off floor leaves out the first stage's
  own noise in the autozero.
