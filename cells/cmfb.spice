* switched-capacitor common-mode feedback

.subckt cmfb outp outn cmctl vcmo vbcm cmc cmc_b cmp cmp_b vdd vss

* sense capacitors
* 200 fF, small next to the 1 pF sampler load
xcsp outp cmctl sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcsn outn cmctl sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* refresh capacitors
* 600 fF, refresh ratio 0.75 because cmctl starts over 0.6 V off after power-up
xcrp rop rbp sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17
xcrn ron rbn sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17

* vbcm hold
* 2 pF takes the refresh capacitors' precharge kicks off the replica servo
xcbp vbcm vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcbn vbcm vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* precharge to vcmo and vbcm
* lvt pair for mid-rail levels at the slow corner, PMOS at its shortest model length
xpn1 rop cmp vcmo vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpp1 rop cmp_b vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpn2 rbp cmp vbcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpp2 rbp cmp_b vbcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpn3 ron cmp vcmo vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpp3 ron cmp_b vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpn4 rbn cmp vbcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpp4 rbn cmp_b vbcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* connect across the sense capacitors
* minimum lvt, connects only while the outputs are shorted
xcn1 rop cmc outp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcp1 rop cmc_b outp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcn2 rbp cmc cmctl vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcp2 rbp cmc_b cmctl vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcn3 ron cmc outn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcp3 ron cmc_b outn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcn4 rbn cmc cmctl vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcp4 rbn cmc_b cmctl vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends cmfb
