Design notes
============

Each entry is a failure met while building the converter, with its cause and the fix. Figures
are from schematic simulations at the corner named.

Amplifier
---------

Gain-bandwidth came out at 59 MHz instead of about 100 MHz
   Stage 2 ran at 5 uA per side, so its Miller admittance was comparable to stage 1's output
   conductance of about 26 uS. Stage 2 now runs at about 14 uA per side, a small cross-coupled
   pair cancels about 30 % of stage 1's output conductance, and Cc is 0.85 pF.

Stage-1 common-mode loop had 30 degrees of margin and 5 dB of gain margin
   The Miller capacitors make the first-stage node look resistive, so the loop crossed over past
   the load-gate pole. Only about 20 % of the load current is now steered by the sense loop, and
   the loads are L = 4 um, which gives about 18 dB of gain margin.

Output common mode 0.73 V off at the slow and fast corners
   The kit scales its corner threshold shift with instance width, so a wide multi-finger device
   does not track a one-finger replica. Every device that is ratioed against another is now an
   m-multiple of one unit.

Mirror ratios off by 8 to 75 %
   Narrow-width effect in 1.8 to 3 um wide PMOS devices. Unit copies are used throughout, and the
   fixed current source is one wide 10.3/2 device whose current stays flat over the corners.

vbcm 8.8 mV off at the fast corner
   Systematic offset of a short lvt servo pair with its drains at different voltages. The pair and
   its mirror are now L = 4 um, which leaves 2.3 mV.

vbcm servo had 3.5 dB of gain margin
   A flat gain region above the nulling-resistor zero. The servo current was cut to 0.6 uA,
   which gives 12 to 19 dB.

We departed from the plan's 480 uS and 1.1 pF
   The lvt input pair reaches only gm/ID of about 14 at 85 C, and beta with the kit's MIM CI and
   the pair's gate capacitance behind COSA is 0.0077 at the fast corner. A 0.8 MHz crossover there
   with 1.1 pF would have needed more than 160 uA, so the pair runs at about 840 uS with
   Cc = 0.85 pF. The Miller capacitor also takes the role of CH (see the review record).

Clock generator
---------------

First version too slow to simulate
   Two comparators, three current sources, seven RC delay cells and a buffer behind every gate
   made 273 transistors and about 9 s of CPU per frame. One time-shared current source, one
   comparator whose ramp restarts at the 1a/1b split, bare RC taps and sized gates driving the
   outputs brought it to 170 transistors.

Comparator input pair in triode
   The NMOS load gate voltage sat almost at the tail voltage, so the gain was near 1, the offset
   17 mV and the delay 65 ns. The pair's well is tied to vdd, so body effect lifts the tail.

Comparator offset of 19 mV sigma under mismatch
   Small loads in weak inversion. Loads W/L = 0.84/4 in strong inversion, pair 4/2, tail 3 uA
   give 3.2 mV sigma over 12 seeds and 29 ns of delay.

Phases 5 to 10 % long
   The larger pair added about 22 fF to the ramp node. The restart capacitor is drawn 22 fF
   smaller.

rnsf_en latch stuck at the slow corner
   A weak L = 1 um keeper beat the transmission gate and the latch sat at 0.64 V. The feedback is
   now clocked through a transmission gate.

1 ns race at the falling clock edge
   az and rst were gated by the 10 ns delayed clock while the latches' delayed copies switched at
   the same moment. They are gated by the undelayed clock.

Comparator crossing erased before it latched
   Resetting C_A and the ramp straight from the latch removed the crossing before the latch had
   flipped, and at the fast corner and 62.5 kHz phase 1b doubled. C_A is reset from the 30 ns
   copy of the phase-1 end, and the ramp from the delayed copies.

The rnsf_en latch is transparent through phase 1a
   We departed from an edge-triggered latch at the start of phase 1. CNC is parked through
   phase 1, so a change of rnsf_en inside 1a moves nothing, and the latch is closed from 1b to the
   next frame, so CNC never moves inside phase 3. Block runs toggled rnsf_en in phases 1a, 1b, 2
   and 3 at tt, slow and fast at 250 kHz with no glitch on the n-lines. The toggle was not run
   at 62.5 kHz.

Held level locked up after a long low clock
   A frame with no crossing left C_A charged, and a long low clock could push it past what the
   ramp reaches. C_A is now discharged for the first 10 ns of every low half.

Converter and testbenches
-------------------------

No model for the transmission-gate PMOS
   pfet_01v8_lvt has no model under L = 0.35 um. Every lvt PMOS in the switches is L = 0.35 um,
   W = 1 um (4 um on the output short), to keep its on-resistance near the NMOS side's.

Timestep too small at the first clock edge
   A sensor written as a ddt() current source stalled ngspice where the rotor is driven. The
   sensor is now a fixed 550 fF plus a current of v(dcf) times that of a 1 fF copy of the rotor
   voltage. dC only changes in phase 1a, when rotor and electrode are both at vref.

Outputs started at ground and took five frames to come up
   At the operating point the gates and cmctl float, so the outputs sat near ground and the sense
   capacitors were charged to the wrong voltage. The testbenches other than startup give cmctl and
   the outputs initial conditions near their settled levels, and startup keeps the real power-up.

Startup row missed at 53 mV
   After the supply ramp cmctl starts near 1.25 V, more than 0.6 V from its settled level, and a
   refresh ratio of 0.43 left tens of mV at the tenth clock. The refresh capacitors are now
   600 fF against 200 fF of sense capacitance (ratio 0.75), and vbcm carries 2 pF so that their
   precharge does not kick the replica servo. The row then passed at every corner, at 4.3 to
   5.6 mV in the CI run of commit 2f55b30.

Startup over mismatch missed at 15.3 mV
   The nominal start-up figure is almost all static offset (-5.4 to -5.7 mV over clocks 10 to
   20 at tt), so an own row holds the same figure to the same 10 mV over the rejection row's
   eight fixed-seed mismatch samples. Its first run missed in two samples. Four samples also
   wander by about 4 mV from frame
   to frame, where the nominal run holds within 0.3 mV. The figures are from ``signoff sim
   signoff/springmass.toml startup --corner tt --samples 8`` at commit d8acdfe, on the extracted
   core with the clock generator and bias tree as schematics.

   ==========  ===============  ===============  ================  ================
   Run         worst (mV)       clock 20 (mV)    mean (mV)         spread (mV)
   ==========  ===============  ===============  ================  ================
   nominal     5.7              -5.6             -5.6              0.3
   sample 1    4.2              0.2              -2.0              4.4
   sample 2    1.9              1.9              1.9               0.1
   sample 3    10.3             -8.6             -8.4              3.6
   sample 4    15.3             -12.2            -13.0             3.9
   sample 5    5.3              -5.3             -5.2              0.2
   sample 6    2.7              -1.6             -1.1              4.0
   sample 7    4.8              4.6              4.5               1.2
   sample 8    1.2              -1.0             -1.1              0.2
   ==========  ===============  ===============  ================  ================

   Worst, mean and spread are over clocks 10 to 20, worst being the row's figure. Each sample
   took about 3.4 min of CPU (30.4 min for the nominal run and the eight samples), so the row adds
   about 27 min of CPU to a CI run. With three runs at a time the nine took 10 min 50 s.

   The same run at commit c5ac391, after the MIM pads, gave 1.3 to 16.6 mV, with samples 3 and 4
   again outside (11.5 and 16.6 mV) and means within 1.8 mV of the first run. Its nine runs took
   24.9 min of CPU and 8 min 45 s with three at a time. The nominal run itself then showed the
   wander too (see MIM top plates).

   On the drawn macro the own row is met for its eight fixed seeds only. In ``make test`` at
   commit a1d3f86 the eight samples read 5.49, 5.97, 3.23, 7.15, 2.88, 6.20, 4.40 and 4.38 mV,
   and the locked row read 3.52, 4.61 and 3.21 mV at tt, slow and fast. Some other mismatch
   samples of the drawn macro miss the 10 mV: the output common mode settles a few mV from vdd/2
   with nominal devices and spreads over mismatch by more than the room left, and these eight
   seeds happen to lie inside. This is not fixed. An instance with m fingers gets one mismatch
   draw for all of them, so on the schematic the main second stage (m = 15) drew like a single
   finger, while the extracted netlist holds every finger as its own device and averages them.
   That narrowed the spread but does not hold every sample within 10 mV. The replica's two
   fingers against the main stage's fifteen are still the largest term. The nominal level also
   moved, from -5.6 mV at commit d8acdfe to +3.6 mV at tt in the CI run of commit 4c945c5
   (output common mode less vdd/2 at the twentieth clock), with the extracted clock generator and
   the bias tree's new divider. We have not separated those two.

Rejection read 12.9 dB with 49 dB available
   The measure kept a frame in which the ramp timer and the mode latch were still starting up, so
   the RNSF-on run still showed the RNSF-off shift there. The rejection testbench skips three frames
   and runs one more.

