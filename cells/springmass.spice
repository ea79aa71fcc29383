* springmass-readout top level

.subckt springmass vdd vss inp inn rotor vref vrstp vrstn ibias clk rnsf_en outp outn valid

xclock clk rnsf_en pbias az_e az rst p1e p1e_b p12 p12_b p2 p2_b p13 p13_b p3 p3_b
+ n2 n2_b n13 n13_b nbr nbs cmc cmc_b cmp cmp_b valid vdd vss clock_generator

xbias ibias pbias vcmo vdd vss bias_tree

xamp gatep gaten firstp firstn outp outn cmctl vbcm pbias vdd vss amplifier

xcmfb outp outn cmctl vcmo vbcm cmc cmc_b cmp cmp_b vdd vss cmfb

xnet inp inn gatep gaten firstp firstn outp outn rotor vref vrstp vrstn vcmo
+ az_e az rst p1e p1e_b p12 p12_b p2 p2_b p13 p13_b p3 p3_b n2 n2_b n13 n13_b nbr nbs
+ vdd vss rnsf_network

.ends springmass
