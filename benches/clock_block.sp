clock_generator block: phase lines loaded as in the converter, gaps between lines that must not be on together
.include cells/clock_generator.spice
.param period=4u

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vss vss 0 0

* 250 kHz clock through a kit buffer from the bench supply; RNSF enabled from the start
vclk clk0 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
xbclk clk0 vss vss vddb vddb clk sky130_fd_sc_hd__buf_2
vrnsf rnsf_en 0 {vdd}

* pbias: a PMOS diode pair like the bias tree's, fed by 5 uA with 10 Mohm in parallel
xpd1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpd2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibias pbias vss 5u
rbias pbias vss 10meg

xdut clk rnsf_en pbias az_e az rst p1e p1e_b p12 p12_b p2 p2_b p13 p13_b p3 p3_b
+ n2 n2_b n13 n13_b nbr nbs cmc cmc_b cmp cmp_b valid vdd vss clock_generator

* levels that the switches pass: bottom plates at vcmo, summing nodes and plate b at vref
vcm cm 0 {vdd/2}
vref ref 0 0.6

* switch gates, as in cells/rnsf_network.spice and cells/cmfb.spice, channel at the level it passes
.subckt ngate g sd vss w=0.42 l=0.15
xm sd g sd vss sky130_fd_pr__nfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends ngate
.subckt nlvtgate g sd vss w=0.5 l=0.15
xm sd g sd vss sky130_fd_pr__nfet_01v8_lvt w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends nlvtgate
.subckt plvtgate g sd vdd w=1 l=0.35
xm sd g sd vdd sky130_fd_pr__pfet_01v8_lvt w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends plvtgate

* p12: CI to vcmo on both sides, rotor to vref (w=2), CCM plate to vss (w=1)
xl_p12_1 p12 cm vss nlvtgate
xl_p12_2 p12 cm vss nlvtgate
xl_p12_3 p12 ref vss ngate w=2
xl_p12_4 p12 vss vss ngate w=1
xl_p12b_1 p12_b cm vdd plvtgate
xl_p12b_2 p12_b cm vdd plvtgate
* p3: CI to its output on both sides, rotor to vss (w=2), CCM plate to vref (w=1)
xl_p3_1 p3 cm vss nlvtgate
xl_p3_2 p3 cm vss nlvtgate
xl_p3_3 p3 vss vss ngate w=2
xl_p3_4 p3 ref vss ngate w=1
xl_p3b_1 p3_b cm vdd plvtgate
xl_p3b_2 p3_b cm vdd plvtgate
* p13, p2, n13, n2: one lvt transmission gate on each side
xl_p13_1 p13 cm vss nlvtgate
xl_p13_2 p13 cm vss nlvtgate
xl_p13b_1 p13_b cm vdd plvtgate
xl_p13b_2 p13_b cm vdd plvtgate
xl_p2_1 p2 cm vss nlvtgate
xl_p2_2 p2 cm vss nlvtgate
xl_p2b_1 p2_b cm vdd plvtgate
xl_p2b_2 p2_b cm vdd plvtgate
xl_n13_1 n13 cm vss nlvtgate
xl_n13_2 n13 cm vss nlvtgate
xl_n13b_1 n13_b cm vdd plvtgate
xl_n13b_2 n13_b cm vdd plvtgate
xl_n2_1 n2 cm vss nlvtgate
xl_n2_2 n2 cm vss nlvtgate
xl_n2b_1 n2_b cm vdd plvtgate
xl_n2b_2 n2_b cm vdd plvtgate
* CNC plate b to vref and to the summing node, minimum NMOS on each side
xl_nbr_1 nbr ref vss ngate
xl_nbr_2 nbr ref vss ngate
xl_nbs_1 nbs ref vss ngate
xl_nbs_2 nbs ref vss ngate
* autozero (minimum), summing node to vref and to vrst (w=1) on each side
xl_aze_1 az_e ref vss ngate
xl_aze_2 az_e ref vss ngate
xl_az_1 az ref vss ngate w=1
xl_az_2 az ref vss ngate w=1
xl_rst_1 rst ref vss ngate w=1
xl_rst_2 rst ref vss ngate w=1
* output short: one lvt pair, 2 um NMOS and 4 um PMOS
xl_p1e p1e cm vss nlvtgate w=2
xl_p1eb p1e_b cm vdd plvtgate w=4
* CMFB: four connect and four precharge transmission gates, minimum lvt NMOS
xl_cmc_1 cmc cm vss nlvtgate w=0.42
xl_cmc_2 cmc cm vss nlvtgate w=0.42
xl_cmc_3 cmc cm vss nlvtgate w=0.42
xl_cmc_4 cmc cm vss nlvtgate w=0.42
xl_cmcb_1 cmc_b cm vdd plvtgate
xl_cmcb_2 cmc_b cm vdd plvtgate
xl_cmcb_3 cmc_b cm vdd plvtgate
xl_cmcb_4 cmc_b cm vdd plvtgate
xl_cmp_1 cmp cm vss nlvtgate w=0.42
xl_cmp_2 cmp cm vss nlvtgate w=0.42
xl_cmp_3 cmp cm vss nlvtgate w=0.42
xl_cmp_4 cmp cm vss nlvtgate w=0.42
xl_cmpb_1 cmp_b cm vdd plvtgate
xl_cmpb_2 cmp_b cm vdd plvtgate
xl_cmpb_3 cmp_b cm vdd plvtgate
xl_cmpb_4 cmp_b cm vdd plvtgate
* valid: the next stage's two samplers (benches/fixture.spice), an inv_1 and a 1 um lvt NMOS each
xl_valid_1 valid vss vss vddb vddb valid_b1 sky130_fd_sc_hd__inv_1
xl_valid_2 valid vss vss vddb vddb valid_b2 sky130_fd_sc_hd__inv_1
xl_valid_3 valid cm vss nlvtgate w=1
xl_valid_4 valid cm vss nlvtgate w=1