Held-state DC levels wrong with 1 TOhm anchors
   Switch and junction leakage of a fraction of a pA moved the anchored gates by about 0.3 V. The
   anchors are 1 GOhm, whose poles stay under the amplifier's open-loop pole, and the loop sweeps
   start at 1 kHz. cmctl still moved by 1.1 mV, which the output common-mode gain of about 600
   turned into a railed output, so its anchor level follows a slow bench servo that holds the
   output common mode at the running converter's level.

Gain margin against the sensor and against layout
   The gain lies 2.8 % inside its lower limit at the slow corner and 2.6 % inside the upper one at
   the fast corner. The single-plate CI spreads by +16 and -15 % over the corners and sets most of
   that spread, so moving the centre gains nothing. Two other things move the gain.

   The sensor sets the phase-3 common-mode step of the summing nodes, and the step takes its share
   of the 0.6 V drive. More static capacitance makes the step larger and the gain smaller, while
   more electrode parasitic makes it smaller. The gain testbench with each sensor value 10 % off
   nominal (commit 1cd69c2, schematic, bench parameters ``cstatic`` and ``cparasitic``) gave:

   .. list-table::
      :header-rows: 1

      * - Sensor value
        - tt (mV/fF)
        - slow (mV/fF)
        - fast (mV/fF)
      * - nominal
        - 29.49
        - 25.70
        - 34.09
      * - static 605 fF
        - 28.99
        -
        -
      * - static 495 fF
        - 30.00
        -
        -
      * - parasitic 1.8 pF
        - 29.33
        -
        - 33.87
      * - parasitic 2.2 pF
        - 29.63
        - 25.80
        -
      * - static 605 fF at slow, 495 fF at fast
        -
        - 25.28
        - 34.70

   So 10 % of static capacitance moves the gain by 1.7 % and 10 % of parasitic by 0.5 %, in
   opposite directions. The worst pairing at each end still meets the row, with 1.1 % left at slow
   and 0.9 % at fast. The sensor tolerance is a system figure, and the row is judged at the
   nominal sensor.

   Layout adds to CI any capacitance from a summing node to its own output, at every corner, and
   0.5 fF costs 1.3 % of gain. We budget 0.3 fF per side. The outputs are routed away from the
   summing nodes, CI's top plate and the gate wiring, and the extracted coupling is checked
   before the core is signed off. CI is re-centred on the extracted gain if the gain moves.

Electrode parasitic mismatch reads as offset
   Each electrode's parasitic takes its own side's share of the phase-3 common-mode step of the
   summing nodes (0.5997 V at the end of phase 2 to 0.5550 V at the end of phase 3 in the
   stability testbench at tt, commit aae6ebd, extracted core). A mismatch between the two
   parasitics therefore leaves a differential charge, which reads as dC. The bench parameter
   ``cparasitic_p`` (default 0) adds parasitic to the inp electrode alone. The gain testbench at
   tt on the extracted core (``signoff sim signoff/springmass.toml gain --corner tt --samples 0``,
   with and without ``--at cparasitic_p=100f``, at commit c5ac391) gave:

   ==========================  =================  ===========  =================
   inp electrode               Gain (mV/fF)       Offset (mV)  Offset (fF)
   ==========================  =================  ===========  =================
   2 pF, nominal               29.325             +0.44        +0.02
   2.1 pF                      29.357             -115.66      -3.94
   ==========================  =================  ===========  =================

   100 fF of mismatch moves the offset by -116.1 mV, which is -3.96 fF at the mean gain. The
   charge estimate (100 fF x 44.7 mV over twice the 0.555 V that drives each sensor side) gives
   -4.0 fF. No row judges the offset, and the datasheet gives the figure as an application note.

The gain testbench never sampled its +20 fF frame
   The transient stopped at 30 us, and valid falls for the +20 fF frame 0.9 ns later, so the gain
   row was fitted over -20 to +10 fF and a second 0 fF frame left over from the warm-up. Every
   gain figure up to commit aba1fc6 carries this (29.35 mV/fF at tt in the CI run of b583375).
   The transient now runs to 7.6 periods and the fit skips three warm-up frames, in the gain
   post and in the noise and model testbenches that run the same deck. The fit then holds exactly
   -20, -10, 0, +10 and +20 fF and reads 29.348 mV/fF at tt (``signoff sim`` of the gain testbench
   with the fix on commit aba1fc6, extracted core). The settling testbench loses its last frame
   the same way, which only leaves one kept frame fewer, and was left as it is.

Noise estimate
--------------

ngspice has no periodic noise analysis, so the noise row is an estimate. The noise testbench runs
.noise in the held autozero, reset, noise-integration and phase-3 states, and it runs the gain and
rejection testbenches once more at the same corner because benches share no results. Each .noise
reading becomes a charge per side, and the charges are referred to the input through the measured
conversion gain.

The gain gives CI as the output sees it. Each sensor side moves by dC in opposite directions and is
driven by vref plus the common-mode step of the summing nodes in phase 3 (dVcm, -46 mV at tt), so
the differential gain is 2 (vref + dVcm) / CI. At tt, 29.49 mV/fF with 0.554 V of drive gives
37.6 fF. This CI carries the finite loop gain too, which every charge injected into the summing
node sees in the same way. The RNSF-off shift for the 2 mV reset-reference error then gives the
summing-node capacitance, Ctotal = shift x CI / 2 mV, which is 3.37 pF at tt.

============  ================================================  ==================
Charge        Reading                                           Capacitance
============  ================================================  ==================
reset         v(hinp,hinn) in the reset state                   Ctotal
autozero      v(hgp,hgn) in the autozero state                  Ctotal
sampling      kT/C of CI, CNI and CNC                           3 CI
phase 2       v(houtp,houtn) at the end of phase 2              CI
phase 3       v(houtp,houtn) at the end of phase 3              CI
============  ================================================  ==================

A differential reading is divided by the square root of 2 for one side. An output charge referred
this way is simply the output noise over the gain (1 mV rms at the output is 1/29.49 fF at the
input at tt). RNSF divides the reset and autozero charges by the measured rejection. Strictly, the
autozero error sees Ctotal less the series part of COSA and the gate, scaled by
(COSA + Cgate) / COSA. The gate follows the summing node with a gain of 0.90 in the AC injection
below, so the series part is 0.4 pF, and the result is within 2 % of Ctotal at tt. We use Ctotal.

The table gives the noise testbench at commit 13f2c8c on the schematic. Charges are rms per side,
and the floor is with RNSF enabled unless marked otherwise.

===========================  =======  =======  =======
Figure                       tt       slow     fast
===========================  =======  =======  =======
Floor (aF/rtHz)              0.213    0.204    0.224
Floor, RNSF off (aF/rtHz)    0.720    0.602    0.825
Conversion gain (mV/fF)      29.49    25.70    34.10
CI (fF)                      37.55    43.72    32.01
Ctotal (pF)                  3.375    3.418    3.346
dVcm (mV)                    -46.3    -38.2    -54.4
Rejection (dB)               49.4     54.7     46.3
Reset (aC)                   115.6    105.9    126.1
Autozero (aC)                151.1    118.9    176.0
Sampling (aC)                21.6     21.4     21.8
Phase 2 (aC)                 39.9     38.7     41.5
Phase 3 (aC)                 37.8     36.6     39.3
===========================  =======  =======  =======

Floor read 0.181 aF/rtHz where 0.213 is right
   At commit 5611ce0 the testbench took Ctotal as kT over the square of a single-ended reset
   reading (2.83 pF at tt) and CI from the RNSF-off shift through that Ctotal (31.5 fF). The gain
   of 29.49 mV/fF needs 37.6 fF. The amplifier terms dominate the floor and scale with CI, so the
   floor read 15 % low. CI now comes from the gain, and Ctotal from the shift through that CI.

