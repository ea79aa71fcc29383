* bias tree: ibias mirror, pbias line, vcmo = vdd/2

.subckt bias_tree ibias pbias vcmo vdd vss

* input mirror
* long L for mirror accuracy, 5 uA at 1.25 uA/sq
xmin ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* second unit of the input diode
xmin2 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1:2 copy, half of the pbias current
xmout pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* other half, so pbias carries 5 uA
xmout2 pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pbias line
* reference unit, every PMOS source mirrors W=4 L=1
xpd1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* second unit, 2.5 uA each
xpd2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vcmo divider
* about 150 kohm, 6 uA through the pair
xrtop vdd vcmo vss sky130_fd_pr__res_high_po w=0.35 l=160
* equal to the top, so vcmo tracks vdd/2
xrbot vcmo vss vss sky130_fd_pr__res_high_po w=0.35 l=160

* vcmo decoupling
* 1 pF units, 5 pF holds vcmo through bottom-plate kicks
xcd1 vcmo vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcd2 vcmo vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcd3 vcmo vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcd4 vcmo vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcd5 vcmo vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

.ends bias_tree
