* fully differential two-stage Miller amplifier

.subckt amplifier gatep gaten firstp firstn outp outn cmctl vbcm pbias vdd vss

* The kit scales its corner threshold shift with instance width, so every device
* that is ratioed against another is an m multiple of the same unit. Wider single
* instances put the output common mode hundreds of mV off at ss and ff.

* first stage
xtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=44 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 44 pbias units, 110 uA
xinputp firstp gatep tail vdd sky130_fd_pr__pfet_01v8_lvt w=252 l=0.7 nf=24 ad=36.54 as=39.58 pd=259 ps=280.5 ; about 0.15 uA/sq for gm/Id, L for gain against gate load
xinputn firstn gaten tail vdd sky130_fd_pr__pfet_01v8_lvt w=252 l=0.7 nf=24 ad=36.54 as=39.58 pd=259 ps=280.5 ; matches inputp
xloadp firstp loadgate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=22 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long and dense, low gm for noise
xloadn firstn loadgate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=22 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches loadp
* Cross-coupled pair cancels about 30 % of the first-stage output conductance.
* Keep it well under half so that no corner or mismatch draw can latch the stage.
xcrossp firstp firstn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 10 uS
xcrossn firstn firstp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches crossp

* first-stage common mode
* Only about a fifth of the load-diode current comes through the sense loop and the
* rest is a fixed pbias copy. At full control the loop gain through the Miller
* capacitors is high enough to ring, so this fraction sets its stability.
xloaddiode loadgate loadgate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one load finger
xloadfixed loadgate pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10.3 l=2 ad=2.987 as=2.987 pd=21.18 ps=21.18 ; about 2 uA of the 2.5 uA diode current, large for matching
xsensep sensemidp firstp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one drive finger, so firstp sits at the drive gate level
xsensepcascode sense firstp sensemidp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; one drive cascode finger
xsensen sensemidn firstn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches sensep
xsensencascode sense firstn sensemidn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches sensepcascode
xsensediode sense sense vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4:1 with sensemirror, sense current near 2 uA
xsensemirror loadgate sense vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; one sensediode finger

* second stage
* Each drive device is an nfet_01v8 under an lvt device with the same gate. The lvt
* device holds the lower drain near 0.13 V and cascodes it without a bias line.
xdrivep drivemidp firstn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; under 1 uA/sq, gate level under 0.71 V at ss
xdrivepcascode outp firstn drivemidp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 m=15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; twice drivep, holds its drain above saturation
xdriven drivemidn firstp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches drivep
xdrivencascode outn firstp drivemidn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 m=15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches drivepcascode
xsourcep outp cmctl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 m=15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; L 4 for output resistance, saturated at 0.38 V
xsourcen outn cmctl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 m=15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches sourcep

* Miller compensation
xmillerp outp nullp sky130_fd_pr__cap_mim_m3_1 w=20.46 l=20.46 ; 0.85 pF, crossover 0.8 MHz at ff inside 160 uA
xmillern outn nulln sky130_fd_pr__cap_mim_m3_1 w=20.46 l=20.46 ; matches xmillerp
xnullp nullp firstn vss sky130_fd_pr__res_high_po_0p69 l=20.38 ; about 10 kOhm, zero in the left half plane
xnulln nulln firstp vss sky130_fd_pr__res_high_po_0p69 l=20.38 ; matches xnullp

* output common-mode reference
* The replica drain is servoed to vdd/2, so vbcm is the cmctl level that puts the
* outputs at vdd/2. A plain diode load would leave them at vdd minus its Vsg.
xreplicap replicamidp firstp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one drive finger
xreplicapcascode replica firstp replicamidp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; one drive cascode finger
xreplican replicamidn firstn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one drive finger
xreplicancascode replica firstn replicamidn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; one drive cascode finger
xreplicasource replica vbcm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; two source fingers for two drive fingers
xhalftop vdd half vss sky130_fd_pr__res_high_po_0p35 l=500 ; about 500 kOhm, 1.8 uA
xhalfbottom half vss vss sky130_fd_pr__res_high_po_0p35 l=500 ; matches xhalftop
xservotail servotail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; about 0.6 uA keeps the servo slow
xservoa servomirror replica servotail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; long for low systematic offset
xservob vbcm half servotail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; matches servoa
xservodiode servomirror servomirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long for low systematic offset
xservomirror vbcm servomirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches servodiode
xservomiller replica servonull sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF, servo crossover under 1 MHz
xservonull servonull vbcm vss sky130_fd_pr__res_high_po_0p35 l=150 ; about 150 kOhm, zero under the servo crossover at slow transistors with low resistors

.ends amplifier