Reset .noise read 2.83 pF on a 3.4 pF summing node
   The reset state integrated v(hinp) on one side. The rotor, the CCM driven plate and vcmo are
   each shared by both sides and held through a switch (the rotor also through the 1 kOhm source
   impedance of vref). They couple into each summing node through 550 fF, 300 fF and 75 fF, and
   the amplifier's common-mode noise arrives through COSA. All of this is common mode. It made up a
   fifth of the single-ended reading at every corner and never reaches the differential output.
   The output sees the differential charge frozen on each summing node, which is Ctotal times the
   differential voltage, so the reset state now reads v(hinp,hinn).

   The band is not the cause. The reset pole is near 17 MHz (about 1.7 kOhm of switch and the
   1 kOhm reset reference on 3.46 pF), so the sweep from 1 kHz to 10 GHz holds it, and starting
   the sweep at 100 Hz moved the single-ended tt reading by less than 0.01 %.

   The differential reading still implies 2 to 4 % more capacitance than an AC current injected
   into the summing nodes with the reset switches open. We infer a switch on-resistance of
   1.7 kOhm at tt from the share of the 1 kOhm reference resistor, and the switch then makes
   about 8 % less channel noise in the kit's model than a resistor of that value. The testbench
   keeps the .noise voltage as it is, so the reset charge at tt is 115.6 aC rather than the
   118.3 aC of the square root of kT Ctotal. Ctotal from the shift is 1.8 to 2.8 % under the
   injected value.

   These readings come from copies of the testbench's held-state deck at commit 13f2c8c on the
   schematic, run outside CI with per-device contributions and the current injection added.
   Capacitances are kT over the single-ended mean square and 2 kT over the differential one.

   ==================================================  =======  =======  =======
   Summing-node capacitance (pF)                       tt       slow     fast
   ==================================================  =======  =======  =======
   from v(hinp), one side                              2.832    2.937    2.751
   from v(hinp,hinn)                                   3.534    3.641    3.482
   AC injection, differential, reset switches open     3.460    3.516    3.408
   AC injection, common mode, reset switches open      3.195    3.267    3.129
   RNSF-off shift through CI from the gain             3.375    3.418    3.346
   ==================================================  =======  =======  =======

   ====================================================  ===============  ================
   Share of the reset reading at tt (%)                  v(hinp)          v(hinp,hinn)
   ====================================================  ===============  ================
   reset switches and their 1 kOhm references            81.1             96.8
   CCM driven-plate switch                               4.7              0
   amplifier                                             4.3              1.4
   1 kOhm source impedance of vref                       4.0              0
   rotor switch                                          3.2              0
   CI and CNI bottom-plate switches, bias tree           2.6              1.8
   the rest                                              0.1              0
   ====================================================  ===============  ================

Inner loops in the stability testbench
--------------------------------------

Besides the differential and common-mode loops, the amplifier closes two loops of its own. The
first-stage common-mode loop runs from the first-stage outputs through the sense pair and the
sense mirror to the load gates. The vbcm servo compares the second-stage replica with vdd/2 and
sets vbcm, which drives the replica source. The stability testbench measures both with the
switches held in the third-phase state, at the same levels as the differential and common-mode
loops.

Both loops lie inside the amplifier cell, so there is no node we can split for a series
injection. Each loop is opened at the gate transconductance g of one transistor instead. A test
current i placed across the transistor, drain to source, acts like a source of i/g in series with
its gate, so T = -v_g / (v_g + i/g) is the return ratio of that transconductance. The first-stage
loop is opened at the sense mirror, whose gate sits on the diode-connected sense node, and the
servo at the servo input transistor on the replica node. The transconductance at a transistor's
terminals is 0.01 to 0.05 % below the gm that the model reports. With the servo's loop gain near
97 dB that error alone turned T negative below 10 Hz, so the testbench reads g from a copy of each
transistor biased at the held levels, and a unit test keeps the copies equal to the amplifier's
devices. The servo's dominant pole is near 10 Hz, so both sweeps start at 0.1 Hz. The testbench
reaches the amplifier's nets loadgate, sense, servomirror, servotail and replica by name, so the
drawn amplifier must keep those names in its extracted netlist.

As a check of the method, the differential and common-mode loops opened the same way (at the
input pair and at the output current sources) gave 88.8 and 85.4 degrees of phase margin, against
88.0 and 86.1 degrees from the double injection. That was one run at tt of a modified copy of the
testbench at commit 5611ce0, on the schematic, and it is not part of the testbench.

Gain margin is now printed for every loop. It is the least attenuation of T where its phase passes
-180 degrees (or -180 plus a multiple of 360). When the phase never gets there, the attenuation at
the top of the sweep is printed as a lower bound, with a note. When the magnitude of T is not falling
there either, no gain margin is printed. The common-mode loop is such a case, because the
magnitude of its double-injection T rises again above 300 MHz.

The project's own rows hold both inner loops to at least 45 degrees of phase margin and 10 dB of
gain margin at every corner, the floor we use for loops inside a block. The figures below are from
``signoff sim signoff/springmass.toml stability --corner CORNER --samples 0`` at commit 4a65db0,
on the schematic.

===================================================  ======  ======  ======
Figure                                               tt      slow    fast
===================================================  ======  ======  ======
First-stage common-mode loop, phase margin (deg)     90.8    89.2    91.4
First-stage common-mode loop, gain margin (dB)       22.6    23.7    22.6
First-stage common-mode loop, crossover (MHz)        3.17    3.46    2.85
First-stage common-mode loop, gain at 0.1 Hz (dB)    24.5    25.9    22.8
vbcm servo, phase margin (deg)                       61.4    67.0    54.8
vbcm servo, gain margin (dB)                         18.0    18.3    17.7
vbcm servo, crossover (MHz)                          0.65    0.63    0.67
vbcm servo, gain at 0.1 Hz (dB)                      97.5    97.7    96.9
===================================================  ======  ======  ======

The servo's gain margin falls in the flat region above its nulling-resistor zero, with the phase
crossing at 16 to 19 MHz, and agrees with the 12 to 19 dB of the block runs. The first-stage loop
shows 22.6 to 23.7 dB, more than the 18 dB of the block runs, and we have not traced the
difference. The two sweeps add about 10 s of CPU to each stability run.

The first-stage loop is also opened in the phase-1a state, where the first stage is autozeroed
onto the gates, with the sense-mirror copy biased again at that state's levels. It has less
margin there than in the third phase, lowest at the fast corner, and two more own rows hold it to
the same 45 degrees and 10 dB. The figures below are from ``signoff sim signoff/springmass.toml
stability --corner CORNER`` on the extracted core, at commit 75bc953.

===================================================  ======  ======  ======
Figure, phase-1a state                               tt      slow    fast
===================================================  ======  ======  ======
First-stage common-mode loop, phase margin (deg)     69.1    73.4    65.9
First-stage common-mode loop, gain margin (dB)       33.1    30.0    33.1
First-stage common-mode loop, crossover (MHz)        2.15    2.75    1.98
First-stage common-mode loop, gain at 0.1 Hz (dB)    23.0    23.0    21.8
===================================================  ======  ======  ======

CMFB layout
-----------

The CMFB is drawn by ``draw_cmfb`` in ``layout/cmfb.py``. Side p lies left of a vertical axis and
side n is its exact mirror image, because every device, capacitor and wire of side n is drawn
from side p's coordinates with x negated. Each side has its four transmission gates in two rows.
The NMOS row stands on the vss bar and the PMOS row is flipped above it, with its taps under the
vdd bar and one n-well over both sides. The gates reach the four phase buses on met3 over the
rows. Above the vdd bar, nine met3 tracks carry vcmo, vbcm, outp, cmctl, outn, the refresh plates
and two vss shields. The sense capacitors sit above the tracks next to the axis, the refresh
capacitors outside them, and the two vbcm hold capacitors below the vss bar. The block is
65.86 x 59.58 um. The schematic needed no change, since it matches the drawing as it stands and
carries no estimated wire loads.

==============================  =====================  =======================
Ports                           Edge                   Layer
==============================  =====================  =======================
outp, outn, cmctl, vbcm         left (amplifier side)  met3 track ends
vcmo, cmc, cmc_b, cmp, cmp_b    right                  met3 track and bus ends
vdd, vss                        bars across the block  met1, labelled at left
==============================  =====================  =======================

outp and outn each run on a track between cmctl and a vss shield, and the outp track is drawn as
far past the axis as outn has to go to reach side n. Both outputs therefore see the same
neighbours over the same length, and the sense capacitors' top plates meet their tracks at mirror
positions.

The table gives the extraction of commit b9b815b (``signoff extract signoff/cmfb.toml cmfb``,
capacitance only). Magic also extracts a fringe between each MIM's plates and from each plate to
the substrate, which it adds beside the kit's model of the capacitor. For a bare kit cell this
fringe is 9.2 fF between the plates of a sense capacitor, 26.7 fF for a refresh capacitor and
43.9 fF for a hold capacitor. The third column removes that part and leaves the wiring.

=========  ==============  ====================  ===========
Net        Extracted (fF)  Capacitors' own (fF)  Wiring (fF)
=========  ==============  ====================  ===========
outp       20.02           10.22                 9.80
outn       20.14           10.22                 9.93
cmctl      40.20           25.84                 14.36
vbcm       104.46          92.46                 12.00
=========  ==============  ====================  ===========

outp carries 0.12 fF less than outn, and their couplings to cmctl (12.40 fF each) agree within
0.01 fF.

