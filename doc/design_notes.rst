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
