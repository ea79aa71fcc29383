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
* Each leg is eight 20 um segments in series, 160 um in all as before, so that the two legs can be
* drawn interleaved. The 0.35 um device is named as Magic extracts it.
xrtop1 vdd top1 vss sky130_fd_pr__res_high_po_0p35 l=20 ; about 23 kohm, 180 kohm a leg and 5 uA through the pair
xrtop2 top1 top2 vss sky130_fd_pr__res_high_po_0p35 l=20 ; segment of the top leg
xrtop3 top2 top3 vss sky130_fd_pr__res_high_po_0p35 l=20 ; segment of the top leg
xrtop4 top3 top4 vss sky130_fd_pr__res_high_po_0p35 l=20 ; segment of the top leg
xrtop5 top4 top5 vss sky130_fd_pr__res_high_po_0p35 l=20 ; segment of the top leg
xrtop6 top5 top6 vss sky130_fd_pr__res_high_po_0p35 l=20 ; segment of the top leg
xrtop7 top6 top7 vss sky130_fd_pr__res_high_po_0p35 l=20 ; segment of the top leg
xrtop8 top7 vcmo vss sky130_fd_pr__res_high_po_0p35 l=20 ; segment of the top leg
xrbot1 vcmo bottom1 vss sky130_fd_pr__res_high_po_0p35 l=20 ; equal to the top, so vcmo tracks vdd/2
xrbot2 bottom1 bottom2 vss sky130_fd_pr__res_high_po_0p35 l=20 ; segment of the bottom leg
xrbot3 bottom2 bottom3 vss sky130_fd_pr__res_high_po_0p35 l=20 ; segment of the bottom leg
xrbot4 bottom3 bottom4 vss sky130_fd_pr__res_high_po_0p35 l=20 ; segment of the bottom leg
xrbot5 bottom4 bottom5 vss sky130_fd_pr__res_high_po_0p35 l=20 ; segment of the bottom leg
xrbot6 bottom5 bottom6 vss sky130_fd_pr__res_high_po_0p35 l=20 ; segment of the bottom leg
xrbot7 bottom6 bottom7 vss sky130_fd_pr__res_high_po_0p35 l=20 ; segment of the bottom leg
xrbot8 bottom7 vss vss sky130_fd_pr__res_high_po_0p35 l=20 ; segment of the bottom leg

* vcmo decoupling
* 1 pF units, 5 pF holds vcmo through bottom-plate kicks
xcd1 vcmo vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcd2 vcmo vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcd3 vcmo vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcd4 vcmo vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcd5 vcmo vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

.ends bias_tree