Refresh testbench
   ``benches/cmfb_block.sp`` holds both outputs 50 mV above vcmo through 10 kOhm, with the 1 pF
   samplers as load, precharges the refresh capacitors and runs one 600 ns refresh from gates
   like the clock generator's. It reads the error on the sense capacitors (output common mode
   less cmctl less the vcmo to vbcm difference) before the refresh and at its end, with the
   switches still on, and runs again with the error 50 mV the other way. The difference of the
   two runs cancels the switches' channel charge. The fraction of the error removed is ideally
   Cr/(Cr + Cs) = 0.75.

   In the converter the common-mode loop holds cmctl and moves the outputs, so the amplifier's
   load gates take no part in the refresh. The testbench holds the outputs instead and leaves
   cmctl with only the block's own capacitance and a 1 GOhm anchor. The island of cmctl and the
   two refresh bottom plates then has 30.9 fF to ground in the extraction, against 1.68 pF of
   sense and refresh capacitance with their fringe, and that lowers the fraction by 1.8 % at tt.
   The plate fringe lowers the ratio itself by 0.5 %. On the schematic the switch junctions
   already take 0.5 %.

   The row holds the fraction between 0.72 and 0.78 at every corner. We allow the layout 3 % of
   the schematic's fraction, shared by the plate fringe and the island's capacitance to ground,
   the two things that the drawing controls here. That gives 0.746 x 0.97 = 0.72. The MIM corners move the schematic's
   fraction by under 0.1 %, because the edge term differs little between the 9.85 and 17.17 um
   plates, and the mismatch of plates this large is below 0.05 %. A fraction above 0.78 can only
   come from wrong capacitor sizes. The drawn block uses 2.2 % at tt and 2.5 % at the fast
   corner, where the MIM is 15 % smaller while the extracted parasitics stay the same. The
   start-up row on the whole converter judges whether the loop is fast enough, and this row
   checks that the drawn block keeps the ratio that the design chose. The figures are from
   ``signoff sim signoff/cmfb.toml cmfb_block --corner CORNER --samples 0`` at commit b9b815b,
   with and without ``--schematic``.

   ========================================  =======  =======  =======
   Figure                                    tt       slow     fast
   ========================================  =======  =======  =======
   Refresh fraction, extracted               0.7296   0.7315   0.7270
   Refresh fraction, schematic               0.7459   0.7460   0.7454
   Channel-charge offset, extracted (mV)     -0.41    -0.38    0.63
   ========================================  =======  =======  =======

   Mismatch was not simulated for this row. The converter's own testbenches run with the
   extracted CMFB in sign-off.

PMOS tap implants 0.33 um apart
   Each PMOS from the drawing function carries its own nsdm around its tap, and the columns stand 2.2 um apart,
   which left 0.33 um where the rule asks for 0.38 um. One nsdm strip now covers the whole tap
   row.

met3 spacing errors at vias onto tracks and buses
   The via drawing stretches a square met3 pad to its minimum area along x or along y, depending
   on the rounding of its corners, so some pads came out 0.73 um tall and reached the next track.
   The tracks are now 0.9 um apart and the buses and the hold-capacitor via are placed so that a
   pad of either orientation keeps 0.3 um.

Hold capacitors too close to the vbcm via
   The vbcm via down to the hold capacitors, with its met3 pad stretched along y, came within
   1.2 um of their bottom-plate outline (capm.2b_a in the KLayout deck) and within 1.34 um of
   their capm (capm.11 in Magic). The hold capacitors moved down by 0.5 um, and the pad now lies
   1.8 um from their capm.

outp and outn 0.77 fF apart in the first drawing
   The next track out from outp was vbcm and from outn the refresh plate, and outn's track was
   4.6 um longer to reach side n. The extraction gave 18.60 fF on outp and 19.37 fF on outn, with
   1.5 fF from outp to vbcm and none from outn. With vss shields beside both, the two still
   differed by 0.85 fF, most of it from outn's extra length beside cmctl. Drawing the outp track
   as far as outn's brought the difference to 0.12 fF.

A single refresh read 0.758 on the schematic
   With one sign of error the switches' channel charge adds a fixed offset of about 1 mV to the
   error left after the refresh, which read as a larger fraction at tt. Running both signs and
   taking the difference gives 0.746, and the mean of the two runs reports the offset.

RNSF network layout
-------------------

The network is drawn by ``draw_rnsf_network`` in ``layout/rnsf_network.py`` as one block of 188 x 76 um,
mirrored about its horizontal centre line with side p above and side n below. From left to right
it holds the reset and autozero switches of the summing nodes with the rotor and CCM drives between
them, the two CCM plates, COSA as a 4 x 2 array (side p in the upper row), the plate-b switches of
CNC, the CI, CNI and CNC array, the bottom-plate transmission gates, and at the right edge the
autozero switches and the output short. The amplifier sits to the right.

==========  ========================================================================
Edge        Ports
==========  ========================================================================
left        inp, inn, rotor, vref, vrstp, vrstn
right       gatep, gaten (met4), firstp, firstn (met1), outp, outn (met2)
top         the 19 phase lines, on met3
bottom      vcmo
bars        vss and vdd, met1 bars along the top and bottom edges, labelled top left
==========  ========================================================================

CI, CNI and CNC of both sides form one column of six 4.18 um units (CNIp, CIp, CNCp, CNCn, CIn,
CNIn from the top), so each p unit and its n partner lie point-symmetric about the array's centre.
Eighteen dummy units of the same size surround the column with both plates on vss. Netgen drops
them as shorted devices, so the schematic is unchanged. Top plates leave to the left through the
channels between rows, and bottom plates leave to the right on met2 under the dummy column. The
summing nodes therefore stay left of the array and the outputs right of it, at least 25 um apart. The
gate buses run along the top and bottom edges, and the output lines stay near the centre line.

The block's own testbench holds the phase lines in the third-phase state with RNSF enabled. It
stands in for an ideal amplifier by holding the gates and the summing nodes with sources, drives
the outputs differentially at 10 kHz and reads the charge that the summing nodes take per volt of
output. The row divides that by the same reading on a kit MIM of CI's schematic size in the same
testbench. Extra CI lowers the gain and less CI raises it. With the worst 10 % sensor pairing the
schematic gain keeps 1.1 % at the slow corner and 0.9 % at the fast one, so the row allows 0.991
to 1.011. The schematic reads exactly 1.

The figures below come from ``signoff run signoff/rnsf_network.toml`` (row) and
``signoff extract signoff/rnsf_network.toml rnsf_network`` (capacitances) at commit 87400e3, on
the extracted layout. Capacitances are per side and the same on both sides within 0.1 fF.

==============================================  ========  ========  ========
Figure                                          tt        slow      fast
==============================================  ========  ========  ========
CI seen by the outputs, over the schematic CI   1.0076    1.0066    1.0090
CI seen by the outputs (fF)                     37.78     43.95     32.21
==============================================  ========  ========  ========

==========================================  =====================================================
Extracted capacitance                       Value
==========================================  =====================================================
inp to outp, inn to outn, inp to outn       none extracted
inp to cip                                  0.285 fF, 0.156 fF of it the unit's top-plate pad
gatep to outp                               0.002 fF
inp, all wiring                             243.0 fF: 179.7 fF to gatep (COSA's top-plate
                                            straps), 53.0 fF to vss, 3.4 fF to vref, 3.2 fF to
                                            ccmd, 1.5 fF to inn, the rest under 0.5 fF each
gatep, all wiring                           197.5 fF: 179.7 fF to inp, 13.3 fF to vss, 1.4 fF
                                            to gaten
outp, all wiring                            11.8 fF: 4.8 fF to vss, 2.5 fF to vdd, 1.8 fF to
                                            outn
outn, all wiring                            11.5 fF
==========================================  =====================================================

Magic coupled CI's two plates by 1.97 fF
   The kit generator covers a MIM's top plate with a met4 strap, and Magic counts the strap's
   area and edges as coupling to the bottom plate, although capm lies between them at the strap's
   own potential. On CI that 1.97 fF sat between inp and cip and added 5.2 % to CI at every
   corner. A single unit extracted alone gave 1.89 fF with the generator's full strap, 0.68 fF
   with its narrowest strap (contact coverage 1 %) and 0.16 fF with the strap cut to one
   minimum-area pad at the edge where the wire leaves. Every array unit is now drawn that way, and
   CNC's units are mirrored so that their pads face the centre channel. Since then every MIM of
   every block gets such a pad (see MIM top plates below).

Summing nodes shorted to vss and vref in the first extraction
   A via onto a vertical rail had a landing pad 0.64 um tall, which reached the body-tap rung 0.2
   um below it on met1. Vias on rungs are now single cuts, and only the phase lines take tall pads.

The nbs line coupled 2.26 fF onto each summing node
   It ran 0.6 um from COSA's bottom plate (inp) for 22 um. The vss line of the plate-b switches now
   runs next to COSA as a shield, which leaves 0.42 fF. That charge is common to both sides.

Magic reported met3 spacing at a supply bar
   The bar via of the vss line beside the plate-b switches had a horizontal landing pad that came
   0.165 um from the nbr line. Bar vias on met3 lines now have vertical pads.

Amplifier layout
----------------

The drawn amplifier is 162.0 um wide and 83.3 um tall. Its PMOS devices share one n-well under
the vdd and pbias bars at the top, the NMOS rows sit below them, and the capacitors and poly
resistors fill a band above the vss bar at the bottom. Side p is drawn on the left and side n is
its mirror image about the vertical centre line. Every matched pair of the schematic (loads,
cross pair, sense and replica copies with their cascodes, drive, drive cascode and output source,
Miller capacitor and nulling resistor) has one device on each side at mirrored positions. Each m
multiple is drawn as fingers of the schematic's unit, so the kit sees the same instance widths.

