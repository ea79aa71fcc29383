amplifier alone: open-loop differential gain at 1 Hz
.include cells/amplifier.spice

vdd vdd 0 {vdd}
vss vss 0 0
vhalf half 0 {vdd/2}

* pbias line as in the bias tree
ibias pbias vss 5u
xpbias1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpbias2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xamp gatep gaten firstp firstn outp outn cmctl vbcm pbias vdd vss amplifier

* The first stage is autozeroed as in phase 1, so each gate follows its own first-stage output
* through 1 GH and the test signal comes in through 1 F.
lazp firstp gatep 1g
lazn firstn gaten 1g
cinp sigp gatep 1
cinn sign gaten 1
vsigp sigp 0 dc 0 ac 0.5
vsign sign 0 dc 0 ac -0.5

* Bench servo on cmctl holds the output common mode at vdd/2.
bservo cmctl 0 v = 0.5 + 300 * ((v(outp) + v(outn)) / 2 - v(half))

* loads as in the converter: sampler, CMFB sense capacitors, vbcm hold
xsamplep outp vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xsamplen outn vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xsensep outp cmctl sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xsensen outn cmctl sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xhold vbcm vss sky130_fd_pr__cap_mim_m3_1 w=31.41 l=31.41

.ac lin 1 1 1

.control
set num_threads=1
save v(outp) v(outn) v(gatep) v(gaten)
run
let gain_db = db(v(outp, outn) / v(gatep, gaten))
print gain_db
.endc
.end
