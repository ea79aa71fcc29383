springmass model: amplifier open-loop response, gate admittance and output noise under the phase-2 and phase-3 loads
.include cells/amplifier.spice

vdd vdd 0 {vdd}
vss vss 0 0
vhalf half 0 {vdd/2}

* pbias line as in the bias tree
ibias pbias vss 5u
xpbias1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpbias2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* amplifier autozeroed as in phase 1, signal into the gates through 1 F, cmctl on a bench servo
.subckt openloop sigp sign outp outn pbias half vdd vss
xamp gatep gaten firstp firstn outp outn cmctl vbcm pbias vdd vss amplifier
lazp firstp gatep 1g
lazn firstn gaten 1g
cinp sigp gatep 1
cinn sign gaten 1
bservo cmctl 0 v = 0.5 + 300 * ((v(outp) + v(outn)) / 2 - v(half))
xsensep outp cmctl sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xsensen outn cmctl sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xhold vbcm vss sky130_fd_pr__cap_mim_m3_1 w=31.41 l=31.41
.ends openloop

* phase 2: CNI into the summing node and CNC onto plate b, each about one unit to ground
xa2 s2p s2n o2p o2n pbias half vdd vss openloop
vs2p s2p 0 dc 0 ac 0.5
vs2n s2n 0 dc 0 ac -0.5
xcni2p o2p vss sky130_fd_pr__cap_mim_m3_1 w=4.18 l=4.18
xcni2n o2n vss sky130_fd_pr__cap_mim_m3_1 w=4.18 l=4.18
xcnc2p o2p vss sky130_fd_pr__cap_mim_m3_1 w=4.18 l=4.18
xcnc2n o2n vss sky130_fd_pr__cap_mim_m3_1 w=4.18 l=4.18

* phase 3: CI into the summing node and the next stage's 1 pF sampler
xa3 s3p s3n o3p o3n pbias half vdd vss openloop
vs3p s3p 0 dc 0 ac 0.5
vs3n s3n 0 dc 0 ac -0.5
xci3p o3p vss sky130_fd_pr__cap_mim_m3_1 w=4.18 l=4.18
xci3n o3n vss sky130_fd_pr__cap_mim_m3_1 w=4.18 l=4.18
xsample3p o3p vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xsample3n o3n vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(o2p) v(o2n) v(o3p) v(o3n) v(xa2.gatep) v(xa2.gaten) v(xa3.gatep) v(xa3.gaten) vs2p#branch vs3p#branch
ac dec 20 1 1g
let gain2 = v(o2p, o2n)/v(xa2.gatep, xa2.gaten)
let gain3 = v(o3p, o3n)/v(xa3.gatep, xa3.gaten)
* the source's current leaves its plus node, into the gate through 1 F
let gate2 = -vs2p#branch/v(xa2.gatep)
let gate3 = -vs3p#branch/v(xa3.gatep)
wrdata model_amplifier_ac.txt gain2 gain3 gate2 gate3
save all
noise v(o2p, o2n) vs2p dec 20 1 1g
setplot noise1
wrdata model_noise2.txt onoise_spectrum
noise v(o3p, o3n) vs3p dec 20 1 1g
setplot noise3
wrdata model_noise3.txt onoise_spectrum
.endc
.end