The input pair is four halves of 12 fingers in ABBA order (inputp at both ends, inputn in the
middle) between two-finger dummies. The dummies have gate, source and drain on vdd, so netgen drops
them and the schematic carries none. The 44-finger tail lies right above the pair and strap-connects
to the source column of every finger.

The gates leave upwards. A riser from each half's gate pad reaches the gate buses, which run above
the vdd bar to the left edge. The outputs leave downwards. On each side the output source drains,
the drive cascode drains and the Miller top plate share one vertical trunk, and the two output
buses cross the block between the NMOS rows and the capacitors, with the vdd and vbcm lines between
them. No output wire crosses a gate wire, and the vdd bar lies between the gate buses and the
output sources.

Ports are on met2 unless noted. Heights are from the bottom edge.

==========  ==================  ==========================
Port        Edge                Height (um)
==========  ==================  ==========================
gatep       left                79.9
gaten       left                80.7
firstp      left                55.6
firstn      left                54.0
outp        left and right      36.0
outn        left and right      34.4
cmctl       right               76.4
vbcm        right               35.2
vdd         bar across the top  77.5 to 79.1
pbias       bar across the top  81.7 to 83.3, on met3
vss         bar at the bottom   0 to 1.7
==========  ==================  ==========================

Schematic changes
~~~~~~~~~~~~~~~~~

The kit draws and extracts high-resistance poly only at its standard widths, under names such as
sky130_fd_pr__res_high_po_0p69. The nulling resistors were w = 1 um, which has no generator, and
are now res_high_po_0p69 with l = 20.38 um, at nearly the same number of squares. That width keeps
them about as tall as the Miller capacitors beside them. ngspice operating points of the single
device, with the corner headers that signoff writes, give:

=======================================  =======  =======  =======
Nulling resistor (kOhm)                  tt       slow     fast
=======================================  =======  =======  =======
res_high_po w = 1 um, l = 30 um          10.12    11.16    9.02
res_high_po_0p69, l = 20.38 um           10.12    11.11    9.06
=======================================  =======  =======  =======

The divider halves and the servo zero resistor keep w = 0.35 um and their lengths under the
name res_high_po_0p35, which the kit models as the same device. They are drawn as 25 um segments
in series (20, 20 and, since the crossings below, 6 of them), and each segment adds two heads.
The extracted divider halves are therefore 3.7 % above the schematic's 498 kOhm at tt and the
servo zero resistor was 2.9 % above its then 100 kOhm, by the same single-device runs. vdd/2 is
unchanged, and the divider current is 3.6 % lower. The estimated wire loads of the amplifier are
gone from its subcircuit. The gain testbench on the schematic at tt after these changes
(``signoff sim signoff/springmass.toml gain --corner tt --samples 0``, commit e1cb2da) gave
29.48 mV/fF.

Extraction and the block row
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The amplifier's own row is its open-loop differential gain. The phase-3 loop closes with a feedback
factor as low as 0.0077 at the fast corner (see Amplifier above), and the plan budgets a static
error 1/(A beta) of at most 0.5 % of the conversion gain, so A must be at least 26,000 (88.3 dB).
The amplifier block testbench autozeroes the first stage as in phase 1 (each gate follows its own
first-stage output through 1 GH), holds the output common mode at vdd/2 with a bench servo on
cmctl, loads the outputs with the sampler and CMFB capacitors, takes pbias from a copy of the bias
tree's pbias line and reads the gain at 1 Hz.

The figures below are from ``signoff run signoff/amplifier.toml`` at commit 4fd9708, which ended
with SIGNOFF PASS (no violation in the kit's KLayout deck or in Magic's full rules, 39 devices and
11 ports matched). The gain is simulated on the extracted netlist. The extraction is
capacitance only, so it leaves the DC gain as on the schematic.

===============================  =======  =======  =======
Figure                           tt       slow     fast
===============================  =======  =======  =======
Open-loop gain (dB)              93.04    94.00    91.33
===============================  =======  =======  =======

===============================  ===========================
Extracted wiring                 Capacitance (fF)
===============================  ===========================
gatep, gaten                     54.5, 52.6
firstp, firstn                   114.9, 113.1
outp, outn                       97.7, 96.6
gate wiring to output wiring     none reported, either side
gatep to gaten                   8.8
firstp to firstn                 9.3
outp to outn                     1.7
gate to own first-stage output   13.1, 13.0
===============================  ===========================

The extracted netlist lists couplings as small as 1 aF and none between gate and output wiring.
Most of the gate-to-first-stage coupling lies inside the pair, between the gate fingers and the
drain columns. Of the output capacitance, 37.6 fF per side is to the Miller bottom plate. That
matches the met4-to-met3 plate capacitance of Magic's extraction rules (84 aF/um2) over the 403 um2
top plate, counted beside the capacitor device, whose model already holds its area and perimeter
terms. The extracted Miller capacitance was therefore 4.4 % above the schematic's, until the
strap was cut to a pad on every MIM (see MIM top plates below). The converter's testbenches run
with the extracted amplifier in sign-off.

Gate buses coupled 0.15 fF to outp on side p only
   The gate buses first ran between the output sources and the vdd bar, 1.5 um above the drain
   columns of the left output source. Both now run above the vdd bar, and no coupling is reported.

Output buses coupled 11.8 fF to each other
   The two full-width output buses were 0.4 um apart. The vdd line on the left and the vbcm line
   on the right now run between them, which leaves 1.7 fF.

firstp carried 7 fF more to cmctl than firstn
   The cmctl bus ran beside the firstp bus only. It now runs under the vdd bar, and the loadgate
   bus runs between the two first-stage buses.

Metal3 spacing at stacked vias
   The script's via function grows a lone met3 pad to 0.73 um, along x or y depending on rounding.
   Two vias 0.8 um apart on one riser left a notch between their pads, and pads of two nets at the
   same x came too close. Short risers are now drawn as wide as the pad, and buses that meet risers
   at the same x are at least 1.05 um apart.

Guard rings of the divider segments
   Magic refused guard rings that abut between instances, and the KLayout deck wanted 0.84 um
   between resistor markers. The segments now sit at a 1.48 um pitch, so neighbouring rings
   overlap exactly, under one marker for the whole bank.

Via stack on a capacitor's bottom-plate strip
   A stack up to met4 doubled the generator's own via3 array and overlapped the capacitor's cell.
   The stack now ends on the met3 bottom plate.

Replica cascode drains left open
   Their risers started on met2, while the drain bar is met1, and LVS found the replica net split.
   The risers start on met1.

Vertices off the 5 nm grid
   The centres of the kit resistors' heads lie on a 2.5 nm grid. Via points are snapped to 5 nm.

Taps 0.25 um apart
   The right dummy of the input pair and the servo pair came too close. The servo devices moved
   right.

MIM top plates
--------------

Every MIM in the drawn blocks reaches its top plate through one minimum-area met4 pad with two
cuts, inside the plate's upper or lower edge and under the wire that leaves it. The shared
drawing helpers cut the generator's strap down to that pad for every block, so a new block gets
it too. Before, only CI, CNI and CNC had the pad, and CCM had the generator's narrowest strap.

The generator's strap covers the whole plate, and Magic counts it against the met3 bottom plate.
To see whether that capacitance is real, we drew one lone unit of each size with the generator
at full coverage, extracted it with ``signoff extract`` on a scratch configuration at commit
827930a, and compared it with the kit model of the same w and l in ngspice (tt library, 27 C, AC
at 1 MHz with the bottom plate on a 0 V source). The extracted netlist holds the same kit device
plus a capacitor between the plates.

===============  ==========  ==============  ==========  ==========
Unit             Model (fF)  Extracted (fF)  Extra (fF)  Extra (%)
===============  ==========  ==============  ==========  ==========
4.18 x 4.18 um   37.69       39.57           1.89        5.0
22.21 x 22.21    1001.2      1045.1          43.9        4.4
===============  ==========  ==============  ==========  ==========

The extra is Magic's met4-to-met3 overlap rule (84.03 aF/um2, with its edge terms) applied to the
strap. On the large unit the 476 um2 of strap give 40.0 fF from the area term alone. Magic keeps
capm on a plane of its own, outside the planes between metal3 and metal4, so the rule does not
see it. In the process capm lies between the met3 bottom plate and the met4 strap, joined to the
strap through the cuts, so over the whole MIM area the strap's field ends on capm at its own
potential and none of it reaches met3. The capacitance between the plates is capm over met3,
which the model already holds with its area and edge terms. The extra is therefore an artefact
of the extraction, and counting it made every MIM 4.4 to 5 % too large.

With the pads, ``signoff extract`` on each block at commit aae6ebd removed
these capacitances between each MIM's plates. The kit devices are unchanged.

