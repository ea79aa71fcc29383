* clock_generator: ramp-timed phases with nested edges and the rnsf_en frame latch

* logic helpers
.subckt clockgen_inverter a y vdd vss wn=0.42 wp=0.42
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} ; sized by the caller
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} ; sized by the caller
.ends clockgen_inverter

.subckt clockgen_nand2 a b y vdd vss wn=0.42 wp=0.42
xna y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} ; sized by the caller
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} ; sized by the caller
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} ; sized by the caller
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} ; sized by the caller
.ends clockgen_nand2

.subckt clockgen_nand3 a b c y vdd vss wn=0.42 wp=0.42
xna y a mid1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} ; sized by the caller
xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} ; sized by the caller
xnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} ; sized by the caller
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} ; sized by the caller
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} ; sized by the caller
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} ; sized by the caller
.ends clockgen_nand3

.subckt clockgen_nor2 a b y vdd vss wn=0.42 wp=0.42
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} ; sized by the caller
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} ; sized by the caller
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} ; sized by the caller
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} ; sized by the caller
.ends clockgen_nor2

.subckt clockgen_nor3 a b c y vdd vss wn=0.42 wp=0.42
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} ; sized by the caller
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} ; sized by the caller
xnc y c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} ; sized by the caller
xpa mid1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} ; sized by the caller
xpb mid2 b mid1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} ; sized by the caller
xpc y c mid2 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} ; sized by the caller
.ends clockgen_nor3

* y = not ((a and b) or c)
.subckt clockgen_aoi21 a b c y vdd vss
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, latch node only
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, latch node only
xnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, latch node only
xpa top a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, latch node only
xpb top b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, latch node only
xpc y c top vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, latch node only
.ends clockgen_aoi21

* y = not (a and b and (c or d))
.subckt clockgen_oai211 a b c d y vdd vss
xna y a mid1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, one switch gate
xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, one switch gate
xnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, one switch gate
xnd mid2 d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, one switch gate
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, one switch gate
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, one switch gate
xpc top c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, one switch gate
xpd y d top vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, one switch gate
.ends clockgen_oai211

* inverted copy of in, delayed by a poly resistor into a MIM capacitor
.subckt clockgen_tap in out vdd vss length=120 side=7
xr in slow vss sky130_fd_pr__res_high_po w=0.35 l={length} ; about 0.93 kohm per um
xc slow vss sky130_fd_pr__cap_mim_m3_1 w={side} l={side} ; about 100 fF at side 7
xreceive slow out vdd vss clockgen_inverter wn=0.42 wp=0.84 ; threshold near mid-rail
.ends clockgen_tap

* comparator, out high and stage low while plus is above minus
.subckt clockgen_comparator plus minus out stage pbias vdd vss
xtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; about 3 uA, sets the delay
xplus left plus tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; area for offset, well at vdd keeps it saturated
xminus right minus tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches xplus
xload_left left left vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; strong inversion, little offset referred to the input
xload_right right left vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; matches xload_left
xgain stage right vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load density at a quarter of the gate area
xsource stage pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; half the tail current
xout stage out vdd vss clockgen_inverter ; minimum, drives the two latch gates
.ends clockgen_comparator

.subckt clock_generator clk rnsf_en pbias az_e az rst p1e p1e_b p12 p12_b p2 p2_b p13 p13_b p3 p3_b
+ n2 n2_b n13 n13_b nbr nbs cmc cmc_b cmp cmp_b valid vdd vss

* clock and its delayed copies
xclock_b clk clock_b vdd vss clockgen_inverter wn=0.42 wp=0.84 ; light input load
xclock clock_b clock vdd vss clockgen_inverter wn=0.64 wp=1.28 ; fans out to six gates
xclock_10 clock_b clock_10 vdd vss clockgen_tap ; 10 ns
xclock_30 clock_b clock_30 vdd vss clockgen_tap length=360 ; 30 ns

* ramp current
* One source charges the held level in the low half and the ramp in the high half,
* so the two currents are equal by construction.
xsource_1 source_1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; four in series give about 0.16 uA
xsource_2 source_2 pbias source_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; unit of the stack
xsource_3 source_3 pbias source_2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; unit of the stack
xsource_4 source pbias source_3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; unit of the stack
xto_held source clock_b held vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum for low injection
xto_ramp source clock ramp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum for low injection

