Design review
=============

The plan was read by reviewers who had only the requirements and the plan, and who worked
concrete cases through it by hand. The table keeps each failing case they showed, how it was
dealt with, and what covers it now. Severity is *serious* where a row or a whole measurement
would have been wrong, *minor* otherwise.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1. The rejection error on vrstp is absorbed by the autozero, because reset and autozero
       were both closed while it was present, so neither mode moved the output.
     - serious
     - Phase 1 is split: autozero with the summing node on vref, then reset to vrst, which opens
       last. The rejection measure fails unless the RNSF-off shift is near 2 mV x Ctotal / CI.
     - rejection testbench at every corner and in eight mismatch samples. The RNSF-off shift
       measured 179.8 mV at tt against 180 mV expected.
   * - R2. The gain centre left out the phase-3 common-mode step of the summing nodes and the
       MIM edge term, so the slow corner fell under 25 mV/fF.
     - serious
     - CI is one 37.5 fF square plate per side, centred with the common-mode step included.
       CNI and CNC, where only the ratio counts, may be split.
     - gain and function rows at every corner, and the once-only crossings run, whose lowest gain
       was 25.66 mV/fF at fast transistors with high passives, hot, 1.71 V (schematic)
   * - R3. The second stage slews open loop during the autozero and pulls the autozeroed gate
       through the Miller capacitor, carrying part of each sample into the next.
     - serious
     - A transmission gate shorts outp to outn through phase 1.
     - settling testbench (alternating full-scale frames, 0.055 % worst), gain testbench
   * - R4. Held-state benches had no DC operating point, because summing nodes, gates and
       cmctl see only capacitors.
     - serious
     - The stability testbench runs the converter to the end of the phase, holds the switches
       and anchors each floating node to its transient level through 1 GOhm, with cmctl's anchor
       level set by a slow bench servo on the output common mode. The plan's 1 TOhm anchors
       were moved by leakage (see the design notes).
     - stability testbench, which prints DC and transient levels side by side
   * - R5. A first-order settling budget passes a 55 degree loop that misses 0.1 % at the fast
       corner.
     - serious
     - The budget is the closed-loop poles' real part times the phase-3 time, at least 8.
     - settling row at every corner, crossover printed by the stability testbench
   * - The gate ceiling was stated as 0.55 V. It is 0.71 V at the slow corner.
     - minor
     - Bound stated as 0.71 V. The second stage is an lvt or low-density NMOS.
     - tail headroom in the amplifier's block runs (0.32 V, gate level 0.671 V at slow)
   * - C_A ramps four times higher at 62.5 kHz, so the comparator can clip.
     - minor
     - C_A sits near 0.15 V at 250 kHz.
     - settling testbench prints the phase-1 length at both rates (642 ns and 2435 ns at tt)
   * - With uncharged sense capacitors the output common mode starts 0.4 V off, and a refresh
       ratio of a quarter leaves 43 mV at the tenth clock.
     - minor
     - Refresh ratio 0.75, vbcm from a second-stage replica with a servo.
     - startup row
   * - A continuous maximum of the output common mode counts the reset transient.
     - minor
     - The common mode is sampled at each falling edge of valid.
     - startup row
   * - CNC plate b parked at vcmo would need a leaky transmission gate on the summing node.
     - minor
     - Plate b parks at vref through an NMOS switch.
     - settling testbench at the fast corner
   * - A mode latch on the rising clock edge can move CNC just before the phase-3 sample.
     - minor
     - rnsf_en is latched in phase 1 (transparent through 1a, closed from 1b on).
     - clock generator block runs that toggle rnsf_en in every phase at tt, slow and fast
   * - "Own output" could be read so that the loop closes with positive feedback.
     - minor
     - Own output is the output that falls when the same side's gate rises.
     - stability testbench, whose measure refuses a loop that starts more than 90 degrees
       from 0 (none did at any corner)
   * - The noise budget left out the kT/C of CI.
     - minor
     - 22 aC per side instead of 18 aC.
     - noise row
   * - The simulation budget had no frame count.
     - minor
     - One frame was timed before the long benches were written.
     - CPU per frame and sign-off wall time in the README

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1. Each drawn block is extracted in its own configuration, so no run has the amplifier,
       CMFB and RNSF network extracted together. Coupling of 0.6 fF in each of two blocks passes
       each block alone and misses the gain limit together.
     - serious
     - Every row of the sign-off configuration is judged with the extracted netlists of all three
       drawn blocks together, and the wires between them carry the loads of the drawn floorplan.
       The coupling that adds to CI was budgeted at 0.3 fF per side and extracted at 0.29 fF.
     - gain, settling and stability rows on the extracted core at every corner, and the RNSF
       network's own row, which holds the extracted CI within 1 % of the schematic's
   * - 2. CH had no stated terminals or switch states, and either reading changes beta, load or
       noise.
     - serious
     - In the reference design CH is the band-limiting load of a single-stage amplifier
       (type-B noise kT alpha gamma / (beta CH)). In our two-stage Miller amplifier that role
       is taken by the Miller capacitor, connected from each first-stage output to its output
       through the nulling resistor in every phase. There is no separate switched CH.
     - stability testbench (phase-3 loop), noise testbench (amplifier terms)

Review of the landed design
---------------------------