===============================  =====  ===========  ==========
Capacitor (nets)                 Per    Before (fF)  After (fF)
===============================  =====  ===========  ==========
Miller (nullp to outp)           side   37.6         0.5
Servo (replica to servonull)     block  44.0         0.4
CMFB sense (cmctl to outp)       side   12.4         3.4
CMFB refresh (rbp to rop)        side   28.4         2.0
CMFB hold (vbcm to vss)          block  99.5         7.7
COSA, four units (gatep to inp)  side   179.7        4.6
CCM (ccmd to inp)                side   3.2          1.5
===============================  =====  ===========  ==========

What is left is wiring. The block configurations still end with SIGNOFF PASS, and the planted
full-strap unit is still caught by the RNSF network's row. The converter's testbenches at the
same commit, on the extracted core, moved by little. The earlier figures are the CI run of commit
c2d0d8c for the block rows and the gain, and the stability runs of commit 75bc953 for the loops.

==========================================  =====================  =====================
Figure (tt / slow / fast)                   Before                 After
==========================================  =====================  =====================
Amplifier open-loop gain (dB)               93.0 / 94.0 / 91.3     93.0 / 94.0 / 91.3
CMFB refresh fraction                       0.730 / 0.732 / 0.727  0.729 / 0.731 / 0.726
RNSF network CI ratio                       1.008 / 1.007 / 1.009  1.008 / 1.007 / 1.009
RNSF network CI ratio, full-strap fault     1.048 to 1.066         1.048 to 1.066
Conversion gain (mV/fF)                     29.35 / 25.60 / 33.90  29.33 / 25.58 / 33.87
Differential loop, phase margin (deg)       88.0 / 88.5 / 87.6     87.8 / 88.3 / 87.5
Common-mode loop, phase margin (deg)        88.9 / 89.4 / 89.4     89.1 / 89.5 / 89.7
Offset-sampling loop, phase margin (deg)    89.4 / 77.5 / 92.9     88.4 / 76.5 / 92.0
Noise-integration loop, phase margin (deg)  90.1 / 90.7 / 89.3     90.0 / 90.6 / 89.2
First-stage CM loop, phase 3, PM (deg)      89.6 / 88.9 / 89.9     89.4 / 88.6 / 89.7
First-stage CM loop, phase 1a, PM (deg)     69.1 / 73.4 / 65.9     68.4 / 73.0 / 65.2
First-stage CM loop, phase 1a, GM (dB)      33.1 / 30.0 / 33.1     33.0 / 30.0 / 32.9
vbcm servo, phase margin (deg)              70.2 / 77.0 / 62.1     69.7 / 76.7 / 61.6
==========================================  =====================  =====================

The block rows come from ``signoff run signoff/BLOCK.toml``, the converter's from ``signoff sim
signoff/springmass.toml gain`` and ``stability`` with ``--corner tt,slow,fast --samples 0``. The
Miller capacitors are now 4.4 % smaller than before in the extraction, so most loops cross 3 to
5 % higher and lose up to 1 degree.

The locked start-up row read 8.77, 7.00 and 5.74 mV at tt, slow and fast at commit c5ac391 (same
layout), against 5.7, 6.7 and 5.5 mV in the CI run of commit c2d0d8c. At tt its mean over clocks
10 to 20 stayed at -5.6 mV, and the rise is one step of 4.4 mV at clock 14 that decays over the
next frames. A rerun of the same deck gives the same waveform. In that run the clock generator's
phase-1 lengths move by up to 10 ns from frame to frame after the tenth clock (autozero 396 to
403 ns, reset 208 to 218 ns, phase 2 1327 to 1339 ns), which is the testbenches' maximum time
step. We have not traced the step to them.

Clock generator layout
----------------------

``layout/clock_generator.py`` draws the clock generator as one block of 190.0 x 69.6 um, whose x
origin is shared with the RNSF network below it. It has two rows of one template: vss rail, NMOS,
gate contacts, PMOS and vdd rail. Each gate's poly serves its NMOS and its PMOS, every terminal is
a contact column and every pin a via stack to met2, so all the wiring is met2 drops onto one met1
track per net in a channel between the rows. Row A, along the bottom edge, holds the logic and
the phase-line drivers. Each driver output climbs to its own met3 track, runs to its pin's x and
drops to the bottom edge exactly where the RNSF network takes the line. Row B holds the timer.
The comparator's input pair is interdigitated ABBA and its NMOS loads are mirrored about their
shared source, each flanked by dummies whose terminals sit on the supply so that they load no
comparator node. The current-source stack and the ramp switches sit beside the pair, which keeps
the ramp and held nets short. The tap resistors are 30 um kit segments in series in one bank, and
the capacitors are kit MIMs, the held level as four 16.3 um units. Tables in the script name each
gate's input nets, each net's track and each phase line's track, and the script checks that no
two drops or met3 lines meet.

==========  ===========================================================  =======
Edge        Ports                                                        Layer
==========  ===========================================================  =======
bottom      the 19 phase lines, at the RNSF network's x positions        met3
right       valid, cmp, cmp_b, cmc_b, cmc, at a 0.42 um pitch            met2
top         clk, rnsf_en, pbias                                          met3
rails       vss and vdd across the full width, labelled at the left      met1
==========  ===========================================================  =======

Two schematic changes follow the drawing. The held capacitor of 32.6 um is four units of 16.3 um,
because the kit's MIM generator stops at 30 um and LVS matches MIMs by size. The input pair, the
tail and the tap resistors are drawn as fingers and segments, which LVS merges, so their schematic
lines are unchanged.

The block's own testbench drives the clock generator at 250 kHz through a kit buffer, takes pbias
from a bench PMOS diode pair and loads every phase line with the switch gates that it drives in
the RNSF network and the CMFB, plus 116 um of wire at 0.09 fF/um. Its row is the shortest gap at
mid-supply over 12 pairs of lines that must never be on together (a switch counts as on while its
NMOS line is high or its ``_b`` line is low), at least 10 ns. The converter needs about 5 ns
between one switch opening and another closing on the same node, and 10 ns is half of the 20 ns
that the phase table puts between phases, so a tap that loses half its delay fails here first.
The CMFB overlap fault (cmc from p13) is caught there at every corner, at about -1970 ns.

===================================================  ========  ========  ========
Shortest gap (ns)                                    tt        slow      fast
===================================================  ========  ========  ========
extracted (``make test`` at commit a1d3f86)          21.23     27.93     16.53
schematic, same testbench (commit 6e663d9)           16.56     20.53     13.03
===================================================  ========  ========  ========

The extracted block runs slower than its schematic
   At tt the 10 ns tap gives about 15.7 ns and the 30 ns tap about 41 ns, the split comes at about
   454 ns instead of 431 and p2 rises at 746 ns instead of 682, so phase 2 is about 60 ns shorter.
   The drawn resistor simulates with the kit's fixed-width model, about 1.11 kOhm/um plus 590 Ohm a
   segment, where the schematic's generic model gives about 0.97 kOhm/um, and each tap's slow node
   carries 17 to 29 fF of wiring on its 100 fF capacitor. Every gap grows, so the non-overlap only
   gains margin. The comparator is still about 14 ns slower than its schematic, which its inner
   wiring explains in part.

The comparator ran twice as slow after the first extraction
   Its dummies were tied to its inner nodes and added about 90 fF of gate. They now sit on
   separate diffusions tied to the supply.

Drops between the rows met
   A rising drop from row A could sit beside a falling drop from row B. The tracks are ordered in
   zones (row A only, both rows, row B only), and the script asserts that no drops meet.

Bias tree layout
----------------

``layout/bias_tree.py`` draws the bias tree as one block of 181.4 x 28.0 um. The ibias mirror is
one row on the vss rail: a dummy, the input diode, two output units, the second input diode and
another dummy (ABBA with a dummy at each end), each unit w = 2, l = 2 with one finger, every dummy
with its terminals on its own tap. The two pbias units hang from the vdd rail side by side between
two dummies under one n-well. The vcmo divider is 16 segments of 20 um at a 1.48 um pitch, the legs
alternating ABABABAB BABABABA so that both have the same centroid, with a dummy segment on vss at
each end. The five 22.21 um vcmo MIMs follow in a row, their top plates joined on a met4 bus.

==========  ====================================================  =======
Edge        Ports                                                 Layer
==========  ====================================================  =======
top         pbias, vcmo                                           met3
left        ibias                                                 met2
rails       vss (bottom) and vdd (top), across the full width     met1
==========  ====================================================  =======

The macro places the block mirrored, so that pbias and vcmo face the amplifier's top edge. The
divider's legs became eight series segments each in the schematic, so that they could be
interleaved, and the segments are named sky130_fd_pr__res_high_po_0p35 as Magic extracts them.
That model gives about 183 kOhm a leg where the generic one gave about 155 kOhm, so about 4.9 uA
now flows through the divider.

