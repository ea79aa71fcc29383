bias_tree block: vcmo against vdd/2, with pbias loaded by the converter's PMOS sources
.include cells/bias_tree.spice

vdd vdd 0 {vdd}
vss vss 0 0

* bias current: 5 uA into the pin with 10 Mohm in parallel
iib vdd ibias 5u
rib vdd ibias 10meg

xdut ibias pbias vcmo vdd vss bias_tree

* amplifier's pbias sources
* The tail drain sits 0.35 V under vdd (about the slow-corner tail headroom), the fixed copy
* drives the load-gate level and the servo tail sits one lvt source-gate drop over vdd/2.
xtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=44 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadfixed loadgate pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10.3 l=2 ad=2.987 as=2.987 pd=21.18 ps=21.18
xservotail servotail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
vtail tail 0 {vdd - 0.35}
vloadgate loadgate 0 0.8
vservotail servotail 0 {vdd/2 + 0.55}

* clock generator's pbias sources
* Comparator tail over inputs near 0.2 V, its second-stage source at mid-rail, and the ramp
* stack into the held and ramp capacitors.
xcomparetail comparetail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstage stage pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xramp1 ramp1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xramp2 ramp2 pbias ramp1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xramp3 ramp3 pbias ramp2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xramp4 ramp pbias ramp3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vcomparetail comparetail 0 0.8
vstage stage 0 {vdd/2}
vramp ramp 0 0.2

* vcmo load
* The bottom plates of CI, CNI and CNC (about 120 fF a side) swing 0.47 V from vcmo each
* 4 us frame. The two sides cancel, but we draw one side's 14 nA as if they did not.
iload vcmo vss 14n

.control
set num_threads=1
save v(vcmo) v(vdd) v(ibias) vtail#branch
op
let vcmo_error_mv = (v(vcmo) - v(vdd) / 2) * 1000
let input = 5e-6 - (v(vdd) - v(ibias)) / 10e6
let tail_ratio = vtail#branch / (22 * input)
print vcmo_error_mv tail_ratio
.endc
.end