The review read the five cells, the testbenches, the noise testbench and a converter run at tt.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - R6. The noise floor referred its charges through a CI of 31.5 fF taken from the
       single-ended reset noise, where the measured gain implies 37.6 fF, so the floor read
       0.181 aF/rtHz instead of about 0.21.
     - serious
     - The noise testbench runs its own gain run and refers every charge sampled at the output
       through the CI that the gain gives. Ctotal comes from the RNSF-off shift through that CI.
       The reset state reads the differential noise, because the single-ended reading carried
       common-mode noise from the shared rotor, CCM plate and vcmo (see the design notes).
     - noise row at every corner (0.213, 0.204 and 0.223 aF/rtHz at tt, slow and fast in the CI
       run of commit b583375), and a measure test that a CI 20 % off moves the floor by more than
       15 %
   * - R7. The gain has about 3 % to spare at each end, and coupling that layout adds from a
       summing node to its own output adds to CI at every corner.
     - serious
     - The coupling is budgeted at 0.3 fF per side, and the outputs are routed away from the
       summing nodes and CI's top plate. The gain's movement with the sensor's static
       capacitance and parasitics 10 % off nominal is recorded in the design notes.
     - gain row on the extracted core, gain testbench runs with the sensor values off nominal
   * - R8. The first-stage common-mode loop and the vbcm servo were shown stable only in block
       runs.
     - serious
     - The stability testbench opens each at one transistor's transconductance in the
       third-phase state and prints its phase and gain margins. Own rows hold them to 45 degrees
       and 10 dB at every corner.
     - stability testbench at every corner (first-stage loop 88.9 to 89.9 degrees and 23.1 to
       24.0 dB, servo 62.1 to 77.0 degrees and 17.5 to 18.1 dB in the CI run of commit b583375),
       and the crossings run (servo 50.8 degrees at its worst crossing)
   * - R9. Clock-generator gates at the default size gave no reason.
     - minor
     - Each such gate carries its reason.
     - reading of the clock generator cell

Review of the signed-off design
-------------------------------

The review read the five cells, the testbenches, the noise and model commands, the layout and
floorplan scripts and the sign-off files, and ran the gain testbench at tt with added coupling and
the stability testbench in the phase-1a state.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10. Coupling from a gate wire to an output wire costs about 1.74 times its value in CI,
       and the wires where it arises were not drawn. A gain run at tt with 1 fF from each gate
       wire to its own output read 28.18 mV/fF against 29.48, and 24.67 at slow.
     - serious
     - The five blocks and every wire between them are drawn into the macro. In the channel the
       first-stage and output pairs run on met1 and met2 under a met3 vss plane and the gate
       pair runs on met4 above it, with a met2 vss line between the gate drops and the other
       pairs. Every row that instantiates the converter simulates the macro's flat extraction.
     - macro configuration (DRC, LVS and gain at every corner on the macro extracted as a whole:
       29.32, 25.58 and 33.87 mV/fF), extracted gate-to-output coupling 0.002 to 0.004 fF
       (``make test`` at commit a1d3f86, design notes, section Macro layout)
   * - R11. The README's first command failed on a fresh clone, because ``make typical``
       simulated the drawn blocks without drawing them.
     - serious
     - ``make typical`` depends on ``make layout``, which draws every block and the macro.
     - ``make typical`` on a clean clone of commit 5bbc36c with an empty HOME: the whole
       converter at tt, 29.31 mV/fF and 303 uW, in 2 min 29 s
   * - One layout script of 1,209 lines held three blocks, with two more blocks and the macro to
       come.
     - minor
     - Each block has its own script in ``layout/``, the macro has its own, and the shared
       drawing helpers sit in ``layout/drawing.py``. The split was checked by an XOR of the
       three blocks' GDS before and after, which found no difference.
     - block configurations (SIGNOFF PASS each in ``make test`` at commit a1d3f86)
   * - The first-stage common-mode loop was held to 45 degrees in the third-phase state only. In
       the phase-1a state it had 68.3 degrees at tt and 64.9 at fast, and no row covered it.
     - minor
     - The stability testbench also opens the loop in the phase-1a state, and own rows hold it
       to 45 degrees and 10 dB there.
     - stability testbench at every corner, 65.9 to 73.4 degrees and 30.0 to 33.1 dB on the
       extracted core (runs of commit 75bc953)
   * - The start-up row's room was mostly a static common-mode offset, and no mismatch run
       covered it.
     - minor
     - An own row holds the same figure to the same 10 mV over the rejection row's eight
       fixed-seed mismatch samples at tt. On the core with the clock generator and bias tree as
       schematics two samples missed it (10.3 and 15.3 mV at commit d8acdfe), because a
       schematic instance of m fingers takes one mismatch draw. On the drawn macro it is met
       for these eight seeds only; some other mismatch samples of the drawn macro miss
       the 10 mV.
     - startup_mismatch row on the extracted macro, 2.9 to 7.2 mV over its eight fixed seeds
       only (``make test`` at commit a1d3f86); no row covers other samples, and some of
       them miss
   * - Magic's met4-over-met3 plate capacitance was trimmed on CI, CNI and CNC as an artefact
       but kept on the Miller capacitors (+37.6 fF per side, +4.4 %) and the other MIMs.
     - minor
     - A lone unit extracted 5.0 % (4.18 um) and 4.4 % (22.21 um) above the kit model. capm
       lies between the strap and the bottom plate at the strap's potential, so the extra is an
       artefact. The drawing helpers now cut every MIM's strap to one pad, in every block.
     - block configurations (SIGNOFF PASS, full-strap fault caught at 1.048 to 1.066), gain
       and stability testbenches at every corner on the extracted core (runs of commit aae6ebd,
       design notes, section MIM top plates)
   * - A mismatch between the electrodes' parasitics turns the phase-3 common-mode step of the
       summing nodes into an offset, about 4 fF per 100 fF, and nothing recorded it.
     - minor
     - The bench parameter cparasitic_p adds parasitic to one electrode (default 0). The offset
       it causes is measured and given in the datasheet's application notes.
     - gain testbench at tt on the extracted core with 100 fF on inp: -116.1 mV, -3.96 fF (run
       of commit c5ac391)