The block's own testbench feeds 5 uA with 10 MOhm in parallel into ibias, loads pbias with every
PMOS source that it feeds in the amplifier and the clock generator and vcmo with a 14 nA sink (one
side's bottom-plate charge per frame, as if the two sides did not cancel). Its row holds vcmo
within 20 mV of vdd/2. At 1.71 V the +-0.47 V swing already comes within 0.39 V of either rail,
and 20 mV is 5 % of that room. It read -1.17, -1.26 and -1.06 mV at tt, slow and fast (``make
test`` at commit a1d3f86, extracted). A mismatch run of 30 samples at tt on the extracted block,
outside the configuration, gave -5.03 to +2.24 mV.

Macro layout
------------

``layout/springmass.py`` reads the five drawn blocks from ``build/gds`` and places them into the
top cell ``springmass``, 468.0 x 220.6 um. Every wire between the blocks is written out in the
script. The RNSF network sits at the origin with the clock generator directly above it, so that
each of the 19 phase lines drops straight down on met3 from the clock generator's bottom edge to
the network's top edge. The amplifier sits right of the network behind a 12 um channel, the CMFB
right of the amplifier, and the bias tree, mirrored so that its pins face down, in the space
above the amplifier. Two met3 rings, vss outside and vdd inside, run round the macro, and every
block's rails are strapped to the nearest side.

======================  ==================================================  ===========
Edge                    Ports                                               Layer
======================  ==================================================  ===========
left                    inp, inn                                            met4
left                    rotor, vref, vrstp, vrstn                           met2
left                    vss (outer ring), vdd (inner ring)                  met3
top                     clk, rnsf_en, ibias                                 met4
right                   outp, outn, valid                                   met2
======================  ==================================================  ===========

The channel between the RNSF network and the amplifier is where the gate pair meets the
first-stage and output pairs, and coupling from a gate to an output acts as about 1.74 times its
value in CI. The first-stage and output pairs therefore run as met1 horizontals and met2
verticals under a met3 plane on vss, and the gate pair runs on met4 above that plane. Each gate
drops to the amplifier's met2 pin through one hole in the plane, right of a met2 vss line that
separates the drops from the other pairs. The amplifier's gates enter in the order gatep below
gaten while the network's leave with gatep on top, so gatep turns down first and the two drops
pass each other without crossing.

The amplifier's right edge is joined to the CMFB's left edge by met2 horizontals and met3
verticals, ordered so that no stub crosses another net. The outputs continue down past the CMFB
to the right edge. vcmo leaves the bias tree along the amplifier's top, comes down the right side
to the CMFB and returns along the bottom to the network, and pbias drops straight onto the
amplifier's pbias bar and climbs beside the clock generator to its top-edge pin. The clock
generator's five right-edge pins sit at a 0.42 um pitch, so they fan out as a staircase to rows
1 um apart before they run right.

How the levels are listed
   signoff/springmass.toml lists the five blocks and the macro, each with its layout. A listed
   parent's extraction is flat, so every testbench that instantiates springmass (gain, settling,
   rejection, startup, convert and the running half of the loop and noise testbenches) gets the
   whole macro with its wiring. A listed parent without a layout would hide its children's
   layouts: a gain run at tt with springmass listed as a schematic read 29.47 mV/fF, the
   schematic figure, while the extracted macro reads 29.35. The loop and noise testbenches break
   the loops at the gates and cmctl, which the macro's extraction joins, so their held half
   instantiates a split core (``springmass_core`` in the bench fixture) that wires the blocks as
   the macro does and gets each block's own extraction, without the few fF of the channel. The
   model's block testbenches instantiate the RNSF network and the amplifier alone and get their
   own extractions too. ``signoff extract signoff/macro.toml springmass`` matched the macro's
   flat extraction against its schematic with the children's subcircuits taken from the other
   listed cells. The macro's configuration lists the blocks for that reason. In ``make test`` at
   commit a1d3f86 the cell netlist that signoff handed each testbench held the macro's flat
   extraction alone for gain, and the macro plus the extracted bias tree, amplifier, CMFB and RNSF
   network for stability, so the loops were still broken at the gates and cmctl. The noise and
   model commands received all six extractions, and their block decks instantiate the amplifier
   and the RNSF network by name.

Timer nodes named by their flat names
   The first gain run on the macro failed with "IC on non-existent node xbench.xdut.xclock.held",
   because the testbenches start the timer's held level and ramp empty with an ``.ic`` that names
   them through the hierarchy, and the macro's flat extraction calls them xclock_held and
   xclock_ramp. The testbenches now use the flat names, so they need the drawn macro. A layout
   fault that keeps the macro's LVS match keeps those names: the CNC half-width fault ran at
   every corner on the macro and read 6.13 to 6.52 dB of rejection.

The figures below come from ``make test`` at commit a1d3f86 (the macro's configuration, its
extraction at tt), on the extracted macro.

==========================================  =================================================
Extracted coupling, macro as a whole        Value
==========================================  =================================================
gatep to outp, gaten to outn                0.0022 fF, 0.0024 fF
gaten to outp, gatep to outn                0.0040 fF, none
gatep to gaten                              9.05 fF, of which about 0.3 fF in the channel
gate to vss, per side                       24.7 fF, 27.9 fF
inp to cip, inn to cin                      0.285 fF each, inside the RNSF network
==========================================  =================================================

At its 1.74 weight the channel's gate-to-output coupling is under 0.01 fF of CI per side, so the
summing node's coupling to its own output stays at 0.29 fF against the 0.3 fF budget. The macro's
gain row read 29.32, 25.58 and 33.87 mV/fF at tt, slow and fast. With the amplifier, CMFB and
RNSF network extracted, the wires between them as estimated capacitors and the clock generator and
bias tree as schematics (runs of commit aae6ebd) it was 29.33, 25.58 and 33.87, so the drawn
channel moves the gain by less than the testbench resolves.

Crossings
---------

vbcm servo margin 43.5 degrees at slow transistors with low passives
   The once-only crossings run (commit 8bd1966, schematic) gave the vbcm servo 43.5 degrees of
   phase margin at ss, 85 C, 1.71 V with low resistors and capacitors, under the 45 degrees of
   its row. The servo's zero resistor sets how far the left-half-plane zero sits under the
   crossover, and low resistors move it up. xservonull is now 150 kOhm (six 25 um segments)
   instead of 100 kOhm. The stability testbench then gave 50.8 degrees there, and 62.7 and 72.6
   degrees at the fast, hot crossings, with at least 14.9 dB of gain margin.

rnsf_en latch flipped in a frame at fast transistors with high passives
   At ff, 85 C, 1.71 V with high resistors and capacitors the RNSF-on rejection run lost the
   latched mode for one frame: the latch node fell from 1.71 V to 0 within one 6 ns step while
   its inputs were static, 38 ns after a falling clock edge, when the mode gates' outputs switch.
   The latch node drove those gates directly. It now drives one inverter, and buffered copies
   drive the mode gates. The rejection run at that crossing then gave 46.5 dB.

   The sign-off run of commit 85ebb6b then lost the mode in one frame at tt, 11.9 dB of
   rejection. The latch node fell to 0 within one 2.25 ns step at the end of phase 1a, the step in
   which the split latch flipped and az_e closed the rnsf_en latch. Both values at the latch's
   inputs were 1.8 V, so the step had settled the latch in its other stable state. Copies of that
   run (same deck and start-up file) kept the mode with a 50 fF capacitor on the latch node, with
   a 5 ns maximum step, with Gear integration and with trtol = 1. The capacitor cost the least
   CPU (183 s against 205 to 255 s for the others), so the latch node now carries a 50 fF MIM.
   The rejection testbench at tt then gave 47.5 dB.

Testbench start-up at the crossings
   The testbenches start cmctl from a fit to the supply that the three sign-off corners share.
   At the crossings cmctl settles 0.17 to 0.19 V away from it, and the first kept settling
   frame missed by up to 0.34 %. The settling testbench keeps one more warm-up frame. The
   timer's held level and ramp also started from the operating point, near the top of their
   range, which delayed the first noise integration by a frame at ss, 85 C with low passives.
   They now start empty, as after power-up.

Frame model
-----------

The frame model (model/springmass_model_pkg.sv, run in Verilator) treats each summing node as a
floating island. From the moment the reset switch opens to the end of phase 3 no switch touches
it, so its charge is conserved, and each phase is one solve of three linear equations per side:
the island's charge, the charge frozen on the gate behind COSA at the end of the autozero, and the
amplifier, which drives the differential output to -A0 times the gate difference while the CMFB
holds the common mode. The summing nodes' common mode is left free, so dVcm comes out of the
charges as it does in the circuit. Each phase's output settles from where it started with one
closed-loop time constant.

=====================  ===========================================================================
Parameter              Source at each corner
=====================  ===========================================================================
CI, CNI                AC current into the summing node with the outputs driven differentially,
                       in the held phase-3 and phase-2 states (wiring to the outputs included)
CNC                    current from vcmo into the summing node in phase 3, RNSF on less RNSF off
CCM, COSA              current from vref and from the gates into the summing node, phase 3
island totals          current of the driven summing node in phases 2 and 3, RNSF on and off
A0, tau2, tau3         the amplifier's open-loop sweep under each phase's load, closed by the
                       feedback factor that the capacitances give