* held level, charged over the low half
* The kit's MIM stops at 30 um, so the 32.6 um square is four 16.3 um units of the same area.
xc_held_1 held vss sky130_fd_pr__cap_mim_m3_1 w=16.3 l=16.3 ; near 0.15 V after a 2 us low half
xc_held_2 held vss sky130_fd_pr__cap_mim_m3_1 w=16.3 l=16.3 ; unit of xc_held_1
xc_held_3 held vss sky130_fd_pr__cap_mim_m3_1 w=16.3 l=16.3 ; unit of xc_held_1
xc_held_4 held vss sky130_fd_pr__cap_mim_m3_1 w=16.3 l=16.3 ; unit of xc_held_1
xheld_reset held done_30 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; empties 2.1 pF within phase 2

* A frame with no crossing leaves the held level up, and a long low clock can pump it out of
* the comparator range. The first 10 ns of every low half are spent discharging it to recover.
xheld_clear_a held clock_b held_clear vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; recovers from a lock-up in a few frames
xheld_clear_b held_clear clock_10 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; matches xheld_clear_a

* ramp, on 0.2 of held through phase 1a and on 0.1 of held from the split
xc_ramp ramp vss sky130_fd_pr__cap_mim_m3_1 w=9.76 l=9.76 ; 0.1 of held less 22 fF of comparator gate and junctions
xc_ramp_1a ramp_1a vss sky130_fd_pr__cap_mim_m3_1 w=10.31 l=10.31 ; 0.1 of held
xramp_1a ramp split_b ramp_1a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, carries 0.16 uA
xramp_reset ramp ramp_reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; empties 0.4 pF within 10 ns

* comparison, latched as the split and then as the end of phase 1
* Both latches take a set only while clk is high, so split_b and done_b are clean in the low half.
xcompare ramp held cross cross_b pbias vdd vss clockgen_comparator

xsplit clock_b split_b split vdd vss clockgen_nor2 ; minimum, latch node and a few gates
xsplit_b cross clock split split_b vdd vss clockgen_aoi21 ; minimum, latch node and two gates
xdone clock_b done_b done vdd vss clockgen_nor2 ; minimum, latch node and a few gates
xdone_b cross rst done done_b vdd vss clockgen_aoi21 ; minimum, latch node and two gates

* The ramp restarts from zero 10 ns after the split. The second crossing is only accepted
* once rst is up, which leaves the comparator 20 ns to recover.
* Both resets that end a crossing (ramp and held) follow the latch outputs with some delay.
* Taken straight from the latch they removed the crossing before the latch had flipped.
xsplit_n split split_n vdd vss clockgen_inverter ; minimum, one gate
xramp_window clock done_10_b split_n split_10 ramp_reset vdd vss clockgen_oai211

* delayed copies of the split and of the end of phase 1
xsplit_10 split_b split_10 vdd vss clockgen_tap ; 10 ns
xsplit_30 split_b split_30 vdd vss clockgen_tap length=360 ; 30 ns
xdone_10_b done done_10_b vdd vss clockgen_tap ; 10 ns
xdone_20_b done done_20_b vdd vss clockgen_tap length=240 ; 20 ns
xdone_30 done_b done_30 vdd vss clockgen_tap length=360 ; 30 ns

* rnsf_en latch, open through phase 1a
* The latch node drives one inverter, and buffered copies drive the mode gates. With those
* gates on the latch node, their switching outputs flipped it in a transient run at fast,
* hot, 1.71 V with high passives.
* Every line that rnsf feeds is parked in phase 1, so the latch may follow rnsf_en anywhere in it.
xrnsf_n rnsf_en az_e rnsf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, latch node only
xrnsf_p rnsf_en az_e_b rnsf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, latch node only
xrnsf_b rnsf rnsf_b vdd vss clockgen_inverter ; minimum, the only gate on the latch node
* The latch closes in the same few ns as the split latch flips. A transient step across that
* burst could settle the latch in its other state, so its node carries a hold capacitor.
xrnsf_hold rnsf vss sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9 ; about 50 fF against a 10 kOhm pass gate
xrnsf_keep rnsf_b rnsf_fb vdd vss clockgen_inverter ; minimum, feeds back through a clocked pass gate
xmode rnsf_b mode vdd vss clockgen_inverter wn=0.42 wp=0.84 ; three gates of the mode lines
xmode_b mode mode_b vdd vss clockgen_inverter ; minimum, one gate
xrnsf_fb_n rnsf_fb az_e_b rnsf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, latch node only
xrnsf_fb_p rnsf_fb az_e rnsf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, latch node only

