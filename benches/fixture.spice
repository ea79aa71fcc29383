* bench fixture: sensor model, reference impedances, input buffers, output samplers

* sensor: 550 fF +- dC per side (dC in fF from v(dcf)), 2 pF per electrode, and cparasitic_p
* more on the inp electrode alone for a parasitic mismatch
.param cstatic=550f cparasitic=2p cparasitic_p=0
* dC is a current of v(dcf) times that of a 1 fF copy, because a ddt() source stalls the
* timestep at the first clock edge. dC only changes in phase 1a, with no voltage across it.
.subckt sensor rotor inp inn dcf vss
csp rotor inp {cstatic}
esp copyp vss rotor inp 1
vsp copyp unitp 0
cup unitp vss 1f
bsp rotor inp i = v(dcf) * i(vsp)
csn rotor inn {cstatic}
esn copyn vss rotor inn 1
vsn copyn unitn 0
cun unitn vss 1f
bsn rotor inn i = -v(dcf) * i(vsn)
cep inp vss {cparasitic + cparasitic_p}
cen inn vss {cparasitic}
.ends sensor

* next stage: kit transmission gate onto 1 pF, closed while valid is high
.subckt sampler out valid vdd vss
xinv valid vss vss vdd vdd valid_b sky130_fd_sc_hd__inv_1
xtn out valid hold vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp out valid_b hold vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xch hold vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
.ends sampler

* references: 0.6 V through 1 kohm, reset references with their own error input
.subckt references vref vrstp vrstn verr vss
vr0 r0 vss 0.6
rref r0 vref 1k
brp rp vss v = 0.6 + v(verr)
rrp rp vrstp 1k
rrn r0 vrstn 1k
.ends references

* bias current: 5 uA into the pin with 10 Mohm in parallel
.subckt biassource ibias vdd
iib vdd ibias 5u
rib vdd ibias 10meg
.ends biassource

* converter with its sensor, references, buffers and samplers
* Bench drivers run from vddb so that v(vdd)'s current is the converter's own.
.subckt testbench clk0 rnsf0 dcf verr outp outn valid vdd vddb vss
xbclk clk0 vss vss vddb vddb clk sky130_fd_sc_hd__buf_2
xbrnsf rnsf0 vss vss vddb vddb rnsf_en sky130_fd_sc_hd__buf_2
xsensor rotor inp inn dcf vss sensor
xref vref vrstp vrstn verr vss references
xib ibias vdd biassource
xdut vdd vss inp inn rotor vref vrstp vrstn ibias clk rnsf_en outp outn valid springmass
xsp outp valid vddb vss sampler
xsn outn valid vddb vss sampler
.ends testbench

* analog core of the converter with the gate and cmctl nets split into an amplifier side and a
* network side, so that the loop testbenches can break the loops there
* It wires the blocks as the macro does, without the wiring between them.
.subckt springmass_core inp inn rotor vref vrstp vrstn ibias outp outn gatep gaten gatepn gatenn
+ cmctl cmctln pbias az_e az rst p1e p1e_b p12 p12_b p2 p2_b p13 p13_b p3 p3_b n2 n2_b n13 n13_b
+ nbr nbs cmc cmc_b cmp cmp_b vdd vss
xbias ibias pbias vcmo vdd vss bias_tree
xamp gatep gaten firstp firstn outp outn cmctl vbcm pbias vdd vss amplifier
xcmfb outp outn cmctln vcmo vbcm cmc cmc_b cmp cmp_b vdd vss cmfb
xnet inp inn gatepn gatenn firstp firstn outp outn rotor vref vrstp vrstn vcmo
+ az_e az rst p1e p1e_b p12 p12_b p2 p2_b p13 p13_b p3 p3_b n2 n2_b n13 n13_b nbr nbs
+ vdd vss rnsf_network
.ends springmass_core

* analog core with its phase lines held by bench sources, loops open at gates and cmctl
.subckt heldbench gatep gaten gatepn gatenn cmctl cmctln inp inn outp outn
+ az_e az rst p1e p1e_b p12 p12_b p2 p2_b p13 p13_b p3 p3_b n2 n2_b n13 n13_b nbr nbs
+ cmc cmc_b cmp cmp_b valid vdd vddb vss
xsensor rotor inp inn vss vss sensor
xref vref vrstp vrstn vss vss references
xib ibias vdd biassource
xcore inp inn rotor vref vrstp vrstn ibias outp outn gatep gaten gatepn gatenn cmctl cmctln
+ pbias az_e az rst p1e p1e_b p12 p12_b p2 p2_b p13 p13_b p3 p3_b n2 n2_b n13 n13_b
+ nbr nbs cmc cmc_b cmp cmp_b vdd vss springmass_core
xsp outp valid vddb vss sampler
xsn outn valid vddb vss sampler
.ends heldbench
