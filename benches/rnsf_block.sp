rnsf_network block: CI as the outputs see it in the third-phase state, against a kit MIM of its schematic size
.include cells/rnsf_network.spice

vdd vdd 0 {vdd}
vss vss 0 0

* third-phase state with RNSF enabled
vp3 p3 0 {vdd}
vp3b p3_b 0 0
vp13 p13 0 {vdd}
vp13b p13_b 0 0
vn13 n13 0 {vdd}
vn13b n13_b 0 0
vnbs nbs 0 {vdd}
vp12 p12 0 0
vp12b p12_b 0 {vdd}
vp2 p2 0 0
vp2b p2_b 0 {vdd}
vn2 n2 0 0
vn2b n2_b 0 {vdd}
vp1e p1e 0 0
vp1eb p1e_b 0 {vdd}
vaze az_e 0 0
vaz az 0 0
vrst rst 0 0
vnbr nbr 0 0

vref vref 0 0.6
vrstp vrstp 0 0.6
vrstn vrstn 0 0.6
vcmo vcmo 0 {vdd/2}
vfirstp firstp 0 0.7
vfirstn firstn 0 0.7

* An ideal amplifier holds its gates and, through COSA, the summing nodes, so sources hold both
* here and the summing-node currents give the charge that the outputs pull through CI.
vsump inp 0 0.6
vsumn inn 0 0.6
vgatep gatep 0 0.7
vgaten gaten 0 0.7
voutp outp 0 dc {vdd/2} ac 0.5
voutn outn 0 dc {vdd/2} ac 0.5 180

xdut inp inn gatep gaten firstp firstn outp outn rotor vref vrstp vrstn vcmo
+ az_e az rst p1e p1e_b p12 p12_b p2 p2_b p13 p13_b p3 p3_b n2 n2_b n13 n13_b nbr nbs vdd vss
+ rnsf_network

* reference: the schematic's CI alone, driven the same way
vrefdrive refdrive 0 dc {vdd/2} ac 1
vrefsum refsum 0 0.6
xcref refsum refdrive sky130_fd_pr__cap_mim_m3_1 w=4.18 l=4.18

.control
set num_threads=1
save vsump#branch vsumn#branch vrefsum#branch
ac lin 1 10k 10k
let omega = 2*pi*10e3
let ci = imag(vsump#branch - vsumn#branch) / omega
let cref = imag(vrefsum#branch) / omega
let ci_ff = ci * 1e15
let cref_ff = cref * 1e15
let ci_ratio = ci / cref
print ci_ff cref_ff ci_ratio
.endc
.end