gate capacitance       the amplifier's gate admittance at the loop's crossover, plus the
                       network's gate wiring
sigma2, sigma3         the amplifier's open-loop output noise over its gain, shaped by the
                       closed loop and integrated from 1 kHz to 1 GHz
sensor                 cstatic and cparasitic of the testbench fixture
phase lengths          1.35 us and 1.95 us, from the clock generator's phase table
=====================  ===========================================================================

The network runs use the extracted RNSF network and the amplifier runs the extracted amplifier,
so the model sees the same CI as the converter. kT/C is drawn from one seeded generator on the
gate when the autozero opens (COSA plus the gate), on the summing node when the reset opens (the
island at reset) and on CNC's plate b when its vref switch opens. CI and CNI get no draw of their
own. Their bottom-plate switches open while the summing node is already floating, and the island's
charge does not depend on the voltage that a bottom plate held before it was switched, so their
thermal noise is frozen once, with the reset charge. The noise estimate counts 3 CI of sampling
kT/C (21.6 aC per side at tt) and so counts CI and CNI twice. We kept it, because it errs high, by
about 5 % of the floor at tt.

The model testbench (`model`) prints the model's gain, settling, rejection and floor next to the
gain of the whole converter on transistors, run again in its own folder. ``make spectra`` runs the
model and noise testbenches through ``signoff sim`` at tt, slow and fast and reruns the model that
the model testbench built, with its parameters, for 2^16 frames with RNSF on and off (seed
20261221, one-sided spectrum in 8192-frame segments, mean over the band up to 1 kHz). The table
gives ``make spectra`` at commit cba1c4c, with the three drawn blocks extracted. The transistor
settling is from the CI run of b583375 (same circuits).

=======================================  =======  =======  =======
Figure                                   tt       slow     fast
=======================================  =======  =======  =======
Model gain (mV/fF)                       29.52    25.72    34.16
Transistor gain in the same run (mV/fF)  29.35    25.60    33.90
Gain error (%)                           0.58     0.46     0.77
Model settling (%)                       0.0001   0.00002  0.0011
Transistor settling (%)                  0.005    0.006    0.001
Model rejection (dB)                     51.0     53.1     47.9
Transistor rejection (dB)                47.5     50.4     44.5
Model floor, 2^16 frames (aF/rtHz)       0.209    0.200    0.220
Noise estimate (aF/rtHz)                 0.213    0.204    0.223
Model floor, RNSF off (aF/rtHz)          0.607    0.542    0.688
Noise estimate, RNSF off (aF/rtHz)       0.748    0.621    0.858
=======================================  =======  =======  =======

The model's floors sit 1.7 to 2.2 % under the estimate with RNSF on and 12.8 to 19.8 % under it
with RNSF off. No corner is 20 % apart, but fast comes close. The model testbench's own floor,
from 2^15 frames, read 0.207, 0.198 and 0.217 aF/rtHz in the same run.

The model's gain sits 0.5 to 0.8 % above the transistors'. The model leaves out the charge that
the switches inject and the amplifier's nonlinearity over the +-20 fF sweep, and we have not
split the gap between them. Its settling error is one exponential, exp(-1.95 us / tau3), and lies
under the transistors' at tt and slow. The transistor figure also holds what the model lacks
(slewing at the start of phase 3, leakage over the four-times-longer frame, the CMFB's refresh),
which this testbench does not separate. Its rejection is limited by the phase-2 loop gain
(about 0.25 % of charge left behind at tt) with CNC and CNI within 0.05 % of each other. The
transistors reject about 3 dB less, and we have not split what the model leaves out there either.

With RNSF off the model's floor is 13 to 20 % under the estimate. The model draws the autozero
error as kT over COSA plus the gate, about 118 aC per side at tt once referred to the summing
node, where the estimate's .noise reading of the held autozero state gives 158 aC in the same
run. That reading also holds the first stage's own noise in its unity-gain autozero loop, which
the model leaves out, so the estimate is the better of the two for RNSF off. With RNSF on the type-A charges are rejected
and the two agree within 3 %.

Planted faults
--------------

The CNC fault no longer failed the rejection row
   The planted fault that tied CNC plate a to its own side's output patched the RNSF network's
   schematic. Once the network was drawn, sign-off simulated its extracted layout, so the patch
   changed nothing that the rejection testbench ran, and signoff reported that the fault caught
   nothing (CI run of commit bc0cdd8). The converter's circuit fault is now in the clock
   generator, which is still simulated as a schematic: nbs is gated by the mode line of the
   wrong polarity, and rejection falls to -4.2 dB at tt. The layout has its own fault, the
   capacitor array's unit with the generator's full top-plate strap, which the RNSF network's
   own row catches at 1.056.

CNC drawn at half the width of CNI
   The second circuit fault is a sizing slip in the RNSF network. Both CNC capacitors are drawn
   2.09 um wide and 4.18 um long, half the width of the array unit, in the schematic and in the
   layout script alike. LVS still matches, so the slip reaches every testbench through the
   extracted network. CNI and CNC are parameters of the frame model, which takes them from block
   runs, and the fault moves CNC to about half of CNI. The phase-3 cancellation then
   leaves about half of a reset error at the output, and the rejection row catches the fault at
   every corner.

   ==================================================  =======  =======  =======
   Figure                                              tt       slow     fast
   ==================================================  =======  =======  =======
   CNI seen by the outputs (fF)                        37.85    44.02    32.28
   CNC seen by the outputs (fF)                        37.82    43.99    32.25
   CNC seen by the outputs, fault (fF)                 19.67    23.31    16.44
   CNC over CNI, fault                                 0.520    0.530    0.509
   Rejection (dB)                                      47.5     50.4     44.5
   Rejection, fault (dB)                               6.3      6.5      6.1
   RNSF-on over RNSF-off shift, fault                  0.482    0.472    0.493
   ==================================================  =======  =======  =======

   The shift that is left follows 1 - CNC/CNI (0.480, 0.471 and 0.491). The model testbench on a
   copy of commit c120d73 with the patch applied and the layout redrawn (``signoff sim
   signoff/springmass.toml model --corner tt,slow,fast``) read CNC at 19.68, 23.32 and 16.45 fF
   from its network run, and the model's rejection fell from 51.0, 53.1 and 47.9 dB to 6.35,
   6.53 and 6.16 dB, within 0.1 dB of the transistors. The model's floor rose from 0.207 to
   0.364 aF/rtHz at tt (0.325 at slow, 0.413 at fast), while its gain stayed within 0.9 % of the
   transistors'. Rejection comes from ``signoff sim signoff/springmass.toml rejection --corner
   CORNER --samples 0`` on two copies of commit 1e6cff4, one with the patch applied, each with its
   layout redrawn. The amplifier, CMFB and RNSF network were extracted, and the clock generator and
   bias tree were schematics. CNI and CNC come from a copy of the RNSF block testbench run outside
   CI on the same extracted networks. It reads CNI with its bottom plate on its own output, and
   CNC with plate a on the other output and plate b on the summing node, each as summing-node
   charge per volt of differential output at 10 kHz. CNI does not change with the fault. The
   patched layout passed ``signoff run signoff/rnsf_network.toml --only drc,lvs``. In the CI run
   of commit c2d0d8c signoff's faults check applied the patch, redrew the layout and found
   rejection at 6.1 to 6.5 dB over the three corners.

The CMFB connect phase overlapping its precharge
   The second fault in the clock generator buffers cmc from p13 instead of p1e. Both lines are
   high through phase 1, so the slip is easy to miss on the schematic, but cmc then stays high
   through phase 3 as well, while cmp holds the precharge switches closed. Each output is tied
   to vcmo through two refresh switches while the converter amplifies, and the gain row catches
   it at every corner. The figures are from the gain testbench
   (``signoff sim signoff/springmass.toml gain --corner CORNER --samples 0``) on commit 1e6cff4,
   unpatched and with the patch applied, with the amplifier, CMFB and RNSF network extracted and
   the clock generator and bias tree as schematics. The limit is 25 to 35 mV/fF. In the CI run
   of commit c2d0d8c signoff's faults check found 8.0 to 18.8 mV/fF over the three corners.

   ===================  ======  ======  ======
   Gain (mV/fF)         tt      slow    fast
   ===================  ======  ======  ======
   unpatched            29.35   25.60   33.90
   cmc from p13         13.16   19.06   8.24
   ===================  ======  ======  ======

   Slips in the nesting make a weak test, because charge on the summing nodes is conserved
   across most overlaps and RNSF cancels whatever charge the reset edge freezes. In the rejection
   testbench on the same commit, p2 closing at done instead of done_30 gave 47.9 dB at tt, and
   nbr taken from p12_b, so that plate b leaves vref together with n2, gave 32.2 dB at tt. With
   nbr taken from p3, plate b leaves vref about 0.7 ns after nbs and n13 close at tt, where
   rejection fell to 14.5 dB, and it stayed at 22.1 and 23.9 dB at slow and fast.