* phase 3 and valid
xvalid clock clock_30 valid vdd vss clockgen_nor2 wn=0.42 wp=1.26 ; 50 fF line, series pull-up
xp3 clock_10 clock_30 p3 vdd vss clockgen_nor2 wn=0.64 wp=2 ; 150 fF line, series pull-up
xp3_b p3 p3_b vdd vss clockgen_inverter wn=0.64 wp=1.28 ; 150 fF line
xnbs clock_10 clock_30 mode_b nbs vdd vss clockgen_nor3 wn=0.42 wp=1.68 ; 60 fF line, three in series

* common-mode feedback refresh
xcmp clock_10 done_20_b cmp vdd vss clockgen_nand2 wn=0.84 wp=0.84 ; 60 fF line, series pull-down
xcmp_b cmp cmp_b vdd vss clockgen_inverter wn=0.42 wp=0.84 ; 60 fF line

* phases 1 and 2
xstart_n clock_30 clock start_n vdd vss clockgen_nand2 wn=0.84 wp=0.84 ; fans out to four gates
xp12_b clock_10 clock_30 p12_b vdd vss clockgen_nand2 wn=1.26 wp=1.28 ; 150 fF line, series pull-down
xp12 p12_b p12 vdd vss clockgen_inverter wn=0.64 wp=1.28 ; 150 fF line
xnbr start_n mode nbr vdd vss clockgen_nand2 wn=0.84 wp=0.84 ; 60 fF line, series pull-down

* phase 1
xp1e start_n done p1e vdd vss clockgen_nor2 wn=0.64 wp=1.68 ; 60 fF line and two inverters
xp1e_b p1e p1e_b vdd vss clockgen_inverter wn=0.42 wp=0.84 ; 60 fF line
xcmc_b p1e cmc_b vdd vss clockgen_inverter wn=0.42 wp=0.84 ; 60 fF line
xcmc cmc_b cmc vdd vss clockgen_inverter wn=0.42 wp=0.84 ; 60 fF line

xaz_e start_n split az_e vdd vss clockgen_nor2 wn=0.42 wp=1.26 ; 60 fF line, series pull-up
xaz_e_b az_e az_e_b vdd vss clockgen_inverter ; minimum, only the latch gates
xaz start_n split_10 az vdd vss clockgen_nor2 wn=0.42 wp=1.26 ; 60 fF line, series pull-up

* rst takes clock rather than clock_10. The latches clear at the falling edge, and done_10_b
* would otherwise rise together with the fall of clock_10 and glitch rst.
xrst_b split_30 clock done_10_b rst_b vdd vss clockgen_nand3 ; minimum, drives one inverter
xrst rst_b rst vdd vss clockgen_inverter wn=0.42 wp=0.84 ; 60 fF line

* phase 2
xp2_b done_30 clock_10 p2_b vdd vss clockgen_nand2 wn=1.26 wp=1.28 ; 150 fF line, series pull-down
xp2 p2_b p2 vdd vss clockgen_inverter wn=0.64 wp=1.28 ; 150 fF line
xn2_b done_30 clock_10 mode n2_b vdd vss clockgen_nand3 wn=1.68 wp=1.28 ; 150 fF line, three in series
xn2 n2_b n2 vdd vss clockgen_inverter wn=0.64 wp=1.28 ; 150 fF line

* phases 1 and 3
xlate_n clock_30 clock_b late_n vdd vss clockgen_nand2 ; minimum, drives one gate
xp13_b done_10_b late_n p13_b vdd vss clockgen_nand2 wn=1.26 wp=1.28 ; 150 fF line, series pull-down
xp13 p13_b p13 vdd vss clockgen_inverter wn=0.64 wp=1.28 ; 150 fF line
xn13 mode p13_b n13 vdd vss clockgen_nand2 wn=1.26 wp=1.28 ; 150 fF line, series pull-down
xn13_b n13 n13_b vdd vss clockgen_inverter wn=0.64 wp=1.28 ; 150 fF line
.ends clock_generator
