* springmass-readout top level

* Analog core. The gate and cmctl nets have an amplifier side and a network side so that the
* stability testbench can break the loops there; the top level ties each pair together.
.subckt springmass_core inp inn rotor vref vrstp vrstn ibias outp outn gatep gaten gatepn gatenn
+ cmctl cmctln pbias az_e az rst p1e p1e_b p12 p12_b p2 p2_b p13 p13_b p3 p3_b n2 n2_b n13 n13_b
+ nbr nbs cmc cmc_b cmp cmp_b vdd vss

xbias ibias pbias vcmo vdd vss bias_tree

xamp gatep gaten firstp firstn outp outn cmctl vbcm pbias vdd vss amplifier

xcmfb outp outn cmctln vcmo vbcm cmc cmc_b cmp cmp_b vdd vss cmfb

xnet inp inn gatepn gatenn firstp firstn outp outn rotor vref vrstp vrstn vcmo
+ az_e az rst p1e p1e_b p12 p12_b p2 p2_b p13 p13_b p3 p3_b n2 n2_b n13 n13_b nbr nbs
+ vdd vss rnsf_network

* wires between the drawn blocks, from the floorplan in layout/floorplan.py at 0.09 fF/um,
* p and n of each pair routed to the same length
cwgp gatepn vss 3.4f
cwgn gatenn vss 3.4f
cwfp firstp vss 5.9f
cwfn firstn vss 5.9f
cwop outp vss 6.8f
cwon outn vss 6.8f
cwcm cmctln vss 4.7f
cwvb vbcm vss 1.2f

* estimated wire loads of the routes that leave the drawn core (pads, bias tree)
cwinp inp vss 10f
cwinn inn vss 10f
cwvc vcmo vss 20f

.ends springmass_core

.subckt springmass vdd vss inp inn rotor vref vrstp vrstn ibias clk rnsf_en outp outn valid

xclock clk rnsf_en pbias az_e az rst p1e p1e_b p12 p12_b p2 p2_b p13 p13_b p3 p3_b
+ n2 n2_b n13 n13_b nbr nbs cmc cmc_b cmp cmp_b valid vdd vss clock_generator

xcore inp inn rotor vref vrstp vrstn ibias outp outn gatep gaten gatep gaten cmctl cmctl
+ pbias az_e az rst p1e p1e_b p12 p12_b p2 p2_b p13 p13_b p3 p3_b n2 n2_b n13 n13_b
+ nbr nbs cmc cmc_b cmp cmp_b vdd vss springmass_core

* estimated wire loads on the phase lines from the clock generator, which is not drawn
cwaze az_e vss 20f
cwaz az vss 20f
cwrst rst vss 20f
cwp1e p1e vss 20f
cwp1eb p1e_b vss 20f
cwp12 p12 vss 30f
cwp12b p12_b vss 30f
cwp2 p2 vss 30f
cwp2b p2_b vss 30f
cwp13 p13 vss 30f
cwp13b p13_b vss 30f
cwp3 p3 vss 30f
cwp3b p3_b vss 30f
cwn2 n2 vss 30f
cwn2b n2_b vss 30f
cwn13 n13 vss 30f
cwn13b n13_b vss 30f
cwnbr nbr vss 20f
cwnbs nbs vss 20f
cwcmc cmc vss 20f
cwcmcb cmc_b vss 20f
cwcmp cmp vss 20f
cwcmpb cmp_b vss 20f

.ends springmass