* wires: the RNSF network's 76 um lines plus about 40 um of drop, 116 um at 0.09 fF/um
.param cwire=10.4f
cw_p12 p12 0 {cwire}
cw_p12b p12_b 0 {cwire}
cw_p3 p3 0 {cwire}
cw_p3b p3_b 0 {cwire}
cw_p13 p13 0 {cwire}
cw_p13b p13_b 0 {cwire}
cw_p2 p2 0 {cwire}
cw_p2b p2_b 0 {cwire}
cw_n13 n13 0 {cwire}
cw_n13b n13_b 0 {cwire}
cw_n2 n2 0 {cwire}
cw_n2b n2_b 0 {cwire}
cw_nbr nbr 0 {cwire}
cw_nbs nbs 0 {cwire}
cw_aze az_e 0 {cwire}
cw_az az 0 {cwire}
cw_rst rst 0 {cwire}
cw_p1e p1e 0 {cwire}
cw_p1eb p1e_b 0 {cwire}
cw_cmc cmc 0 {cwire}
cw_cmcb cmc_b 0 {cwire}
cw_cmp cmp 0 {cwire}
cw_cmpb cmp_b 0 {cwire}
cw_valid valid 0 {cwire}

* two start-up frames, then three frames measured; the clock rises first at period/2
.tran 1n {5.5*period}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk p12 p12_b p3 p3_b p13 p13_b p2 p2_b n13 n13_b n2 n2_b nbr nbs az_e az rst p1e p1e_b cmc cmc_b cmp cmp_b valid
run
wrdata clock_block.txt v(clk) v(p12) v(p12_b) v(p3) v(p3_b) v(p13) v(p13_b) v(p2) v(p2_b) v(n13) v(n13_b) v(n2) v(n2_b) v(nbr) v(nbs) v(az_e) v(az) v(rst) v(p1e) v(p1e_b) v(cmc) v(cmc_b) v(cmp) v(cmp_b) v(valid)
.endc
.end
